"""The OTA's constant-gm reference: its sizing's inputs, pickers, gm R1 at the corners, start-up and layout."""

import copy
import json
import math
import shutil
import subprocess
import sys

import pytest

from subris import BUILD, ROOT
from subris.layout import ota_reference as layout
from subris.layout.magic import LayoutError
from subris.netlist import writer
from subris.sizing.multiplicity import PFET
from subris.sizing import ota_reference as reference

START_CORNERS = ["tt", "ss_m40c_3v0"]
BOLTZMANN_OVER_Q = 8.617333e-5
# slope factor of the kit's thick-oxide NMOS for the hand calculation, a usual value for a bulk device
SLOPE_FACTOR = 1.4


@pytest.fixture(scope="module")
def sized(design):
    if "ota_reference" not in design:
        pytest.fail("build/design.json has no ota_reference section: run `subris reference size` first")
    return design


# inputs

@pytest.mark.parametrize("path", [("ota",), ("ota", "corners"), ("ota", "mirror"), ("passives", "r1_unit"),
                                  ("solved_from", "ota", "gm_r1_floor")])
def test_a_missing_design_entry_fails(sized, path):
    broken = copy.deepcopy(sized)
    parent = broken
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(reference.ReferenceError):
        reference.read_design(broken)


@pytest.mark.parametrize("path, value", [(("ota", "l_um"), "0.5"), (("ota", "corners", "tt_27c", "iref_a"), float("nan")),
                                         (("ota", "mirror", "reference_fingers"), 1.5), (("passives", "r1_unit", "w_um"), 1.0),
                                         (("solved_from", "ota", "floor_allowance"), -0.01)])
def test_a_garbled_design_entry_fails(sized, path, value):
    broken = copy.deepcopy(sized)
    parent = broken
    for key in path[:-1]:
        parent = parent[key]
    parent[path[-1]] = value
    with pytest.raises(reference.ReferenceError):
        reference.read_design(broken)


def test_a_garbled_reference_section_fails(sized):
    section = copy.deepcopy(sized["ota_reference"])
    del section["resistor"]["segment_l_um"]
    with pytest.raises(reference.ReferenceError):
        reference.devices(section)
    section = copy.deepcopy(sized["ota_reference"])
    section["resistor"]["output_segments"] = 3
    with pytest.raises(reference.ReferenceError):
        reference.devices(section)


def test_checks_and_layout_fail_without_the_section(sized, tmp_path):
    bare = {key: value for key, value in sized.items() if key != "ota_reference"}
    with pytest.raises(reference.ReferenceError):
        reference.startup(bare, tmp_path)
    with pytest.raises(reference.ReferenceError):
        reference.check(bare, tmp_path)
    with pytest.raises(LayoutError):
        layout.Builder(bare)


# pickers

@pytest.mark.parametrize("values, least, greatest", [((1.0, 2.0), "a", "b"), ((2.0, 1.0), "b", "a")])
def test_least_and_greatest_in_both_orders(values, least, greatest):
    rows = {"a": {"gm_r1": values[0]}, "b": {"gm_r1": values[1]}}
    assert reference.least(rows)[0] == least
    assert reference.greatest(rows)[0] == greatest


def test_a_pick_over_a_figure_that_is_not_a_number_fails():
    with pytest.raises(reference.ReferenceError):
        reference.least({"a": {"gm_r1": 112.0}, "b": {"gm_r1": float("nan")}})
    with pytest.raises(reference.ReferenceError):
        reference.greatest({})


def test_the_floor_verdict_just_either_side_of_the_floor():
    floor = 111.478
    assert reference.floor_verdict({"a": {"gm_r1": floor}, "b": {"gm_r1": 120.0}}, floor)["holds_floor"]
    below = reference.floor_verdict({"a": {"gm_r1": 120.0}, "b": {"gm_r1": floor - 1e-6}}, floor)
    assert not below["holds_floor"] and below["corner"] == "b"


# netlist and layout

