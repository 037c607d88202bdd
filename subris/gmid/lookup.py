"""Lookups in the gm/ID tables written by subris.gmid.sweep."""

import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from subris import BUILD

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
AXES = ("l", "vgs", "vds", "vsb")
HEADER = ("device", "process", "temp", "finger_w")
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmbs_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w",
              "vth", "vdsat")

# Currents and conductances span twenty decades over VGS, so they are
# interpolated as logarithms; capacitances and voltages as they are.
LOGARITHMIC = ("id_w", "gm_w", "gds_w", "gmbs_w")

DEFAULT_ROOT = BUILD / "tables"

# slack on range limits, in the units of the axis
EDGE = 1e-9


class TableError(Exception):
    pass


def model_name(device):
    if device in DEVICES:
        return DEVICES[device]
    if device in DEVICES.values():
        return device
    raise TableError(f"unknown device {device!r}, expected one of {sorted(DEVICES)} "
                     f"or their model names")


def temp_label(temp):
    if isinstance(temp, str):
        return temp
    value = float(temp)
    if not math.isfinite(value) or value != round(value):
        raise TableError(f"no table temperature {temp!r}, tables are at whole degrees C")
    value = int(round(value))
    return f"m{-value}c" if value < 0 else f"{value}c"


def table_name(device, process, temp):
    return f"{model_name(device)}_{process}_{temp_label(temp)}.npz"


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise TableError(f"{name} must be a number, got {value!r}") from exc
    if not math.isfinite(value):
        raise TableError(f"{name} must be finite, got {value}")
    return value


def load_checked(kind, what, name_of, builder, device, process, temp, root):
    """A table of kind read from root, which must hold the device, process and temperature asked for."""
    model = model_name(device)
    path = Path(root) / name_of(model, process, temp)
    if not path.is_file():
        raise TableError(f"no {what} for {model} at {process}, {temp_label(temp)}: "
                         f"{path} is missing (build it with python -m {builder})")
    table = kind.read(path)
    if table.device != model or table.process != process:
        raise TableError(f"{path} holds {table.device} at {table.process}, not {model} at {process}")
    if temp_label(table.temp) != temp_label(temp):
        raise TableError(f"{path} holds a table at {table.temp} C, not {temp_label(temp)}")
    return table


