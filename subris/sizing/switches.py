"""Transmission-gate switches of the capacitor banks: on-resistance and capacitance at the switched node from the kit.

Each bit's gate has fingers in proportion to the bit's units, so Ron times C is one constant and every bit's series
zero sits at one frequency. The finger width sets that frequency, and we take the narrowest finger whose series zero
stays above SERIES_ZERO_FLOOR_HZ at every corner and supply, because every finger adds capacitance at X or N.
"""

import argparse
import json
import math
import sys
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris import spice
from subris.sizing import banks as bank_section
from subris.sizing.corners import TABLE_CORNERS, Corner
from subris.sizing.multiplicity import MIM, NFET, PFET

ENV = Environment(loader=PackageLoader("subris.sizing", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True)
BOLTZMANN = 1.380649e-23
SUPPLIES = (3.0, 3.6)
CANDIDATE_WIDTHS_UM = (4.0, 5.0, 6.0, 7.0, 8.0, 10.0)
# The pfet stays at the least finger that the layout takes: at mid supply it conducts a tenth of what the nfet does
# at ss and 125 C, while its gate adds as much capacitance per um.
PFET_W_UM = 4.0
# ten times the reference block's zero pair (14.6 MHz), so the switches leave the zeros where the network put them
SERIES_ZERO_FLOOR_HZ = 150e6
FREQUENCY_HZ = 1e6
STEP_V = 1e-3
NOISE_HZ = 800e3


class SwitchError(RuntimeError):
    pass


def supply_key(vdd):
    return f"{vdd:.1f}".replace(".", "v")


def gates(banks):
    """Every gate the deck reads: each bank's bits as built, and one finger of each candidate width."""
    switch = banks["switch"]
    found = []
    for kind in bank_section.KINDS:
        for bit, fingers in enumerate(bank_section.bit_fingers(banks, kind)):
            found.append({"key": f"{kind}_b{bit}", "fingers": fingers, "nfet_w": switch["nfet_w_um"],
                          "pfet_w": switch["pfet_w_um"], "l": switch["l_um"]})
    for width in CANDIDATE_WIDTHS_UM:
        found.append({"key": f"w{width:g}".replace(".", "p"), "fingers": 1, "nfet_w": width, "pfet_w": PFET_W_UM,
                      "l": switch["l_um"]})
    return found


def deck(banks, corner):
    return ENV.get_template("bank_switches.spice.j2").render(
        corner=corner.name, temp=corner.temp, models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
        supplies=[{"key": supply_key(vdd), "vdd": vdd} for vdd in SUPPLIES], gates=gates(banks), step=STEP_V,
        frequency=FREQUENCY_HZ, nfet=NFET, pfet=PFET, mim=MIM, unit_w=banks["unit"]["w_um"])


def _read(values, name, corner):
    if name not in values:
        raise SwitchError(f"{corner}: ngspice printed no {name}")
    value = values[name]
    if not math.isfinite(value) or value <= 0:
        raise SwitchError(f"{corner}: {name} reads {value}, not a positive figure")
    return value


def parse(log, banks, corner):
    """One corner's readings: {supply key: {"c_unit_f", "gates": {key: {...}}}}."""
    values = spice.measures(log)
    c_unit = _read(values, "c_unit", corner)
    found = {}
    for vdd in SUPPLIES:
        s = supply_key(vdd)
        readings = {}
        for gate in gates(banks):
            k = f"{s}_{gate['key']}"
            readings[gate["key"]] = {"fingers": gate["fingers"], "ron_ohm": _read(values, f"ron_{k}", corner),
                                     "gds_ron_ohm": 1 / _read(values, f"gds_{k}", corner),
                                     "c_on_f": _read(values, f"con_{k}", corner), "c_off_f": _read(values, f"coff_{k}", corner)}
        found[s] = {"vdd": vdd, "c_unit_f": c_unit, "gates": readings}
    return found


def characterise(banks, root, jobs=2, corners=TABLE_CORNERS):
    runs = [spice.Run(f"switches_{corner.name}", deck(banks, corner)) for corner in corners]
    done = spice.run_all(runs, root, jobs=jobs)
    return {corner.name: {"temp": corner.temp, "supplies": parse(run.log, banks, corner.name)} for corner, run in zip(corners, done)}


def bits(banks, figures):
    """Per corner, supply, bank and bit: Ron, capacitance at the switched node on and off, the bit's C and series zero."""
    rows = []
    for corner, at in figures.items():
        for s, reading in at["supplies"].items():
            for kind in bank_section.KINDS:
                for bit, units in enumerate(bank_section.bit_units(banks, kind)):
                    gate = reading["gates"][f"{kind}_b{bit}"]
                    c_bit = units * reading["c_unit_f"]
                    rows.append({"corner": corner, "vdd": reading["vdd"], "bank": kind, "bit": bit, "units": units,
                                 "fingers": gate["fingers"], "ron_ohm": gate["ron_ohm"], "c_on_f": gate["c_on_f"],
                                 "c_off_f": gate["c_off_f"], "c_bit_f": c_bit,
                                 "series_zero_hz": 1 / (2 * math.pi * gate["ron_ohm"] * c_bit)})
    return rows


def candidates(banks, figures):
    """Each candidate finger width: its least series zero over corners and supplies, and what one finger adds at the node."""
    per = banks["switch"]["units_per_finger"]
    found = []
    for width in CANDIDATE_WIDTHS_UM:
        key = f"w{width:g}".replace(".", "p")
        zeros, c_on, c_off = [], [], []
        for corner, at in figures.items():
            for s, reading in at["supplies"].items():
                gate = reading["gates"][key]
                zeros.append((1 / (2 * math.pi * gate["ron_ohm"] * per * reading["c_unit_f"]), corner, reading["vdd"]))
                c_on.append(gate["c_on_f"])
                c_off.append(gate["c_off_f"])
        least = min(zeros)
        found.append({"nfet_w_um": width, "pfet_w_um": PFET_W_UM, "least_series_zero_hz": least[0], "at": f"{least[1]} {least[2]:.1f} V",
                      "c_on_f_per_finger": max(c_on), "c_off_f_per_finger": max(c_off)})
    return found


def choose(banks, figures, floor=SERIES_ZERO_FLOOR_HZ):
    """The narrowest candidate whose series zero holds the floor everywhere; none that does is an error."""
    for candidate in candidates(banks, figures):
        if candidate["least_series_zero_hz"] >= floor:
            return candidate
    raise SwitchError(f"no candidate finger up to {CANDIDATE_WIDTHS_UM[-1]} um holds the series zero at {floor / 1e6:.0f} MHz")


def at_code(banks, reading, kind, code):
    """What one bank adds at its switched node at a code: the gates' capacitance (on and off) and each on bit's Ron.

    reading is one corner's and supply's entry of characterise(); the bits' own C is not included.
    """
    if not 0 <= code < 2 ** banks["bits"]:
        raise SwitchError(f"code {code} is outside the {banks['bits']}-bit range")
    added, series = 0.0, {}
    for bit in range(banks["bits"]):
        gate = reading["gates"][f"{kind}_b{bit}"]
        if code >> bit & 1:
            added += gate["c_on_f"]
            series[bit] = gate["ron_ohm"]
        else:
            added += gate["c_off_f"]
    return {"c_added_f": added, "series_ohm": series}


def noise_density(ron_ohm, temp_c):
    """The switch's own thermal noise as a series voltage density (V/rtHz), from 4kT Ron and not from the kit."""
    if ron_ohm <= 0:
        raise SwitchError(f"Ron of {ron_ohm} ohm")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * ron_ohm)


