"""Loop-gain bench: double injection at Riso against a macromodel of known margin, and on the transistor block."""

import dataclasses
import math
from pathlib import Path

import jinja2
import numpy as np
import pytest

from subris import BUILD, block_bench, loopgain, spice
from subris.equations import full_model as fm
from subris.equations import nodal
from subris.equations.nodal import GROUND

CASES = Path(__file__).resolve().parent / "cases" / "loopgain"
MACRO = dict(gm1=1e-3, r1o=1e6, c1o=1 / (2 * math.pi * 1e6 * 10e3), gm2=1e-3, r2o=1e3,
             c2o=1 / (2 * math.pi * 1e3 * 6e6), ro=1e3, riso=100.0, rf=10e3, rg=10e3, rc=10e3)
SOURCE_F = 2e-12
LOAD_F = 2e-12
IF_HZ = 800e3


def macro_text(**changes):
    values = MACRO | changes
    template = jinja2.Template((CASES / "two_pole_block.spice.j2").read_text(), undefined=jinja2.StrictUndefined)
    return template.render(**values)


def macro_loop(freq_hz, mode, values=MACRO):
    """The return ratio of the macromodel's controlled source, by its own three-node solve."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    amp = values["gm1"] * values["gm2"] * (values["r1o"] / (1 + s * values["r1o"] * values["c1o"])) * \
        (values["r2o"] / (1 + s * values["r2o"] * values["c2o"]))
    go, giso, gf, gg = 1 / values["ro"], 1 / values["riso"], 1 / values["rf"], 1 / values["rg"]
    gc = 2 / values["rc"] if mode == "dm" else 0.0
    beta = []
    for point in s:
        # nodes o, out, x with the source's side of Ro at 1 V
        matrix = np.array([[go + giso, -giso, 0],
                           [-giso, giso + gf + point * LOAD_F, -gf],
                           [0, -gf, gf + gg + gc + point * SOURCE_F]], dtype=complex)
        beta.append(np.linalg.solve(matrix, np.array([go, 0, 0], dtype=complex))[2])
    return amp * np.array(beta)


def read_loop(tmp_path, name, text, code=0, vdd=3.3, header="", at="driver"):
    """Frequencies and both loops of a netlist, through the bench's four runs."""
    netlist = loopgain.split(text, at=at)
    return loopgain.measure(spice.run_all(loopgain.runs(name, header, netlist, vdd, code), tmp_path), IF_HZ)


# hand check on a loop of known margin

@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    root = tmp_path_factory.mktemp("macro")
    found = {}
    for at in ("driver", "pin"):
        found[at] = read_loop(root, f"macro_{at}", macro_text(), at=at)
    return found


@pytest.mark.parametrize("at", ["driver", "pin"])
@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_macromodel_margin_within_a_degree_of_its_own_solve(macro, mode, at):
    freq, found = macro[at]
    expected = loopgain.margins(freq, macro_loop(freq, mode), IF_HZ)
    measured = found[mode][1]
    print(f"{mode} at {at}: bench {measured.pm_deg:.2f} deg at {measured.pm_hz / 1e6:.2f} MHz, "
          f"solve {expected.pm_deg:.2f} deg at {expected.pm_hz / 1e6:.2f} MHz")
    assert measured.pm_deg == pytest.approx(expected.pm_deg, abs=1.0)
    assert measured.pm_hz == pytest.approx(expected.pm_hz, rel=0.01)
    assert measured.t_db_at == pytest.approx(expected.t_db_at, abs=0.05)
    assert measured.gm_db == pytest.approx(expected.gm_db, abs=0.5)


def test_macromodel_modes_differ_as_the_cross_resistor_says(macro):
    # the resistor between the inputs loads only the differential loop, so it has less gain and more margin
    _, found = macro["driver"]
    dm, cm = found["dm"][1], found["cm"][1]
    assert dm.t_db_at < cm.t_db_at - 5
    assert dm.pm_deg > cm.pm_deg + 10


# margins of a sampled loop

FREQ = np.logspace(2, 10, 801)


