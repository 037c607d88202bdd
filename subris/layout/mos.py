"""Thick-oxide MOS arrays: common-centroid patterns, unit cells from Magic's generator, bars, tracks and a tap ring."""

import dataclasses
import itertools
import math
from fractions import Fraction

from .magic import LayoutError, Place, Rect, bounding, snap

ROW_GAP = 1000  # diffusion to diffusion between rows; generated HVI and HVNTM still bridge it
COLUMN_GAP = 1400  # room for a tap strip between columns, which latch-up rules need within 15 um of every diffusion
TAP_STRIP = 500
RING_CLEARANCE = 800
RING_WIDTH = 600
EXIT_OVERHANG = 600
TRACK_MARGIN = 150
TRACK_SPACE = 400
TRACK_LEAST = 600
GAP_LINE = 400


class PatternError(LayoutError):
    pass


# Common-centroid patterns

def _orientation(cell, row):
    """Gate contacts face up for A in even rows and for B in odd rows, so each gap between rows holds one gate net."""
    return (cell == "A") == (row % 2 == 0)


def _facing(column):
    """Whether no two vertically adjacent units of the column put gate contacts into the same gap from both sides."""
    rows = len(column)
    for row in range(rows - 1):
        below, above = column[row], column[row + 1]
        if below and above and _orientation(below, row) and not _orientation(above, row + 1):
            return False
    for row, cell in enumerate(column):
        if cell is None:
            up_blocked = row + 1 < rows and column[row + 1] and not _orientation(column[row + 1], row + 1)
            down_blocked = row > 0 and column[row - 1] and _orientation(column[row - 1], row - 1)
            if up_blocked and down_blocked:
                return False
    return True


def _end_columns(rows):
    """{(A units, A row sum minus B row sum): column} for an end column, holes (None) allowed."""
    found = {}
    for column in itertools.product(("A", "B", None), repeat=rows):
        if column.count("A") != column.count("B") or not _facing(column):
            continue
        key = (column.count("A"), sum(r for r, c in enumerate(column) if c == "A") - sum(r for r, c in enumerate(column) if c == "B"))
        holes = column.count(None)
        best = found.get(key)
        if best is None or best.count(None) > holes:
            found[key] = column
    return found


def centroid(grid, device):
    cells = [(Fraction(c), Fraction(r)) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == device]
    return sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells)


