"""Operating point of the sized OTA in ngspice against the tables' prediction."""

import json
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris import spice
from subris.sizing.corners import TABLE_CORNERS
from subris.sizing.multiplicity import NFET, PFET

ENV = Environment(loader=PackageLoader("subris.sizing", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True)
FIGURES = ("i_half", "gmn", "gmp", "go", "vgs_n", "vout")


def run(design_path, netlist_path, root):
    design = json.loads(Path(design_path).read_text())
    ota = design["ota"]
    runs = []
    for corner in TABLE_CORNERS:
        deck = ENV.get_template("ota_check.spice.j2").render(
            cell=ota["cell"], corner=corner.name, temp=corner.temp, vdd=ota["vdd"],
            models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
            netlist=Path(netlist_path).resolve(), iref=ota["corners"][corner.name]["iref_a"],
            nfet=NFET, pfet=PFET)
        runs.append(spice.Run(f"ota_check_{corner.name}", deck))
    results = {}
    for corner, done in zip(TABLE_CORNERS, spice.run_all(runs, root)):
        found = spice.measures(done.log)
        wanted = [f"{f}_{h}" for f in FIGURES for h in ("p", "n")] + ["i_supply", "v_iref", "i_replica", "i_mp_p"]
        missing = [w for w in wanted if w not in found]
        if missing:
            raise spice.SpiceError(f"{done.name}: no value for {', '.join(missing)}")
        results[corner.name] = {w: found[w] for w in wanted}
    return results


def compare(design, simulated):
    """Relative error of each simulated figure against the design's prediction, per corner."""
    errors = {}
    for name, sim in simulated.items():
        row = design["ota"]["corners"][name]
        predicted = {"i_half": row["i_half_a"], "gmn": row["gmn_s"], "gmp": row["gmp_s"],
                     "go": row["go_s"], "vgs_n": row["vgs_n"], "mirror_ratio": row["mirror_ratio"],
                     "replica_ratio": row["replica_ratio"]}
        measured = {"i_half": sim["i_half_p"], "gmn": sim["gmn_p"], "gmp": sim["gmp_p"], "go": sim["go_p"],
                    "vgs_n": sim["vgs_n_p"], "mirror_ratio": sim["i_half_p"] / row["iref_a"],
                    "replica_ratio": abs(sim["i_mp_p"] / sim["i_replica"])}
        errors[name] = {k: measured[k] / predicted[k] - 1 for k in predicted}
    return errors


def table(errors):
    keys = ("i_half", "gmn", "gmp", "go", "vgs_n", "mirror_ratio", "replica_ratio")
    lines = [f"{'corner':<9} " + " ".join(f"{k:>12}" for k in keys),
             f"{'':<9} " + " ".join(f"{'sim/pred-1 %':>12}" for _ in keys)]
    for name, row in errors.items():
        lines.append(f"{name:<9} " + " ".join(f"{row[k] * 100:12.2f}" for k in keys))
    return "\n".join(lines)