def _two_pole(freq, dc, p1, p2):
    s = 1j * np.asarray(freq) / 1.0
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_margins_of_a_two_pole_loop_by_hand():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 10 kHz and p2 = 10 MHz: unity near 9.39 MHz and 46.8 degrees
    loop = _two_pole(FREQ, 1000.0, 1e4, 1e7)
    m = loopgain.margins(FREQ, loop, IF_HZ)
    unity = 1e7 * math.sqrt((math.sqrt(1 + 4 * (1e3 * 1e4 / 1e7) ** 2) - 1) / 2)
    assert m.pm_hz == pytest.approx(unity, rel=2e-3)
    assert m.pm_deg == pytest.approx(180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e7)), abs=0.05)
    assert not m.gm_in_band
    assert m.t_db_at == pytest.approx(20 * math.log10(abs(_two_pole([IF_HZ], 1000.0, 1e4, 1e7)[0])), abs=0.01)


def test_gain_margin_of_a_three_pole_loop_by_hand():
    # three equal poles at 1 MHz cross -180 degrees at sqrt(3) MHz, where |T| = 5 / 8
    loop = 5.0 / (1 + 1j * FREQ / 1e6) ** 3
    m = loopgain.margins(FREQ, loop, IF_HZ)
    assert m.gm_in_band
    assert m.gm_hz == pytest.approx(math.sqrt(3) * 1e6, rel=2e-3)
    assert m.gm_db == pytest.approx(-20 * math.log10(5 / 8), abs=0.02)


def _three_crossings(first, second):
    # |T| falls through 1 at 10^5.478 Hz, rises at 10^6.25 and falls again at 10^6.75, over a -90 degree phase
    x = np.log10(FREQ)
    magnitude_db = np.interp(x, [2, 6, 6.5, 7, 10], [40, -6, 6, -6, -40])
    phase = -90 * (1 - np.exp(-FREQ / 1e3))
    for at, depth in ((2 + 4 * 40 / 46, first), (6.75, second)):
        phase = phase - depth * np.exp(-(((x - at) / 0.05) ** 2))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)], ids=["worse_second", "worse_first"])
def test_worst_phase_margin_over_every_crossing_in_both_orders(first, second):
    m = loopgain.margins(FREQ, _three_crossings(first, second), IF_HZ)
    assert m.crossings == 3
    assert m.pm_deg == pytest.approx(90 - max(first, second), abs=1.0)
    worst_at = 2 + 4 * 40 / 46 if first > second else 6.75
    assert math.log10(m.pm_hz) == pytest.approx(worst_at, abs=0.01)


@pytest.mark.parametrize("loop, message", [
    pytest.param(-_two_pole(FREQ, 1000.0, 1e4, 1e7), "not positive", id="positive_feedback"),
    pytest.param(_two_pole(FREQ, 0.5, 1e4, 1e7), "never crosses", id="no_unity_crossing"),
    pytest.param(np.full(FREQ.size, np.nan, dtype=complex), "non-finite", id="nan"),
])
def test_margins_refuse_a_loop_without_a_reading(loop, message):
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.margins(FREQ, loop, IF_HZ)


def test_margins_refuse_an_if_outside_the_sweep():
    with pytest.raises(loopgain.LoopGainError, match="outside"):
        loopgain.margins(FREQ, _two_pole(FREQ, 1000.0, 1e4, 1e7), 10.0)


# finding Riso

def test_split_puts_one_probe_at_each_driver():
    text = loopgain.split(macro_text())
    assert text.startswith(".global ")
    assert "Riso_p lgt_p out_p" in text and "Riso_n lgt_n out_n" in text
    assert "Vlgs_p lgs_p o_p dc 0" in text and "Elgv_p lgt_p lgs_p lg_v_p 0 1" in text


def test_split_at_the_pin_breaks_the_far_end():
    text = loopgain.split(macro_text(), at="pin")
    assert "Riso_p o_p lgt_p" in text and "Elgv_p out_p lgs_p lg_v_p 0 1" in text


def test_a_riso_of_several_segments_is_followed_to_its_pin():
    text = macro_text().replace("Riso_p o_p out_p 100.0", "Riso_p o_p mid_p 50.0\nRiso_pb mid_p out_p 50.0")
    assert "Riso_pb mid_p lgt_p" in loopgain.split(text, at="pin")


