"""Command line: subris tables | solve | damping-map | size | codesign | netlist | check-op | layout | loopgain | reference."""

import argparse
import json
import sys
import time
from pathlib import Path

from subris import BUILD
from subris.block_bench import BenchError
from subris.equations.filtering_tia import SolveError
from subris.sizing.ota import SizingError
from subris.sizing.ota_reference import ReferenceError
from subris.gmid.lookup import TableError
from subris.gmid.sweep import SweepError
from subris.loopgain import LoopGainError
from subris.sizing.opamp_check import CheckError
from subris.spice import SpiceError
from subris.target import TargetError


def _tables(args):
    from subris.gmid import noise, sweep
    sweep.build(out=Path(args.build) / "tables", runs_root=Path(args.build) / "runs" / "tables")
    noise.build(out=Path(args.build) / "tables", runs_root=Path(args.build) / "runs" / "noise")


def _solve(args):
    from subris import target
    from subris.equations import solve
    data = target.load(args.target)
    if data["target"]["block"] == "filtering_tia":
        from subris.sizing import passives
        from subris.sizing.corners import Corner
        units = passives.units([Corner("tt", 27)], data["ota"]["res_w_um"], data["ota"]["res_segment_l_um"],
                               data["banks"]["mim_unit_um"], Path(args.build) / "runs" / "solve")
        network = solve.filtering(data, units["tt_27c"]["mim_f"])
    else:
        network = solve.first_order(data)
    print(solve.table(data, network))
    solve.write(Path(args.build) / "design.json", data, args.target, network)


def _damping_map(args):
    from subris.equations import damping_map
    return damping_map.main(["--target", args.target, "--design", str(Path(args.build) / "design.json"),
                             "--out", str(Path(args.build) / "damping_map.csv")])


def _size(args):
    from subris.sizing import codesign, design, opamp, ota
    result = design.size(args.target, Path(args.build) / "design.json", Path(args.build) / "tables",
                         Path(args.build) / "runs" / "sizing")
    print(ota.table(result))
    print(opamp.table(result["ff_opamp"]))
    print(opamp.network_table(result["ff_opamp"]["in_network"]))
    print(codesign.current_table(result))


def _codesign(args):
    from subris import target
    from subris.sizing import codesign, passives
    from subris.sizing.corners import TABLE_CORNERS
    data = target.load(args.target)
    for setting in args.set:
        data = target.override(data, setting)
    build = Path(args.build)
    units = passives.units(TABLE_CORNERS, data["ota"]["res_w_um"], data["ota"]["res_segment_l_um"],
                           data["ota"]["mim_unit_um"], build / "runs" / "codesign")
    cells = None
    if args.with_cell:
        from subris.equations import full_model as fm
        cell = json.loads((build / "design.json").read_text())["ff_opamp"]
        models = fm.OpAmpCell.of_sized(cell)
        allowance = {"dm": args.allowance[0], "cm": args.allowance[1]}
        cells = (models, max(row["current_a"] for row in cell["corners"].values()), allowance)
    parts = codesign.study(data, build / "tables", units, units["tt_27c"]["mim_f"], args.jobs, args.limit, cells)
    out = Path(args.out) if args.out else build / "codesign.json"
    out.write_text(json.dumps(codesign.plain({"generator": "subris codesign", "target": args.target,
                                              "set": args.set, "parts": parts}), indent=1) + "\n")
    print(codesign.study_table(parts))
    print(f"wrote {out}")


def _netlist(args):
    from subris.netlist import writer
    for path in writer.write(Path(args.build) / "design.json", Path(args.build) / "netlist"):
        print(f"wrote {path}")
    for path in writer.write_banks(Path(args.build) / "design.json", Path(args.build) / "netlist"):
        print(f"wrote {path}")


def _check_op(args):
    from subris.sizing import check
    build = Path(args.build)
    design = json.loads((build / "design.json").read_text())
    simulated = check.run(build / "design.json", build / "netlist" / f"{design['ota']['cell']}.spice",
                          build / "runs" / "ota_check")
    errors = check.compare(design, simulated)
    out = build / "sizing" / "ota_check.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"simulated": simulated, "errors": errors}, indent=1, sort_keys=True) + "\n")
    print(check.table(errors))
    if "ff_opamp" not in design:
        print("check-op: design.json sizes no op-amp, so only the OTA was checked")
        return 0

    # the op-amp: every figure inside its tolerance of the prediction, at every corner
    from subris.sizing import opamp_check
    cell = design["ff_opamp"]["cell"]
    simulated = opamp_check.run(design, build / "netlist" / f"{cell}.spice", build / "runs" / "opamp_check")
    report = opamp_check.compare(design, simulated)
    opamp_check.write(build / "sizing" / "opamp_check.json", simulated, report)
    print(opamp_check.table(report))
    outside = [f"{corner} {key}" for corner, entry in report.items() for key, item in entry.items() if not item["holds"]]
    if outside:
        print(f"check-op: the op-amp's simulation is outside its tolerance of sizing at {', '.join(outside)}",
              file=sys.stderr)
        return 1
    return 0


def _layout(args):
    from subris.layout.__main__ import main as layout_main
    return layout_main(["--design", str(Path(args.build) / "design.json"), "--out", str(args.build)])


