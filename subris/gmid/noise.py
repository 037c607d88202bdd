"""Input-referred noise at 800 kHz of the thick-oxide devices, with its lookup."""

import bisect
import math
import re
import sys
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import PchipInterpolator

from subris import BUILD
from subris.gmid.lookup import DEVICES, TableError, load_checked, read_archive, table_name, temp_label
from subris.gmid.sweep import LENGTHS_UM, POLARITY, PROCESSES, TEMPS, TEMPLATES, Point, SweepError, command
from subris.spice import Run, model_lines, run_all

NOISE_HZ = 800e3
VDS = 1.5

# sweep grid
FINGER_WIDTHS_UM = (1.0, 2.0, 5.0, 10.0)
VGS_START, VGS_STEP, VGS_STOP = 0.2, 0.025, 3.3
VSB_VALUES = (0.0, 0.5, 1.0)

AXES = ("l", "finger_w", "vgs", "vsb")
HEADER = ("device", "process", "temp", "noise_hz", "vds")

# per finger: drain current (A), transconductance (S), drain noise current (A/rtHz)
QUANTITIES = ("id", "gm", "noise")

DEFAULT_OUT = BUILD / "tables"
DEFAULT_RUNS = BUILD / "runs" / "noise"

# relative slack on the current range
EDGE = 1e-9


class NoiseError(SweepError):
    pass


def vgs_axis():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(count), 9)


def axes():
    return {
        "l": np.array(LENGTHS_UM, dtype=float),
        "finger_w": np.array(FINGER_WIDTHS_UM, dtype=float),
        "vgs": vgs_axis(),
        "vsb": np.array(VSB_VALUES, dtype=float),
    }


def instances():
    return [{"l": length, "w": width} for length in LENGTHS_UM for width in FINGER_WIDTHS_UM]


def points():
    return [Point(temp, vsb, f"{temp_label(temp)}_vsb{index}.txt")
            for temp in TEMPS for index, vsb in enumerate(VSB_VALUES)]


def columns(model):
    names = ["@vg[dc]", "@vb[dc]"]
    for index in range(len(instances())):
        device = f"m.xd{index}.m{model}"
        names += [f"onoise.{device}", f"@{device}[id]", f"@{device}[gm]"]
    return names


def noise_table_name(device, process, temp):
    return f"noise_{table_name(device, process, temp)}"


def render(device, process):
    model = DEVICES[device]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return env.get_template("noise_sweep.spice.j2").render(
        model=model, process=process, model_lines=model_lines(process),
        polarity=POLARITY[device], vds=VDS, frequency=f"{NOISE_HZ:g}",
        instances=instances(), vgs_values=vgs_axis(), points=points(), columns=columns(model),
    )


# run output

