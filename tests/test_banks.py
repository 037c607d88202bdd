"""Capacitor banks: the section, the common-centroid arrays, the switches' sizing and noise, the netlists."""

import copy
import json
import math
from pathlib import Path

import pytest

from subris import spice
from subris.layout import banks as layout
from subris.netlist import writer
from subris.sizing import banks, switches
from subris.sizing.corners import Corner
from subris.sizing.multiplicity import NFET


PROVISIONAL = Path(__file__).resolve().parent / "cases" / "banks_provisional.json"


@pytest.fixture(scope="module")
def section():
    return banks.section(json.loads(PROVISIONAL.read_text()))


@pytest.fixture(scope="module")
def typical(section, tmp_path_factory):
    """The kit's readings of every switch at tt 27 C, one ngspice run."""
    root = tmp_path_factory.mktemp("switches")
    return switches.characterise(section, root, jobs=1, corners=(Corner("tt", 27),))


# the section

def test_sizing_writes_every_bank_in_whole_units_of_one_unit(design):
    # the fixed part is exactly fifteen LSBs, so that each code scales the bank by one k
    found = banks.section(design)
    for kind in banks.KINDS:
        assert found[kind]["fixed_units"] == 15 * found[kind]["lsb_units"], kind
    unit_f = design["banks"]["unit"]["f"]
    network = design["network"]
    for kind, key in (("c1", "c1_f"), ("c2", "c2_f")):
        assert 0.7 * network[key] == pytest.approx(found[kind]["fixed_units"] * unit_f, rel=1e-9), kind


@pytest.mark.parametrize("code", ["0", "7", "15"])
def test_q_and_the_cutoff_hold_within_1_percent_at_codes_0_7_and_15(design, code):
    # at tt the code moves the cutoff by 1/k, so the cutoff times k is held against the target
    row = design["banks"]["codes"][code]
    target = design["target"]
    print(f"code {code}: k {row['k']:.4f}, Q {row['q']:.4f}, cutoff times k {row['cutoff_times_k_hz'] / 1e6:.4f} MHz")
    assert row["q"] == pytest.approx(target["q"], rel=0.01)
    assert row["cutoff_times_k_hz"] == pytest.approx(target["cutoff_hz"], rel=0.01)


def test_bits_are_binary_multiples_of_the_lsb(section):
    assert banks.bit_units(section, "c1") == [3, 6, 12, 24]
    assert banks.bit_units(section, "c2") == [9, 18, 36, 72]
    for kind in banks.KINDS:
        groups = banks.groups(section, kind)
        assert sum(groups.values()) == section[kind]["fixed_units"] + 15 * section[kind]["lsb_units"]
        fingers = banks.bit_fingers(section, kind)
        units = banks.bit_units(section, kind)
        assert all(u == f * section["switch"]["units_per_finger"] for u, f in zip(units, fingers))


def _provisional():
    return copy.deepcopy(json.loads(PROVISIONAL.read_text()))


@pytest.mark.parametrize("change, says", [
    (lambda d: d.pop("banks"), "no banks section"),
    (lambda d: d.__setitem__("banks", "garbled"), "no banks section"),
    (lambda d: d["banks"].pop("c2"), "banks.c2 is missing"),
    (lambda d: d["banks"]["c1"].__setitem__("lsb_units", "3"), "banks.c1.lsb_units"),
    (lambda d: d["banks"]["c1"].__setitem__("fixed_units", 0), "banks.c1.fixed_units"),
    (lambda d: d["banks"]["c2"].__setitem__("switched", "x"), "banks.c2.switched"),
    (lambda d: d["banks"]["unit"].__setitem__("l_um", 12.0), "square"),
    (lambda d: d["banks"].pop("switch"), "banks.switch is missing"),
    (lambda d: d["banks"]["switch"].__setitem__("pfet_w_um", 3.89), "pfet_w_um"),
    (lambda d: d["banks"]["switch"].__setitem__("l_um", 0.49), "thick-oxide"),
    (lambda d: d["banks"]["c2"].__setitem__("lsb_units", 10), "no multiple"),
    (lambda d: d["banks"].__setitem__("bits", 4.0), "banks.bits"),
])
def test_a_missing_or_garbled_section_fails(change, says):
    document = _provisional()
    change(document)
    with pytest.raises(banks.BankError, match=says):
        banks.checked(document)


def test_the_least_finger_and_length_pass():
    document = _provisional()
    document["banks"]["switch"].update(pfet_w_um=3.9, l_um=0.5)
    assert banks.checked(document)["switch"]["pfet_w_um"] == 3.9


# common centroid

def _counts(grid):
    found = {}
    for row in grid:
        for name in row:
            found[name] = found.get(name, 0) + 1
    return found


@pytest.mark.parametrize("kind", banks.KINDS)
def test_every_bit_of_the_bank_is_centred(section, kind):
    counts = banks.groups(section, kind)
    grid = layout.arrange(counts)
    assert _counts(grid) == counts
    layout.lanes(grid)
    errors = layout.centroid_errors(grid)
    worst = max(max(abs(dx), abs(dy)) for dx, dy in errors.values())
    assert worst <= 0.5, f"{kind}: centroid {float(worst):.3f} pitch off the bank's"


