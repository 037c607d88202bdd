"""Full model: its ideal limit, its loop, and its poles against ngspice on linear and transistor benches."""

import math
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy as np
import pytest

from subris import BUILD, spice
from subris.equations import damping_map, fit, nodal, roots
from subris.equations import filtering_tia as tia
from subris.equations import full_model as fm
from subris.waveform import harmonics, ringdown

CASES = Path(__file__).resolve().parent / "cases" / "full_model"
BARE = tia.Network(8880.0, 12e3, 12.3e-12, 9.5e-12)
BENCH = fm.Extras(source=fm.SOURCE_F, load=fm.LOAD_F)


def _network(design, rd=None):
    network = design["network"]
    return tia.Network(network["r1_ohm"], network["r2_ohm"], network["c1_f"], network["c2_f"],
                       network["rd_ohm"] if rd is None else rd)


def _deck(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(name).render(**values)


# the ideal limit

# the closed form's nodal derivation runs on these elements (tests/test_equations.py)

def test_tiny_extras_approach_the_closed_form():
    ota = fm.Ota(gmn=8e-3, gmp=6e-3, gds=1e-9, cgg_n=1e-18, cgd_n=1e-19, cdd_n=1e-19, cgg_p=1e-18, cgd_p=1e-19,
                 cdd_p=1e-19, cls=1e-6, rb=1e12, rdc=1e15)
    opamp = fm.OpAmp(gbw_hz=1e15, p2_hz=1e16, dc_gain=1e9, cx=1e-18, riso=1e-6)
    reading = fm.transfer(BARE, ota, opamp)
    wo, q, wz = tia.wo_q_wz(BARE, 14e-3)
    assert reading.figures.wo == pytest.approx(wo, rel=1e-4)
    assert reading.figures.q == pytest.approx(q, rel=1e-4)
    assert reading.figures.wz == pytest.approx(wz, rel=1e-4)


def test_sympy_solve_of_the_full_model_is_the_pencil_response(design):
    ota = fm.Ota.from_sizing(design["ota"]["corners"]["tt_27c"])
    opamp = fm.OpAmp(gbw_hz=25e6, p2_hz=150e6, cx=3e-12, riso=100.0)
    elements = fm.elements(_network(design), ota, opamp, BENCH)
    numerator, denominator = nodal.transfer_symbolic(elements, "out", source=1)
    freq = np.array([1e4, 8e5, 1e7, 5e7])
    derived = np.array([complex(numerator.eval(2j * math.pi * f) / denominator.eval(2j * math.pi * f)) for f in freq])
    assert np.max(np.abs(derived / nodal.solve_numeric(elements, freq)["out"] - 1)) < 1e-8
    # the poles and zeros carry it too, a little less closely beside the doublets
    reading = fm.transfer(_network(design), ota, opamp, BENCH)
    assert np.max(np.abs(derived / fm.response(reading, freq) - 1)) < 1e-4


def test_common_mode_half_keeps_the_opposite_pin_in_phase():
    opamp = fm.OpAmp(gbw_hz=25e6, p2_hz=150e6, cm_input_gain=1.0)
    nodes = nodal.solve_numeric(fm.elements(BARE, fm.Ota.ideal(14e-3), opamp, mode="cm"), [1e5])
    assert nodes["opposite"][0] == pytest.approx(nodes["out"][0], rel=1e-12)
    nodes = nodal.solve_numeric(fm.elements(BARE, fm.Ota.ideal(14e-3), opamp, mode="dm"), [1e5])
    assert nodes["opposite"][0] == pytest.approx(-nodes["out"][0], rel=1e-12)


# the loop, against the architecture's own nodal model

def test_feedback_factor_of_the_bare_network():
    # 0.72 at 800 kHz, 6 at 10 MHz and a peak near 50 around 30 MHz, with 3 pF at X
    opamp = fm.OpAmp(gbw_hz=20e6, p2_hz=100e6, cx=3e-12)
    beta = np.abs(fm.broken_loop(BARE, fm.Ota.ideal(14e-3), opamp, freq_hz=[0.8e6, 10e6])["x"])
    assert beta[0] == pytest.approx(0.72, rel=0.03)
    assert beta[1] == pytest.approx(6.0, rel=0.05)
    sweep = np.abs(fm.broken_loop(BARE, fm.Ota.ideal(14e-3), opamp, freq_hz=np.linspace(20e6, 40e6, 201))["x"])
    assert 40 < sweep.max() < 60


def test_bare_network_with_a_fast_op_amp_has_right_half_plane_poles():
    opamp = fm.OpAmp(gbw_hz=20e6, p2_hz=60e6, cx=3e-12)
    assert max(fm.closed_loop_poles(BARE, fm.Ota.ideal(14e-3), opamp).real) > 0


def test_loop_gain_at_dc_is_the_op_amp_gain():
    opamp = fm.OpAmp(gbw_hz=20e6, p2_hz=100e6, dc_gain=1e3, cx=3e-12, riso=100.0)
    _, loop = fm.loop_gain(BARE, fm.Ota.ideal(14e-3), opamp, freq_hz=[1.0])
    assert loop[0] == pytest.approx(1e3, rel=1e-3)


# phase margin

def _two_pole(freq, gain, first_hz, second_hz):
    s = 2j * math.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def test_phase_margin_of_a_known_two_pole_loop():
    freq = np.logspace(2, 10, 4001)
    loop = _two_pole(freq, 1e3, 1e4, 20e6)
    # unity gain near 8.84 MHz, where the second pole takes 23.8 degrees
    crossing = 1e3 * 1e4 / math.sqrt(1 + (8.84e6 / 20e6) ** 2)
    expected = 180 - 90 - math.degrees(math.atan(crossing / 20e6))
    assert fm.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("phases, expected", [((-170, -100, -100), 10), ((-100, -100, -170), 10),
                                              ((-120, -95, -100), 60)],
                         ids=["worst_first", "worst_last", "worst_first_of_unequal"])
def test_phase_margin_takes_the_worst_of_three_crossings(phases, expected):
    # |T| in dB falls through 0 near 39.8 kHz, rises through it near 316 kHz and
    # falls again near 2.51 MHz, with the phase set at each crossing
    log_freq = np.linspace(3, 9, 6001)
    magnitude_db = np.interp(log_freq, [3, 5, 6, 8, 9], [40, -10, 10, -40, -60])
    phase = np.interp(log_freq, [3, 4.6, 5.5, 6.4, 9], [0, *phases, phases[-1]])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    assert fm.phase_margin(10**log_freq, loop) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("freq, loop", [
    ([], []),
    ([1.0, 2.0], [10.0]),
    ([1.0, 2.0, 3.0], [10.0, np.nan, 0.1]),
    ([3.0, 2.0, 1.0], [10.0, 1.0, 0.1]),
    ([1.0, 2.0, 3.0], [-10.0, -1.0, -0.1]),
    ([1.0, 2.0, 3.0], [10.0, 5.0, 2.0]),
], ids=["empty", "unequal", "nan", "falling", "positive_feedback", "no_crossing"])
def test_phase_margin_refuses_bad_loops(freq, loop):
    with pytest.raises(fm.ModelError):
        fm.phase_margin(freq, loop)


# corners and codes

def test_corner_network_scales_r_and_c_by_their_units():
    passives = {"tt_27c": {"r1_unit_ohm": 1000.0, "mim_f": 1e-12},
                "ss_125c": {"r1_unit_ohm": 1200.0, "mim_f": 1.1e-12}}
    scaled = fm.corner_network(tia.Network(1e4, 2e4, 1e-11, 8e-12, 2e3), passives, "ss_125c", 0.75)
    assert (scaled.r1, scaled.r2, scaled.rd) == pytest.approx((1.2e4, 2.4e4, 2.4e3))
    assert (scaled.c1, scaled.c2) == pytest.approx((1e-11 * 1.1 * 0.75, 8e-12 * 1.1 * 0.75))


def test_rc_code_undoes_the_rc_product():
    steps = [0.70 * (1 + code / 15) for code in range(16)]
    passives = {"tt_27c": {"r1_unit_ohm": 1000.0, "mim_f": 1e-12},
                "slow": {"r1_unit_ohm": 1200.0, "mim_f": 1.13e-12},
                "fast": {"r1_unit_ohm": 850.0, "mim_f": 0.885e-12}}
    assert fm.rc_code(passives, "tt_27c", steps) == 6
    # 1.356 wants k = 0.737, and 0.752 wants 1.329
    assert steps[fm.rc_code(passives, "slow", steps)] == pytest.approx(0.7467, rel=1e-3)
    # 1.3067 and 1.3533 lie 1.72 % and 1.80 % from it
    assert steps[fm.rc_code(passives, "fast", steps)] == pytest.approx(1.3067, rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_map_worst_takes_the_least_in_either_order(order):
    values = {"a": 7.1, "b": 5.4}
    rows = [{"corner": name, "ratio": values[name]} for name in order]
    assert damping_map.worst(rows, "ratio")["corner"] == "b"


def test_map_worst_takes_an_unread_margin_as_the_least_and_refuses_nothing():
    rows = [{"corner": "a", "pm": 40.0}, {"corner": "b", "pm": math.nan}]
    assert damping_map.worst(rows, "pm")["corner"] == "b"
    with pytest.raises(ValueError):
        damping_map.worst([], "pm")


# DR3: the transistor OTA in the network, against the model

def _dr3_cases(design):
    """tt 27 C and the binding corner, each at its best code on the low-C2 side, with an ideal op-amp and
    with the co-design's op-amp, Riso and the resistor between the P nodes."""
    from subris.sizing import codesign
    from subris.sizing.corners import TABLE_CORNERS

    corners = {corner.name: corner for corner in TABLE_CORNERS}
    binding = design["codesign"]["chosen"]["binding_corner"]
    target_opamp = design["opamp"]
    opamp = fm.OpAmp(gbw_hz=target_opamp["gbw_hz"], p2_hz=target_opamp["p2_hz"],
                     dc_gain=10 ** (target_opamp["dc_gain_db"] / 20), cx=target_opamp["cx_f"],
                     riso=target_opamp["riso_ohm"], zero_hz=target_opamp["zero_hz"] or math.inf,
                     p3_hz=target_opamp["p3_hz"] or math.inf)
    gp_dm = design["codesign"]["chosen"]["levers"]["gp_dm_s"]
    cases = {}
    for name in dict.fromkeys(["tt_27c", binding]):
        network = codesign.low_side_network(_network(design), design["passives"]["corners"], name,
                                            design["network"]["banks"]["k"])
        cases[(name, "ideal")] = (corners[name], network, fm.OpAmp.ideal(), BENCH, 0.0)
        cases[(name, "block")] = (corners[name], network, opamp, fm.Extras(source=fm.SOURCE_F, load=fm.LOAD_F,
                                                                          gp_dm=gp_dm), 2 / gp_dm)
    return cases


@pytest.fixture(scope="module")
def dr3(design, tmp_path_factory):
    cases = _dr3_cases(design)
    runs = []
    for (name, kind), (corner, network, opamp, extras, rp) in cases.items():
        deck = _deck("ota_network.spice.j2", models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
                     temp=corner.temp, netlist=str((BUILD / "netlist" / f"{design['ota']['cell']}.spice").resolve()),
                     cell=design["ota"]["cell"], vdd=design["ota"]["vdd"],
                     iref=design["ota"]["corners"][name]["iref_a"], points_per_decade=40, pi=math.pi,
                     opamp=None if opamp.gbw_hz is None else opamp, cx=opamp.cx + extras.source, rp=rp,
                     r1=network.r1, r2=network.r2, c1=network.c1, c2=network.c2, rd=network.rd)
        runs.append(spice.Run(f"{name}__{kind}", deck))
    found = {}
    for run in spice.run_all(runs, tmp_path_factory.mktemp("dr3")):
        name, kind = run.name.split("__")
        _, network, opamp, extras, _ = cases[(name, kind)]
        freq, response = (np.array(v) for v in spice.read_wrdata(run.folder / "zt.txt"))
        ota = fm.Ota.from_sizing(design["ota"]["corners"][name])
        found[(name, kind)] = (freq, response, fm.transfer(network, ota, opamp, extras))
    return found


DR3_KEYS = [("tt_27c", "ideal"), ("tt_27c", "block"), ("binding", "ideal"), ("binding", "block")]


def _dr3_key(design, key):
    name, kind = key
    return (design["codesign"]["chosen"]["binding_corner"] if name == "binding" else name), kind


@pytest.mark.parametrize("key", DR3_KEYS, ids=["-".join(k) for k in DR3_KEYS])
def test_model_predicts_the_transistor_otas_response(design, dr3, key):
    freq, response, model = dr3[_dr3_key(design, key)]
    reading = fit.figures(freq, response, *fm.orders(model), tolerance=1e-2)
    expected = fm.fitted(model)
    print(f"{_dr3_key(design, key)}: wz/wo {expected.ratio:.3f} by the model and {reading.ratio:.3f} on the "
          f"transistors, fo {reading.wo / expected.wo - 1:+.2%}, Q {reading.q / expected.q - 1:+.2%}")
    assert reading.ratio == pytest.approx(expected.ratio, rel=0.03)
    assert reading.wo == pytest.approx(expected.wo, rel=0.03)
    assert reading.q == pytest.approx(expected.q, rel=0.03)


BLOCK_KEYS = [key for key in DR3_KEYS if key[1] == "block"]


@pytest.mark.parametrize("key", BLOCK_KEYS, ids=["-".join(k) for k in BLOCK_KEYS])
def test_transistor_ota_holds_the_zero_ratio_in_the_block(design, dr3, key):
    freq, response, model = dr3[_dr3_key(design, key)]
    assert fit.figures(freq, response, *fm.orders(model), tolerance=1e-2).ratio >= tia.LEAST_ZERO_RATIO


@pytest.mark.parametrize("key", DR3_KEYS, ids=["-".join(k) for k in DR3_KEYS])
def test_fit_of_the_models_own_response_reads_its_roots(design, dr3, key):
    _, _, model = dr3[_dr3_key(design, key)]
    reading = fm.fitted(model)
    assert reading.ratio == pytest.approx(model.figures.ratio, rel=0.01)
    assert reading.wo == pytest.approx(model.figures.wo, rel=0.01)
    assert reading.q == pytest.approx(model.figures.q, rel=0.01)


def test_fit_reads_a_full_model_whose_zeros_are_all_real():
    # the architecture's L = 0.5 um check: go of 0.4 mS at P, 1.2 pF at N and Rd = 2 kohm
    network = tia.Network(8880.0, 16.8e3, 10.7e-12, 7.9e-12, 2000.0)
    model = fm.transfer(network, fm.Ota(gmn=7.5e-3, gmp=6.2e-3, gds=0.4e-3, cgg_n=1.2e-12, rdc=1.4e6),
                        fm.OpAmp.ideal())
    assert all(abs(zero.imag) < 1e-6 * abs(zero) for zero in model.zeros)
    assert fm.fitted(model).ratio == pytest.approx(model.figures.ratio, rel=0.01)


# DR1: ring-down of the loops, against the model's closed-loop poles

DR1_OPAMP = fm.OpAmp(gbw_hz=25e6, p2_hz=150e6, dc_gain=1e3, cx=3e-12, riso=100.0, cm_input_gain=0.4,
                     cmfb_gbw_hz=15e6, cmfb_p2_hz=60e6, cmfb_gain=1e2)
# Rd settings on either side of each loop's stability edge, for the present cell at tt 27 C in the
# co-design's network (its own op-amp holds both loops; this one is set to ring). The differential
# cases take a small input common-mode gain, so that the common-mode loop stays put while they ring.
DR1_CASES = [("dm", 70.0, "unstable"), ("dm", 90.0, "stable"), ("cm", 1000.0, "unstable"),
             ("cm", 1050.0, "stable")]
DR1_CM_INPUT_GAIN = {"dm": 0.05, "cm": 0.4}


@pytest.fixture(scope="module")
def dr1(design, tmp_path_factory):
    ota = fm.Ota.from_sizing(design["ota"]["corners"]["tt_27c"])
    runs = []
    for mode, rd, _ in DR1_CASES:
        op = replace(DR1_OPAMP, cm_input_gain=DR1_CM_INPUT_GAIN[mode])
        network = _network(design, rd)
        deck = _deck("ringdown.spice.j2", mode=mode, step_a=1e-6, g1=1e-3, g2=1e-3, pi=math.pi,
                     dc_gain=op.dc_gain, gbw_hz=op.gbw_hz, p2_hz=op.p2_hz, cm_input_gain=op.cm_input_gain,
                     cmfb_gain=op.cmfb_gain, cmfb_gbw_hz=op.cmfb_gbw_hz, cmfb_p2_hz=op.cmfb_p2_hz, riso=op.riso,
                     cx=op.cx + BENCH.source, load=BENCH.load, r1=network.r1, r2=network.r2, c1=network.c1,
                     c2=network.c2, rd=rd, ota=ota, step_s=0.2e-9, stop_s=3e-6)
        runs.append(spice.Run(f"{mode}_{rd:.0f}", deck))
    found = {}
    for (mode, rd, _), run in zip(DR1_CASES, spice.run_all(runs, tmp_path_factory.mktemp("dr1"))):
        time, values = spice.read_wrdata(run.folder / "watch.txt", complex_values=False)
        op = replace(DR1_OPAMP, cm_input_gain=DR1_CM_INPUT_GAIN[mode])
        poles = fm.closed_loop_poles(_network(design, rd), ota, op, BENCH, mode)
        found[(mode, rd)] = (ringdown(time, values, start_s=0.3e-6), poles)
    return found


@pytest.mark.parametrize("mode, rd, state", DR1_CASES)
def test_ring_down_follows_the_closed_loop_poles(dr1, mode, rd, state):
    (sigma, frequency), poles = dr1[(mode, rd)]
    # the loop's pair is the least damped one above the filter's own band
    loop = max((p for p in poles if p.imag > 2 * math.pi * 3e6), key=lambda p: p.real)
    print(f"{mode} Rd = {rd:.0f}: decay rate {sigma:.4g} /s against {loop.real:.4g} /s "
          f"({sigma / loop.real - 1:+.2%}), {frequency / 1e6:.3f} MHz against {loop.imag / 2 / math.pi / 1e6:.3f} MHz")
    assert (loop.real > 0) == (state == "unstable")
    assert sigma == pytest.approx(loop.real, rel=0.10)
    assert frequency == pytest.approx(loop.imag / (2 * math.pi), rel=0.02)


def test_map_point_is_the_worst_of_its_corners(design):
    from subris import target

    data = target.load("targets/reference.toml")
    from subris.equations import solve

    found = damping_map.point(data, design, design["network"]["rd_ohm"], 0.0, 0.0, 25e6, 150e6)
    # the map places the closed form's network for each Rd
    network, _ = tia.place(solve.request(data), data["ota"]["gm_margin"])
    opamp = damping_map.OPAMP.__class__(**{**damping_map.OPAMP.__dict__, "gbw_hz": 25e6, "p2_hz": 150e6})
    rows = [damping_map.corner_figures(network, design, corner, opamp, damping_map.EXTRAS)
            for corner in design["ota"]["corners"]]
    assert found["ratio"] == pytest.approx(min(row["ratio"] for row in rows), rel=1e-6)
    assert found["pm_dm_deg"] == pytest.approx(min(row["pm_dm_deg"] for row in rows), rel=1e-6)
    assert found["stable"] == all(row["stable"] for row in rows)


# HD3 of the transistor OTA at 1 Vpp, against the swing at N that the co-design limits

HD3_PERIODS = 8


@pytest.fixture(scope="module")
def hd3(design, tmp_path_factory):
    from subris.sizing import codesign
    from subris.sizing.corners import TABLE_CORNERS

    _, _, opamp, extras, rp = _dr3_cases(design)[("tt_27c", "block")]
    runs, cases = [], {}
    for corner in TABLE_CORNERS:
        network = codesign.low_side_network(_network(design), design["passives"]["corners"], corner.name,
                                            design["network"]["banks"]["k"])
        ota = fm.Ota.from_sizing(design["ota"]["corners"][corner.name])
        nodes = nodal.solve_numeric(fm.elements(network, ota, opamp, extras), [800e3])
        period = 1 / 800e3
        deck = _deck("ota_hd3.spice.j2", models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
                     temp=corner.temp, netlist=str((BUILD / "netlist" / f"{design['ota']['cell']}.spice").resolve()),
                     cell=design["ota"]["cell"], vdd=design["ota"]["vdd"],
                     iref=design["ota"]["corners"][corner.name]["iref_a"], pi=math.pi, opamp=opamp,
                     cx=opamp.cx + extras.source, rp=rp, r1=network.r1, r2=network.r2, c1=network.c1,
                     c2=network.c2, rd=network.rd, id_peak=0.5 / abs(nodes["out"][0]), freq=800e3,
                     step_s=period / 400, stop_s=160 * period, start_s=(160 - HD3_PERIODS) * period)
        runs.append(spice.Run(f"hd3_{corner.name}", deck))
        cases[corner.name] = abs(nodes["n"][0] / nodes["out"][0]) * 0.25
    found = {}
    for run, corner in zip(spice.run_all(runs, tmp_path_factory.mktemp("hd3")), cases):
        data = np.loadtxt(run.folder / "hd3.txt")
        # wrdata writes each vector beside its own time; the last sample closes the window
        time, vod, vnd = data[:-1, 0], data[:-1, 1], data[:-1, 3]
        found[corner] = (time, vod, harmonics(time, vod, 800e3), harmonics(time, vnd, 800e3), cases[corner])
    return found


@pytest.mark.parametrize("corner", ["tt_m40c", "tt_27c", "tt_125c", "ss_m40c", "ss_27c", "ss_125c", "ff_m40c",
                                    "ff_27c", "ff_125c"])
def test_transistor_ota_keeps_hd3_under_the_row_at_1_vpp(hd3, corner):
    _, _, out, at_n, model_swing = hd3[corner]
    hd3_dbc = 20 * math.log10(out[2] / out[0])
    print(f"{corner}: Vod {out[0]:.3f} V, HD3 {hd3_dbc:.1f} dBc, N {at_n[0] / 2 * 1e3:.1f} mV "
          f"(model {model_swing * 1e3:.1f} mV)")
    assert out[0] == pytest.approx(0.5, rel=0.02)
    assert at_n[0] / 2 == pytest.approx(model_swing, rel=0.03)
    assert hd3_dbc <= -60.0


def test_fourier_hd3_equals_an_fft_of_the_same_waveform(hd3):
    time, vod, out, _, _ = hd3["tt_27c"]
    spectrum = np.abs(np.fft.rfft(vod))
    fft_hd3 = 20 * math.log10(spectrum[3 * HD3_PERIODS] / spectrum[HD3_PERIODS])
    assert 20 * math.log10(out[2] / out[0]) == pytest.approx(fft_hd3, abs=0.5)


# a sized cell's CMFB, which acts through the main path

CELL_OPAMP = fm.OpAmp(gbw_hz=25e6, p2_hz=80e6, dc_gain=3e3, cx=0.15e-12, riso=100.0, cm_input_gain=0.0)


def test_a_cmfb_through_the_main_path_equals_its_own_two_poles(design):
    ota = fm.Ota.from_sizing(design["ota"]["corners"]["tt_27c"])
    network = _network(design, 200.0)
    scale = 0.8
    through = replace(CELL_OPAMP, cmfb_scale=scale)
    own = replace(CELL_OPAMP, cmfb_gain=scale * CELL_OPAMP.dc_gain, cmfb_gbw_hz=scale * CELL_OPAMP.gbw_hz,
                  cmfb_p2_hz=CELL_OPAMP.p2_hz)
    first = fm.closed_loop_poles(network, ota, through, BENCH, "cm")
    second = fm.closed_loop_poles(network, ota, own, BENCH, "cm")
    assert roots.mismatch(first, second) < 1e-6


def test_the_cmfb_control_pole_divides_its_loop_gain(design):
    ota = fm.Ota.from_sizing(design["ota"]["corners"]["tt_27c"])
    network = _network(design, 200.0)
    freq = np.array([1e6, 20e6, 100e6])
    plain = replace(CELL_OPAMP, cmfb_scale=0.8)
    slow = replace(plain, cmfb_pole_hz=30e6)
    _, without = fm.loop_gain(network, ota, plain, BENCH, "cm", freq)
    _, with_pole = fm.loop_gain(network, ota, slow, BENCH, "cm", freq)
    assert with_pole / without == pytest.approx(1 / (1 + 1j * freq / 30e6), rel=1e-9)
    # and the elements put the same pole in: one more closed-loop pole
    assert len(fm.closed_loop_poles(network, ota, slow, BENCH, "cm")) == \
        len(fm.closed_loop_poles(network, ota, plain, BENCH, "cm")) + 1
