"""OTA sizing: targets, worst-corner picks, the current budget and the op check."""

import json
import math
from pathlib import Path

import pytest

from subris import BUILD
from subris.sizing import ota
from subris.sizing.multiplicity import MultiplicityError, ota_devices

OTA_BUDGET_A = 1.10e-3


@pytest.fixture(scope="module")
def op_check(built):
    return built("sizing/ota_check.json")


# gm targets

class _Context:
    margin = 1.05
    floor = 111.478
    floor_allowance = 0.01


@pytest.mark.parametrize("least, expected", [(100.0, 111.478 * 1.01), (110.0, 115.5)],
                         ids=["floor_binds", "margin_binds"])
def test_operating_gm_r1_is_the_greater_of_margin_and_floor(least, expected):
    from subris.sizing import codesign
    assert codesign.operating_gm_r1(_Context, least) == pytest.approx(expected)


def test_sizing_takes_its_network_and_gm_r1_from_the_co_design(design):
    chosen = design["codesign"]["chosen"]
    for key in ("r1_ohm", "r2_ohm", "c1_f", "c2_f", "rd_ohm"):
        assert design["network"][key] == chosen["network"][key], key
    closed = design["network"]["closed_form"]
    assert closed["least_gm_r1"] == pytest.approx(closed["least_gm_s"] * closed["r1_ohm"], rel=1e-12)
    for name, row in design["ota"]["corners"].items():
        assert row["gm_target_s"] * row["r1_ohm"] == pytest.approx(chosen["gm_r1"], rel=1e-9), name


# worst corner

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_greater_in_either_order(order):
    values = {"a": 1.0e-3, "b": 1.2e-3}
    rows = {name: {"i_total_a": values[name]} for name in order}
    assert ota.worst(rows, "i_total_a") == ("b", 1.2e-3)


@pytest.mark.parametrize("rows", [{}, {"a": {"i_total_a": math.nan}}, {"a": {"i_total_a": "1 mA"}}])
def test_worst_refuses_empty_or_garbled_rows(rows):
    with pytest.raises(ota.SizingError):
        ota.worst(rows, "i_total_a")


def test_worst_refuses_a_missing_figure():
    with pytest.raises(KeyError):
        ota.worst({"a": {"gm_s": 1.0}}, "i_total_a")


# budget

def test_budget_just_under_meets_and_just_past_fails():
    assert ota.budget_check({"x": {"i_total_a": 1.0999e-3}}, OTA_BUDGET_A)["meets"]
    assert not ota.budget_check({"x": {"i_total_a": 1.1001e-3}}, OTA_BUDGET_A)["meets"]


def test_sized_budget_record_is_consistent(design):
    budget = design["ota"]["budget"]
    rows = design["ota"]["corners"]
    assert budget["i_total_a"] == max(row["i_total_a"] for row in rows.values())
    assert budget["budget_a"] == OTA_BUDGET_A
    assert budget["meets"] == (budget["i_total_a"] <= OTA_BUDGET_A)


def test_ota_current_for_both_halves_within_budget_at_every_corner(design):
    worst = max(design["ota"]["corners"].items(), key=lambda item: item[1]["i_total_a"])
    assert worst[1]["i_total_a"] <= OTA_BUDGET_A, (
        f"{worst[0]}: {worst[1]['i_total_a'] * 1e3:.3f} mA for both halves")


# sized design

def test_every_corner_meets_its_gm_target_within_density_and_length(design):
    # the co-design's bounds: L from 0.5 um and density inside the tables' grid
    sized = design["ota"]
    assert sized["l_um"] >= 0.5
    assert len(sized["corners"]) == 9
    for name, row in sized["corners"].items():
        assert row["gm_s"] >= row["gm_target_s"] * (1 - 1e-6), name
        assert row["density_a_per_um"] <= 4e-6 * (1 + 1e-9), name


def test_rdc_doublet_below_20_khz_at_every_corner(design):
    for name, row in design["ota"]["corners"].items():
        assert row["rdc_doublet_hz"] <= 20e3, name


# operating point against the tables

@pytest.mark.parametrize("figure, tolerance", [
    ("i_half", 0.02), ("gmn", 0.02), ("gmp", 0.02), ("go", 0.05), ("vgs_n", 0.02),
    ("mirror_ratio", 0.02), ("replica_ratio", 0.01),
])
def test_simulated_operating_point_matches_the_tables(op_check, figure, tolerance):
    assert len(op_check["errors"]) == 9
    for name, errors in op_check["errors"].items():
        assert abs(errors[figure]) <= tolerance, f"{name}: {figure} off by {errors[figure]:.2%}"


