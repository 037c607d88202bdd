import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from subris.rules import guard_ring
from subris.rules.guard_ring import RuleError

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("rules_draw", ROOT / "tests" / "cases" / "rules" / "draw.py")
draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(draw)


def one_ring(tmp_path, well="substrate", net="vss", label="vss", manifest_net=None, **ring):
    """A pair in one ring, labelled on a met1 strap; returns (gds, manifest)."""
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active, well=well, **ring)
    end = drawing.strap(placed.left_middle)
    if label:
        drawing.label(label, "met1", *end)
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo",
                                   [draw.entry("pair", active, placed, well=well, net=manifest_net or net)])
    return gds, manifest


def results(gds, manifest):
    _, found = guard_ring.check_cell(gds, manifest)
    return found


def single(gds, manifest):
    (name, passed, message), = results(gds, manifest)
    return passed, message


# good rings

@pytest.mark.parametrize("well, net", [("substrate", "vss"), ("nwell", "vdd")])
def test_a_good_ring_passes(tmp_path, well, net):
    passed, message = single(*one_ring(tmp_path, well=well, net=net, label=net))
    assert passed, message
    assert "around 2 gates" in message


def test_a_resistor_ring_passes(tmp_path):
    drawing = draw.Drawing()
    active = drawing.resistors(0, 0, count=3)
    placed = drawing.ring(active)
    drawing.label("vss", "met1", *drawing.strap(placed.left_middle))
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("R1", active, placed, kind="resistor")])
    passed, message = single(gds, manifest)
    assert passed, message
    assert "around 3 resistor bodies" in message


def test_a_label_on_met2_reaches_the_ring_through_a_via(tmp_path):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    end = drawing.strap(placed.left_middle)
    drawing.up_to_met2(end)
    drawing.label("vss", "met2", *end)
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", active, placed)])
    assert single(gds, manifest)[0]


def test_a_label_on_met2_without_its_via_leaves_the_ring_unlabelled(tmp_path):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    end = drawing.strap(placed.left_middle)
    drawing.up_to_met2(end, via=False)
    drawing.label("vss", "met2", *end)
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", active, placed)])
    passed, message = single(gds, manifest)
    assert not passed and "no labelled net" in message


# gaps and missing contacts

@pytest.mark.parametrize("gap", [0.005, 0.2])
@pytest.mark.parametrize("side", ["left", "bottom"])
def test_a_gap_in_the_tap_fails(tmp_path, gap, side):
    passed, message = single(*one_ring(tmp_path, gaps={"tap": side}, gap=gap))
    assert not passed
    assert "no closed ring" in message and "at most 0" in message


@pytest.mark.parametrize("layer", ["li", "met1"])
def test_a_gap_in_li_or_met1_fails(tmp_path, layer):
    passed, message = single(*one_ring(tmp_path, gaps={layer: "top"}, gap=0.005))
    assert not passed
    assert f"{layer} over the ring" in message and "not a closed loop" in message


@pytest.mark.parametrize("contact, side", [("licon", "left"), ("licon", "top"), ("mcon", "right"), ("mcon", "bottom")])
def test_a_side_without_contacts_fails(tmp_path, contact, side):
    passed, message = single(*one_ring(tmp_path, omit={(contact, side)}))
    assert not passed
    assert f"no {contact} on the {side} side" in message


def test_two_sides_without_licon_are_both_named(tmp_path):
    passed, message = single(*one_ring(tmp_path, omit={("licon", "left"), ("licon", "right")}))
    assert not passed and "left and right sides" in message


# nets

def test_a_ring_on_the_wrong_net_fails(tmp_path):
    passed, message = single(*one_ring(tmp_path, label="vdd", manifest_net="vss"))
    assert not passed
    assert "is on vdd, not vss" in message


def test_a_ring_on_no_labelled_net_fails(tmp_path):
    passed, message = single(*one_ring(tmp_path, label=None))
    assert not passed
    assert "no labelled net" in message


