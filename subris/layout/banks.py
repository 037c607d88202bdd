"""The capacitor bank cells and the trim inverters: common-centroid MIM arrays with their switches beside them.

Each bank's units sit in a point-symmetric array inside a ring of dummies, every bit paired with its mirror about
the centre, so each bit's centroid is the bank's. All bottom plates are the plate net and share one metal3 sheet.
Top plates join up and down their column on metal4, and each column leaves through the gaps beside it: a run at the
bottom through the gap on its right, a run at the top and at most one net in the middle through the gap on its left.
Under and over the array the gaps' metal4 tracks drop onto metal3 buses, which run to the spines beside the switches.
"""

import dataclasses
import itertools
import math
from fractions import Fraction

from subris.netlist.writer import BANK_CELLS, INVERTER, TRIM_CELL
from subris.sizing import banks as bank_section
from subris.sizing.multiplicity import MIM, NFET, PFET

from . import mos
from .fb_ota import Placed, ring_entry
from .ff_opamp import Wires
from .magic import LayoutError, Place, Rect, Script, bounding, nm
from .passives import CAP_SHIFT, PLATE_M3, STUB, TOP_INSET

COLUMN_SPACE = 2200  # between metal3 plates: room for two metal4 tracks beside the neighbour's plate contact
ROW_SPACE = 1200
EDGE_SPACE = 2400  # between the dummy rows and the array, where the exits turn into the gaps
TRACK = 600
TRACK_SPACE = 400
JOIN = 1000  # half height of a top plate's join to its lane
EXIT = 1500  # tracks run this far past the dummy rows
BUS_WIDTH = 1000
BUS_PITCH = 2200
BUS_CLEAR = 2500  # from the tracks' ends to the first bus
SPINE_WIDTH = 800
SPINE_PITCH = 1800
CLEAR = 3000  # between blocks, and from a block to the nearest spine
MOST_ASPECT = 2.5


class BankLayoutError(LayoutError):
    pass


# Common-centroid arrangement

