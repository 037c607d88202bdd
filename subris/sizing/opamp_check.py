"""The sized op-amp open loop in ngspice at every table corner, against sizing's prediction."""

import json
import math
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris import spice
from subris.sizing.corners import TABLE_CORNERS

ENV = Environment(loader=PackageLoader("subris.sizing", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True)
MEASURES = ("i_supply", "v_out_p", "v_out_n", "v_d1", "v_tail", "v_su", "dc_gain_db", "ugf_hz",
            "phase_ugf_deg", "gain_if_db", "noise_v")
CMFB_MEASURES = ("v_cms", "cmfb_dc_db", "cmfb_ugf_hz", "cmfb_phase_deg", "cm_input_gain")

# Allowed error of each figure against the prediction, as a ratio (dB for the
# gain, degrees for the margins). Each is well inside a factor of 2, so a
# halved or doubled figure fails. The second pole sits under its zero, so the
# two are held through the margin at the unity-gain frequency: p2 halved under
# the same zero takes 16 degrees from it at 22 MHz. The CMFB's control node
# rolls off above 10 MHz faster than its one modelled pole, and the input
# common mode reaches the outputs through the tail's output conductance alone,
# so sizing reads both 20 to 30 % off and they take 40 %.
TOLERANCE = {"dc_gain_db": 3.0, "gbw_hz": 0.3, "pm_deg": 10.0, "noise_v": 0.25, "current_a": 0.1,
             "cmfb_ugf_hz": 0.4, "cmfb_pm_deg": 10.0, "cm_gain": 0.4}
ABSOLUTE = ("dc_gain_db", "pm_deg", "cmfb_pm_deg")
PREDICTED = {"gbw_hz": "ugf_hz", "noise_v": "noise_total_v"}


class CheckError(RuntimeError):
    pass


def broken(text, cell):
    """The cell with the CMFB's inputs on a port of their own (cmt) and the sense node on another (cms).

    The lag pair sees the sense node through its low-pass, so the lag
    resistor's end on cms moves with the gates.
    """
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith(f".subckt {cell} "):
            line = line.replace(f".subckt {cell} ", f".subckt {cell}_broken ") + " cmt cms"
        elif line.startswith(f".ends {cell}"):
            line = f".ends {cell}_broken"
        elif len(words) > 4 and words[0].upper().startswith("XM") and words[2] == "cms":
            words[2] = "cmt"
            line = " ".join(words)
            moved += 1
        elif len(words) > 3 and words[0].upper().startswith("XRL_") and "cms" in words[1:3]:
            words[words.index("cms", 1)] = "cmt"
            line = " ".join(words)
        lines.append(line)
    if moved == 0:
        raise CheckError(f"no gate of {cell} sits on cms, so its common-mode loop cannot be broken there")
    return "\n".join(lines) + "\n"


def cmfb_deck(design, netlist, corner):
    cell = design["ff_opamp"]
    return ENV.get_template("opamp_cmfb.spice.j2").render(
        cell=cell["cell"], corner=corner.name, temp=corner.temp, vdd=design["target"]["vdd"],
        models=spice.model_lines(corner.process, corner.rescap, corner.rescap), netlist=Path(netlist).resolve(),
        iref=cell["iref_a"], load_f=design["opamp"]["load_f"])


def deck(design, netlist, corner):
    cell = design["ff_opamp"]
    return ENV.get_template("opamp_check.spice.j2").render(
        cell=cell["cell"], corner=corner.name, temp=corner.temp, vdd=design["target"]["vdd"],
        models=spice.model_lines(corner.process, corner.rescap, corner.rescap), netlist=Path(netlist).resolve(),
        iref=cell["iref_a"], load_f=design["opamp"]["load_f"], if_hz=design["target"]["if_hz"])


def run(design, netlist, root, corners=TABLE_CORNERS):
    """The open-loop run and the common-mode run at every corner; the second on a copy with its loop broken."""
    netlist = Path(netlist)
    cell = design["ff_opamp"]["cell"]
    both = Path(root) / f"{cell}_with_broken.spice"
    both.parent.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    both.write_text(text + broken(text, cell))
    runs = [spice.Run(f"opamp_check_{corner.name}", deck(design, netlist, corner)) for corner in corners]
    runs += [spice.Run(f"opamp_cmfb_{corner.name}", cmfb_deck(design, both, corner)) for corner in corners]
    done = spice.run_all(runs, root)
    results = {}
    for index, corner in enumerate(corners):
        found = {}
        for run, names in ((done[index], MEASURES), (done[len(corners) + index], CMFB_MEASURES)):
            values = spice.measures(run.log)
            missing = [name for name in names if name not in values]
            if missing:
                raise spice.SpiceError(f"{run.name}: no value for {', '.join(missing)}")
            found.update({name: values[name] for name in names})
        results[corner.name] = figures(found)
    return results


def figures(found):
    """The simulated figures that sizing predicts; the gain's phase starts at 0 degrees at DC, and the
    reference current comes from vdd, so the supply current includes it."""
    return {**found, "gbw_hz": found["ugf_hz"], "pm_deg": 180 + found["phase_ugf_deg"], "current_a": found["i_supply"],
            "cmfb_pm_deg": 180 + found["cmfb_phase_deg"], "cm_gain": found["cm_input_gain"]}


def compare(design, simulated):
    """Each figure against its prediction per corner: the error and whether it is inside its tolerance."""
    rows = design["ff_opamp"]["corners"]
    report = {}
    for corner, sim in simulated.items():
        if corner not in rows:
            raise CheckError(f"sizing has no corner {corner}")
        predicted = rows[corner]
        entry = {}
        for key, tolerance in TOLERANCE.items():
            ours = predicted.get(PREDICTED.get(key, key))
            theirs = sim[key]
            if ours is None or not all(math.isfinite(v) for v in (ours, theirs)):
                raise CheckError(f"{corner}: {key} is not a finite number (predicted {ours}, simulated {theirs})")
            error = theirs - ours if key in ABSOLUTE else theirs / ours - 1
            entry[key] = {"predicted": ours, "simulated": theirs, "error": error, "holds": abs(error) <= tolerance}
        report[corner] = entry
    return report


def table(report):
    keys = list(TOLERANCE)
    lines = [f"{'corner':<9}" + "".join(f"{key:>14}" for key in keys),
             f"{'':<9}" + "".join(f"{'sim-pred' if key in ABSOLUTE else 'sim/pred-1 %':>14}" for key in keys)]
    for corner, entry in report.items():
        cells = []
        for key in keys:
            error = entry[key]["error"] * (1 if key in ABSOLUTE else 100)
            cells.append(f"{error:13.2f}{'' if entry[key]['holds'] else '!'}".rjust(14))
        lines.append(f"{corner:<9}" + "".join(cells))
    return "\n".join(lines)


def write(path, simulated, report):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"simulated": simulated, "compared": report}, indent=1, sort_keys=True) + "\n")
