import copy
import json
import shutil
from pathlib import Path

import pytest

from subris.layout import __main__ as cli
from subris.layout import fb_ota, ff_opamp, mos, passives
from subris.layout.fb_ota import Builder, DUMMY_FINGERS
from subris.layout.magic import LayoutError, Rect, Script
from subris.sizing.multiplicity import MultiplicityError, opamp_devices, ota_devices

ROOT = Path(__file__).resolve().parents[1]
PROVISIONAL = json.loads((ROOT / "tests" / "cases" / "design_provisional.json").read_text())


def design(**changes):
    result = copy.deepcopy(PROVISIONAL)
    ota = result["ota"]
    for path, value in changes.items():
        node = ota
        *parents, key = path.split("__")
        for parent in parents:
            node = node[parent]
        node[key] = value
    return result


def devices_of(design_json):
    return {device["name"]: device for device in ota_devices(design_json["ota"])}


# patterns

@pytest.mark.parametrize("units", range(10, 27))
def test_common_centroid_balances_every_size(units):
    grid = mos.common_centroid(units, 14590, 11000)
    assert sum(row.count("A") for row in grid) == units
    assert sum(row.count("B") for row in grid) == units
    assert mos.centroid(grid, "A") == mos.centroid(grid, "B")
    for row in grid:
        filled = [c for c, cell in enumerate(row) if cell]
        assert all(row[c] for c in range(filled[0], filled[-1] + 1)), "a hole inside a row"


@pytest.mark.parametrize("units", [10, 13, 18, 25])
def test_every_row_has_dummies_at_both_ends(units):
    grid = mos.common_centroid(units, 14590, 11000)
    rows = mos.pair_rows(grid, ("MN_p", "out_p", "in_p"), ("MN_n", "out_n", "in_n"), 10, DUMMY_FINGERS, "vss")
    for row in rows:
        for end in (row[0], row[-1]):
            assert end.device is None and end.nets == ("vss",) * 3
        assert {slot.device for slot in row} - {None} <= {"MN_p", "MN_n"}


@pytest.mark.parametrize("units", [10, 13, 18, 25])
def test_each_gap_between_rows_holds_one_gate_net(units):
    grid = mos.common_centroid(units, 14590, 11000)
    rows = mos.pair_rows(grid, ("MN_p", "out_p", "in_p"), ("MN_n", "out_n", "in_n"), 10, DUMMY_FINGERS, "vss")
    for gap in range(len(rows) + 1):
        below = [slot for slot in rows[gap - 1] if slot.up] if gap else []
        above = [slot for slot in rows[gap] if not slot.up] if gap < len(rows) else []
        assert len({slot.nets[1] for slot in below + above if slot.device}) <= 1
        for column in range(len(rows[0])):
            facing = [row[column] for row, slots in ((rows[gap - 1], below), (rows[gap] if gap < len(rows) else [], above))
                      if row and row[column] in slots]
            assert len(facing) <= 1, f"gate contacts face each other in gap {gap}, column {column}"


def test_no_pattern_for_nothing():
    with pytest.raises(mos.PatternError):
        mos.common_centroid(0, 14590, 11000)


# the cell, built as Tcl without running Magic

def test_unit_counts_follow_the_device_table():
    builder = Builder(PROVISIONAL).build()
    table = devices_of(PROVISIONAL)
    unit = PROVISIONAL["ota"]["unit_fingers"]
    for key, names in (("n_pair", ("MN_p", "MN_n")), ("p_pair", ("MP_p", "MP_n"))):
        slots = [slot for slot, _ in builder.placed[key].block.placed]
        for name in names:
            fingers = [slot.fingers for slot in slots if slot.device == name]
            assert set(fingers) == {unit} and len(fingers) * unit == table[name]["m"]
    for key in ("bias_p", "bias_n"):
        for slot, _ in builder.placed[key].block.placed:
            if slot.device:
                assert slot.fingers == table[slot.device]["m"]
    for key in ("RDC", "RB"):
        assert builder.placed[f"{key}_p"].block.segments == table[f"{key}_p"]["segments"]
        assert len(builder.placed[f"{key}_p"].block.bodies) == table[f"{key}_p"]["segments"]
    bank = builder.placed["bank"].block
    for name in ("CLS_p", "CC", "CLS_n"):
        assert list(bank.slots.values()).count(name) == table[name]["m"]


