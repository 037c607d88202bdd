"""Magic Tcl writing: rectangles in nanometres, device cells from the kit's generators, and the batch run."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

GRID = 5  # nm


class LayoutError(RuntimeError):
    pass


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)


def um(nanometres):
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".") or "0"


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, width, height):
        return cls(snap(x - width / 2), snap(y - height / 2), snap(x - width / 2) + snap(width), snap(y - height / 2) + snap(height))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def microns(self):
        return [round(value / 1000, 3) for value in (self.x0, self.y0, self.x1, self.y1)]


def bounding(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


@dataclasses.dataclass(frozen=True)
class Place:
    """A child cell's transform: mirror in x (left-right) and/or y, then shift."""

    dx: int = 0
    dy: int = 0
    flip_x: bool = False
    flip_y: bool = False

    def point(self, x, y):
        return (-x if self.flip_x else x) + self.dx, (-y if self.flip_y else y) + self.dy

    def rect(self, rect):
        (ax, ay), (bx, by) = self.point(rect.x0, rect.y0), self.point(rect.x1, rect.y1)
        return Rect(min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    @property
    def orientation(self):
        return {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}[self.flip_x, self.flip_y]


# Drawn sizes of Magic's contact types: each includes the enclosure that the cut needs.
VIA = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


class Script:
    """Tcl for one Magic run. Every coordinate is given with a unit, so Magic's own unit setting never matters."""

    def __init__(self):
        # A cell is made in memory before it is loaded, so that no like-named cell on the kit's search path is read.
        self.lines = ["drc off", "snap internal", "cellname create subris_scratch", "load subris_scratch -silent", "box values 0 0 0 0"]
        self.cells = {}
        self.current = "subris_scratch"

    def add(self, line):
        self.lines.append(line)

    def text(self):
        body = "\n".join("    " + line for line in self.lines)
        return (PROLOGUE + "if {[catch {\n" + body + "\n} problem]} {\n    puts \"SUBRIS: $problem\"\n"
                + "} else {\n    puts \"SUBRIS DONE\"\n}\nquit -noprompt\n")

    def box(self, rect):
        self.add(f"box values {um(rect.x0)}um {um(rect.y0)}um {um(rect.x1)}um {um(rect.y1)}um")

    def paint(self, layer, rect):
        if rect.width <= 0 or rect.height <= 0:
            raise LayoutError(f"empty {layer} rectangle {rect}")
        self.box(rect)
        self.add(f"paint {layer}")

    def via(self, lower, upper, rect):
        """A cut array between two metals inside rect, with pads that meet every enclosure rule."""
        layers = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for bottom, top in zip(layers, layers[1:]):
            cut = CUTS[bottom, top]
            size = VIA[cut]
            if rect.width < size or rect.height < size:
                raise LayoutError(f"{cut} needs {size} nm, {rect} is smaller")
            self.paint(bottom, rect.grow(50))
            self.paint(top, rect.grow(50))
            self.paint(cut, rect)

    def generated(self, key, device, parameters):
        """A cell drawn by the kit's generator, made once per parameter set; Tcl variable cell_KEY holds its name."""
        if key not in self.cells:
            words = " ".join(f"{name} {value}" for name, value in parameters.items())
            self.add(f"subris_checked {device} {{{words}}}")
            self.add(f"set cell_{key} [subris_makecell {key}_device {device} {words}]")
            self.cells[key] = device
        return f"$cell_{key}"

    def edit(self, cell):
        self.current = cell
        self.add(f"if {{[cellname list exists {cell}] ne \"0\"}} {{error \"{cell} exists already\"}}")
        self.add(f"cellname create {cell}")
        self.add(f"load {cell} -silent")
        self.add("box values 0 0 0 0")

    def place(self, cell, instance, place):
        self.add("box values 0 0 0 0")
        self.add(f"getcell {cell} {place.orientation} child 0 0 parent {um(place.dx)}um {um(place.dy)}um")
        self.add(f"identify {instance}")

    def label(self, text, layer, rect, port=None):
        self.box(rect)
        self.add(f"label {text} c {layer}")
        if port is not None:
            self.add(f"port make {port}")
            self.add(f"port {text} class inout")
            self.add(f"port {text} use {'power' if text == 'vdd' else 'ground' if text == 'vss' else 'signal'}")

    def check_origin(self, cell, types, expected):
        """Stop the run unless the generator put the given layers where the Python geometry expects them."""
        wanted = " ".join(um(value) for value in (expected.x0, expected.y0, expected.x1, expected.y1))
        self.add(f"subris_check_box {self.current} {cell} {types} {{{wanted}}}")


PROLOGUE = r"""
proc subris_makecell {name device args} {
    # Like magic::gencell_makecell, but under a name of our own: the generator names a cell by a short hash of
    # its parameters, and two parameter sets with one hash would be drawn into one cell.
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    if {[cellname list exists $name] ne "0"} {
        error "$name exists already"
    }
    suspendall
    cellname create $name
    pushstack $name
    set failed [catch {sky130::${device}_draw $parameters} problem]
    property library sky130
    property gencell $device
    property parameters $parameters
    popstack
    resumeall
    if {$failed} {
        error "the generator of $device failed: $problem"
    }
    return $name
}

proc subris_checked {device wanted} {
    set fixed [sky130::${device}_check [dict merge [sky130::${device}_defaults] $wanted]]
    dict for {key value} $wanted {
        set got [dict get $fixed $key]
        if {[string is double -strict $value] && [string is double -strict $got]} {
            set same [expr {abs($got - $value) < 1e-6}]
        } else {
            set same [string equal $got $value]
        }
        if {!$same} {
            error "the kit's check of $device sets $key to $got, not $value"
        }
    }
}

proc subris_check_box {here cell types wanted} {
    load $cell -silent
    units microns
    select top cell
    expand
    box values -100000um -100000um 100000um 100000um
    select area $types
    set found [select bbox]
    select clear
    units internal
    load $here -silent
    foreach a $found b $wanted {
        if {abs($a - $b) > 0.0025} {
            error "$cell has $types at $found, the layout expects $wanted"
        }
    }
}
"""


def magic_command(script):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    rc = root / "libs.tech" / "magic" / f"{root.name}.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def run(script_path, log_path, timeout=1800):
    """Run a Tcl file in batch Magic. Raises LayoutError on a Tcl error, a crash or a missing end marker."""
    try:
        done = subprocess.run(magic_command(script_path), cwd=Path(script_path).parent, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise LayoutError(f"magic is not on PATH: {error}") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic ran over {timeout} s on {script_path}") from None
    log = done.stdout + done.stderr
    Path(log_path).write_text(log)
    trouble = re.search(r"^(SUBRIS:.*|.*[Ee]rror.*|.*invalid command.*|.*must be at least.*)$", log, re.M)
    if done.returncode or "SUBRIS DONE" not in log or trouble:
        reason = trouble[0] if trouble else f"exit {done.returncode}, no end marker"
        raise LayoutError(f"magic failed on {script_path}: {reason.strip()[:300]} (log {log_path})")
    return log