def test_a_ring_shorted_to_another_labelled_net_fails(tmp_path):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    end = drawing.strap(placed.left_middle)
    drawing.label("vss", "met1", *end)
    drawing.label("vdd", "met1", end[0] + 0.5, end[1])
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", active, placed)])
    passed, message = single(gds, manifest)
    assert not passed and "also carries vdd" in message


@pytest.mark.parametrize("capm, passes", [(True, True), (False, False)])
def test_a_via_on_a_mim_top_plate_does_not_join_the_plates(tmp_path, capm, passes):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    end = drawing.strap(placed.left_middle)
    drawing.label("vss", "met1", *end)
    drawing.label("vdd", "met4", *drawing.mim(end, capm=capm))
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", active, placed)])
    passed, message = single(gds, manifest)
    assert passed == passes, message


# what the ring must enclose

def test_an_nwell_ring_without_nwell_fails(tmp_path):
    passed, message = single(*one_ring(tmp_path, well="nwell", net="vdd", label="vdd", nwell=False))
    assert not passed
    assert "n+ tap in an n-well" in message


def test_a_substrate_ring_inside_an_nwell_fails(tmp_path):
    gds, manifest = one_ring(tmp_path, well="nwell", net="vdd", label="vdd")
    data = json.loads(manifest.read_text())
    data["rings"][0].update(ring="substrate")
    manifest.write_text(json.dumps(data))
    passed, message = single(gds, manifest)
    assert not passed and "p+ tap on the substrate" in message


def test_a_pair_with_no_devices_in_its_box_fails(tmp_path):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    drawing.label("vss", "met1", *drawing.strap(placed.left_middle))
    gds = drawing.write(tmp_path / "demo.gds")
    elsewhere = [40, 40, 45, 41]
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", elsewhere, placed)])
    passed, message = single(gds, manifest)
    assert not passed and "no gates inside active_um" in message


def test_a_resistor_entry_over_transistors_finds_no_bodies(tmp_path):
    gds, manifest = one_ring(tmp_path)
    data = json.loads(manifest.read_text())
    data["rings"][0].update(kind="resistor")
    manifest.write_text(json.dumps(data))
    passed, message = single(gds, manifest)
    assert not passed and "no resistor bodies" in message


def test_a_device_in_the_box_but_outside_the_ring_fails(tmp_path):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    placed = drawing.ring(active)
    drawing.label("vss", "met1", *drawing.strap(placed.left_middle))
    drawing.pair(12, 0)
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", [0, 0, 17, 1], placed)])
    passed, message = single(gds, manifest)
    assert not passed and "holds all 4 gates, at most 2" in message


@pytest.mark.parametrize("three_first", [True, False])
def test_split_devices_report_the_ring_that_holds_the_most(tmp_path, three_first):
    drawing = draw.Drawing()
    three, two = (0, 14) if three_first else (10, 0)
    drawing.pair(three, 0)
    drawing.transistor(three + 6, 0)
    drawing.label("vss", "met1", *drawing.strap(drawing.ring([three, 0, three + 8, 1]).left_middle))
    drawing.pair(two, 0)
    drawing.label("vss", "met1", *drawing.strap(drawing.ring([two, 0, two + 5, 1]).left_middle))
    gds = drawing.write(tmp_path / "demo.gds")
    placed = draw.Ring((-2, -2, 25, 3), (0, 0))
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("group", [0, 0, 22, 1], placed)])
    passed, message = single(gds, manifest)
    assert not passed and "holds all 5 gates, at most 3 are enclosed" in message


@pytest.mark.parametrize("inner_gap, outer_gap, passes", [
    ("li", None, True),
    (None, "li", True),
    ("li", "li", False),
])
def test_nested_rings_pass_when_either_one_is_good(tmp_path, inner_gap, outer_gap, passes):
    drawing = draw.Drawing()
    active = drawing.pair(0, 0)
    inner = drawing.ring(active, gaps={inner_gap: "top"} if inner_gap else None)
    outer = drawing.ring(active, clearance=3.0, gaps={outer_gap: "top"} if outer_gap else None)
    drawing.box("met1", outer.left_middle[0], outer.left_middle[1] - 0.3, inner.left_middle[0], outer.left_middle[1] + 0.3)
    drawing.label("vss", "met1", *drawing.strap(outer.left_middle))
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo", [draw.entry("pair", active, inner)])
    passed, message = single(gds, manifest)
    assert passed == passes, message
    if passes:
        box = inner.outer if outer_gap else outer.outer
        assert f"at ({box[0]:g}, {box[1]:g};" in message
    else:
        assert "li over the ring" in message and f"({inner.outer[0]:g}, {inner.outer[1]:g};" in message