def read_archive(path, what, names):
    """Every array of an .npz, which must hold the names given."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            stored = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as exc:
        raise TableError(f"unreadable {what} {path}: {exc}") from exc
    missing = [name for name in names if name not in stored]
    if missing:
        raise TableError(f"garbled {what} {path}: no {', '.join(missing)}")
    return stored


class Table:
    """One device at one process corner and temperature, per um of width.

    Arrays are on the (l, vgs, vds, vsb) grid. L must be one of the table
    lengths: the model is binned in L, so we never blend two lengths. VDS,
    VSB and VGS are interpolated with monotone cubics (PCHIP, over the four
    nearest points for VDS), currents and conductances on a log scale. A query
    outside any axis raises TableError, nothing is extrapolated.
    """

    def __init__(self, device, process, temp, finger_w, axes, arrays, path=None):
        self.device = device
        self.process = process
        self.temp = temp
        self.finger_w = finger_w
        self.axes = axes
        self.arrays = arrays
        self.path = path
        self._stacks = {}
        self._columns = {}

    @classmethod
    def load(cls, device, process, temp, root=DEFAULT_ROOT):
        return load_checked(cls, "table", table_name, "subris.gmid.sweep", device, process, temp, root)

    @classmethod
    def read(cls, path):
        path = Path(path)
        stored = read_archive(path, "table", HEADER + AXES + QUANTITIES)

        # header
        try:
            device = str(stored["device"].item())
            process = str(stored["process"].item())
            temp = float(stored["temp"].item())
            finger_w = float(stored["finger_w"].item())
        except (ValueError, TypeError) as exc:
            raise TableError(f"garbled table {path}: bad header ({exc})") from exc
        if not (math.isfinite(temp) and math.isfinite(finger_w) and finger_w > 0):
            raise TableError(f"garbled table {path}: bad temperature or finger width")

        # axes
        axes = {}
        for name in AXES:
            axis = np.asarray(stored[name], dtype=float)
            least = 1 if name in ("l", "vsb") else 2
            if axis.ndim != 1 or axis.size < least:
                raise TableError(f"garbled table {path}: axis {name} has shape {axis.shape}")
            if not np.all(np.isfinite(axis)):
                raise TableError(f"garbled table {path}: axis {name} is not finite")
            if np.any(np.diff(axis) <= 0):
                raise TableError(f"garbled table {path}: axis {name} is not increasing")
            axes[name] = axis

        # arrays
        shape = tuple(axes[name].size for name in AXES)
        arrays = {}
        for name in QUANTITIES:
            array = np.asarray(stored[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"garbled table {path}: {name} has shape {array.shape}, "
                                 f"expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"garbled table {path}: {name} holds NaN or infinity")
            if name in LOGARITHMIC and np.any(array <= 0):
                raise TableError(f"garbled table {path}: {name} is not positive everywhere")
            arrays[name] = array
        return cls(device, process, temp, finger_w, axes, arrays, path)

    def __repr__(self):
        return f"Table({self.device}, {self.process}, {self.temp:g} C)"

    @property
    def lengths(self):
        return tuple(float(length) for length in self.axes["l"])

    def limits(self, name):
        axis = self.axes[name]
        return float(axis[0]), float(axis[-1])

    # grid queries

    def _inside(self, name, value, unit="V"):
        value = _number(name.upper() if name != "l" else "L", value)
        low, high = self.limits(name)
        if value < low - EDGE or value > high + EDGE:
            label = "L" if name == "l" else name.upper()
            raise TableError(f"{label} = {value:g} {unit} is outside the table range "
                             f"{low:g} to {high:g} {unit} ({self!r})")
        return min(max(value, low), high)

    def _length_index(self, l):
        l = _number("L", l)
        matches = np.flatnonzero(np.isclose(self.axes["l"], l, rtol=1e-6, atol=0.0))
        if matches.size != 1:
            raise TableError(f"L = {l:g} um is not a table length, use one of "
                             f"{', '.join(f'{length:g}' for length in self.lengths)} um "
                             f"({self!r})")
        return int(matches[0])

    def _column(self, l, vds, vsb):
        """PCHIP over VGS of every quantity at one L, VDS and VSB."""
        index = self._length_index(l)
        vds = self._inside("vds", vds)
        vsb = self._inside("vsb", vsb)
        key = (index, vds, vsb)
        if key in self._columns:
            return self._columns[key]

        # stack as (vgs, vds, vsb, quantity), logarithms where they apply
        if index not in self._stacks:
            self._stacks[index] = np.stack(
                [np.log(self.arrays[name][index]) if name in LOGARITHMIC
                 else self.arrays[name][index] for name in QUANTITIES], axis=-1)
        stack = self._stacks[index]

        # VDS, monotone cubic over the four nearest points
        axis = self.axes["vds"]
        if axis.size > 1:
            lower = int(np.clip(np.searchsorted(axis, vds, side="right") - 2, 0,
                                max(axis.size - 4, 0)))
            upper = min(lower + 4, axis.size)
            stack = PchipInterpolator(axis[lower:upper], stack[:, lower:upper], axis=1)(vds)
        else:
            stack = stack[:, 0]

        # VSB, monotone cubic
        if self.axes["vsb"].size > 1:
            stack = PchipInterpolator(self.axes["vsb"], stack, axis=1)(vsb)
        else:
            stack = stack[:, 0]

        column = PchipInterpolator(self.axes["vgs"], stack, axis=0)
        if len(self._columns) > 256:
            self._columns.clear()
        self._columns[key] = (column, stack)
        return column, stack

    def _point(self, column, l, vgs, vds, vsb):
        values = dict(zip(QUANTITIES, (float(value) for value in column(vgs))))
        for name in LOGARITHMIC:
            values[name] = math.exp(values[name])
        id_w, gm, gds, cgg = values["id_w"], values["gm_w"], values["gds_w"], values["cgg_w"]
        return {
            "l": float(l), "vgs": float(vgs), "vds": float(vds), "vsb": float(vsb),
            "id_w": id_w,
            "gm_id": gm / id_w,
            "gm_gds": gm / gds,
            "gm": gm,
            "gds": gds,
            "gmbs": values["gmbs_w"],
            "cgg_w": cgg,
            "cgs_w": values["cgs_w"],
            "cgd_w": values["cgd_w"],
            "cdd_w": values["cdd_w"],
            "vth": values["vth"],
            "vdsat": values["vdsat"],
            "ft": gm / (2 * math.pi * cgg),
        }

    def at_vgs(self, l, vgs, vds, vsb=0.0):
        """Operating point at a gate-source voltage (magnitudes for a pfet)."""
        column, _ = self._column(l, vds, vsb)
        vgs = self._inside("vgs", vgs)
        return self._point(column, l, vgs, vds, vsb)

    def density_range(self, l, vds, vsb=0.0):
        _, stack = self._column(l, vds, vsb)
        log_id = stack[:, QUANTITIES.index("id_w")]
        return math.exp(log_id[0]), math.exp(log_id.max())

    def at_density(self, l, id_w, vds, vsb=0.0):
        """Operating point where the drain current per um of width is id_w (A/um)."""
        id_w = _number("ID/W", id_w)
        column, stack = self._column(l, vds, vsb)
        low, high = self.density_range(l, vds, vsb)
        if id_w <= 0 or not (low * (1 - 1e-9) <= id_w <= high * (1 + 1e-9)):
            raise TableError(f"ID/W = {id_w:g} A/um is outside the table range {low:g} to "
                             f"{high:g} A/um at L = {l:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V ({self!r})")

        # first VGS step that reaches the density
        log_id = stack[:, QUANTITIES.index("id_w")]
        target = min(max(math.log(id_w), log_id[0]), log_id.max())
        upper = int(np.argmax(log_id >= target))
        vgs = self._root(column, QUANTITIES.index("id_w"), target, upper)
        return self._point(column, l, vgs, vds, vsb)

    def gm_id_range(self, l, vds, vsb=0.0):
        _, stack = self._column(l, vds, vsb)
        gm_id = self._gm_id(stack)
        return float(gm_id[-1]), float(gm_id.max())

    def at_gm_id(self, l, gm_id, vds, vsb=0.0):
        """Operating point where gm/ID equals gm_id (1/V), above the gm/ID peak."""
        gm_id = _number("gm/ID", gm_id)
        column, stack = self._column(l, vds, vsb)
        low, high = self.gm_id_range(l, vds, vsb)
        if not (low * (1 - 1e-9) <= gm_id <= high * (1 + 1e-9)):
            raise TableError(f"gm/ID = {gm_id:g} 1/V is outside the table range {low:g} to "
                             f"{high:g} 1/V at L = {l:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V ({self!r})")

        # Deep in weak inversion gm/ID is flat to ten digits and wanders in
        # the last one, so the branch above the peak is read as a running minimum.
        curve = self._gm_id(stack)
        peak = int(np.argmax(curve))
        branch = np.minimum.accumulate(curve[peak:])
        target = min(max(gm_id, branch[-1]), branch[0])
        upper = peak + int(np.argmax(branch <= target))

        gm, current = QUANTITIES.index("gm_w"), QUANTITIES.index("id_w")

        def excess(vgs):
            values = column(vgs)
            return math.exp(values[gm] - values[current]) - target

        if upper == peak or excess(self.axes["vgs"][upper]) == 0.0:
            vgs = float(self.axes["vgs"][upper])
        else:
            vgs = brentq(excess, self.axes["vgs"][upper - 1], self.axes["vgs"][upper], xtol=1e-12)
        return self._point(column, l, vgs, vds, vsb)

    @staticmethod
    def _gm_id(stack):
        return np.exp(stack[:, QUANTITIES.index("gm_w")] - stack[:, QUANTITIES.index("id_w")])

    def _root(self, column, position, target, upper):
        vgs = self.axes["vgs"]
        if upper == 0 or column(vgs[upper])[position] == target:
            return float(vgs[upper])
        return brentq(lambda value: column(value)[position] - target,
                      vgs[upper - 1], vgs[upper], xtol=1e-12)
