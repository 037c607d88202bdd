"""DC sweeps of the thick-oxide devices, written out as gm/ID tables."""

import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from subris import BUILD
from subris.gmid.lookup import DEVICES, LOGARITHMIC, table_name, temp_label
from subris.spice import Run, SpiceError, model_lines, run_all

POLARITY = {"nfet": 1, "pfet": -1}
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# sweep grid
FINGER_W_UM = 10.0
LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0)
VGS_STEP, VGS_STOP = 0.02, 3.3
VDS_START, VDS_STEP, VDS_STOP = 0.05, 0.05, 3.3
VSB_VALUES = (0.0, 0.5, 1.0, 1.5)
# per um of width, far below any bias the tables serve
NOISE_FLOOR = 1e-21

# BSIM4 operating-point values read for every point
PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat",
          "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

TEMPLATES = Path(__file__).resolve().parent / "templates"
DEFAULT_OUT = BUILD / "tables"
DEFAULT_RUNS = BUILD / "runs" / "tables"


class SweepError(RuntimeError):
    pass


@dataclass
class Point:
    temp: int
    vsb: float
    file: str


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def axes():
    return {
        "l": np.array(LENGTHS_UM, dtype=float),
        "vgs": axis(0.0, VGS_STOP, VGS_STEP),
        "vds": axis(VDS_START, VDS_STOP, VDS_STEP),
        "vsb": np.array(VSB_VALUES, dtype=float),
    }


def probe(model, index, param):
    # instance Xd<index> in the template
    return f"@m.xd{index}.m{model}[{param}]"


def points():
    return [Point(temp, vsb, f"{temp_label(temp)}_vsb{index}.txt")
            for temp in TEMPS for index, vsb in enumerate(VSB_VALUES)]


def render(device, process):
    model = DEVICES[device]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = env.get_template("dc_sweep.spice.j2")
    return template.render(
        model=model, process=process, model_lines=model_lines(process),
        polarity=POLARITY[device], lengths=LENGTHS_UM, finger_w=FINGER_W_UM,
        vgs_step=VGS_STEP, vgs_stop=VGS_STOP,
        vds_start=VDS_START, vds_step=VDS_STEP, vds_stop=VDS_STOP,
        params=PARAMS, points=points(),
        probe=lambda index, param: probe(model, index, param),
    )


def read_wrdata(path, names, rows):
    if not path.is_file():
        raise SweepError(f"missing sweep output {path}")
    with path.open() as stream:
        header = stream.readline().split()
        expected = ["v-sweep"] + names
        if [name.lower() for name in header] != [name.lower() for name in expected]:
            raise SweepError(f"{path}: {len(header)} columns that are not the "
                             f"{len(expected)} saved vectors")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as exc:
            raise SweepError(f"{path}: unparsed line ({exc})") from exc
    if data.shape[0] != rows:
        raise SweepError(f"{path}: {data.shape[0]} rows, expected {rows}")
    if data.shape[1] != len(expected):
        raise SweepError(f"{path}: {data.shape[1]} columns, expected {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: value that is not a finite number")
    return data[:, 1:]


