"""Damping map of the present OTA: worst zero ratio and loop margins over the nine table corners."""

import argparse
import csv
import itertools
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from subris import BUILD, target
from subris.equations import filtering_tia as tia
from subris.equations import full_model as fm
from subris.equations import solve

RD_OHM = (0.0, 1e3, 2e3, 3e3, 5e3)
AT_P = (("none", 0.0, 0.0), ("cp 2 pF", 2e-12, 0.0), ("cp 5 pF", 5e-12, 0.0),
        ("gp 0.2 mS", 0.0, 0.2e-3), ("gp 0.5 mS", 0.0, 0.5e-3))
GBW_HZ = (15e6, 25e6, 35e6)
P2_HZ = (60e6, 150e6, 400e6)
# the op-amp's input pair and the bench's loads, as the architecture's first macromodel
OPAMP = fm.OpAmp(gbw_hz=15e6, p2_hz=60e6, dc_gain=1e3, cx=3e-12, riso=100.0,
                 cm_input_gain=0.1, cmfb_gbw_hz=10e6, cmfb_p2_hz=60e6, cmfb_gain=1e2)
EXTRAS = fm.Extras(source=fm.SOURCE_F, load=fm.LOAD_F)


def _margin(network, ota, opamp, extras, mode):
    try:
        return fm.phase_margin(*fm.loop_gain(network, ota, opamp, extras, mode))
    except fm.ModelError:
        return math.nan


def corner_figures(network, design, corner, opamp, extras):
    """The full model at one table corner and its RC code."""
    passives = design["passives"]["corners"]
    steps = design["network"]["banks"]["k"]
    code = fm.rc_code(passives, corner, steps)
    scaled = fm.corner_network(network, passives, corner, steps[code])
    ota = fm.Ota.from_sizing(design["ota"]["corners"][corner])
    reading = fm.transfer(scaled, ota, opamp, extras)
    dm_poles = fm.closed_loop_poles(scaled, ota, opamp, extras, "dm")
    cm_poles = fm.closed_loop_poles(scaled, ota, opamp, extras, "cm")
    _, loop_if = fm.loop_gain(scaled, ota, opamp, extras, "dm", freq_hz=[design["target"]["if_hz"]])
    return {"corner": corner, "code": code, "ratio": reading.figures.ratio,
            "fo_hz": reading.figures.wo / (2 * math.pi), "q": reading.figures.q,
            "loop_if_db": 20 * math.log10(abs(loop_if[0])),
            "pm_dm_deg": _margin(scaled, ota, opamp, extras, "dm"),
            "pm_cm_deg": _margin(scaled, ota, opamp, extras, "cm"),
            "stable": bool(max(dm_poles.real) < 0 and max(cm_poles.real) < 0)}


def worst(rows, key):
    """The row with the least value of key; a NaN counts as the least."""
    if not rows:
        raise ValueError("no corners to pick from")
    return min(rows, key=lambda row: -math.inf if math.isnan(row[key]) else row[key])


def point(data, design, rd, cp, gp, gbw, p2):
    """Worst figures over the nine corners at one setting of the levers."""
    target_data = json.loads(json.dumps(data))
    target_data["network"]["rd_ohm"] = rd
    network, _ = tia.place(solve.request(target_data), target_data["ota"]["gm_margin"])
    opamp = replace(OPAMP, gbw_hz=gbw, p2_hz=p2)
    extras = replace(EXTRAS, cp=cp, gp=gp)
    rows = [corner_figures(network, design, corner, opamp, extras) for corner in design["ota"]["corners"]]
    low_ratio, low_dm, low_cm = worst(rows, "ratio"), worst(rows, "pm_dm_deg"), worst(rows, "pm_cm_deg")
    low_loop = worst(rows, "loop_if_db")
    return {"ratio": low_ratio["ratio"], "ratio_corner": low_ratio["corner"],
            "loop_if_db": low_loop["loop_if_db"], "loop_if_corner": low_loop["corner"],
            "pm_dm_deg": low_dm["pm_dm_deg"], "pm_dm_corner": low_dm["corner"],
            "pm_cm_deg": low_cm["pm_cm_deg"], "pm_cm_corner": low_cm["corner"],
            "stable": all(row["stable"] for row in rows)}


def table(rows):
    """Plain text: one line a setting, worst over the corners."""
    lines = [f"{'Rd':>6} {'at P':<10} {'GBW':>5} {'p2':>5} {'wz/wo':>6} {'at':<8} {'T(IF)':>6} "
             f"{'PM dm':>6} {'at':<8} {'PM cm':>6} {'stable':>6}"]
    for row in rows:
        lines.append(f"{row['rd_ohm']:6.0f} {row['at_p']:<10} {row['gbw_mhz']:5.0f} {row['p2_mhz']:5.0f} "
                     f"{row['ratio']:6.2f} {row['ratio_corner']:<8} {row['loop_if_db']:6.1f} "
                     f"{row['pm_dm_deg']:6.1f} {row['pm_dm_corner']:<8} {row['pm_cm_deg']:6.1f} "
                     f"{'yes' if row['stable'] else 'no':>6}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="subris damping-map")
    parser.add_argument("--target", default="targets/reference.toml")
    parser.add_argument("--design", default=str(BUILD / "design.json"))
    parser.add_argument("--out", default=str(BUILD / "damping_map.csv"))
    args = parser.parse_args(argv)
    data = target.load(args.target)
    design = json.loads(Path(args.design).read_text())
    if "gds_n_s" not in next(iter(design["ota"]["corners"].values())):
        raise SystemExit(f"{args.design} has no per-device OTA figures: run `make size` first")

    rows = []
    for rd, (lever, cp, gp), gbw, p2 in itertools.product(RD_OHM, AT_P, GBW_HZ, P2_HZ):
        rows.append({"rd_ohm": rd, "at_p": lever, "gbw_mhz": gbw / 1e6, "p2_mhz": p2 / 1e6,
                     **point(data, design, rd, cp, gp, gbw, p2)})
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(table(rows))
    print(f"wrote {out} ({len(rows)} settings, 9 corners each)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