@pytest.mark.parametrize("counts", [{"big": 15, "small": 3, "mid": 6}, {"mid": 6, "small": 3, "big": 15}])
def test_unequal_groups_in_either_order_are_centred(counts):
    grid = layout.arrange(counts)
    assert _counts(grid) == counts
    assert layout.worst_error(grid) <= 0.5


@pytest.mark.parametrize("grid, name, expected", [
    ([["a", "b"], ["b", "a"]], "a", (0, 0)),
    ([["a", "a"], ["b", "b"]], "a", (0, -0.5)),
    ([["b", "b"], ["a", "a"]], "a", (0, 0.5)),
    ([["a", "b", "b"], ["a", "b", "b"]], "a", (-1, 0)),
    ([["b", "b", "a"], ["b", "b", "a"]], "a", (1, 0)),
])
def test_centroid_error_by_hand(grid, name, expected):
    dx, dy = layout.centroid_errors(grid)[name]
    assert (float(dx), float(dy)) == expected


def test_a_column_with_two_middle_nets_cannot_route():
    grid = [["a", "a"], ["b", "a"], ["c", "a"], ["a", "a"]]
    with pytest.raises(layout.BankLayoutError, match="away from both"):
        layout.lanes(grid)


@pytest.mark.parametrize("counts, says", [
    ({"a": 3, "b": 5, "c": 7, "d": 1}, "odd count"),
    ({"a": 0, "b": 4}, "at least one unit"),
    ({"a": 7}, "even width"),
])
def test_arrays_that_cannot_be_built_fail(counts, says):
    with pytest.raises(layout.BankLayoutError, match=says):
        layout.arrange(counts)


def test_the_bank_cells_wire_without_clashes(design):
    for kind in banks.KINDS:
        builder = layout.BankBuilder(design, kind).build()
        assert builder.cell == writer.BANK_CELLS[kind]
        assert "label plate c m2" in builder.script.text()
    assert layout.TrimBuilder(design).build().cell == writer.TRIM_CELL


# netlists