def check_temps(run, temps):
    found = [float(value) for value in
             re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", run.log)]
    if len(found) != len(temps) or not np.allclose(found, temps, atol=1e-6):
        raise SweepError(f"{run.name}: analyses ran at {found}, expected {list(temps)}")


def parse(run, device):
    """Tables of one run, keyed by temperature."""
    model = DEVICES[device]
    grid = axes()
    shape = (len(grid["l"]), len(grid["vgs"]), len(grid["vds"]), len(grid["vsb"]))
    rows = shape[1] * shape[2]
    names = ["v(g)", "v(d)", "v(b)"] + [probe(model, index, param)
                                        for index in range(shape[0]) for param in PARAMS]
    check_temps(run, [point.temp for point in points()])

    sign = POLARITY[device]
    raw = {temp: np.zeros((len(PARAMS),) + shape) for temp in TEMPS}
    for point in points():
        data = read_wrdata(run.folder / point.file, names, rows)
        ivsb = VSB_VALUES.index(point.vsb)

        # grid check: the sweep runs VGS inside VDS
        vgs = (sign * data[:, 0]).reshape(shape[2], shape[1])
        vds = (sign * data[:, 1]).reshape(shape[2], shape[1])
        vsb = -sign * data[:, 2]
        if (not np.allclose(vgs, grid["vgs"][None, :], atol=1e-6)
                or not np.allclose(vds, grid["vds"][:, None], atol=1e-6)
                or not np.allclose(vsb, point.vsb, atol=1e-6)):
            raise SweepError(f"{run.folder / point.file}: terminal voltages off the grid")

        values = data[:, 3:].reshape(shape[2], shape[1], shape[0], len(PARAMS))
        raw[point.temp][:, :, :, :, ivsb] = values.transpose(3, 2, 1, 0)
    return {temp: quantities(raw[temp], run.name, temp) for temp in TEMPS}


def quantities(raw, run_name, temp):
    """Per-um arrays from the raw BSIM4 values of one temperature."""
    value = dict(zip(PARAMS, raw))

    # Totals as seen at the terminals, intrinsic plus overlap. The instances
    # carry no junction area or perimeter, so cdd holds only the little drain
    # junction the model adds on its own; layout extraction brings the rest.
    cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
    cgs = -value["cgs"] + value["cgso"]
    cgd = -value["cgd"] + value["cgdo"]
    cdd = value["cdd"] + value["cgdo"] + value["capbd"]

    width = FINGER_W_UM
    arrays = {
        "id_w": value["id"] / width,
        "gm_w": value["gm"] / width,
        "gds_w": value["gds"] / width,
        "gmbs_w": value["gmbs"] / width,
        "cgg_w": cgg / width,
        "cgs_w": cgs / width,
        "cgd_w": cgd / width,
        "cdd_w": cdd / width,
        "vth": value["vth"],
        "vdsat": value["vdsat"],
    }

    # BSIM4 reports a pfet in n-type sense, so currents and conductances come
    # out positive; a wrong sign is a sweep fault rather than something to fold away.
    # Deep in cut-off (about 1e-21 A) the model's gmbs dithers around zero, so
    # values inside the floor are set to it, and only those.
    for name in LOGARITHMIC:
        array = arrays[name]
        if np.any(array <= -NOISE_FLOOR):
            raise SweepError(f"{run_name} at {temp} C: {name} is not positive everywhere")
        arrays[name] = np.where(array < NOISE_FLOOR, NOISE_FLOOR, array)
    return arrays


def table_path(out, device, process, temp):
    return Path(out) / table_name(device, process, temp)


def write_table(path, device, process, temp, arrays):
    grid = axes()
    np.savez(
        path,
        device=np.array(DEVICES[device]), process=np.array(process),
        temp=np.array(float(temp)), finger_w=np.array(FINGER_W_UM),
        **grid, **arrays,
    )


def build(out=DEFAULT_OUT, runs_root=DEFAULT_RUNS, devices=tuple(DEVICES), processes=PROCESSES,
          jobs=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pairs = [(device, process) for device in devices for process in processes]
    runs = [Run(f"{device}_{process}", render(device, process)) for device, process in pairs]
    done = run_all(runs, runs_root, jobs=jobs)

    tables = []
    for run, (device, process) in zip(done, pairs):
        for temp, arrays in parse(run, device).items():
            tables.append((table_path(out, device, process, temp), device, process, temp, arrays))

    # write only once every run has parsed
    for path, device, process, temp, arrays in tables:
        write_table(path, device, process, temp, arrays)
    return [entry[0] for entry in tables]


def command(argv, prog, description, builder, what):
    """The command line of a table build: folders, jobs, and one line for what it wrote."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder")
    parser.add_argument("--runs", type=Path, help="run folder root")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        written = builder(args.out, args.runs, jobs=args.jobs) if args.runs else builder(args.out, jobs=args.jobs)
    except (SpiceError, SweepError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} {what} to {args.out} in {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    return command(argv, "python -m subris.gmid.sweep", "Build the gm/ID tables from ngspice sweeps.", build, "tables")


if __name__ == "__main__":
    sys.exit(main())