def test_the_netlist_is_the_cell_with_its_ports_and_replica_devices(sized):
    text = writer.reference_netlist(sized)
    assert ".subckt ota_reference iref vdd vss" in text
    ota = sized["ota"]
    section = sized["ota_reference"]
    devices = {device["name"]: device for device in reference.devices(section)}
    for name in ("MN1", "MN2", "MNO", "MP1", "MP2"):
        assert (devices[name]["l"], devices[name]["w"]) == (ota["l_um"], ota["finger_w_um"])
    assert devices["MN2"]["m"] == section["ratio"] * devices["MN1"]["m"]
    assert devices["RC"]["w"] == sized["passives"]["r1_unit"]["w_um"]
    assert devices["RC"]["segments"] == section["output_ratio"] * devices["RO"]["segments"]
    assert devices["MNCO"]["d"] == "iref"


@pytest.mark.parametrize("ratio, output", [(8, 2), (4, 2), (6, 1)])
def test_the_core_row_shares_one_centroid(ratio, output):
    order = layout.centroid_order(ratio, output)
    assert order.count("MN2") == ratio and order.count("MNO") == ratio * output and order.count("MN1") == 1
    assert len({layout.centroid(order, name) for name in ("MN1", "MN2", "MNO")}) == 1


def test_an_odd_split_of_the_core_row_fails():
    with pytest.raises(LayoutError):
        layout.centroid_order(7, 1)


def test_the_layout_passes_the_guard_ring_rule(sized, tmp_path):
    from subris.layout import __main__ as layout_cli
    from subris.rules import guard_ring
    assert shutil.which("magic"), "magic is not on PATH"
    assert layout_cli.main(["--design", str(BUILD / "design.json"), "--out", str(tmp_path)]) == 0
    cell, results = guard_ring.check_cell(tmp_path / "gds" / "ota_reference.gds", tmp_path / "layout" / "ota_reference.guard.json")
    assert cell == "ota_reference"
    assert len(results) == 9 and all(passed for _, passed, _ in results), results


# simulation

def test_gm_r1_holds_the_floor_at_every_specification_corner(sized, tmp_path):
    corners = reference.run_corners(sized)[:-9]
    assert len(corners) == 13
    figures = reference.evaluate(sized, sized["ota_reference"], tmp_path, corners)
    verdict = reference.floor_verdict(figures, sized["solved_from"]["ota"]["gm_r1_floor"])
    assert verdict["holds_floor"], verdict


def test_the_reference_current_against_a_hand_calculation(sized, tmp_path):
    """Weak inversion gives I R = n kT/q ln(K) for the core; the OTA's sink is output_ratio times that."""
    section = sized["ota_reference"]
    corners = [c for c in reference.run_corners(sized) if c.name == "tt"]
    figures = reference.evaluate(sized, section, tmp_path, corners)
    simulated = figures["tt@3.3"]["i_sink_a"]
    resistor = section["resistor"]
    unit = sized["passives"]["r1_unit"]
    segment = sized["passives"]["corners"]["tt_27c"]["r1_unit_ohm"] * resistor["segment_l_um"] / unit["l_um"]
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    hand = section["output_ratio"] * SLOPE_FACTOR * thermal * math.log(section["ratio"]) / (resistor["core_segments"] * segment)
    assert 0.8 < simulated / hand < 1.25, (simulated, hand)


def _patched_copy(tmp_path):
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "subris", copy_root / "subris", ignore=shutil.ignore_patterns("__pycache__"))
    (copy_root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "filtering_tia.limits.toml", copy_root / "signoff")
    patch = ROOT / "tests" / "faults" / "ota_reference_startup_removed.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy_root, check=True, capture_output=True)
    (copy_root / "build").mkdir()
    shutil.copy(BUILD / "design.json", copy_root / "build")
    return copy_root


def test_every_ramp_reaches_the_operating_point(sized, tmp_path):
    rows = reference.startup(sized, tmp_path, corners=START_CORNERS)
    assert len(rows) == 2 * len(START_CORNERS)
    assert all(row["reached"] for row in rows.values()), reference.startup_table(rows)


