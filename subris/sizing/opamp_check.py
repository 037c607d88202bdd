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

# Allowed error of each figure against the prediction, as a ratio (dB for the
# gain, degrees for the margin). Each is well inside a factor of 2, so a halved
# or doubled figure fails. The second pole sits under its zero, so the two are
# held through the margin at the unity-gain frequency: p2 halved under the
# same zero takes 16 degrees from it at 22 MHz.
TOLERANCE = {"dc_gain_db": 3.0, "gbw_hz": 0.3, "pm_deg": 10.0, "noise_v": 0.25, "current_a": 0.1}
ABSOLUTE = ("dc_gain_db", "pm_deg")


class CheckError(RuntimeError):
    pass


def deck(design, netlist, corner):
    cell = design["ff_opamp"]
    return ENV.get_template("opamp_check.spice.j2").render(
        cell=cell["cell"], corner=corner.name, temp=corner.temp, vdd=design["target"]["vdd"],
        models=spice.model_lines(corner.process, corner.rescap, corner.rescap), netlist=Path(netlist).resolve(),
        iref=cell["iref_a"], load_f=design["opamp"]["load_f"], if_hz=design["target"]["if_hz"])


def run(design, netlist, root, corners=TABLE_CORNERS):
    runs = [spice.Run(f"opamp_check_{corner.name}", deck(design, netlist, corner)) for corner in corners]
    results = {}
    for corner, done in zip(corners, spice.run_all(runs, root)):
        found = spice.measures(done.log)
        missing = [name for name in MEASURES if name not in found]
        if missing:
            raise spice.SpiceError(f"{done.name}: no value for {', '.join(missing)}")
        results[corner.name] = figures({name: found[name] for name in MEASURES})
    return results


def figures(found):
    """The simulated figures that sizing predicts; the gain's phase starts at 0 degrees at DC, and the
    reference current comes from vdd, so the supply current includes it."""
    return {**found, "gbw_hz": found["ugf_hz"], "pm_deg": 180 + found["phase_ugf_deg"], "current_a": found["i_supply"]}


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
            ours = {"gbw_hz": predicted["ugf_hz"], "noise_v": predicted["noise_total_v"]}.get(key, predicted.get(key))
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