def shape(total):
    """Rows and columns for `total` units: an even number of columns, no spare slot, the squarest such array."""
    found = [(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0 and (total // rows) % 2 == 0]
    found = [(rows, cols) for rows, cols in found if max(rows / cols, cols / rows) <= MOST_ASPECT]
    if not found:
        raise BankLayoutError(f"{total} units make no array of even width within an aspect of {MOST_ASPECT}")
    return min(found, key=lambda item: (abs(math.log(item[0] / item[1])), item[0]))


def runs(column):
    """Maximal runs of one group in a column, bottom first: (group, first row, last row)."""
    found = []
    for row, name in enumerate(column):
        if found and found[-1][0] == name:
            found[-1][2] = row
        else:
            found.append([name, row, row])
    return [tuple(run) for run in found]


def lanes(grid):
    """The middle net of every column (None where it has none); a column with two middle nets raises."""
    found = []
    for col in range(len(grid[0])):
        column = [row[col] for row in grid]
        middle = {name for name, first, last in runs(column)[1:-1]}
        if len(middle) > 1:
            raise BankLayoutError(f"column {col} holds {sorted(middle)} away from both of its ends")
        found.append(middle.pop() if middle else None)
    return found


def centroid_errors(grid):
    """Each group's centroid less the array's centre, in unit pitches as (columns, rows)."""
    rows, cols = len(grid), len(grid[0])
    centre = (Fraction(cols - 1, 2), Fraction(rows - 1, 2))
    cells = {}
    for r, line in enumerate(grid):
        for c, name in enumerate(line):
            cells.setdefault(name, []).append((c, r))
    return {name: (sum(Fraction(c) for c, _ in found) / len(found) - centre[0],
                   sum(Fraction(r) for _, r in found) / len(found) - centre[1]) for name, found in cells.items()}


def worst_error(grid):
    return max(max(abs(dx), abs(dy)) for dx, dy in centroid_errors(grid).values())


def _fill(sequence, rows, half, upward):
    """The left half's columns filled from the centre outward, alternating direction, with the sequence."""
    cells = {}
    index = 0
    for step, col in enumerate(range(half - 1, -1, -1)):
        order = range(rows) if (step % 2 == 0) == upward else range(rows - 1, -1, -1)
        for row in order:
            cells[row, col] = sequence[index]
            index += 1
    return cells


def arrange(counts, rows=None, cols=None):
    """A point-symmetric grid (rows of group names, bottom row first) that every column can route.

    Each group takes its units in pairs about the centre. Two groups of odd count share one pair, and the one
    unit that breaks the symmetry is placed where the smaller group's centroid moves least.
    """
    if not counts or any(not isinstance(n, int) or n < 1 for n in counts.values()):
        raise BankLayoutError(f"every group needs at least one unit: {counts}")
    total = sum(counts.values())
    if rows is None or cols is None:
        rows, cols = shape(total)
    if rows * cols != total or cols % 2:
        raise BankLayoutError(f"{total} units do not fill {rows} rows of {cols} columns with an even width")
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda name: (counts[name], name))
    if len(odd) not in (0, 2):
        raise BankLayoutError(f"{len(odd)} groups of odd count cannot share pairs about the centre")
    half_counts = {name: counts[name] // 2 for name in counts}
    smaller, larger = (odd[0], odd[1]) if odd else (None, None)
    if smaller:
        half_counts[smaller] += 1
    half = cols // 2
    best = None
    for order in itertools.permutations(sorted(counts)):
        sequence = [name for name in order for _ in range(half_counts[name])]
        for upward in (True, False):
            cells = _fill(sequence, rows, half, upward)
            grid = [[None] * cols for _ in range(rows)]
            for (r, c), name in cells.items():
                grid[r][c] = name
                grid[rows - 1 - r][cols - 1 - c] = name
            shared = [(r, c) for (r, c), name in cells.items() if name == smaller] if smaller else [None]
            for slot in shared:
                trial = [line[:] for line in grid]
                if slot:
                    trial[rows - 1 - slot[0]][cols - 1 - slot[1]] = larger
                try:
                    lane_list = lanes(trial)
                except BankLayoutError:
                    continue
                key = (worst_error(trial), sum(lane is not None for lane in lane_list))
                if best is None or key < best[0]:
                    best = (key, trial)
    if best is None:
        raise BankLayoutError(f"no routable common-centroid arrangement of {counts} in {rows} by {cols}")
    return best[1]


# The MIM array

@dataclasses.dataclass
class CentroidArray:
    """Units of one MIM size in `grid` (bottom row first) inside a ring of dummies; see the module's note."""

    name: str
    unit: int  # nm, square
    grid: list
    plate: str = "plate"
    supply: str = "vss"

    bottom_ends: list = dataclasses.field(default_factory=list)  # (net, Rect) of metal4 tracks under the array
    top_ends: list = dataclasses.field(default_factory=list)
    plate_exit: Rect = None  # metal2 at the right edge
    supply_exit: Rect = None  # metal2 at the left edge
    outline: Rect = None

    @property
    def pitch_x(self):
        return self.unit + sum(PLATE_M3) + COLUMN_SPACE

    def geometry(self):
        rows, cols = len(self.grid) + 2, len(self.grid[0]) + 2
        self.xs = [j * self.pitch_x for j in range(cols)]
        self.ys = [0]
        for i in range(1, rows):
            space = EDGE_SPACE if i in (1, rows - 1) else ROW_SPACE
            self.ys.append(self.ys[-1] + self.unit + 2 * PLATE_M3[0] + space)
        return rows, cols

    def cap(self, i, j):
        x, y = self.xs[j] + PLATE_M3[0], self.ys[i] + PLATE_M3[0]
        return Rect(x, y, x + self.unit, y + self.unit)

    def slot(self, i, j):
        rows, cols = len(self.grid), len(self.grid[0])
        if 1 <= i <= rows and 1 <= j <= cols:
            return self.grid[i - 1][j - 1]
        return None

    def top_plate(self, i, j):
        return self.cap(i, j).grow(-TOP_INSET)

    def tracks(self, j):
        """The inner and outer metal4 tracks of the gap left of column j, as x spans."""
        edge = self.cap(0, j).x0 + TOP_INSET - TRACK_SPACE
        inner = (edge - TRACK, edge)
        outer = (inner[0] - TRACK_SPACE - TRACK, inner[0] - TRACK_SPACE)
        stub = self.cap(0, j - 1).x1 + STUB[1]
        if outer[0] - stub < TRACK_SPACE:
            raise BankLayoutError(f"{self.name}: the gap left of column {j} is too narrow for two tracks")
        return inner, outer

    def build(self, script):
        if self.unit > 30000 or self.unit < 2000:
            raise BankLayoutError(f"{self.name}: a MIM unit must be 2 to 30 um, not {self.unit} nm")
        cell = script.generated(f"{self.name}_unit", MIM, {"w": self.unit / 1000, "l": self.unit / 1000, "nx": 1, "ny": 1})
        half = self.unit // 2
        script.check_origin(cell, "mimcap", Rect(-half - CAP_SHIFT, -half, half - CAP_SHIFT, half))
        script.edit(self.name)
        rows, cols = self.geometry()
        inner_rows, inner_cols = rows - 2, cols - 2
        for i in range(rows):
            for j in range(cols):
                cap = self.cap(i, j)
                script.place(cell, f"{self.name}_{i}_{j}", Place(cap.cx + CAP_SHIFT, cap.cy))

        # bottom plates: one metal3 sheet under every active unit
        first, last = self.cap(1, 1), self.cap(inner_rows, inner_cols)
        sheet = Rect(first.x0 - PLATE_M3[0], first.y0 - PLATE_M3[0], last.x1 + PLATE_M3[1], last.y1 + PLATE_M3[0])
        script.paint("m3", sheet)

        bottom = self.ys[0] - EXIT
        top = self.ys[-1] + self.unit + 2 * PLATE_M3[0] + EXIT
        lane_list = lanes(self.grid)
        for c in range(inner_cols):
            j = c + 1
            column = [self.grid[r][c] for r in range(inner_rows)]
            column_runs = runs(column)
            inner, _ = self.tracks(j)
            _, outer_right = self.tracks(j + 1)

            # top plates joined along each run
            for name, low, high in column_runs:
                for r in range(low, high):
                    below, above = self.top_plate(r + 1, j), self.top_plate(r + 2, j)
                    script.paint("m4", Rect(below.x0, below.y1 - 100, below.x1, above.y0 + 100))

            # bottom run: down through the lower edge gap, right into the next gap's outer track
            name, low, _ = column_runs[0]
            plate = self.top_plate(1, j)
            turn = (self.cap(0, j).y1 + self.cap(1, j).y0) // 2
            script.paint("m4", Rect(plate.x1 - TRACK, turn - TRACK // 2, plate.x1, plate.y0 + 100))
            script.paint("m4", Rect(plate.x1 - TRACK, turn - TRACK // 2, outer_right[1], turn + TRACK // 2))
            script.paint("m4", Rect(outer_right[0], bottom, outer_right[1], turn + TRACK // 2))
            self.bottom_ends.append((name, Rect(outer_right[0], bottom, outer_right[1], bottom + 500)))

            # top run: up through the upper edge gap, left into this gap's inner track
            if len(column_runs) > 1:
                name, _, high = column_runs[-1]
                plate = self.top_plate(inner_rows, j)
                turn = (self.cap(inner_rows, j).y1 + self.cap(inner_rows + 1, j).y0) // 2
                script.paint("m4", Rect(plate.x0, plate.y1 - 100, plate.x0 + TRACK, turn + TRACK // 2))
                script.paint("m4", Rect(inner[0], turn - TRACK // 2, plate.x0 + TRACK, turn + TRACK // 2))
                script.paint("m4", Rect(inner[0], turn - TRACK // 2, inner[1], top))
                self.top_ends.append((name, Rect(inner[0], top - 500, inner[1], top)))

            # middle runs: left onto this gap's inner track, which runs down and out
            lane = lane_list[c]
            if lane is not None:
                middle = [(low, high) for name, low, high in column_runs[1:-1] if name == lane]
                highest = max(high for _, high in middle)
                for low, high in middle:
                    for r in range(low, high + 1):
                        cap = self.cap(r + 1, j)
                        script.paint("m4", Rect(inner[0], cap.cy - JOIN, cap.x0 + TOP_INSET + 300, cap.cy + JOIN))
                script.paint("m4", Rect(inner[0], bottom, inner[1], self.cap(highest + 1, j).cy + JOIN))
                self.bottom_ends.append((lane, Rect(inner[0], bottom, inner[1], bottom + 500)))

        # dummies: top plate to its own bottom contact, bottom plates joined round the ring
        for i in range(rows):
            for j in range(cols):
                if self.slot(i, j) is not None:
                    continue
                cap = self.cap(i, j)
                script.paint("m4", Rect(cap.x1 - 500, cap.cy - JOIN, cap.x1 + STUB[0] + 140, cap.cy + JOIN))
                if i in (0, rows - 1) and j + 1 < cols:
                    right = self.cap(i, j + 1)
                    script.paint("m3", Rect(cap.x1 + PLATE_M3[1] - 100, cap.y0 - PLATE_M3[0], right.x0 - PLATE_M3[0] + 100, cap.y1 + PLATE_M3[0]))
                if j in (0, cols - 1) and i + 1 < rows:
                    above = self.cap(i + 1, j)
                    script.paint("m3", Rect(cap.x0 - PLATE_M3[0], cap.y1 + PLATE_M3[0] - 100, cap.x1 + PLATE_M3[1], above.y0 - PLATE_M3[0] + 100))

        # the ring's supply leaves on metal2 from the upper left dummy, above the switches beside the array
        corner = self.cap(rows - 1, 0)
        contact = Rect(corner.x1 + 1260, corner.cy - 400, corner.x1 + 1540, corner.cy + 400)
        script.via("m2", "m3", contact)
        left_edge = self.xs[0] - EXIT
        script.paint("m2", Rect(left_edge, contact.y0 - 50, contact.x1 + 50, contact.y1 + 50))
        self.supply_exit = Rect(left_edge, contact.y0 - 50, left_edge + 500, contact.y1 + 50)

        # the plate leaves on metal2 from the sheet, under the middle of the first column gap
        gap = self.cap(1, 1).x1 + PLATE_M3[1] + COLUMN_SPACE // 2
        level = (self.cap(inner_rows // 2, 1).y1 + self.cap(inner_rows // 2 + 1, 1).y0) // 2
        contact = Rect(gap - 400, level - 300, gap + 400, level + 300)
        script.via("m2", "m3", contact)
        right_edge = self.xs[-1] + self.unit + sum(PLATE_M3) + EXIT
        script.paint("m2", Rect(contact.x0 - 50, contact.y0 - 50, right_edge, contact.y1 + 50))
        self.plate_exit = Rect(right_edge - 500, contact.y0 - 50, right_edge, contact.y1 + 50)
        self.outline = Rect(left_edge, bottom, right_edge, top)
        return self


# Switch and inverter arrays

def gate_array(name, model, w_um, l_um, devices, supply):
    """One row of at most two gate nets (the first under the row, the second over it); every wire leaves on the right.

    devices: (name, drain, gate, source, fingers).
    """
    gates = list(dict.fromkeys(device[2] for device in devices))
    if len(gates) > 2:
        raise BankLayoutError(f"{name}: {len(gates)} gate nets do not fit one row")
    slots = [mos.Slot(device, (drain, gate, source), fingers, gate == gates[-1] and len(gates) > 1)
             for device, drain, gate, source, fingers in devices]
    nets = {net for _, drain, gate, source, _ in devices for net in (drain, gate, source)} - {supply}
    return mos.MosArray(name, model, nm(w_um), nm(l_um), [slots], supply, dict.fromkeys(sorted(nets), "right"))


class SpineCell:
    """Arrays stacked in a column with a spine per net on their right, which the arrays' wires reach on metal2."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.script = Script()
        self.wires = Wires(self.script)
        self.arrays = []

    def stack(self, arrays, right=0):
        y, previous = 0, None
        for array in arrays:
            if previous is not None:
                y += CLEAR if previous == array.pmos else CLEAR + 1000
            placed = Placed(array, Place(right - array.outline.x1, y - array.outline.y0))
            self.arrays.append(placed)
            y = placed.outline.y1
            previous = array.pmos

    def place_spines(self, nets, x):
        self.spines, self.reach = {}, {}
        for net in nets:
            self.spines[net] = x
            self.reach[net] = []
            x += SPINE_PITCH
        return x - SPINE_PITCH + SPINE_WIDTH // 2

    def to_spine(self, net, rect):
        if net not in self.spines:
            raise BankLayoutError(f"{self.cell}: no spine for {net}")
        x = self.spines[net]
        self.wires.paint("m2", Rect(min(x - 400, rect.x0), rect.y0, max(x + 400, rect.x1), rect.y1), net)
        height = min(rect.height, 2000)
        self.wires.via("m1", "m2", Rect(x - 250, rect.cy - height // 2 + 60, x + 250, rect.cy + height // 2 - 60), net)
        self.reach[net] += [rect.y0, rect.y1]

    def wire_arrays(self):
        for placed in self.arrays:
            block = placed.block
            for exit in block.exits:
                self.to_spine(exit.net, placed.rect(exit.rect))
            x = placed.ring.x1 - mos.RING_WIDTH // 2
            y = placed.ring.y0 + mos.RING_WIDTH // 2
            self.wires.via("m1", "m2", Rect(x - 130, y - 130, x + 130, y + 130), block.supply)
            self.to_spine(block.supply, Rect(x - 180, y - 300, x + 180, y + 300))

    def draw_spines(self):
        for net, x in self.spines.items():
            ys = self.reach[net]
            if not ys:
                raise BankLayoutError(f"{self.cell}: nothing reaches the {net} spine")
            self.wires.paint("m1", Rect(x - SPINE_WIDTH // 2, min(ys) - 400, x + SPINE_WIDTH // 2, max(ys) + 400), net)

    def label_spines(self, extra=None):
        extra = extra or {}
        for index, port in enumerate(self.ports, start=1):
            if port in extra:
                layer, rect = extra[port]
            elif port in self.spines:
                ys = self.reach[port]
                y = (min(ys) + max(ys)) // 2
                x = self.spines[port]
                layer, rect = "m1", Rect(x - 300, y - 300, x + 300, y + 300)
            else:
                raise BankLayoutError(f"{self.cell}: the port {port} has no label")
            self.script.label(port, layer, rect, index)

    def manifest(self):
        rings = []
        for placed in self.arrays:
            devices = list(dict.fromkeys(slot.device for slot, _ in placed.block.placed if slot.device))
            rings.append(ring_entry(placed.block.name, "bias", devices, placed, placed.block.active(set(devices))))
        return {"cell": self.cell, "rings": rings}


def trim_ports(bits):
    return [f"trim{bit}" for bit in range(bits)] + [f"trim{bit}b" for bit in range(bits)]


class BankBuilder(SpineCell):
    """One bank cell: the switches' arrays on the left, their spines, and the MIM array on the right."""

    def __init__(self, design, kind):
        self.banks = bank_section.section(design)
        self.kind = kind
        bits = self.banks["bits"]
        super().__init__(BANK_CELLS[kind], ["plate", "node", *trim_ports(bits), "vdd", "vss"])

    def switch_arrays(self):
        switch = self.banks["switch"]
        fingers = bank_section.bit_fingers(self.banks, self.kind)
        bits = list(range(self.banks["bits"]))
        arrays = []
        for model, prefix, width, supply, suffix in ((NFET, "n", switch["nfet_w_um"], "vss", ""),
                                                     (PFET, "p", switch["pfet_w_um"], "vdd", "b")):
            for pair in (bits[k:k + 2] for k in range(0, len(bits), 2)):
                devices = [(f"XS{prefix.upper()}{bit}", "node", f"trim{bit}{suffix}", f"bit{bit}", fingers[bit]) for bit in pair]
                label = "".join(str(bit) for bit in pair)
                arrays.append(gate_array(f"{self.cell}_s{prefix}{label}", model, width, switch["l_um"], devices, supply))
        return arrays

    def build(self):
        banks, script = self.banks, self.script
        counts = bank_section.groups(banks, self.kind)
        grid = arrange(counts)
        array = CentroidArray(f"{self.cell}_array", nm(banks["unit"]["w_um"]), grid).build(script)
        self.grid = grid
        switches = [block.build(script) for block in self.switch_arrays()]
        script.edit(self.cell)

        self.stack(switches)
        nets = [*trim_ports(banks["bits"]), "vss", "vdd", "node", *(f"bit{bit}" for bit in range(banks["bits"]))]
        spine_right = self.place_spines(nets, CLEAR + SPINE_WIDTH // 2)

        # the bottom buses under the switches, and the array just above them
        bus_nets = ["node", *(f"bit{bit}" for bit in range(banks["bits"]))]
        lowest = min(placed.outline.y0 for placed in self.arrays) - BUS_CLEAR
        levels = {net: lowest - k * BUS_PITCH for k, net in enumerate(bus_nets)}
        base = max(levels.values()) + BUS_WIDTH // 2 + BUS_CLEAR
        place = Place(spine_right + CLEAR - array.outline.x0, base - array.outline.y0)
        self.bank = Placed(array, place)
        script.place(array.name, "array_0", place)
        for placed in self.arrays:
            script.place(placed.block.name, f"{placed.block.name[len(self.cell) + 1:]}_0", placed.place)

        self.wire_arrays()
        self.wire_buses(array, place, levels, "bottom")
        top_edge = place.rect(array.outline).y1
        top_levels = {net: top_edge + BUS_CLEAR + k * BUS_PITCH for k, net in enumerate(bus_nets)}
        self.wire_buses(array, place, top_levels, "top")

        supply = place.rect(array.supply_exit)
        self.to_spine("vss", supply)
        self.draw_spines()
        self.label_spines({"plate": ("m2", place.rect(array.plate_exit))})
        self.wires.check()
        return self

    def wire_buses(self, array, place, levels, side):
        ends = array.bottom_ends if side == "bottom" else array.top_ends
        used = {}
        for net, rect in ends:
            end = place.rect(rect)
            y = levels[net]
            span = (min(end.y0, y - BUS_WIDTH // 2), max(end.y1, y + BUS_WIDTH // 2))
            self.wires.paint("m4", Rect(end.x0, span[0], end.x1, span[1]), net)
            self.wires.via("m3", "m4", Rect(end.cx - 250, y - 250, end.cx + 250, y + 250), net)
            used.setdefault(net, []).append(end.cx)
        for net, xs in used.items():
            y = levels[net]
            spine = self.spines[net]
            self.wires.paint("m3", Rect(spine - 350, y - BUS_WIDTH // 2, max(xs) + 350, y + BUS_WIDTH // 2), net)
            self.wires.via("m1", "m3", Rect(spine - 300, y - 300, spine + 300, y + 300), net)
            self.reach[net].append(y)

    def extent(self):
        shapes = [rect for items in self.wires.shapes.values() for rect, _ in items]
        return bounding([placed.outline for placed in self.arrays] + [self.bank.outline] + shapes)


class TrimBuilder(SpineCell):
    """The trim inverters: one nfet and one pfet per bit, two bits to an array."""

    def __init__(self, design):
        self.banks = bank_section.section(design)
        super().__init__(TRIM_CELL, [*trim_ports(self.banks["bits"]), "vdd", "vss"])

    def build(self):
        bits = list(range(self.banks["bits"]))
        arrays = []
        for model, prefix, width, supply in ((NFET, "n", INVERTER["nfet_w"], "vss"), (PFET, "p", INVERTER["pfet_w"], "vdd")):
            for pair in (bits[k:k + 2] for k in range(0, len(bits), 2)):
                devices = [(f"XM{prefix.upper()}{bit}", f"trim{bit}b", f"trim{bit}", supply, 1) for bit in pair]
                label = "".join(str(bit) for bit in pair)
                arrays.append(gate_array(f"{self.cell}_{prefix}{label}", model, width, INVERTER["l"], devices, supply))
        built = [block.build(self.script) for block in arrays]
        self.script.edit(self.cell)
        self.stack(built)
        self.place_spines([*trim_ports(self.banks["bits"]), "vss", "vdd"], CLEAR + SPINE_WIDTH // 2)
        for placed in self.arrays:
            self.script.place(placed.block.name, f"{placed.block.name[len(self.cell) + 1:]}_0", placed.place)
        self.wire_arrays()
        self.draw_spines()
        self.label_spines()
        self.wires.check()
        return self

    def extent(self):
        shapes = [rect for items in self.wires.shapes.values() for rect, _ in items]
        return bounding([placed.outline for placed in self.arrays] + shapes)