# multiplicity helper

def _ota(**changes):
    base = {"finger_w_um": 10.0, "l_um": 1.0, "unit_fingers": 10,
            "mirror": {"ratio": 120, "reference_fingers": 2},
            "loop": {"n_ratio": 1, "p_fingers": 2, "p_ratio": 1, "l_um": 2.0},
            "rdc": {"w_um": 0.35, "segment_l_um": 50.0, "segments": 27},
            "rb": {"w_um": 0.35, "segment_l_um": 50.0, "segments": 14},
            "cls": {"unit_um": 20.0, "units": 24}, "cc": {"unit_um": 20.0, "units": 2}}
    base.update(changes)
    return base


def test_main_devices_carry_ratio_times_the_reference_fingers():
    devices = {d["name"]: d for d in ota_devices(_ota())}
    assert devices["MP_p"]["m"] == 240 and devices["MPD"]["m"] == 2
    assert devices["MN_n"]["m"] == 240 and devices["MND"]["m"] == 2
    assert devices["CLS_p"]["top"] == "gp_p" and devices["CLS_p"]["m"] == 24


@pytest.mark.parametrize("changes", [
    {"mirror": {"ratio": 120.5, "reference_fingers": 2}},
    {"mirror": {"ratio": 121, "reference_fingers": 2}},
    {"rdc": {"w_um": 0.5, "segment_l_um": 50.0, "segments": 27}},
    {"cls": {"unit_um": 20.0, "units": 0}},
])
def test_multiplicity_refuses_fractions_odd_units_and_unknown_widths(changes):
    with pytest.raises(MultiplicityError):
        ota_devices(_ota(**changes))


def test_sizing_refuses_a_missing_or_stale_network(tmp_path):
    from subris import target
    from subris.sizing import design as sizing_design

    data = target.load("targets/reference.toml")
    with pytest.raises(ota.SizingError):
        sizing_design.solved_network(tmp_path / "design.json", data)
    stale = json.loads(json.dumps(data))
    stale["network"]["rd_ohm"] = 3000.0
    (tmp_path / "design.json").write_text(json.dumps({"target": data["target"], "solved_from": stale,
                                                      "network": {"r1_ohm": 1.0}}))
    with pytest.raises(ota.SizingError):
        sizing_design.solved_network(tmp_path / "design.json", data)
    (tmp_path / "design.json").write_text(json.dumps({"target": data["target"], "solved_from": data,
                                                      "network": {"r1_ohm": 1.0}}))
    assert sizing_design.solved_network(tmp_path / "design.json", data) == {"r1_ohm": 1.0}
    # sized again: the closed form's network, not the block's
    (tmp_path / "design.json").write_text(json.dumps({"target": data["target"], "solved_from": data,
                                                      "network": {"r1_ohm": 2.0, "closed_form": {"r1_ohm": 1.0}}}))
    assert sizing_design.solved_network(tmp_path / "design.json", data) == {"r1_ohm": 1.0}


# the replica loop with its long NMOS mirror (second review, R3.3)

@pytest.mark.parametrize("corner", [("tt_27c", "tt", 27), ("ff_m40c", "ff", -40), ("ss_125c", "ss", 125)],
                         ids=lambda c: c[0])
def test_replica_loop_rises_without_ringing_after_a_reference_step(design, corner, tmp_path):
    import jinja2

    from subris import spice
    from subris.sizing.corners import RESCAP

    name, process, temp = corner
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "cases" / "sizing"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("replica_step.spice.j2").render(
        corner=name, models=spice.model_lines(process, RESCAP[process], RESCAP[process]), temp=temp,
        netlist=(BUILD / "netlist" / f"{design['ota']['cell']}.spice").resolve(), vdd=design["ota"]["vdd"],
        iref=design["ota"]["corners"][name]["iref_a"], cell=design["ota"]["cell"])
    run, = spice.run_all([spice.Run(f"replica_{name}", deck)], tmp_path)
    found = spice.measures(run.log)
    # CC holds the loop's pole at iref, so the current creeps up for tens of microseconds
    assert found["i_end"] > found["i_before"]
    assert found["i_most"] <= found["i_end"] * (1 + 1e-4)
    assert found["i_least"] >= found["i_before"] * (1 - 1e-4)