def test_continuation_lines_are_read():
    text = macro_text().replace("Riso_p o_p out_p 100.0", "Riso_p o_p\n+ out_p 100.0")
    assert "Riso_p lgt_p out_p 100.0" in loopgain.split(text)


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda t: t.replace("Riso_p o_p out_p 100.0\n", ""), "found 0 Riso", id="missing"),
    pytest.param(lambda t: t.replace("Riso_p o_p out_p 100.0", "Riso_p o_p out_p 100.0\nRiso_q o_p out_p 100.0"),
                 "found 2 Riso", id="doubled"),
    pytest.param(lambda t: t.replace("Riso_p o_p out_p 100.0", "Riso_p o_p mid_p 50.0"),
                 "branches or ends", id="ends_short_of_the_pin"),
    pytest.param(lambda t: t.replace("Riso_p o_p out_p 100.0", "Riso_p o_p mid_p 50.0\nRiso_pb mid_p out_p 50.0\n"
                                     "Riso_pc mid_p out_p 50.0"), "branches or ends", id="branches"),
    pytest.param(lambda t: t.replace(".ends macro_amp", ""), "inside", id="unclosed_subckt"),
    pytest.param(lambda t: t.replace(".subckt macro_amp", ".ends\n.subckt macro_amp", 1), ".ends without",
                 id="stray_ends"),
])
def test_split_refuses_a_netlist_without_exactly_one_riso_a_side(edit, message):
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.split(edit(macro_text()))


def test_split_refuses_an_unknown_place():
    with pytest.raises(loopgain.LoopGainError, match="driver or at the pin"):
        loopgain.split(macro_text(), at="middle")


def test_a_kit_resistor_counts_and_a_plain_one_does_not():
    kit = "Xr o_p out_p vss sky130_fd_pr__res_high_po_5p73 l=0.51"
    text = macro_text().replace("Riso_p o_p out_p 100.0", kit)
    assert "Xr lgt_p out_p vss sky130_fd_pr__res_high_po_5p73 l=0.51" in loopgain.split(text)
    with pytest.raises(loopgain.LoopGainError, match="found 0 Riso"):
        loopgain.split(macro_text().replace("Riso_p o_p out_p", "Rother_p o_p out_p"))


# runs that give no reading

def test_a_run_that_does_not_converge_fails(tmp_path):
    # a voltage loop of two sources that disagree has no operating point
    text = macro_text().replace("Rc inp inn 10000.0", "Vbad1 inp 0 1\nVbad2 inp 0 2")
    with pytest.raises((loopgain.LoopGainError, spice.SpiceError)):
        read_loop(tmp_path, "bad", text)


@pytest.mark.parametrize("garble, message", [
    pytest.param(lambda t: t.replace("frequency", "freq", 1), "unexpected columns", id="header"),
    pytest.param(lambda t: t + "1e9 abc\n", "garbled", id="text"),
    pytest.param(lambda t: t + "1e10 1 2 3\n", "13 finite columns", id="short_row"),
    pytest.param(lambda t: "", "empty", id="empty"),
])
def test_garbled_probe_data_fails(tmp_path, garble, message):
    row = " ".join(["1.0"] * 13)
    lines = ["frequency " + " ".join(f"v(lg_{k}_{s}) v(lg_{k}_{s})" for k in ("x", "y", "c") for s in ("p", "n")),
             row.replace("1.0", "100.0", 1), row.replace("1.0", "200.0", 1)]
    path = tmp_path / "dm_v.txt"
    path.write_text(garble("\n".join(lines) + "\n"))
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.read_run(path)


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started",
                                  "Error: no such vector", "Warning: singular matrix:  check node x"])
def test_a_log_without_a_true_operating_point_fails(line):
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" + line + "\n"
    with pytest.raises(loopgain.LoopGainError, match="did not converge"):
        loopgain.check_log(log, "folder")


def test_gmin_stepping_that_a_later_method_completes_passes():
    loopgain.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "folder")


def _finished(tmp_path, supplies):
    runs = []
    for name, supply in zip(loopgain.RUNS, supplies):
        runs.append(spice.Run(f"x_{name}", "", tmp_path, f"lg_supply_ma = {supply}\n"))
    return runs


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="needs the runs"):
        loopgain.measure(_finished(tmp_path, [1.0, 1.0, 1.0]), IF_HZ)
    with pytest.raises(loopgain.LoopGainError, match="no probe data"):
        loopgain.measure(_finished(tmp_path, [1.0] * 4), IF_HZ)


@pytest.mark.parametrize("supplies", [[1.326, 1.326, 31.67, 1.326], [31.67, 1.326, 1.326, 1.326]],
                         ids=["third_apart", "first_apart"])
def test_runs_on_different_operating_points_fail(tmp_path, supplies):
    with pytest.raises(loopgain.LoopGainError, match="different operating points"):
        loopgain.measure(_finished(tmp_path, supplies), IF_HZ)


