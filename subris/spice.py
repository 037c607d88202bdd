"""Batch ngspice runs: one folder, one thread and one process per run."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODEL_LIB = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"

RESCAP_NAMES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

# a run is stopped after this many seconds of wall time; a stopped run is an error
RUN_TIMEOUT = 1800


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    deck: str
    folder: Path | None = None
    log: str = ""


def model_lines(process, res="typical", cap="typical"):
    """Model section for one corner, loaded once per run."""
    if not MODEL_LIB.is_file():
        raise SpiceError(f"model library not found: {MODEL_LIB}")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown process corner: {process}")
    if res not in RESCAP_NAMES or cap not in RESCAP_NAMES:
        raise SpiceError(f"unknown res/cap corner: {res}/{cap}")
    if res == cap == "typical":
        return f".lib {MODEL_LIB} {process}"

    # the combined library has no section for a process with skewed res and
    # cap, so the section is put together from the same files
    base = MODEL_LIB.parent
    rescap = f"res_{RESCAP_NAMES[res][1]}__cap_{RESCAP_NAMES[cap][1]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{RESCAP_NAMES[res][0]}.spice",
        f"continuous/parameters_cap_{RESCAP_NAMES[cap][0]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(switches + [f".include {base / f}" for f in files])


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def _run_one(run, root, timeout):
    folder = Path(root) / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(run.deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "deck.spice"],
            cwd=folder, env=env, capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{run.name}: ngspice did not finish") from exc
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    run.folder = folder
    run.log = log
    bad = re.search(r"^(Error|.*\berror\b.*|.*could not find a valid modelname.*)$", log,
                    re.MULTILINE | re.IGNORECASE)
    if proc.returncode != 0 or bad:
        line = bad.group(0) if bad else f"exit {proc.returncode}"
        raise SpiceError(f"{run.name}: ngspice failed ({line.strip()}), see {folder / 'run.log'}")
    return run


def run_all(runs, root, jobs=None, timeout=RUN_TIMEOUT):
    """Run every deck in its own folder under root, jobs processes at a time."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    names = [r.name for r in runs]
    if len(set(names)) != len(names):
        raise SpiceError("two runs share a folder name")
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        return list(pool.map(lambda r: _run_one(r, root, timeout), runs))


def measures(log):
    """Values printed as 'name = number' by meas, print or echo."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+(?:[eE][-+]?\d+)?)\b",
                             log, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError as exc:
            raise SpiceError(f"garbled value for {match.group(1)}: {match.group(2)}") from exc
    return found


def read_wrdata(path, complex_values=True):
    """The scale and one vector from a wrdata file: complex for ac (three columns), real otherwise (two)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata file at {path}")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError as exc:
            raise SpiceError(f"{path}:{number}: garbled line {line.strip()!r}") from exc
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: expected {width} finite columns, got {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} holds no data")
    scale = [row[0] for row in rows]
    if complex_values:
        return scale, [complex(row[1], row[2]) for row in rows]
    return scale, [row[1] for row in rows]