def test_manifest_rings_enclose_their_pairs():
    builder = Builder(PROVISIONAL).build()
    manifest = builder.manifest()
    pairs = [ring for ring in manifest["rings"] if ring["kind"] == "pair"]
    kinds = {tuple(pair["devices"]): (pair["ring"], pair["net"]) for pair in pairs}
    assert kinds == {("MN_p", "MN_n"): ("substrate", "vss"), ("MP_p", "MP_n"): ("nwell", "vdd")}
    for ring in manifest["rings"]:
        (ax0, ay0, ax1, ay1), (rx0, ry0, rx1, ry1) = ring["active_um"], ring["ring_um"]
        assert rx0 < ax0 < ax1 < rx1 and ry0 < ay0 < ay1 < ry1


def test_ports_are_labelled_in_order():
    text = Builder(PROVISIONAL).build().script.text()
    found = [line.split()[1] for line in text.splitlines() if line.strip().startswith("label ")]
    assert found == ["in_p", "in_n", "out_p", "out_n", "iref", "vdd", "vss"]
    assert [line.split()[2] for line in text.splitlines() if line.strip().startswith("port make")] == [str(n) for n in range(1, 8)]


@pytest.mark.parametrize("changes", [
    {"mirror__ratio": 50, "mirror__reference_fingers": 2},
    {"mirror__ratio": 65, "mirror__reference_fingers": 2},
    {"mirror__ratio": 130, "mirror__reference_fingers": 2},
    {"rdc__segments": 10, "rb__segments": 60},
    {"rdc__segments": 61, "rb__segments": 11},
    {"cls__units": 4, "cc__units": 1},
    {"cls__units": 30, "cc__units": 5},
])
def test_the_generator_follows_the_design(changes):
    builder = Builder(design(**changes)).build()
    table = devices_of(design(**changes))
    assert builder.placed["RDC_p"].block.segments == table["RDC_p"]["segments"]
    assert sum(1 for slot, _ in builder.placed["n_pair"].block.placed if slot.device == "MN_p") * 10 == table["MN_p"]["m"]
    assert "gds" not in builder.script.text()


def test_fingers_that_do_not_split_into_units_fail():
    with pytest.raises(MultiplicityError):
        Builder(design(mirror__ratio=91, mirror__reference_fingers=2))


def test_capacitors_of_unlike_units_are_refused():
    with pytest.raises(LayoutError):
        Builder(design(cc__unit_um=15.0))