def test_runs_within_the_operating_points_tolerance_pass_that_check(tmp_path):
    # equal within 1e-4, so the check passes and the missing data is what fails
    with pytest.raises(loopgain.LoopGainError, match="no probe data"):
        loopgain.measure(_finished(tmp_path, [1.3260, 1.32605, 1.3260, 1.3260]), IF_HZ)
    with pytest.raises(loopgain.LoopGainError, match="different operating points"):
        loopgain.measure(_finished(tmp_path, [1.3260, 1.3263, 1.3260, 1.3260]), IF_HZ)


def test_an_unknown_injection_fails():
    with pytest.raises(loopgain.LoopGainError, match="no injection"):
        loopgain.deck("", "", 3.3, 0, "dm_x")


# the transistor block at tt

@pytest.fixture(scope="module")
def block(design, tmp_path_factory):
    corner = next(c for c in block_bench.spec_corners() if c.name == "tt")
    r_scale, c_scale = block_bench.scales(design, corner)
    _, _, code = block_bench.codes_around(design["network"]["banks"]["k"], r_scale * c_scale)
    return corner, code, block_bench.block_text(design, BUILD / "netlist", corner)


def test_breaking_at_the_pin_reads_within_a_degree_of_breaking_at_the_driver(block, tmp_path):
    corner, code, text = block
    found = {}
    for at in ("driver", "pin"):
        found[at] = read_loop(tmp_path, at, text, code, corner.vdd, block_bench.header(corner), at)[1]
    for mode in ("dm", "cm"):
        driver, pin = found["driver"][mode][1], found["pin"][mode][1]
        print(f"{mode}: driver {driver.pm_deg:.2f} deg, pin {pin.pm_deg:.2f} deg")
        assert pin.pm_deg == pytest.approx(driver.pm_deg, abs=1.0)


CLOSED = """closed loop {name}
{header}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
{netlist}
Iin drive 0 dc 0 ac 1
Fp 0 inp Vsense 0.5
Fn inn 0 Vsense 0.5
Vsense drive 0 0
{bench}
{probes}
.control
op
ac dec 10 1e4 1e9
set wr_singlescale
wrdata zt.txt v(outp, outn)
.endc
.end
"""


def test_a_shorted_probe_leaves_the_closed_loop_unchanged(block, tmp_path):
    corner, code, text = block
    probes = "\n".join(f"V{name} {name} 0 0" for name in ("lg_v_p", "lg_v_n", "lg_i_p", "lg_i_n"))
    runs = [spice.Run(name, CLOSED.format(name=name, header=block_bench.header(corner), netlist=netlist,
                                          bench=loopgain.bench(corner.vdd, code),
                                          probes=probes if name == "split" else ""))
            for name, netlist in (("whole", text), ("split", loopgain.split(text)))]
    done = spice.run_all(runs, tmp_path)
    _, whole = spice.read_wrdata(done[0].folder / "zt.txt")
    _, split = spice.read_wrdata(done[1].folder / "zt.txt")
    ratio = np.abs(np.array(split) / np.array(whole) - 1)
    print(f"largest relative difference {ratio.max():.2e}")
    assert ratio.max() < 1e-6


# the full model read by the same probe

def test_the_models_probe_reads_the_two_pole_loop_of_an_ideal_source(design):
    # behind an ideal output stage Ti is infinite and the probe must give the broken loop's T exactly
    corner = next(c for c in block_bench.spec_corners() if c.name == "tt")
    scaled, ota, _, two_pole, extras = block_bench.model_parts(design, corner, 6)
    for mode in ("dm", "cm"):
        _, broken = fm.loop_gain(scaled, ota, two_pole, extras, mode, FREQ)
        _, probed = fm.probe_loop(scaled, ota, two_pole, extras, mode, FREQ)
        assert np.max(np.abs(probed / broken - 1)) < 1e-6


def _cell_alone(cell, mode, sources):
    """The op-amp cell's own elements from X to its output stage, with the given extra elements."""
    found = [nodal.Element(name, kind, nodes, value) for name, kind, nodes, value in sources]

    def add(name, kind, nodes, value=None):
        found.append(nodal.Element(name, kind, nodes, value))

    def capacitor(name, a, b, value):
        if value > 0:
            add(name, "C", (a, b), value)

    fm._cell_stages(cell, mode, "x", "oi", add, capacitor)
    return found