def noise_shares(banks, reading, kind, code, temp_c):
    """Each on bit's series noise voltage density (V/rtHz) at a code, for the block's noise figure."""
    return {bit: noise_density(ron, temp_c) for bit, ron in at_code(banks, reading, kind, code)["series_ohm"].items()}


def noise_reading(banks, root, corner=Corner("tt", 27), vdd=3.3, kind="c1", bit=0):
    """One on switch in ngspice: its .noise voltage density at 800 kHz against 4kT Ron from its own Ron."""
    switch = banks["switch"]
    text = ENV.get_template("switch_noise.spice.j2").render(
        corner=corner.name, temp=corner.temp, models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
        vdd=vdd, nfet=NFET, pfet=PFET, nfet_w=switch["nfet_w_um"], pfet_w=switch["pfet_w_um"], l=switch["l_um"],
        fingers=bank_section.bit_fingers(banks, kind)[bit], frequency=NOISE_HZ)
    done = spice.run_all([spice.Run(f"switch_noise_{corner.name}", text)], root, jobs=1)[0]
    values = spice.measures(done.log)
    ron = _read(values, "ron", corner.name)
    density = _read(values, "vnoise", corner.name)
    expected = noise_density(ron, corner.temp)
    return {"ron_ohm": ron, "kit_v": density, "thermal_v": expected, "ratio": (density / expected) ** 2}