def test_without_the_start_up_a_ramp_misses(sized, tmp_path):
    copy_root = _patched_copy(tmp_path)
    text = (copy_root / "subris" / "sizing" / "ota_reference.py").read_text()
    assert 'fet("MSI", NFET, "gp", "vss", "gn"' in text, "the patch did not land"
    done = subprocess.run([sys.executable, "-m", "subris.cli", "--build", str(copy_root / "build"), "reference", "startup",
                           *[word for corner in START_CORNERS for word in ("--corner", corner)]],
                          cwd=copy_root, capture_output=True, text=True, env={"PYTHONPATH": str(copy_root), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert "corner" in done.stdout, done.stdout + done.stderr
    assert done.returncode == 1 and "MISSED" in done.stdout, done.stdout + done.stderr
    rows = json.loads((copy_root / "build" / "ota_reference_startup.json").read_text())
    assert len(rows) == 2 * len(START_CORNERS)

    # the zero-current state also shows as a second operating point
    script = ("import json, sys; from subris.sizing import ota_reference as r; "
              "design = json.loads(open(sys.argv[1]).read()); "
              "points = r.operating_points(design, sys.argv[2], corners=['tt']); "
              "print(json.dumps({c: row['unique'] for c, row in points.items()}))")
    done = subprocess.run([sys.executable, "-c", script, str(copy_root / "build" / "design.json"), str(tmp_path / "points")],
                          cwd=copy_root, capture_output=True, text=True, env={"PYTHONPATH": str(copy_root), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert json.loads(done.stdout.splitlines()[-1]) == {"tt": False}


def test_one_operating_point_from_every_initial_guess(sized, tmp_path):
    points = reference.operating_points(sized, tmp_path, corners=START_CORNERS)
    assert all(row["unique"] for row in points.values()), reference.points_table(points)


def test_the_reference_supply_current_is_the_sum_of_its_pmos_sources(sized, tmp_path):
    """The reported current, read at the cell's supply source, against its PMOS devices' own drain currents."""
    from subris import spice
    section = sized["ota_reference"]
    corner = next(c for c in reference.run_corners(sized) if c.name == "tt")
    netlists = reference._write_netlists(sized, section, tmp_path / "netlist")
    deck = reference.op_deck(sized, corner, netlists)
    pmos = [d["name"] for d in reference.devices(section) if d["kind"] == "fet" and d["s"] == "vdd"]
    lets = "".join(f"let id_{name.lower()} = @m.xref.x{name.lower()}.m{PFET}[id]\nprint id_{name.lower()}\n" for name in pmos)
    deck = deck.replace("ac lin", lets + "ac lin", 1)
    done = spice.run_all([spice.Run("sum", deck)], tmp_path, 1)[0]
    found = spice.measures(done.log)
    total = sum(abs(found[f"id_{name.lower()}"]) for name in pmos)
    assert len(pmos) == 5
    assert found["i_reference_a"] == pytest.approx(total, rel=1e-3)
    assert found["i_reference_a"] > 2 * found["i_sink_a"] / section["output_ratio"]


# the block's current table on the reference

@pytest.mark.parametrize("order", [("tt_27c", "ff_125c"), ("ff_125c", "tt_27c")])
def test_the_current_verdict_takes_the_greatest_corner_in_either_order(order):
    values = {"tt_27c": 1.4e-3, "ff_125c": 1.6e-3}
    rows = {name: {"total_a": values[name]} for name in order}
    table = reference.current_verdict(rows, 1.5e-3)
    assert (table["worst_corner"], table["worst_a"], table["meets"]) == ("ff_125c", 1.6e-3, False)


@pytest.mark.parametrize("total, meets", [(1.5e-3, True), (1.5001e-3, False)], ids=["at the limit", "just past it"])
def test_the_current_verdict_just_inside_and_past_the_limit(total, meets):
    assert reference.current_verdict({"ff_125c": {"total_a": total}}, 1.5e-3)["meets"] is meets


def test_a_block_table_without_the_op_amps_currents_fails(design):
    broken = json.loads(json.dumps(design))
    broken.pop("ff_opamp")
    with pytest.raises(reference.ReferenceError, match="op-amp"):
        reference.block_table(broken, "unused")


def test_the_block_table_in_design_json_adds_its_branches(design):
    table = design["block_current"]["with_reference"]
    assert set(table["corners"]) == {"tt_m40c", "tt_27c", "tt_125c", "ss_m40c", "ss_27c", "ss_125c",
                                     "ff_m40c", "ff_27c", "ff_125c"}
    for name, row in table["corners"].items():
        assert row["total_a"] == pytest.approx(row["ota_a"] + row["reference_a"] + row["opamp_a"], rel=1e-12)
        assert row["opamp_a"] == design["ff_opamp"]["corners"][name]["current_a"]
