"""python -m subris.layout: write the Tcl, run Magic, and leave each cell's GDS and guard-ring manifest."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import banks, fb_ota, ff_opamp, ota_reference
from .magic import LayoutError, run


def write(builder, layout, gds):
    """One cell through Magic; returns its GDS and the seconds Magic took."""
    cell = builder.cell
    target = gds / f"{cell}.gds"
    target.unlink(missing_ok=True)
    builder.script.add(f"load {cell}")
    builder.script.add(f"gds write {target}")
    script = layout / f"{cell}.tcl"
    script.write_text(builder.script.text())
    start = time.monotonic()
    run(script, layout / f"{cell}.magic.log")
    if not target.is_file() or target.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {target}")
    (layout / f"{cell}.guard.json").write_text(json.dumps(builder.manifest(), indent=2) + "\n")
    return target, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m subris.layout", description="Write the Tcl, run Magic, and leave each cell's GDS and guard-ring manifest.")
    parser.add_argument("--design", default="build/design.json", help="sizing result (default build/design.json)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    layout, gds = out / "layout", out / "gds"
    layout.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    try:
        design = json.loads(Path(args.design).read_text())
        builders = [fb_ota.Builder(design).build()]
        if "ff_opamp" in design:
            builders.append(ff_opamp.Builder(design).build())
        else:
            print(f"{args.design} has no ff_opamp section, so only fb_ota is laid out")
        builders += [banks.BankBuilder(design, "c1").build(), banks.BankBuilder(design, "c2").build(), banks.TrimBuilder(design).build()]
        if "ota_reference" in design:
            builders.append(ota_reference.Builder(design).build())
        with ThreadPoolExecutor(len(builders)) as pool:
            written = list(pool.map(lambda builder: write(builder, layout, gds), builders))
    except (OSError, KeyError, ValueError, LayoutError) as error:
        print(f"layout failed: {error}", file=sys.stderr)
        return 1
    for builder, (target, seconds) in zip(builders, written):
        extent = builder.extent()
        print(f"wrote {target} ({extent.width / 1000:.1f} x {extent.height / 1000:.1f} um) in {seconds:.1f} s of Magic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