def test_every_ring_of_a_manifest_is_reported(tmp_path):
    drawing = draw.Drawing()
    first = drawing.pair(0, 0)
    good = drawing.ring(first)
    drawing.label("vss", "met1", *drawing.strap(good.left_middle))
    second = drawing.pair(30, 0)
    bad = drawing.ring(second, gaps={"tap": "right"})
    drawing.label("vss", "met1", *drawing.strap(bad.left_middle))
    gds = drawing.write(tmp_path / "demo.gds")
    manifest = draw.write_manifest(tmp_path / "demo.guard.json", "demo",
                                   [draw.entry("first", first, good), draw.entry("second", second, bad)])
    assert [(name, passed) for name, passed, _ in results(gds, manifest)] == [("first", True), ("second", False)]


# inputs that cannot be read

def test_a_missing_manifest_fails(tmp_path):
    gds, _ = one_ring(tmp_path)
    with pytest.raises(RuleError, match="cannot read the manifest"):
        results(gds, tmp_path / "absent.guard.json")


@pytest.mark.parametrize("text, reason", [
    ("{not json", "not JSON"),
    ("[]", "not an object"),
    ('{"cell": "demo"}', "lists no ring"),
    ('{"cell": "demo", "rings": []}', "lists no ring"),
    ('{"rings": [{}]}', "names no cell"),
])
def test_a_garbled_manifest_fails(tmp_path, text, reason):
    gds, manifest = one_ring(tmp_path)
    manifest.write_text(text)
    with pytest.raises(RuleError, match=reason):
        results(gds, manifest)


@pytest.mark.parametrize("change, reason", [
    ({"kind": "capacitor"}, "kind 'capacitor' is not one of"),
    ({"ring": "deep_nwell"}, "ring 'deep_nwell' is not one of"),
    ({"net": ""}, "net must be a name"),
    ({"devices": []}, "devices must be a list"),
    ({"active_um": [0, 0, 5]}, "active_um must be four numbers"),
    ({"active_um": [5, 0, 0, 1]}, "empty or inverted"),
    ({"ring_width_um": 0}, "ring_width_um must be a positive number"),
    ({"pattern": None}, "pattern"),
])
def test_a_ring_entry_with_a_bad_field_fails(tmp_path, change, reason):
    gds, manifest = one_ring(tmp_path)
    data = json.loads(manifest.read_text())
    data["rings"][0].update(change)
    manifest.write_text(json.dumps(data))
    with pytest.raises(RuleError, match=reason):
        results(gds, manifest)


@pytest.mark.parametrize("key", ["name", "kind", "devices", "ring", "net", "active_um", "ring_um", "ring_width_um"])
def test_a_ring_entry_missing_a_key_fails(tmp_path, key):
    gds, manifest = one_ring(tmp_path)
    data = json.loads(manifest.read_text())
    del data["rings"][0][key]
    manifest.write_text(json.dumps(data))
    with pytest.raises(RuleError):
        results(gds, manifest)


def test_a_ring_listed_twice_fails(tmp_path):
    gds, manifest = one_ring(tmp_path)
    data = json.loads(manifest.read_text())
    data["rings"].append(data["rings"][0])
    manifest.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="more than once"):
        results(gds, manifest)


def test_a_missing_gds_fails(tmp_path):
    _, manifest = one_ring(tmp_path)
    with pytest.raises(RuleError, match="no GDS"):
        results(tmp_path / "absent.gds", manifest)


def test_a_garbled_gds_fails(tmp_path):
    gds, manifest = one_ring(tmp_path)
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"garbage" * 10)
    with pytest.raises(RuleError, match="cannot read"):
        results(gds, manifest)