def _reference(args):
    from subris.sizing import ota_reference as reference
    build = Path(args.build)
    design_path = build / "design.json"
    design = json.loads(design_path.read_text())
    runs = build / "runs" / "ota_reference"
    if args.action == "size":
        section = reference.size(design, runs / "size", args.jobs)
        reference.write(design_path, section)
        print(f"wrote {reference.CELL} into {design_path}: segment {section['resistor']['segment_l_um']} um, "
              f"least gm R1 {section['search'][-1]['least_gm_r1']:.3f} against {section['target_gm_r1']:.3f}")
        # the block's current table with the OTA on this reference
        table = reference.block_table(json.loads(design_path.read_text()), runs / "block", args.jobs)
        reference.write_block(design_path, table)
        print(reference.block_current_table(table))
        return 0
    if args.action == "check":
        report = reference.check(design, runs / "check", args.jobs, netlists=args.netlists)
        points = reference.operating_points(design, runs / "points", args.jobs)
        out = build / ("ota_reference_extracted.json" if args.netlists else "ota_reference.json")
        out.write_text(json.dumps({"gm_r1": report, "operating_points": points}, indent=1, sort_keys=True) + "\n")
        print(reference.gm_table(report))
        print()
        print(reference.current_table(report))
        print()
        print(reference.points_table(points))
        return 0 if report["least"]["holds_floor"] and all(row["unique"] for row in points.values()) else 1
    rows = reference.startup(design, runs / "startup", args.jobs, corners=args.corner)
    (build / "ota_reference_startup.json").write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")
    print(reference.startup_table(rows))
    return 0 if all(row["reached"] for row in rows.values()) else 1


def _loopgain(args):
    from subris import block_bench
    build = Path(args.build)
    corners = block_bench.spec_corners()
    if args.corner:
        unknown = sorted(set(args.corner) - {c.name for c in corners})
        if unknown:
            raise block_bench.BenchError(f"no corner {', '.join(unknown)} in the specification")
        corners = [c for c in corners if c.name in args.corner]
    netlists = Path(args.netlists) if args.netlists else build / "netlist"
    label = "extracted" if args.netlists else args.at
    rows = block_bench.run_loopgain(build / "design.json", netlists, build / "runs" / f"loopgain_{label}",
                                    corners, at=args.at, sides=not args.best_only, jobs=args.jobs)
    rows = block_bench.with_models(json.loads((build / "design.json").read_text()), rows)
    out = build / "loopgain" / f"table_{label}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rows, indent=1) + "\n")
    print(block_bench.table(rows))
    print()
    print(block_bench.model_table(rows))
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="subris")
    parser.add_argument("--build", default=str(BUILD))
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("tables")
    solve = sub.add_parser("solve")
    solve.add_argument("--target", default="targets/reference.toml")
    damping = sub.add_parser("damping-map")
    damping.add_argument("--target", default="targets/reference.toml")
    size = sub.add_parser("size")
    size.add_argument("--target", default="targets/reference.toml")
    study = sub.add_parser("codesign")
    study.add_argument("--target", default="targets/reference.toml")
    study.add_argument("--jobs", type=int, default=None)
    study.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                       help="change one value of the target for this study, as TOML")
    study.add_argument("--out", default=None)
    study.add_argument("--limit", type=int, default=400, help="settings checked per C2 and Rd")
    study.add_argument("--with-cell", action="store_true",
                       help="margins and loop gain on the sized op-amp's own circuit from build/design.json, "
                            "its current fixed")
    study.add_argument("--allowance", type=float, nargs=2, default=(0.0, 0.0), metavar=("DM", "CM"),
                       help="degrees added to the least margins with --with-cell, for what extraction takes")
    sub.add_parser("netlist")
    sub.add_parser("check-op")
    sub.add_parser("layout")
    loop = sub.add_parser("loopgain", help="the block's loop gain at the specification's corners")
    loop.add_argument("--corner", action="append", default=[], help="one corner of the specification; repeatable")
    loop.add_argument("--at", choices=("driver", "pin"), default="driver", help="break at o or at the pin")
    loop.add_argument("--best-only", action="store_true", help="only each corner's best code")
    loop.add_argument("--netlists", default=None,
                      help="a folder of the cells' netlists to use instead of the schematic ones, such as "
                           "sign-off's extracted build/signoff/filtering_tia/netlists")
    loop.add_argument("--jobs", type=int, default=None)
    bias = sub.add_parser("reference", help="the OTA's constant-gm reference: size it, check it at every corner, ramp its supply")
    bias.add_argument("action", choices=("size", "check", "startup"))
    bias.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    bias.add_argument("--corner", action="append", default=[], help="startup only: one corner of the specification; repeatable")
    bias.add_argument("--netlists", default=None,
                      help="check only: a folder with both cells' netlists, such as sign-off's extracted "
                           "build/signoff/filtering_tia/netlists, in place of the schematic ones")
    args = parser.parse_args(argv)
    started = time.monotonic()
    handler = {"tables": _tables, "solve": _solve, "damping-map": _damping_map, "size": _size, "codesign": _codesign, "netlist": _netlist, "check-op": _check_op,
               "layout": _layout, "loopgain": _loopgain, "reference": _reference}[args.command]
    try:
        status = handler(args) or 0
    except (TargetError, SolveError, SizingError, SpiceError, SweepError, TableError, CheckError,
            BenchError, LoopGainError, ReferenceError) as exc:
        print(f"subris {args.command}: {exc}", file=sys.stderr)
        return 2
    print(f"subris {args.command}: {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
