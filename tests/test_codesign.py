"""Co-design of the OTA with the network: picks, code residuals, constraints, the op-amp's share and hand checks."""

import math

import numpy as np
import pytest

from subris import BUILD, target
from subris.equations import full_model as fm
from subris.equations import nodal
from subris.equations.filtering_tia import Network
from subris.sizing import codesign
from subris.sizing.design import block_current
from subris.sizing.ota import SizingError

BOLTZMANN = 1.380649e-23
STEPS = [0.70 * (1 + code / 15) for code in range(16)]
REFERENCE = Network(r1=8835.0, r2=16890.0, c1=10.71e-12, c2=7.9e-12, rd=2000.0)


# worst and least picks

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_pick_takes_the_greatest_or_least_in_either_order(order):
    values = {"a": 101.0, "b": 107.5}
    ordered = {name: values[name] for name in order}
    assert codesign.pick(ordered) == ("b", 107.5)
    assert codesign.pick(ordered, greatest=False) == ("a", 101.0)


def test_pick_gives_a_tie_to_the_first_listed():
    assert codesign.pick({"x": 1.0, "y": 1.0}) == ("x", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": 1.0, "b": "2"}, {"a": None}])
def test_pick_refuses_empty_or_garbled_figures(values):
    with pytest.raises(SizingError):
        codesign.pick(values)


# the code's residual and the low-C2 network

def test_residual_is_half_the_largest_step():
    assert codesign.residual(STEPS) == pytest.approx(0.5 * (0.70 / 15) / 0.70)


@pytest.mark.parametrize("steps", [[1.0], [0.7, 0.7, 0.8], [0.8, 0.7]])
def test_residual_refuses_codes_that_do_not_rise(steps):
    with pytest.raises(SizingError):
        codesign.residual(steps)


def _passives(r, c):
    return {"tt_27c": {"r1_unit_ohm": 1000.0, "mim_f": 1e-12},
            "x": {"r1_unit_ohm": 1000.0 * r, "mim_f": 1e-12 * c}}


@pytest.mark.parametrize("r, c", [(1.0, 1.0), (1.15, 1.1), (0.86, 0.89)])
def test_low_side_network_leaves_the_rc_product_short_by_the_residual(r, c):
    scaled = codesign.low_side_network(REFERENCE, _passives(r, c), "x", STEPS)
    product = (scaled.r1 * scaled.c1) / (REFERENCE.r1 * REFERENCE.c1)
    assert product == pytest.approx(1 - codesign.residual(STEPS), rel=1e-12)
    assert scaled.c2 / scaled.c1 == pytest.approx(REFERENCE.c2 / REFERENCE.c1, rel=1e-12)
    assert scaled.rd / scaled.r1 == pytest.approx(REFERENCE.rd / REFERENCE.r1, rel=1e-12)


@pytest.mark.parametrize("r, c, k", [(1.6, 1.0, 0.70), (0.6, 1.0, 1.40)])
def test_low_side_network_holds_the_end_code_past_the_bank_range(r, c, k):
    scaled = codesign.low_side_network(REFERENCE, _passives(r, c), "x", STEPS)
    assert scaled.c1 / REFERENCE.c1 == pytest.approx(c * k, rel=1e-12)


# least gm R1 over the corners

def _ratio_of(strengths):
    # (wz/wo)^2 grows with gm R1, as the closed form does
    return lambda corner, gm_r1: math.sqrt(gm_r1 * strengths[corner])


@pytest.mark.parametrize("order", [("ff_125c", "ss_125c"), ("ss_125c", "ff_125c")])
@pytest.mark.parametrize("every", [True, False])
def test_least_gm_r1_is_the_greatest_over_the_corners_in_either_order(order, every):
    strengths = {"ff_125c": 1.0, "ss_125c": 0.9}
    value, corner, found = codesign.least_gm_r1(_ratio_of(strengths), order, lambda c: (20.0, 2000.0),
                                                every=every)
    assert corner == "ss_125c"
    assert value == pytest.approx(100 / 0.9, rel=1e-4)
    if every:
        assert found["ff_125c"] == pytest.approx(100.0, rel=1e-4)


def test_least_gm_r1_fails_where_the_size_cannot_reach_the_ratio():
    strengths = {"a": 1.0, "b": 0.0499}
    with pytest.raises(SizingError, match="b: wz/wo stays below"):
        codesign.least_gm_r1(_ratio_of(strengths), ["a", "b"], lambda c: (20.0, 2000.0))


def test_least_gm_r1_just_inside_the_reach_is_solved():
    value, corner, _ = codesign.least_gm_r1(_ratio_of({"a": 1.0, "b": 0.0501}), ["a", "b"],
                                            lambda c: (20.0, 2000.0))
    assert corner == "b" and value == pytest.approx(100 / 0.0501, rel=1e-4)


@pytest.mark.parametrize("every", [True, False])
def test_a_corner_whose_reach_starts_above_the_running_greatest_binds_at_its_floor(every):
    # a holds from 100 on; b's tables start at 130, where it already holds
    brackets = {"a": (20.0, 2000.0), "b": (130.0, 2000.0)}
    value, corner, _ = codesign.least_gm_r1(_ratio_of({"a": 1.0, "b": 10.0}), ["a", "b"],
                                            lambda c: brackets[c], every=every)
    assert (corner, value) == ("b", 130.0)


def test_least_gm_r1_takes_the_bracket_floor_when_the_ratio_already_holds():
    value, _, _ = codesign.least_gm_r1(_ratio_of({"a": 10.0}), ["a"], lambda c: (20.0, 2000.0))
    assert value == 20.0


# constraints

def _rows(**changes):
    row = {"stable_dm": True, "stable_cm": True, "pm_dm_deg": 50.0, "pm_cm_deg": 50.0, "loop_if_db": 26.0,
           "n_swing_v": 0.020}
    return {"tt_27c": dict(row), "ff_m40c": dict(row, **changes)}


class _Limits:
    least_loop_db = 25.0
    n_swing_limit = 0.032
    least_margin_deg = {"dm": 45.0, "cm": 45.0}


class _Allowed(_Limits):
    # what extraction takes from each margin, added to the least
    least_margin_deg = {"dm": 58.0, "cm": 49.0}


def test_a_setting_just_inside_every_constraint_is_kept():
    assert codesign.refusal(_Limits, _rows(pm_dm_deg=45.0, pm_cm_deg=45.0, loop_if_db=25.0,
                                           n_swing_v=0.032)) is None


@pytest.mark.parametrize("changes, says", [
    ({"pm_dm_deg": 44.99}, "differential margin"),
    ({"pm_cm_deg": 44.99}, "common-mode margin"),
    ({"loop_if_db": 24.99}, "loop gain at the IF"),
    ({"stable_dm": False}, "right half plane"),
    ({"stable_cm": False}, "right half plane"),
    ({"pm_dm_deg": -math.inf}, "differential margin"),
    ({"n_swing_v": 0.0321}, "N swings"),
])
def test_a_setting_just_past_a_constraint_is_refused_at_its_corner(changes, says):
    reason = codesign.refusal(_Limits, _rows(**changes))
    assert reason.startswith("ff_m40c") and says in reason


@pytest.mark.parametrize("changes, refused", [
    ({"pm_dm_deg": 58.0, "pm_cm_deg": 49.0}, None),
    ({"pm_dm_deg": 57.99, "pm_cm_deg": 49.0}, "differential margin"),
    ({"pm_dm_deg": 58.0, "pm_cm_deg": 48.99}, "common-mode margin"),
], ids=["at_both", "dm_just_under", "cm_just_under"])
def test_an_allowance_raises_each_least_margin(changes, refused):
    rows = _rows(**changes)
    rows["tt_27c"].update(pm_dm_deg=60.0, pm_cm_deg=60.0)
    reason = codesign.refusal(_Allowed, rows)
    assert (reason is None) if refused is None else (refused in reason and reason.startswith("ff_m40c"))


# the op-amp's share

BUDGET = codesign.OpAmpBudget(input_pair_a=150e-6, cmfb_a=20e-6, class_a_ratio=2.0, output_gm_id=8.0,
                              output_own_f=0.5e-12)


def test_op_amp_output_stage_carries_its_drive_when_the_pole_asks_less():
    found = BUDGET.current(60e-6, 1.5e-12, 30e6)
    assert found["output_stage_a"] == pytest.approx(120e-6)
    assert found["total_a"] == pytest.approx(150e-6 + 20e-6 + 240e-6)


def test_op_amp_output_stage_carries_its_pole_when_the_drive_asks_less():
    found = BUDGET.current(20e-6, 2.5e-12, 100e6)
    pole = 2 * math.pi * 100e6 * 3e-12 / 8.0
    assert found["output_stage_a"] == pytest.approx(pole)
    assert found["for_drive_a"] == pytest.approx(40e-6)


# hand checks of the figures that sign-off does not simulate

OPAMP = fm.OpAmp(gbw_hz=1e9, p2_hz=math.inf, dc_gain=1e5, cx=3e-12, riso=100.0)
BARE = Network(r1=8835.0, r2=16890.0, c1=1e-18, c2=1e-18, rd=0.0)


def test_drive_peak_equals_r1_and_load_by_hand():
    peak = codesign.drive_peak(BARE, fm.Ota.ideal(14e-3), OPAMP, fm.Extras(load=2e-12), 800e3, 0.5)
    omega = 2 * math.pi * 800e3
    assert peak == pytest.approx(0.25 * abs(1 / 8835.0 + 1j * omega * 2e-12), rel=1e-3)


def test_load_capacitance_equals_riso_into_the_pin_by_hand():
    freq = 100e6
    found = codesign.load_capacitance(BARE, fm.Ota.ideal(14e-3), OPAMP, fm.Extras(load=2e-12), freq)
    s = 2j * math.pi * freq
    pin = 1 / (s * 2e-12 + 1 / (8835.0 + 1 / (s * 3e-12)))
    admittance = 1 / (100.0 + pin)
    assert found == pytest.approx(admittance.imag / (2 * math.pi * freq), rel=1e-6)
    assert 1.5e-12 < found < 2e-12


def test_op_amp_noise_reaches_id_through_the_admittance_at_x():
    ideal = fm.OpAmp.ideal()
    found = fm.opamp_noise_gain(BARE, fm.Ota.ideal(14e-3), ideal, fm.Extras(source=2e-12), 800e3)
    omega = 2 * math.pi * 800e3
    assert found == pytest.approx(abs(1 / 8835.0 + 1j * omega * 2e-12), rel=1e-6)


def test_r1_noise_of_the_full_model_is_that_of_two_resistors():
    parts = fm.input_noise(BARE, fm.Ota.ideal(14e-3), fm.OpAmp.ideal(), fm.Extras(), 1e3, 300.0)
    assert parts["r1"] == pytest.approx(math.sqrt(8 * BOLTZMANN * 300.0 / 8835.0), rel=1e-3)


@pytest.mark.parametrize("zero_hz, p3_hz", [(math.inf, math.inf), (60e6, 500e6)])
def test_op_amp_stages_follow_the_amplifier_formula(zero_hz, p3_hz):
    freq = np.array([1e3, 1e6, 20e6, 60e6, 300e6])
    stages, last = fm._two_poles("", "x", 1.0, 1e3, 20e6, 60e6, zero_hz, p3_hz)
    elements = [nodal.Element("vin", "V", ("x", nodal.GROUND), 1.0)] + stages
    found = nodal.solve_numeric(elements, freq)[last]
    expected = fm.amplifier(1e3, 20e6, 60e6, freq, zero_hz, p3_hz)
    assert np.allclose(np.abs(found), np.abs(expected), rtol=1e-9)
    assert np.allclose(np.angle(-found), np.angle(expected), atol=1e-9)


def test_a_zero_without_its_third_pole_above_it_is_refused():
    with pytest.raises(fm.ModelError):
        fm._two_poles("", "x", 1.0, 1e3, 20e6, 60e6, 100e6, 80e6)


# the grid

GRID = {"l_um": [0.5], "fingers": [60], "cls_units": [24], "c2_f": [28e-12], "rd_ohm": [0.0, 250.0],
        "gp_dm_s": [0.0], "gbw_hz": [20e6], "p2_hz": [30e6, 60e6], "zero_at": [1.0], "cmfb_gbw_hz": [20e6], "cm_input_gain": [0.05]}


def test_settings_cover_the_grid():
    assert len(codesign.settings(GRID)) == 4


@pytest.mark.parametrize("name", ["fingers", "zero_at"])
def test_settings_refuse_a_missing_or_empty_lever(name):
    with pytest.raises(SizingError):
        codesign.settings({key: value for key, value in GRID.items() if key != name})
    with pytest.raises(SizingError):
        codesign.settings(dict(GRID, **{name: []}))


@pytest.mark.parametrize("value", [[], [0.5, "0.6"], [0.5, -0.6], "0.5"])
def test_target_refuses_a_garbled_grid(tmp_path, value):
    data = target.load("targets/reference.toml")
    data["codesign"]["l_um"] = value
    with pytest.raises(target.TargetError, match="l_um"):
        target.check(data)


# the block's current table (DR2)

def _block(total_a):
    rows = {"tt_27c": {"i_total_a": 0.9e-3, "loop_a": 0.02e-3},
            "ff_125c": {"i_total_a": total_a - 0.46e-3 - 0.02e-3, "loop_a": 0.02e-3}}
    chosen = {"opamp": {"total_a": 0.40e-3}}
    data = {"codesign": {"bias_a": 0.06e-3, "block_limit_a": 1.5e-3}}
    return block_current(rows, chosen, data)


def test_least_half_current_takes_the_best_gm_per_amp_by_hand():
    density = np.array([0.1e-6, 1e-6, 4e-6])
    # (gmn + gmp) / I per um: 25, 20 and 12 per volt
    grid = codesign.HalfGrid(density, {"gmn": density * np.array([15.0, 12.0, 7.0]),
                                       "gmp": density * np.array([10.0, 8.0, 5.0])})
    assert codesign.least_half_current(grid, 5e-3) == pytest.approx(5e-3 / 25.0)


def test_block_current_just_under_the_limit_meets_and_just_past_fails():
    assert _block(1.4999e-3)["meets"]
    missed = _block(1.5001e-3)
    assert not missed["meets"] and missed["worst_corner"] == "ff_125c"


# the tables' OTA against sizing's own operating point

def test_ota_at_gives_the_asked_gm_at_the_current_that_sizing_finds():
    from subris.sizing import ota as ota_sizing

    tables = ota_sizing.tables(BUILD / "tables")
    nfet, pfet = tables[("nfet", "ff_125c")], tables[("pfet", "ff_125c")]
    grid = codesign.half_grid(nfet, pfet, 0.5, 3.3)
    model, current = codesign.ota_at(grid, 600.0, 19.5e-12, 14e-3)
    half = ota_sizing.Half(nfet, pfet, 0.5, 600.0, 3.3, 19.5e-12)
    point = half.point(current)
    assert point["gm_s"] == pytest.approx(14e-3, rel=0.02)
    assert model.gmn == pytest.approx(point["gmn_s"], rel=0.02)
    assert model.cgg_p == pytest.approx(point["cgg_p_f"], rel=0.02)
    assert codesign.ota_at(grid, 600.0, 19.5e-12, 10.0) == (None, None)


# the sized design

def test_chosen_setting_holds_every_constraint_at_every_corner(design):
    chosen = design["codesign"]["chosen"]
    assert chosen["refused"] is None
    assert len(chosen["margins"]) == 9
    for corner, row in chosen["margins"].items():
        assert row["stable_dm"] and row["stable_cm"], corner
        assert min(row["pm_dm_deg"], row["pm_cm_deg"]) >= 45.0, corner
    for corner, ratio in chosen["fitted_ratio_at_least"].items():
        assert ratio >= 10.0 * (1 - 1e-3), corner


def test_binding_corner_holds_the_greatest_least_gm_r1(design):
    chosen = design["codesign"]["chosen"]
    corner, value = codesign.pick(chosen["least_gm_r1_corners"])
    assert corner == chosen["binding_corner"] and value == chosen["least_gm_r1"]


def test_ota_runs_at_the_margin_or_its_floor(design):
    # the margin is over the least gm R1 of the network on whole units with the banks' switches
    chosen = design["codesign"]["chosen"]
    assert chosen["gm_r1"] == pytest.approx(max(1.05 * design["banks"]["least_gm_r1"], 111.478 * 1.01))
    for corner, row in design["ota"]["corners"].items():
        assert row["gm_s"] * row["r1_ohm"] >= chosen["gm_r1"] * (1 - 1e-6), corner


def test_block_current_within_the_limit_at_its_worst_corner(design):
    block = design["block_current"]
    assert block["worst_a"] <= 1.5e-3, f"{block['worst_corner']}: {block['worst_a'] * 1e3:.3f} mA"


def test_block_current_on_the_otas_own_reference_within_the_limit(design):
    # DR2 with the OTA and its constant-gm reference simulated instead of sizing's ideal current
    block = design["block_current"]["with_reference"]
    assert block["worst_a"] <= 1.5e-3, f"{block['worst_corner']}: {block['worst_a'] * 1e3:.3f} mA"


def test_sized_network_meets_its_cutoff_q_and_transimpedance_in_the_full_model(design):
    # review case R3.1: the closed form leaves RP and the real cell out
    chosen = design["codesign"]["chosen"]
    target_opamp = design["opamp"]
    network = Network(*(design["network"][key] for key in ("r1_ohm", "r2_ohm", "c1_f", "c2_f", "rd_ohm")))
    opamp = fm.OpAmp(gbw_hz=target_opamp["gbw_hz"], p2_hz=target_opamp["p2_hz"],
                     dc_gain=10 ** (target_opamp["dc_gain_db"] / 20), cx=target_opamp["cx_f"],
                     riso=target_opamp["riso_ohm"], zero_hz=target_opamp["zero_hz"] or math.inf,
                     p3_hz=target_opamp["p3_hz"] or math.inf)
    extras = fm.Extras(source=fm.SOURCE_F, load=fm.LOAD_F, gp_dm=chosen["levers"]["gp_dm_s"])
    reading = fm.transfer(network, fm.Ota.from_sizing(design["ota"]["corners"]["tt_27c"]), opamp, extras)
    request = codesign_request(design)
    cutoff, q, zt = codesign.response_figures(reading, request)
    assert cutoff == pytest.approx(design["target"]["cutoff_hz"], rel=0.01)
    assert q == pytest.approx(design["target"]["q"], rel=0.01)
    assert zt == pytest.approx(design["target"]["zt_dbohm"], abs=0.05)
    assert design["network"]["rp_ohm"] == pytest.approx(2 / chosen["levers"]["gp_dm_s"])


def codesign_request(design):
    from subris.equations import solve
    return solve.request(design["solved_from"])


def test_the_well_adds_gmbs_through_its_own_divider_and_its_capacitance_at_n():
    from subris.sizing import ota as ota_sizing

    tables = ota_sizing.tables(BUILD / "tables")
    grid = codesign.half_grid(tables[("nfet", "tt_27c")], tables[("pfet", "tt_27c")], 0.5, 3.3)
    well = codesign.Well(0.15e-15)
    plain_ota, _ = codesign.ota_at(grid, 600.0, 19.5e-12, 12e-3)
    ota, current = codesign.ota_at(grid, 600.0, 19.5e-12, 12e-3, well=well)
    # by hand: the junction per um of width, and the channel's share of Cgg as gmbs over gm
    assert ota.cwell == pytest.approx(600.0 * 0.15e-15 + ota.gmbs / ota.gmp * ota.cgg_p, rel=1e-9)
    assert 0.1e-12 < ota.cwell < 1e-12
    share_gate = 19.5e-12 / (19.5e-12 + ota.cgg_p)
    share_well = 19.5e-12 / (19.5e-12 + ota.cwell)
    assert ota.gmn + ota.gmp * share_gate + ota.gmbs * share_well == pytest.approx(12e-3, rel=0.01)
    # the well's gm lets the same gm come from less current
    assert current < codesign.ota_at(grid, 600.0, 19.5e-12, 12e-3)[1]
    assert plain_ota.cw is None and ota.cw == 19.5e-12


# robustness: both sides of the code's residual, and the op-amp's GBW spread

@pytest.mark.parametrize("side", [-1, 1])
def test_code_network_leaves_the_rc_product_off_by_the_residual_on_either_side(side):
    scaled = codesign.code_network(REFERENCE, _passives(1.15, 1.1), "x", STEPS, side)
    product = (scaled.r1 * scaled.c1) / (REFERENCE.r1 * REFERENCE.c1)
    assert product == pytest.approx(1 + side * codesign.residual(STEPS), rel=1e-12)


def test_spread_moves_only_the_gbw():
    opamp = fm.OpAmp(gbw_hz=22e6, p2_hz=60e6, zero_hz=60e6, p3_hz=500e6, riso=100.0)
    moved = codesign.spread(opamp, 1.15)
    assert moved.gbw_hz == pytest.approx(25.3e6) and moved.p2_hz == 60e6 and moved.riso == 100.0


@pytest.mark.parametrize("sides, expected", [("low", (-1,)), ("both", (-1, 1)), ("middle", None)])
def test_margin_sides_are_low_or_both(sides, expected):
    data = target.load("targets/reference.toml")
    data["codesign"]["margin_sides"] = sides
    if expected is None:
        with pytest.raises(target.TargetError, match="margin_sides"):
            target.check(data)
    else:
        passives = {"tt_27c": {"r1_unit_ohm": 1.0, "mim_f": 1e-12, "res_ohm": 1.0}}
        assert codesign.Context(target.check(data), None, passives, 1e-12).margin_sides == expected


# the search with the sized op-amp's own circuit

@pytest.fixture(scope="module")
def cell_context(design):
    from subris.sizing import ota as ota_sizing

    data = target.load(BUILD.parent / "targets" / "reference.toml")
    passives = design["passives"]["corners"]
    context = codesign.Context(data, ota_sizing.tables(BUILD / "tables"), passives, passives["tt_27c"]["mim_f"])
    chosen = design["codesign"]["chosen"]
    levers = codesign.Levers(**chosen["levers"])
    network = chosen["network"]
    context._solved[levers] = Network(network["r1_ohm"], network["r2_ohm"], network["c1_f"], network["c2_f"],
                                      network["rd_ohm"])
    cell = design["ff_opamp"]
    cells = fm.OpAmpCell.of_sized(cell)
    return context, levers, chosen["gm_r1"], cells


def test_use_cells_refuses_a_cell_without_every_corner(cell_context):
    context, _, _, cells = cell_context
    partial = {corner: model for corner, model in cells.items() if corner != "ff_125c"}
    with pytest.raises(SizingError, match="ff_125c"):
        codesign.Context.use_cells(context, partial, 440e-6)


@pytest.mark.parametrize("allowance", [{"dm": -1.0}, {"xm": 3.0}, {"cm": float("nan")}],
                         ids=["negative", "unknown_mode", "nan"])
def test_use_cells_refuses_a_garbled_allowance(cell_context, allowance):
    context, _, _, cells = cell_context
    with pytest.raises(SizingError, match="allowance"):
        codesign.Context.use_cells(context, cells, 440e-6, allowance)


def test_margins_with_the_cell_are_the_probes_reading(cell_context):
    context, levers, gm_r1, cells = cell_context
    two_pole = codesign.margins(context, levers, gm_r1, context.opamp(levers))
    context.use_cells(cells, 440e-6)
    rows = codesign.margins(context, levers, gm_r1, context.cells)
    scaled, ota, _ = context.at_corner(levers, "tt_27c", gm_r1)
    for mode in ("dm", "cm"):
        loop = fm.probe_loop(scaled, ota, cells["tt_27c"], context.extras_for(levers), mode, codesign.CELL_MARGIN_HZ)
        assert rows["tt_27c"][f"pm_{mode}_deg"] == pytest.approx(fm.phase_margin(*loop), abs=1e-9)
    # the two-pole model reads the differential margin far lower, as the loop-gain note shows
    assert rows["tt_27c"]["pm_dm_deg"] > two_pole["tt_27c"]["pm_dm_deg"] + 20
    assert context.gbw_spread == 0.0


# whole units of the banks

BANKS = {"bits": 4, "k_min": 0.7, "k_max": 1.4}


def test_unit_for_makes_c1s_lsb_whole_by_hand():
    # 2 fF/um2 and 0.15 fF/um of edge: C1 of 12 pF has an LSB of 0.56 pF, three units of 0.187 pF
    side, count = codesign.unit_for(12e-12, BANKS, 0.206e-12, 2e-15, 0.15e-15)
    assert count == 3
    assert 2e-15 * side ** 2 + 4 * 0.15e-15 * side == pytest.approx(0.56e-12 / 3, rel=2e-3)


@pytest.mark.parametrize("largest, count", [(0.2e-12, 1), (0.1999e-12, 2)], ids=["at the largest", "just past it"])
def test_unit_for_counts_one_more_unit_just_past_the_largest(largest, count):
    # an LSB of exactly 0.2 pF
    c1 = 0.2e-12 / (0.7 / 15)
    assert codesign.unit_for(c1, BANKS, largest, 2e-15, 0.15e-15)[1] == count


def test_unit_for_rounds_the_count_up_to_whole_switch_fingers():
    assert codesign.unit_for(12e-12, BANKS, 0.206e-12, 2e-15, 0.15e-15, multiple=2)[1] == 4
    assert codesign.unit_for(12e-12, BANKS, 0.206e-12, 2e-15, 0.15e-15, multiple=3)[1] == 3


def test_a_network_solve_with_other_than_two_free_elements_is_refused():
    with pytest.raises(SizingError, match="two free elements"):
        codesign.solve_network(None, Network(8e3, 3e3, 12e-12, 40e-12), None, None, fm.Extras(), free=("r1",))


@pytest.mark.parametrize("n_f, x_f", [(-1e-12, 0.0), (float("nan"), 0.0), ("2p", 0.0), (0.0, None)])
def test_garbled_switch_capacitance_is_refused(n_f, x_f):
    context = codesign.Context.__new__(codesign.Context)
    context.extras = fm.Extras()
    with pytest.raises(SizingError):
        context.use_switches(n_f, x_f)


def test_the_switches_raise_the_least_gm_r1_and_the_ota_runs_at_its_margin_over_it(design):
    banks = design["banks"]
    assert banks["least_gm_r1"] > banks["least_gm_r1_without_switches"]
    assert banks["operating_gm_r1"]["with_switches"] >= banks["least_gm_r1"] * design["ota"]["gm_margin"] - 1e-9
    assert design["codesign"]["chosen"]["gm_r1"] == banks["operating_gm_r1"]["with_switches"]