def test_a_gds_without_the_manifests_cell_fails(tmp_path):
    gds, manifest = one_ring(tmp_path)
    data = json.loads(manifest.read_text())
    data["cell"] = "other"
    manifest.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="no cell other"):
        results(gds, manifest)


# command line

def test_the_command_prints_a_line_per_ring_and_fails_on_any_failure(tmp_path, capsys):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    good_files = one_ring(good)
    bad_files = one_ring(bad, label=None)
    assert guard_ring.main(["--gds", str(good_files[0]), "--manifest", str(good_files[1])]) == 0
    assert capsys.readouterr().out.startswith("PASS demo pair: ")
    argv = ["--gds", str(good_files[0]), "--manifest", str(good_files[1]), "--gds", str(bad_files[0]), "--manifest", str(bad_files[1])]
    assert guard_ring.main(argv) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["PASS demo pair", "FAIL demo pair"]


def test_the_command_fails_on_an_unreadable_input(tmp_path, capsys):
    _, manifest = one_ring(tmp_path)
    assert guard_ring.main(["--gds", str(tmp_path / "absent.gds"), "--manifest", str(manifest)]) == 1
    assert capsys.readouterr().out.startswith("FAIL ")


@pytest.mark.parametrize("argv", [[], ["--gds", "a.gds"], ["--gds", "a.gds", "--manifest", "a.json", "--manifest", "b.json"]])
def test_the_command_needs_a_manifest_for_each_gds(argv):
    with pytest.raises(SystemExit) as raised:
        guard_ring.main(argv)
    assert raised.value.code != 0


# the feedback OTA

@pytest.fixture(scope="module")
def fb_ota(provisional_build):
    return provisional_build / "gds" / "fb_ota.gds", provisional_build / "layout" / "fb_ota.guard.json"


def test_every_ring_of_the_op_amp_passes(provisional_build):
    cell, found = guard_ring.check_cell(provisional_build / "gds" / "ff_opamp.gds",
                                        provisional_build / "layout" / "ff_opamp.guard.json")
    assert cell == "ff_opamp" and len(found) == 23
    failures = [f"{name}: {message}" for name, passed, message in found if not passed]
    assert not failures, failures


def test_every_ring_of_the_feedback_ota_passes(fb_ota):
    cell, found = guard_ring.check_cell(*fb_ota)
    assert cell == "fb_ota"
    assert sorted(name for name, _, _ in found) == sorted(["n_pair", "p_pair", "bias_p", "bias_n", "RDC_p", "RDC_n", "RB_p", "RB_n"])
    failures = [f"{name}: {message}" for name, passed, message in found if not passed]
    assert not failures, failures


def test_the_feedback_ota_fails_when_a_pair_lies_outside_its_box(fb_ota, tmp_path):
    gds, manifest = fb_ota
    data = json.loads(manifest.read_text())
    pair = next(entry for entry in data["rings"] if entry["name"] == "n_pair")
    x0, y0, x1, y1 = pair["ring_um"]
    pair["active_um"] = [x1 + 200, y0, x1 + 210, y1]
    moved = tmp_path / "fb_ota.guard.json"
    moved.write_text(json.dumps(data))
    found = {name: (passed, message) for name, passed, message in guard_ring.check_cell(gds, moved)[1]}
    assert found["n_pair"][0] is False and "no gates" in found["n_pair"][1]


def test_the_feedback_ota_fails_with_a_gap_in_the_n_pairs_tap(fb_ota, tmp_path):
    gds, manifest = fb_ota
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("fb_ota_nmos_pair")
    tap = layout.find_layer(65, 44)
    box = cell.bbox_per_layer(tap)
    cut = db.Region(cell.shapes(tap)) - db.Region(db.Box(box.left, box.center().y - 500, box.left + 1000, box.center().y + 500))
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(cut)
    broken = tmp_path / "fb_ota.gds"
    layout.write(str(broken))
    found = {name: passed for name, passed, _ in guard_ring.check_cell(broken, manifest)[1]}
    assert found == {"n_pair": False, "p_pair": True, "bias_p": True, "bias_n": True,
                     "RDC_p": True, "RDC_n": True, "RB_p": True, "RB_n": True}
