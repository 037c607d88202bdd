"""What the command benches share: sign-off's environment, build/design.json and one ngspice run."""

import json
import os
import subprocess
import sys
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def environment(bench):
    """The run folder, header, netlist, corner name, process, temperature and vdd that sign-off sets."""
    try:
        return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ.get("SIGNOFF_CORNER", ""),
                "process": os.environ["SIGNOFF_PROCESS"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        fail(bench, f"sign-off's environment is incomplete: {error}")


def design(bench):
    try:
        return json.loads(Path("build/design.json").read_text())
    except (OSError, ValueError) as error:
        fail(bench, f"no readable build/design.json: {error}")


def run(bench, folder, deck, names):
    """The deck through ngspice in folder; every name must be printed once as 'name = number'."""
    (folder / f"{bench}.spice").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name in names:
            try:
                values[name] = float(value.split()[0])
            except (ValueError, IndexError):
                fail(bench, f"unparsed line {line!r}, see {folder / f'{bench}.log'}")
    if done.returncode != 0 or "error" in log.lower() or set(values) != set(names):
        fail(bench, f"ngspice failed or printed too little, see {folder / f'{bench}.log'}")
    return values