def read_rows(path, names, rows):
    """Values of a wrdata file appended once per VGS step, a header line before every row."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise output {path}")
    expected = ["frequency"] + [name.lower() for name in names]
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 * rows:
        raise NoiseError(f"{path}: {len(lines)} lines, expected a header and a row "
                         f"for each of {rows} steps")

    data = np.empty((rows, len(expected)))
    for step in range(rows):
        header, words = lines[2 * step], lines[2 * step + 1]
        if [word.lower() for word in header] != expected:
            raise NoiseError(f"{path}: header {step + 1} does not name the "
                             f"{len(expected)} saved vectors")
        if len(words) != len(expected):
            raise NoiseError(f"{path}: row {step + 1} has {len(words)} values, "
                             f"expected {len(expected)}")
        try:
            data[step] = [float(word) for word in words]
        except ValueError as exc:
            raise NoiseError(f"{path}: unparsed row {step + 1} ({exc})") from exc
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: value that is not a finite number")
    if not np.allclose(data[:, 0], NOISE_HZ, rtol=1e-9, atol=0.0):
        raise NoiseError(f"{path}: noise read at {data[0, 0]:g} Hz, not {NOISE_HZ:g} Hz")
    return data[:, 1:]


def check_temps(run, temps):
    found = [float(value) for value in
             re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", run.log)]
    if len(found) != len(temps):
        raise NoiseError(f"{run.name}: {len(found)} analyses ran, expected {len(temps)}")
    wrong = np.flatnonzero(~np.isclose(found, temps, rtol=0.0, atol=1e-6))
    if wrong.size:
        first = int(wrong[0])
        raise NoiseError(f"{run.name}: analysis {first + 1} ran at {found[first]:g} C, "
                         f"expected {temps[first]:g} C")


def parse(run, device):
    """Arrays of one run, keyed by temperature, on the (l, finger_w, vgs, vsb) grid."""
    model = DEVICES[device]
    grid = axes()
    shape = tuple(grid[name].size for name in AXES)
    names = columns(model)
    check_temps(run, [point.temp for point in points() for _ in grid["vgs"]])

    sign = POLARITY[device]
    tables = {temp: {name: np.zeros(shape) for name in QUANTITIES} for temp in TEMPS}
    for point in points():
        path = run.folder / point.file
        data = read_rows(path, names, shape[2])
        if (not np.allclose(sign * data[:, 0], grid["vgs"], atol=1e-6)
                or not np.allclose(-sign * data[:, 1], point.vsb, atol=1e-6)):
            raise NoiseError(f"{path}: terminal voltages off the grid")

        # columns run onoise, id, gm for each instance, lengths outside widths
        values = data[:, 2:].reshape(shape[2], shape[0], shape[1], len(QUANTITIES))
        ivsb = VSB_VALUES.index(point.vsb)
        for position, name in enumerate(("noise", "id", "gm")):
            tables[point.temp][name][..., ivsb] = values[..., position].transpose(1, 2, 0)

    for temp, arrays in tables.items():
        check_arrays(arrays, f"{run.name} at {temp} C")
    return tables


def check_arrays(arrays, label):
    # BSIM4 reports a pfet in n-type sense, so every value comes out positive
    for name in QUANTITIES:
        if np.any(arrays[name] <= 0):
            raise NoiseError(f"{label}: {name} is not positive everywhere")
    if np.any(np.diff(arrays["id"], axis=2) <= 0):
        raise NoiseError(f"{label}: drain current does not rise with VGS everywhere")


def table_path(out, device, process, temp):
    return Path(out) / noise_table_name(device, process, temp)


def write_table(path, device, process, temp, arrays):
    np.savez(
        path,
        device=np.array(DEVICES[device]), process=np.array(process),
        temp=np.array(float(temp)), noise_hz=np.array(NOISE_HZ), vds=np.array(VDS),
        **axes(), **arrays,
    )


def build(out=DEFAULT_OUT, runs_root=DEFAULT_RUNS, jobs=None, devices=tuple(DEVICES),
          processes=PROCESSES):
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


# lookup

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise TableError(f"{name} must be a number, got {value!r}") from exc
    if not math.isfinite(value):
        raise TableError(f"{name} must be finite, got {value}")
    return value


def _fingers(value):
    fingers = _number("fingers", value)
    if fingers < 1 or fingers != round(fingers):
        raise TableError(f"fingers must be a whole number of at least 1, got {value!r}")
    return int(fingers)


class NoiseTable:
    """Noise at 800 kHz of one device at one process corner and temperature.

    Arrays are per finger on the (l, finger_w, vgs, vsb) grid at VDS = 1.5 V.
    L and finger width must be table values, because the models are binned in
    both. We interpolate the log of the input-referred PSD, the log of gm and
    VGS against the log of the current per finger with monotone cubics, and
    linearly between the two VSB values either side. Nothing is extrapolated.
    """

    def __init__(self, device, process, temp, axes, arrays, path=None):
        self.device = device
        self.process = process
        self.temp = temp
        self.axes = axes
        self.arrays = arrays
        self.path = path
        self._columns = {}

    @classmethod
    def load(cls, device, process, temp, root=DEFAULT_OUT):
        return load_checked(cls, "noise table", noise_table_name, "subris.gmid.noise", device, process, temp, root)

    @classmethod
    def read(cls, path):
        path = Path(path)
        stored = read_archive(path, "noise table", HEADER + AXES + QUANTITIES)

        # header
        try:
            device = str(stored["device"].item())
            process = str(stored["process"].item())
            temp = float(stored["temp"].item())
            noise_hz = float(stored["noise_hz"].item())
            vds = float(stored["vds"].item())
        except (ValueError, TypeError) as exc:
            raise TableError(f"garbled noise table {path}: bad header ({exc})") from exc
        if not math.isfinite(temp):
            raise TableError(f"garbled noise table {path}: bad temperature")
        if not math.isclose(noise_hz, NOISE_HZ, rel_tol=1e-9):
            raise TableError(f"{path} holds noise at {noise_hz:g} Hz, not {NOISE_HZ:g} Hz")
        if not math.isclose(vds, VDS, rel_tol=1e-9):
            raise TableError(f"{path} holds noise at VDS = {vds:g} V, not {VDS:g} V")

        # axes
        axes = {}
        for name in AXES:
            axis = np.asarray(stored[name], dtype=float)
            least = 2 if name == "vgs" else 1
            if axis.ndim != 1 or axis.size < least:
                raise TableError(f"garbled noise table {path}: axis {name} has shape {axis.shape}")
            if not np.all(np.isfinite(axis)):
                raise TableError(f"garbled noise table {path}: axis {name} is not finite")
            if np.any(np.diff(axis) <= 0):
                raise TableError(f"garbled noise table {path}: axis {name} is not increasing")
            axes[name] = axis

        # arrays
        shape = tuple(axes[name].size for name in AXES)
        arrays = {}
        for name in QUANTITIES:
            array = np.asarray(stored[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"garbled noise table {path}: {name} has shape {array.shape}, "
                                 f"expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"garbled noise table {path}: {name} holds NaN or infinity")
            arrays[name] = array
        try:
            check_arrays(arrays, f"garbled noise table {path}")
        except NoiseError as exc:
            raise TableError(str(exc)) from exc
        return cls(device, process, temp, axes, arrays, path)

    def __repr__(self):
        return f"NoiseTable({self.device}, {self.process}, {self.temp:g} C)"

    @property
    def lengths(self):
        return tuple(float(value) for value in self.axes["l"])

    @property
    def finger_widths(self):
        return tuple(float(value) for value in self.axes["finger_w"])

    def _index(self, name, value, label):
        value = _number(label, value)
        matches = np.flatnonzero(np.isclose(self.axes[name], value, rtol=1e-6, atol=0.0))
        if matches.size != 1:
            choices = ", ".join(f"{entry:g}" for entry in self.axes[name])
            raise TableError(f"{label} = {value:g} um is not a table value, use one of "
                             f"{choices} um ({self!r})")
        return int(matches[0])

    def _weights(self, vsb):
        """Neighbouring VSB columns with their weights, a single one on a table value."""
        vsb = _number("VSB", vsb)
        axis = self.axes["vsb"]
        low, high = float(axis[0]), float(axis[-1])
        if vsb < low - 1e-9 or vsb > high + 1e-9:
            raise TableError(f"VSB = {vsb:g} V is outside the table range {low:g} to {high:g} V "
                             f"({self!r})")
        vsb = min(max(vsb, low), high)
        on_grid = np.flatnonzero(np.isclose(axis, vsb, rtol=0.0, atol=1e-9))
        if on_grid.size:
            return vsb, [(int(on_grid[0]), 1.0)]
        upper = bisect.bisect_right(axis.tolist(), vsb)
        fraction = (vsb - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return vsb, [(upper - 1, 1.0 - fraction), (upper, fraction)]

    def _column(self, il, iw, ivsb):
        """Monotone cubics of log PSD, log gm and VGS against log current per finger."""
        key = (il, iw, ivsb)
        if key not in self._columns:
            current = self.arrays["id"][il, iw, :, ivsb]
            gm = self.arrays["gm"][il, iw, :, ivsb]
            noise = self.arrays["noise"][il, iw, :, ivsb]
            stack = np.stack([2 * np.log(noise / gm), np.log(gm), self.axes["vgs"]], axis=-1)
            log_current = np.log(current)
            self._columns[key] = (PchipInterpolator(log_current, stack, axis=0),
                                  float(current[0]), float(current[-1]))
        return self._columns[key]

    def current_range(self, l_um, finger_w_um, fingers, vsb=0.0):
        """Least and greatest total current the table serves, in A."""
        il = self._index("l", l_um, "L")
        iw = self._index("finger_w", finger_w_um, "finger width")
        fingers = _fingers(fingers)
        _, weights = self._weights(vsb)
        ranges = [self._column(il, iw, ivsb)[1:] for ivsb, _ in weights]
        return (max(low for low, _ in ranges) * fingers,
                min(high for _, high in ranges) * fingers)

    def point(self, l_um, finger_w_um, fingers, id_a, vsb=0.0):
        """Noise, gm and VGS of fingers parallel fingers carrying id_a in total."""
        il = self._index("l", l_um, "L")
        iw = self._index("finger_w", finger_w_um, "finger width")
        fingers = _fingers(fingers)
        id_a = _number("drain current", id_a)
        if id_a <= 0:
            raise TableError(f"drain current must be positive, got {id_a:g} A")
        vsb, weights = self._weights(vsb)

        per_finger = id_a / fingers
        values = np.zeros(3)
        for ivsb, weight in weights:
            column, low, high = self._column(il, iw, ivsb)
            if not low * (1 - EDGE) <= per_finger <= high * (1 + EDGE):
                raise TableError(
                    f"{per_finger:g} A per finger is outside the table range {low:g} to "
                    f"{high:g} A at L = {l_um:g} um, finger width {finger_w_um:g} um, "
                    f"VSB = {self.axes['vsb'][ivsb]:g} V ({self!r})")
            log_current = min(max(math.log(per_finger), math.log(low)), math.log(high))
            values += weight * column(log_current)

        # parallel fingers: PSD divides by the count, gm multiplies
        psd = math.exp(values[0]) / fingers
        gm = math.exp(values[1]) * fingers
        return {
            "l_um": float(l_um), "finger_w_um": float(finger_w_um), "fingers": fingers,
            "id_a": id_a, "vsb": vsb, "vgs": float(values[2]),
            "gm_s": gm, "gm_id": gm / id_a,
            "psd_v2_hz": psd, "vn_v": math.sqrt(psd),
        }

    def input_noise(self, l_um, finger_w_um, fingers, id_a, vsb=0.0):
        """Input-referred noise density in V/rtHz at 800 kHz."""
        return self.point(l_um, finger_w_um, fingers, id_a, vsb)["vn_v"]


def main(argv=None):
    return command(argv, "python -m subris.gmid.noise", "Build the 800 kHz noise tables from ngspice.", build,
                   "noise tables")


if __name__ == "__main__":
    sys.exit(main())