def table(rows):
    lines = [f"{'corner':10} {'vdd':>4} {'bank':4} {'bit':>3} {'units':>5} {'fingers':>7} {'Ron ohm':>8} {'C on fF':>8} {'C off fF':>8} {'zero MHz':>9}"]
    for row in rows:
        lines.append(f"{row['corner']:10} {row['vdd']:4.1f} {row['bank']:4} {row['bit']:3d} {row['units']:5d} {row['fingers']:7d} "
                     f"{row['ron_ohm']:8.0f} {row['c_on_f'] * 1e15:8.1f} {row['c_off_f'] * 1e15:8.1f} {row['series_zero_hz'] / 1e6:9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m subris.sizing.switches", description=__doc__.splitlines()[0])
    parser.add_argument("--design", default="build/design.json")
    parser.add_argument("--out", default="build/banks")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        design = json.loads(Path(args.design).read_text())
        banks = bank_section.section(design)
        figures = characterise(banks, out / "runs", args.jobs)
    except (OSError, ValueError, KeyError, spice.SpiceError, SwitchError, bank_section.BankError) as error:
        print(f"switches failed: {error}", file=sys.stderr)
        return 1
    rows = bits(banks, figures)
    found = candidates(banks, figures)
    try:
        chosen = choose(banks, figures)
    except SwitchError as error:
        print(f"switches failed: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "switches.json").write_text(json.dumps({"figures": figures, "bits": rows, "candidates": found,
                                                   "chosen": chosen, "floor_hz": SERIES_ZERO_FLOOR_HZ}, indent=1) + "\n")
    print(table(rows))
    print()
    for candidate in found:
        print(f"nfet finger {candidate['nfet_w_um']:4.1f} um: least series zero {candidate['least_series_zero_hz'] / 1e6:6.1f} MHz ({candidate['at']}), "
              f"{candidate['c_on_f_per_finger'] * 1e15:.2f} fF on and {candidate['c_off_f_per_finger'] * 1e15:.2f} fF off per finger")
    print(f"chosen: nfet {chosen['nfet_w_um']:g} um and pfet {chosen['pfet_w_um']:g} um fingers (floor {SERIES_ZERO_FLOOR_HZ / 1e6:.0f} MHz); "
          f"the banks section has {banks['switch']['nfet_w_um']:g} and {banks['switch']['pfet_w_um']:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def inverter_leakage(netlist, root, corner=Corner("ff", 125), vdd=3.6, bits=4):
    """Supply current of the trim inverters with every input low and with every input high (A)."""
    levels = [{"key": "low", "volts": 0.0}, {"key": "high", "volts": vdd}]
    text = ENV.get_template("trim_leakage.spice.j2").render(
        corner=corner.name, temp=corner.temp, models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
        netlist=Path(netlist).resolve(), cell=Path(netlist).stem, vdd=vdd, bits=bits, levels=levels)
    done = spice.run_all([spice.Run(f"trim_leakage_{corner.name}", text)], root, jobs=1)[0]
    values = spice.measures(done.log)
    found = {}
    for level in levels:
        name = f"i_{level['key']}"
        if name not in values or not math.isfinite(values[name]):
            raise SwitchError(f"{corner.name}: ngspice printed no {name}")
        found[level["key"]] = values[name]
    return found