def test_the_cells_open_loop_gain_is_its_two_stages_by_hand(design):
    # the cell's own nodes driven from X with nothing at the pin but Riso and the sense resistors
    row = design["ff_opamp"]["corners"]["tt_27c"]
    cell = fm.OpAmpCell.from_sizing(row, 0.4e-12)
    found = _cell_alone(cell, "dm", [("vin", "V", ("x", GROUND), 1.0), ("riso", "R", ("oi", "out"), cell.riso)])
    gain = nodal.solve_numeric(found, [10.0])["oi"][0]
    second = cell.gm5 / (cell.g_o + 1 / (cell.riso + cell.r_sense))
    assert abs(gain) == pytest.approx(cell.gm1 / cell.g_d1 * second, rel=1e-3)
    assert gain.real < 0
    # and the unity-gain frequency near gm1 / (2 pi Cc), which p2 lowers a little
    freq = np.logspace(6, 9, 3001)
    magnitude = np.abs(nodal.solve_numeric(found, freq)["oi"])
    unity = freq[np.argmax(magnitude < 1)]
    assert unity == pytest.approx(cell.gm1 / (2 * math.pi * cell.cc), rel=0.15)


def test_the_lag_pair_adds_its_gm_at_dc_and_drops_out_above_its_pole(design):
    # the cmc node's voltage from a unit drive at cms: the two pairs into the diode at DC, the
    # degenerated pair alone well above the lag's pole
    row = design["ff_opamp"]["corners"]["tt_27c"]
    cell = fm.OpAmpCell.from_sizing(row, 0.4e-12)
    plain = dataclasses.replace(cell, gm_lag=0.0)

    def cmc(model, freq):
        # the sense node driven through a tiny resistor, so the lag's resistor still loads it
        found = _cell_alone(model, "cm", [("vin", "V", ("x", GROUND), 0.0), ("vsense", "V", ("cms_drive", GROUND), 1.0),
                                          ("rdrive", "R", ("cms_drive", "cms"), 1e-3), ("ro", "R", ("out", GROUND), 1.0)])
        return nodal.solve_numeric(found, [freq])["cmc"][0]

    pole = 1 / (2 * math.pi * cell.r_lag * cell.c_lag)
    assert abs(cmc(cell, pole / 100) / cmc(plain, pole / 100)) == pytest.approx(1 + cell.gm_lag / cell.gm_c, rel=1e-3)
    assert abs(cmc(cell, pole * 1e3) / cmc(plain, pole * 1e3)) == pytest.approx(1.0, abs=0.01)


@pytest.fixture(scope="module")
def agreement(design, tmp_path_factory):
    """Bench and corrected model at tt, at the worst corner of each mode, and where the table shows them apart."""
    root = tmp_path_factory.mktemp("agreement")
    corners = {c.name: c for c in block_bench.spec_corners()}
    picks = [("tt", 6), ("ff_m40c_3v6", 15), ("ff_125c_3v6", 11), ("tt_m40c_3v6", 7), ("ss_m40c_3v6", 2)]
    found = {}
    for name, code in picks:
        corner = corners[name]
        text = block_bench.block_text(design, BUILD / "netlist", corner)
        bench = read_loop(root, f"{name}_{code}", text, code, corner.vdd, block_bench.header(corner))[1]
        model = block_bench.model_margins(design, corner, code, IF_HZ)["cell"]
        found[name] = (bench, model)
    return found


@pytest.mark.parametrize("name", ["tt", "ff_m40c_3v6", "ff_125c_3v6", "tt_m40c_3v6", "ss_m40c_3v6"])
@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_model_margin_within_three_degrees_of_the_bench(agreement, name, mode):
    bench, model = agreement[name]
    print(f"{name} {mode}: bench {bench[mode][1].pm_deg:.1f}, model {model[mode].pm_deg:.1f}")
    assert model[mode].pm_deg == pytest.approx(bench[mode][1].pm_deg, abs=3.0)


def test_block_holds_45_degrees_on_transistors_at_every_corner(design, tmp_path):
    rows = block_bench.run_loopgain(BUILD / "design.json", BUILD / "netlist", tmp_path)
    assert len(rows) >= 13
    worst = {mode: min(rows, key=lambda row: row[f"pm_{mode}_deg"]) for mode in ("dm", "cm")}
    for mode, row in worst.items():
        print(f"{mode}: {row[f'pm_{mode}_deg']:.1f} deg at {row['corner']} code {row['code']}")
    assert all(row[f"pm_{mode}_deg"] >= 45.0 for row in rows for mode in ("dm", "cm"))