def test_command_fails_without_magic(tmp_path, monkeypatch):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(PROVISIONAL))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["--design", str(path), "--out", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build" / "gds" / "fb_ota.gds").exists()


def test_magic_writes_both_cells_and_their_manifests(provisional_build):
    for cell in ("fb_ota", "ff_opamp"):
        assert (provisional_build / "gds" / f"{cell}.gds").stat().st_size > 100_000, cell
    manifest = json.loads((provisional_build / "layout" / "fb_ota.guard.json").read_text())
    assert [ring["name"] for ring in manifest["rings"]] == ["n_pair", "p_pair", "bias_p", "bias_n", "RDC_p", "RDC_n", "RB_p", "RB_n"]
    manifest = json.loads((provisional_build / "layout" / "ff_opamp.guard.json").read_text())
    assert manifest["cell"] == "ff_opamp" and manifest["rings"][3]["name"] == "input_pair"


# bank rows against the spines

GROUPS = [passives.Group("CLS_p", "gp_p", "in_p", 24, "left"), passives.Group("CC", "iref", "vdd", 2, "left"),
          passives.Group("CLS_n", "gp_n", "in_n", 24, "right")]
BELOW = Rect(-70000, 0, 70000, 180000)


def test_bank_rows_pass_over_a_count_whose_exit_meets_another_spine():
    free = fb_ota.bank_rows(GROUPS, 20000, BELOW)
    net, x0, x1 = fb_ota.bank_exits(GROUPS, 20000, free)[-1]
    spines = [("out_n", (x0 + x1) // 2)]
    rows = fb_ota.bank_rows(GROUPS, 20000, BELOW, spines)
    assert rows != free
    assert not fb_ota.clashes(fb_ota.bank_exits(GROUPS, 20000, rows), spines)


@pytest.mark.parametrize("spine, clash", [
    (("in_n", 1000), False),                               # its own net
    (("gp_n", -fb_ota.SPINE_CLEAR + 1), True),             # just inside the clearance, either side
    (("gp_n", 2000 + fb_ota.SPINE_CLEAR - 1), True),
    (("gp_n", -fb_ota.SPINE_CLEAR), False),                # just past it
    (("gp_n", 2000 + fb_ota.SPINE_CLEAR), False),
])
def test_a_spine_clashes_only_with_another_nets_exit_inside_the_clearance(spine, clash):
    assert bool(fb_ota.clashes([("in_n", 0, 2000)], [spine])) == clash


def test_bank_rows_fail_when_every_count_meets_a_spine():
    spines = [("out_n", x) for x in range(-400000, 400000, 1000)]
    with pytest.raises(LayoutError):
        fb_ota.bank_rows(GROUPS, 20000, BELOW, spines)


# the feed-forward op-amp

def opamp_builder(design_json=PROVISIONAL):
    return ff_opamp.Builder(design_json).build()


def test_the_opamp_builds_from_the_provisional_design():
    builder = opamp_builder()
    table = {device["name"]: device for device in opamp_devices(PROVISIONAL["ff_opamp"])}
    for name, a, b in ff_opamp.PAIRS:
        slots = [slot for slot, _ in builder.placed[name].block.placed]
        for device in (a, b):
            assert sum(slot.fingers for slot in slots if slot.device == device) == table[device]["m"]
    for name in ("RS_p", "RV_b"):
        assert len(builder.placed[name].block.bodies) == table[name]["segments"]
    assert list(builder.bank.block.slots.values()).count("CC_n") == table["CC_n"]["m"]


def test_the_input_pair_is_common_centroid_with_dummies_at_both_row_ends():
    pair = opamp_builder().placed["input_pair"].block
    assert mos.centroid(pair.grid, "A") == mos.centroid(pair.grid, "B")
    for row in pair.rows:
        for end in (row[0], row[-1]):
            assert end.device is None and end.nets == ("vss",) * 3
        assert {slot.nets[2] for slot in row if slot.device} == {"tail"}


def test_every_opamp_port_has_a_label_and_the_internal_outputs_plain_ones():
    text = opamp_builder().script.text().splitlines()
    labels = [line.split()[1] for line in text if line.strip().startswith("label ")]
    ports = [line.split()[2] for line in text if line.strip().startswith("port make")]
    assert [label for label in labels if label in ff_opamp.PORTS] == ff_opamp.PORTS
    assert {"o_p", "o_n"} <= set(labels)
    assert ports == [str(n) for n in range(1, 8)]


def test_the_manifest_lists_the_input_pair_on_its_tail():
    manifest = opamp_builder().manifest()
    entry = next(ring for ring in manifest["rings"] if ring["name"] == "input_pair")
    assert (entry["kind"], entry["devices"], entry["ring"], entry["net"]) == ("pair", ["M1_p", "M1_n"], "substrate", "vss")
    table = {device["name"]: device for device in opamp_devices(PROVISIONAL["ff_opamp"])}
    assert {table[name]["s"] for name in entry["devices"]} == {"tail"}
    assert len(manifest["rings"]) == len({ring["name"] for ring in manifest["rings"]}) == 23


def test_unequal_input_devices_are_refused(monkeypatch):
    def garbled(opamp):
        devices = opamp_devices(opamp)
        for device in devices:
            if device["name"] == "M1_n":
                device["m"] += 2
        return devices

    monkeypatch.setattr(ff_opamp, "opamp_devices", garbled)
    with pytest.raises(LayoutError, match="M1_p and M1_n"):
        opamp_builder()


def test_a_missing_device_is_refused(monkeypatch):
    monkeypatch.setattr(ff_opamp, "opamp_devices", lambda opamp: [d for d in opamp_devices(opamp) if d["name"] != "MSL"])
    with pytest.raises(LayoutError, match="MSL"):
        opamp_builder()


def test_a_pair_of_single_fingers_is_common_centroid_only_where_it_may_be_side_by_side():
    device = {"name": "MC1", "model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 5.0, "l": 1.0, "m": 1}
    assert ff_opamp.pair_unit(device, centroid=False) == (1, [["A", "B"]])
    with pytest.raises(LayoutError):
        ff_opamp.pair_unit(device)


def test_a_folded_row_keeps_every_finger():
    fets = [{"name": name, "m": m} for name, m in (("MB", 2), ("MT", 30), ("MCT", 4))]
    for rows in range(1, 5):
        lines = ff_opamp.fold(fets, rows)
        assert len(lines) <= rows and len({len(line) for line in lines}) == 1
        for fet in fets:
            assert sum(count for line in lines for device, count in line if device is fet) == fet["m"]


@pytest.mark.parametrize("gap, clash", [(139, True), (140, False)])
def test_wires_of_two_nets_clash_just_under_the_spacing(gap, clash):
    first, second = Rect(0, 0, 1000, 400), Rect(1000 + gap, 0, 2000, 400)
    assert bool(ff_opamp.clashes({"m2": [(first, "a"), (second, "b")]})) == clash
    assert bool(ff_opamp.clashes({"m2": [(second, "b"), (first, "a")]})) == clash


def test_wires_of_one_net_clash_unless_they_touch():
    assert ff_opamp.clashes({"m2": [(Rect(0, 0, 1000, 400), "a"), (Rect(1100, 0, 2000, 400), "a")]})
    assert not ff_opamp.clashes({"m2": [(Rect(0, 0, 1000, 400), "a"), (Rect(1000, 0, 2000, 400), "a")]})


def test_the_wiring_check_fails_on_a_short():
    wires = ff_opamp.Wires(Script())
    wires.paint("m3", Rect(0, 0, 1000, 600), "cms")
    wires.paint("m3", Rect(500, 0, 1500, 600), "cmr")
    with pytest.raises(LayoutError, match="cms|cmr"):
        wires.check()


@pytest.mark.parametrize("order", [1, -1])
def test_a_link_takes_the_nearest_free_height(order):
    # each obstacle bans its span widened by the spacing (140) and the stack's half height (350)
    obstacles = [(Rect(-1000, 9000, 1000, 10000), "a"), (Rect(-1000, 12000, 1000, 13000), "b")][::order]
    shapes = {"m2": obstacles, "m3": []}
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 9800) == 10490
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 13200) == 13490
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 11000) == 11000
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 11510) == 11510
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 11520) == 11510


def test_no_free_height_gives_none():
    shapes = {"m2": [(Rect(-1000, 0, 1000, 30000), "a")], "m3": []}
    assert ff_opamp.free_level(shapes, [0, 50000], 0, 30000, 15000) is None


def test_a_design_without_the_opamp_lays_out_the_ota_alone(tmp_path, capsys):
    assert shutil.which("magic"), "magic is not on PATH"
    old = {key: value for key, value in PROVISIONAL.items() if key != "ff_opamp"}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(old))
    assert cli.main(["--design", str(path), "--out", str(tmp_path / "build")]) == 0
    assert "only fb_ota" in capsys.readouterr().out
    assert (tmp_path / "build" / "gds" / "fb_ota.gds").is_file()
    assert not (tmp_path / "build" / "gds" / "ff_opamp.gds").exists()