def test_bank_netlist_holds_every_unit_and_finger(design):
    section = banks.section(design)
    for kind in banks.KINDS:
        text = writer.bank_netlist(design, kind)
        header = next(line for line in text.splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == ["plate", "node", "trim0", "trim1", "trim2", "trim3",
                                      "trim0b", "trim1b", "trim2b", "trim3b", "vdd", "vss"]
        units = sum(int(line.split(" m=")[1].split()[0]) for line in text.splitlines() if line.startswith("XC"))
        assert units == sum(banks.groups(section, kind).values())
        fingers = [int(line.split(" m=")[1].split()[0]) for line in text.splitlines() if line.startswith("XSN")]
        assert fingers == banks.bit_fingers(section, kind)


# switches

def test_every_bit_has_one_series_zero(section, typical):
    rows = switches.bits(section, typical)
    for vdd in switches.SUPPLIES:
        zeros = [row["series_zero_hz"] for row in rows if row["vdd"] == vdd]
        assert max(zeros) / min(zeros) < 1.01, f"{vdd} V: series zeros spread {min(zeros):.3g} to {max(zeros):.3g} Hz"


def test_ron_agrees_with_the_devices_own_conductance(section, typical):
    """The 1 mV reading against 1/(gds_n + gds_p) from the same operating point; a factor of 2 is far outside."""
    for reading in typical["tt_27c"]["supplies"].values():
        for key, gate in reading["gates"].items():
            assert gate["ron_ohm"] == pytest.approx(gate["gds_ron_ohm"], rel=0.05), key
        ratio = reading["gates"]["c1_b0"]["ron_ohm"] / reading["gates"]["c1_b3"]["ron_ohm"]
        assert ratio == pytest.approx(8, rel=0.01)


def test_ron_against_a_hand_calculation(tmp_path):
    """Square-law Ron of the nfet alone, 1 / (mu Cox W/L (VGS - VT)), from the kit's own VT and current factor."""
    deck = "\n".join([
        "nfet ron", spice.model_lines("tt"), ".temp 27",
        "Vg g 0 3.3", "Vd d 0 1.65", "Vs s 0 1.649",
        f"Xn d g s 0 {NFET} w=8 l=0.5 m=1 mult=1",
        "Vd2 d2 0 3.0", "Vs2 s2 0 1.65",
        f"Xsat d2 g s2 0 {NFET} w=8 l=0.5 m=1 mult=1",
        ".control", "op",
        "let ron = 0.001 / (-i(vd))",
        f"let vth = @m.xn.m{NFET}[vth]",
        f"let idsat = @m.xsat.m{NFET}[id]",
        f"let vthsat = @m.xsat.m{NFET}[vth]",
        "print ron vth idsat vthsat", ".endc", ".end"])
    done = spice.run_all([spice.Run("hand", deck)], tmp_path, jobs=1)[0]
    values = spice.measures(done.log)
    # the current factor from the same device in saturation at the same VGS, I = k/2 (VGS - VT)^2
    overdrive_sat = 1.65 - values["vthsat"]
    k = 2 * values["idsat"] / overdrive_sat ** 2
    hand = 1 / (k * (1.65 - values["vth"]))
    assert values["ron"] == pytest.approx(hand, rel=0.35), f"simulated {values['ron']:.0f} ohm, hand {hand:.0f} ohm"


def _reading(c_on, c_off, ron):
    return {"gates": {f"c1_b{bit}": {"c_on_f": c_on[bit], "c_off_f": c_off[bit], "ron_ohm": ron[bit]} for bit in range(4)}}


def test_added_capacitance_and_series_resistance_at_a_code(section):
    reading = _reading([1e-15, 2e-15, 4e-15, 8e-15], [0.1e-15, 0.2e-15, 0.4e-15, 0.8e-15], [800, 400, 200, 100])
    assert switches.at_code(section, reading, "c1", 0) == {"c_added_f": pytest.approx(1.5e-15), "series_ohm": {}}
    five = switches.at_code(section, reading, "c1", 5)
    assert five["c_added_f"] == pytest.approx(1e-15 + 0.2e-15 + 4e-15 + 0.8e-15)
    assert five["series_ohm"] == {0: 800, 2: 200}
    assert switches.at_code(section, reading, "c1", 15)["c_added_f"] == pytest.approx(15e-15)
    for code in (-1, 16):
        with pytest.raises(switches.SwitchError):
            switches.at_code(section, reading, "c1", code)


def _figures(zeros):
    """Readings whose candidates have the given least series zeros, in either corner's order."""
    figures = {}
    for corner, scale in (("a", 1.0), ("b", 1.2)):
        gates = {}
        for width, zero in zip(switches.CANDIDATE_WIDTHS_UM, zeros):
            ron = 1 / (2 * math.pi * zero * scale * 3 * 0.2e-12)
            gates[f"w{width:g}".replace(".", "p")] = {"ron_ohm": ron, "c_on_f": width * 1e-15, "c_off_f": width * 1e-16}
        figures[corner] = {"supplies": {"3v0": {"vdd": 3.0, "c_unit_f": 0.2e-12, "gates": gates}}}
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_finger_that_holds_the_floor_is_chosen(section, order):
    zeros = [90e6, 110e6, 130e6, 150e6, 170e6, 210e6]
    figures = _figures(zeros)
    if order < 0:
        figures = dict(reversed(list(figures.items())))
    assert switches.choose(section, figures, floor=150e6)["nfet_w_um"] == 7.0
    assert switches.choose(section, figures, floor=150e6 + 1)["nfet_w_um"] == 8.0
    with pytest.raises(switches.SwitchError):
        switches.choose(section, figures, floor=211e6)


def test_the_chosen_switch_is_the_one_in_the_section(section, tmp_path):
    """The kit at ss 125 C, 3.0 V, where the series zero is least, against the section's finger."""
    figures = switches.characterise(section, tmp_path, jobs=1, corners=(Corner("ss", 125),))
    chosen = switches.choose(section, figures)
    assert (chosen["nfet_w_um"], chosen["pfet_w_um"]) == (section["switch"]["nfet_w_um"], section["switch"]["pfet_w_um"])


# noise

def test_thermal_noise_density_by_hand():
    assert switches.noise_density(1000, 27) == pytest.approx(4.07e-9, rel=0.002)
    with pytest.raises(switches.SwitchError):
        switches.noise_density(0, 27)


def test_an_on_switch_reads_4kt_over_ron(section, tmp_path):
    reading = switches.noise_reading(section, tmp_path)
    print(f"kit noise over 4kT/Ron: {reading['ratio']:.3f} at Ron {reading['ron_ohm']:.0f} ohm")
    assert 0.9 <= reading["ratio"] <= 1.1, f"the kit reads {reading['ratio']:.3f} of 4kT/Ron"


# inverters

def test_inverters_leak_little_at_ff_125c(design, tmp_path):
    netlist = tmp_path / "trim_inverters.spice"
    netlist.write_text(writer.trim_netlist(design))
    found = switches.inverter_leakage(netlist, tmp_path / "runs")
    print(f"trim inverters at ff 125 C, 3.6 V: {found['low'] * 1e9:.2f} nA inputs low, {found['high'] * 1e9:.2f} nA high")

    # a second reading: four off nfets and four off pfets with the full supply across them
    deck = "\n".join([
        "off devices", spice.model_lines("ff", "low", "low"), ".temp 125", "Vdd vdd 0 3.6",
        *(f"Xn{k} vdd 0 0 0 {NFET} w={writer.INVERTER['nfet_w']} l={writer.INVERTER['l']} m=1 mult=1" for k in range(4)),
        ".control", "op", "let i_off = -i(vdd)", "print i_off", ".endc", ".end"])
    done = spice.run_all([spice.Run("off", deck)], tmp_path, jobs=1)[0]
    off = spice.measures(done.log)["i_off"]
    assert found["low"] == pytest.approx(off, rel=0.5)
    assert 0 < found["high"] < found["low"] < 100e-9