def candidates(units, most_rows=8):
    """Every grid for two devices of `units` units each: a checkerboard inside, end columns that balance the rest."""
    if units < 1:
        raise PatternError("a pair needs at least one unit per device")
    found = []
    for rows in range(2, most_rows + 1, 2):
        ends = _end_columns(rows)
        for inner in range(0, 2 * units // rows + 1):
            rest = units - rows * inner // 2
            if rows * inner % 2 or rest < 0 or rest > rows:
                continue
            # inner columns 1..inner; column c is A where r + c is even
            inner_dy = sum((-1 if c % 2 else 1) * -(rows // 2) for c in range(1, inner + 1))
            for (left_a, left_dy), left in ends.items():
                right_key = (rest - left_a, -inner_dy - left_dy)
                if right_key not in ends:
                    continue
                right = ends[right_key]
                columns = [left] + [tuple("A" if (r + c) % 2 == 0 else "B" for r in range(rows)) for c in range(1, inner + 1)] + [right]
                columns = [column for column in columns if any(column)]
                grid = [[column[r] for column in columns] for r in range(rows)]
                found.append(grid)
    return [grid for grid in found if _valid(grid, units)]


def _valid(grid, units):
    counts = [sum(row.count(device) for row in grid) for device in "AB"]
    if counts != [units, units]:
        return False
    if any(not _facing([row[c] for row in grid]) for c in range(len(grid[0]))):
        return False
    for row in grid:
        filled = [c for c, cell in enumerate(row) if cell]
        if filled and any(not row[c] for c in range(filled[0], filled[-1] + 1)):
            return False  # holes only at a row's ends, where they join the dummies
    return centroid(grid, "A") == centroid(grid, "B")


def common_centroid(units, unit_width, row_pitch, aspect=1.5):
    """The grid (rows of "A", "B" or None) with the fewest holes and the shape closest to `aspect` (width over height)."""
    grids = candidates(units)
    if not grids:
        raise PatternError(f"no common-centroid pattern for {units} units per device")

    def score(grid):
        holes = sum(row.count(None) for row in grid)
        shape = (len(grid[0]) + 2) * unit_width / (len(grid) * row_pitch)
        return holes, abs(math.log(shape / aspect))

    return min(grids, key=score)


# Units

@dataclasses.dataclass(frozen=True)
class Unit:
    """One cell from the generator: nf fingers of w by l (nm), gate contacts on one side only."""

    model: str
    w: int
    l: int
    nf: int

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def gate_to_contact(self):
        return 320 if self.pmos else 275

    @property
    def pitch(self):
        return self.l + 290

    @property
    def width(self):
        return (self.nf - 1) * self.pitch + self.l + 580

    @property
    def key(self):
        return f"{'p' if self.pmos else 'n'}{self.nf}"

    def parameters(self):
        return {"w": self.w / 1000, "l": self.l / 1000, "nf": self.nf, "m": 1, "guard": 0, "topc": 1, "botc": 0,
                "viagate": 100, "viasrc": 100, "viadrn": 100, "full_metal": 1}

    def diffusion_in_cell(self):
        """Where the generator puts the diffusion: centred in x, shifted down by half the contact overhang."""
        shift = math.floor((self.gate_to_contact + 35) / 2 / 5 + 0.5) * 5
        return Rect(-self.width // 2, -self.w // 2 - shift, self.width // 2, self.w // 2 - shift)

    def stripe_x(self, k):
        return 145 + k * self.pitch

    def pad_span(self):
        """Gate pad metal, measured from the diffusion edge on the contact side."""
        return self.gate_to_contact - 115, self.gate_to_contact + 115


@dataclasses.dataclass
class Slot:
    device: str | None  # None for a dummy
    nets: tuple  # (d, g, s); a dummy's are all the supply
    fingers: int
    up: bool  # gate contacts on the top side
    outer: str = "left"  # the side a dummy ties its gate to


@dataclasses.dataclass
class Exit:
    net: str
    side: str
    rect: Rect  # the m2 end beyond the ring


@dataclasses.dataclass
class MosArray:
    name: str
    model: str
    w: int
    l: int
    rows: list  # of lists of Slot, the same number of columns in each
    supply: str
    sides: dict  # net: "left", "right" or "both" for every net that leaves
    order: tuple = ()  # track order inside a row, supply first where not given
    grid: list = None  # the common-centroid pattern, for a pair

    placed: list = dataclasses.field(default_factory=list)  # (Slot, diffusion Rect)
    strips: list = dataclasses.field(default_factory=list)  # x of the tap strips between columns
    exits: list = dataclasses.field(default_factory=list)
    ring: Rect = None
    outline: Rect = None

    def unit(self, fingers):
        return Unit(self.model, self.w, self.l, fingers)

    @property
    def pmos(self):
        return "pfet" in self.model

    def active(self, devices):
        return bounding(rect for slot, rect in self.placed if slot.device in devices)

    def build(self, script):
        columns = len(self.rows[0])
        if any(len(row) != columns for row in self.rows):
            raise LayoutError(f"{self.name}: rows of unequal length")
        widths = [max(self.unit(row[c].fingers).width for row in self.rows) for c in range(columns)]
        lefts = [sum(widths[:c]) + c * COLUMN_GAP for c in range(columns)]
        cells = {}
        for row in self.rows:
            for slot in row:
                unit = self.unit(slot.fingers)
                if unit.key not in cells:
                    cells[unit.key] = script.generated(f"{self.name}_{unit.key}", self.model, unit.parameters())
                    script.check_origin(cells[unit.key], "mvpdiff,mvpdc" if self.pmos else "mvndiff,mvndc", unit.diffusion_in_cell())
        script.edit(self.name)

        pitch = self.w + ROW_GAP
        for r, row in enumerate(self.rows):
            for c, slot in enumerate(row):
                unit = self.unit(slot.fingers)
                x0 = lefts[c] + (widths[c] - unit.width) // 2
                target = Rect(x0, r * pitch, x0 + unit.width, r * pitch + self.w)
                inside = unit.diffusion_in_cell()
                flip = Place(flip_y=not slot.up)
                turned = flip.rect(inside)
                script.place(cells[unit.key], f"{self.name}_{r}_{c}", Place(target.x0 - turned.x0, target.y0 - turned.y0, False, not slot.up))
                self.placed.append((slot, target, r, c))

        below = self._below()
        content = Rect(0, -ROW_GAP - below, lefts[-1] + widths[-1], len(self.rows) * pitch)
        self.ring = content.grow(RING_CLEARANCE + RING_WIDTH)
        inner = content.grow(RING_CLEARANCE)
        self.strips = [lefts[c] + widths[c] + COLUMN_GAP // 2 for c in range(columns - 1)]
        tap, contact = ("mvnsd", "mvnsc") if self.pmos else ("mvpsd", "mvpsc")
        for middle in self.strips:
            script.paint(tap, Rect(middle - TAP_STRIP // 2, inner.y0, middle + TAP_STRIP // 2, inner.y1))
            script.paint(contact, Rect(middle - 85, inner.y0, middle + 85, inner.y1))
            script.paint("li", Rect(middle - 145, inner.y0, middle + 145, inner.y1))
        self._gates(script)
        self._tracks(script)
        self._ring(script, inner)
        self.placed = [(slot, rect) for slot, rect, _, _ in self.placed]
        self.outline = self.ring.grow(EXIT_OVERHANG + 300, 600 if self.pmos else 0)
        return self

    def _row_nets(self, members):
        nets = [self.supply]
        for slot, _ in members:
            if slot.device:
                for net in (slot.nets[0], slot.nets[2]):
                    if net not in nets:
                        nets.append(net)
        if self.order:
            nets = [net for net in self.order if net in nets] + [net for net in nets if net not in self.order]
        return nets

    def _zone(self, count):
        """Height that the row's tracks take: the diffusion, or more where it is too narrow for them."""
        return max(self.w, 2 * TRACK_MARGIN + count * TRACK_LEAST + (count - 1) * TRACK_SPACE)

    def reach_below(self):
        """How far the tracks of a narrow row reach under its diffusion."""
        return max(self._zone(len(self._row_nets([(slot, None) for slot in row]))) - self.w for row in self.rows)

    def _below(self):
        below = self.reach_below()
        if below and (len(self.rows) > 1 or not all(slot.up for slot in self.rows[0])):
            # the stripes run down into the gap under the row, which must then hold no gate contacts
            raise LayoutError(f"{self.name}: a diffusion of {self.w} nm is too narrow for its tracks unless it is one row with gates up")
        return below

    def _edge_x(self, side):
        return self.ring.x0 - EXIT_OVERHANG if side == "left" else self.ring.x1 + EXIT_OVERHANG

    def _exit_line(self, script, net, y0, y1, x_from, x_to):
        side = self.sides.get(net)
        if side not in ("left", "right", "both"):
            raise LayoutError(f"{self.name}: no side given for {net}")
        for one in ("left", "right") if side == "both" else (side,):
            edge = self._edge_x(one)
            rect = Rect(min(edge, x_from), y0, max(edge, x_to), y1)
            script.paint("m2", rect)
            end = Rect(edge - 300, y0, edge, y1) if one == "left" else Rect(edge, y0, edge + 300, y1)
            script.paint("m2", end)
            self.exits.append(Exit(net, one, end))

    def _gates(self, script):
        pitch = self.w + ROW_GAP
        rows = len(self.rows)
        for gap in range(rows + 1):
            facing = [(slot, rect) for slot, rect, r, _ in self.placed if (r == gap - 1 and slot.up) or (r == gap and not slot.up)]
            bottom = gap * pitch - ROW_GAP
            pad_low, _ = self.unit(1).pad_span()
            bar_y = (bottom + pad_low, bottom + ROW_GAP - pad_low)
            middle = bottom + ROW_GAP // 2
            active = [(slot, rect) for slot, rect in facing if slot.device]
            nets = {slot.nets[1] for slot, _ in active}
            if len(nets) > 1:
                raise LayoutError(f"{self.name}: gap {gap} holds the gates of {sorted(nets)}")
            if active:
                net = nets.pop()
                left = min(rect.x0 for _, rect in active)
                right = max(rect.x1 for _, rect in active)
                for other, rect in facing:
                    if not other.device and rect.x1 > left and rect.x0 < right:
                        raise LayoutError(f"{self.name}: a dummy's gate lies under the {net} bar")
                script.paint("m1", Rect(left, bar_y[0], right, bar_y[1]))
                script.paint("via1", Rect(left + 100, middle - 130, right - 100, middle + 130))
                self._exit_line(script, net, middle - GAP_LINE // 2, middle + GAP_LINE // 2, left, right)
            for slot, rect in facing:
                if slot.device:
                    continue
                unit = self.unit(slot.fingers)
                first = rect.x0 + unit.stripe_x(0) - 115
                last = rect.x0 + unit.stripe_x(slot.fingers) + 115
                stripe = (first, first + 230) if slot.outer == "left" else (last - 230, last)
                pads = (first, rect.x1 - 290) if slot.outer == "left" else (rect.x0 + 290, last)
                edge = rect.y1 if slot.up else rect.y0
                sign = 1 if slot.up else -1
                low, high = unit.pad_span()
                span = sorted((edge + sign * low, edge + sign * high))
                script.paint("m1", Rect(pads[0], span[0], pads[1], span[1]))
                reach = sorted((edge - sign * 100, edge + sign * high))
                script.paint("m1", Rect(stripe[0], reach[0], stripe[1], reach[1]))

    def _tracks(self, script):
        for row_index, row in enumerate(self.rows):
            members = [(slot, rect) for slot, rect, r, _ in self.placed if r == row_index]
            nets = self._row_nets(members)
            zone = self._zone(len(nets))
            top = members[0][1].y1
            base = top - zone
            count = len(nets)
            height = snap((zone - 2 * TRACK_MARGIN - (count - 1) * TRACK_SPACE) / count)
            if height < TRACK_LEAST:
                raise LayoutError(f"{self.name}: {count} tracks do not fit over {self.w} nm of diffusion")
            spans = {net: (base + TRACK_MARGIN + k * (height + TRACK_SPACE), base + TRACK_MARGIN + k * (height + TRACK_SPACE) + height)
                     for k, net in enumerate(nets)}
            reach = {net: [] for net in nets}
            for slot, rect in members:
                unit = self.unit(slot.fingers)
                for k in range(slot.fingers + 1):
                    if not slot.device:
                        net = self.supply
                    else:
                        net = slot.nets[2] if k % 2 == 0 else slot.nets[0]
                    x = rect.x0 + unit.stripe_x(k)
                    y0, y1 = spans[net]
                    stripe_via(script, x, y0, y1)
                    if y0 < rect.y0:
                        script.paint("m1", Rect(x - 130, y0 + 30, x + 130, rect.cy))
                    reach[net].append(x)
            for net, (y0, y1) in spans.items():
                xs = reach[net]
                if net == self.supply:
                    left, right = self.ring.x0, self.ring.x1
                    script.paint("m2", Rect(left, y0, right, y1))
                    for middle in [left + RING_WIDTH // 2, right - RING_WIDTH // 2] + self.strips:
                        stripe_via(script, middle, y0, y1)
                    for middle in self.strips:
                        script.paint("m1", Rect(middle - 150, y0 + 30, middle + 150, y1 - 30))
                        script.paint("mcon", Rect(middle - 85, y0 + 100, middle + 85, y1 - 100))
                elif xs:
                    self._exit_line(script, net, y0, y1, min(xs) - 200, max(xs) + 200)

    def _ring(self, script, inner):
        tap_ring(script, inner, self.ring, self.pmos)


def tap_ring(script, inner, outer, nwell):
    """A closed tap ring between two rectangles, contacted on li and metal1 all round; n+ in an n-well or p+ on the substrate."""
    tap, contact = ("mvnsd", "mvnsc") if nwell else ("mvpsd", "mvpsc")
    half = (outer.x1 - inner.x1) // 2
    sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, outer.y0, inner.x0, outer.y1), Rect(inner.x1, outer.y0, outer.x1, outer.y1)]
    centre = Rect(outer.x0 + half, outer.y0 + half, outer.x1 - half, outer.y1 - half)
    strips = [Rect(centre.x0 - 85, centre.y0 - 85, centre.x1 + 85, centre.y0 + 85),
              Rect(centre.x0 - 85, centre.y1 - 85, centre.x1 + 85, centre.y1 + 85),
              Rect(centre.x0 - 85, centre.y0 - 85, centre.x0 + 85, centre.y1 + 85),
              Rect(centre.x1 - 85, centre.y0 - 85, centre.x1 + 85, centre.y1 + 85)]
    if nwell:
        script.paint("nwell", outer.grow(600))
    for side in sides:
        script.paint(tap, side)
    for strip in strips:
        script.paint(contact, strip)
    for side in sides:
        script.paint("li", side)
    for strip in strips:
        script.paint("mcon", strip)
    for side in sides:
        script.paint("m1", side)


def stripe_via(script, x, y0, y1):
    """Via1 on a 0.23 um source or drain stripe; the metal1 runs 30 nm past the cut area along the stripe."""
    script.paint("m1", Rect(x - 130, y0 + 30, x + 130, y1 - 30))
    script.paint("via1", Rect(x - 130, y0 + 60, x + 130, y1 - 60))


def pair_rows(grid, a, b, unit_fingers, dummy_fingers, supply):
    """Slots for a matched pair: `a` and `b` are (device, d, g) or (device, d, g, s), the grid is common_centroid's.

    Dummy columns are added at both ends. A source left out is the supply.
    """
    rows = []
    width = len(grid[0])
    for r, line in enumerate(grid):
        slots = [Slot(None, (supply,) * 3, dummy_fingers, True, "left")]
        for c, cell in enumerate(line):
            if cell is None:
                outer = "left" if c < width / 2 else "right"
                column = [grid[rr][c] for rr in range(len(grid))]
                up_blocked = r + 1 < len(grid) and column[r + 1] and not _orientation(column[r + 1], r + 1)
                slots.append(Slot(None, (supply,) * 3, unit_fingers, not up_blocked, outer))
            else:
                device, drain, gate, *source = a if cell == "A" else b
                slots.append(Slot(device, (drain, gate, source[0] if source else supply), unit_fingers, _orientation(cell, r)))
        slots.append(Slot(None, (supply,) * 3, dummy_fingers, True, "right"))
        rows.append(slots)
    return rows
