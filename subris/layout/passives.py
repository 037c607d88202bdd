"""Poly resistor chains and MIM capacitor banks, each unit from Magic's generator and wired on metal here."""

import dataclasses
import math

from .magic import LayoutError, Place, Rect, bounding
from .mos import EXIT_OVERHANG, RING_WIDTH, Exit, stripe_via, tap_ring

SEGMENT_SPACE = 480
PAD_BELOW = 55  # end contact metal1 starts this far inside the body
PAD_BEYOND = 2050
IMPLANT_BEYOND = (460, 2280)  # the cell's implant layers past the body, in x and in y
RESISTOR_CLEARANCE = 1000


@dataclasses.dataclass
class ResistorChain:
    """`segments` equal segments in series from net a to net b, a dummy segment at each end, all inside a p-tap ring.

    Both ends of the chain leave through the bottom of the ring on metal2.
    """

    name: str
    model: str
    w: int
    l: int
    segments: int
    a: str
    b: str
    supply: str = "vss"

    exits: list = dataclasses.field(default_factory=list)
    ring: Rect = None
    outline: Rect = None
    bodies: list = dataclasses.field(default_factory=list)

    def x(self, k):
        return (2 * k - (self.segments + 1)) * self.pitch // 2

    @property
    def pitch(self):
        return self.w + SEGMENT_SPACE

    def parameters(self):
        return {"w": self.w / 1000, "l": self.l / 1000, "nx": self.segments + 2, "m": 1, "guard": 0, "vias": 1}

    def build(self, script):
        if self.segments < 1:
            raise LayoutError(f"{self.name}: no segment")
        if self.pitch * (self.segments + 1) % 2:
            raise LayoutError(f"{self.name}: segment pitch {self.pitch} nm leaves the array off the grid")
        cell = script.generated(f"{self.name}_cell", self.model, self.parameters())
        half_length = self.l // 2
        first, last = self.x(0), self.x(self.segments + 1)
        # the generator draws the body 80 nm shorter at each end than l (its l_delta)
        script.check_origin(cell, "ppres", Rect(first - self.w // 2, -half_length + 80, last + self.w // 2, half_length - 80))
        script.edit(self.name)
        script.place(cell, f"{self.name}_0", Place())
        self.bodies = [Rect(self.x(k) - self.w // 2, -half_length, self.x(k) + self.w // 2, half_length) for k in range(1, self.segments + 1)]

        content = Rect(first - self.w // 2 - IMPLANT_BEYOND[0], -half_length - IMPLANT_BEYOND[1],
                       last + self.w // 2 + IMPLANT_BEYOND[0], half_length + IMPLANT_BEYOND[1])
        inner = content.grow(RESISTOR_CLEARANCE)
        self.ring = inner.grow(RING_WIDTH)
        tap_ring(script, inner, self.ring, False)

        def pad(k, top):
            sign = 1 if top else -1
            y0, y1 = sorted((sign * (half_length - PAD_BELOW), sign * (half_length + PAD_BEYOND)))
            return Rect(self.x(k) - 125, y0, self.x(k) + 125, y1)

        # series links: odd segments join the next at the top, even ones at the bottom
        for k in range(1, self.segments):
            top = k % 2 == 1
            left, right = pad(k, top), pad(k + 1, top)
            band = (left.y0 + 800, left.y1 - 550) if top else (left.y0 + 550, left.y1 - 800)
            script.paint("m1", Rect(left.x0, band[0], right.x1, band[1]))

        # dummies: both ends on the ring
        for k in (0, self.segments + 1):
            for top in (True, False):
                end = pad(k, top)
                reach = Rect(end.x0, end.y0, end.x1, inner.y1 + 100) if top else Rect(end.x0, inner.y0 - 100, end.x1, end.y1)
                script.paint("m1", reach)

        bottom = self.ring.y0 - EXIT_OVERHANG
        start = pad(1, False)
        stripe_via(script, start.cx, start.y0 + 200, start.y0 + 1400)
        script.paint("m2", Rect(start.cx - 200, bottom - 300, start.cx + 200, start.y0 + 1400))
        self.exits.append(Exit(self.a, "bottom", Rect(start.cx - 200, bottom - 300, start.cx + 200, bottom)))
        if self.segments % 2 == 0:
            finish = pad(self.segments, False)
            stripe_via(script, finish.cx, finish.y0 + 200, finish.y0 + 1400)
            column = finish.cx
            script.paint("m2", Rect(column - 200, bottom - 300, column + 200, finish.y0 + 1400))
        else:
            finish = pad(self.segments, True)
            stripe_via(script, finish.cx, finish.y1 - 1400, finish.y1 - 200)
            column = self.x(self.segments + 2)
            script.paint("m2", Rect(finish.cx - 200, finish.y1 - 1400, column + 200, finish.y1 - 200))
            script.paint("m2", Rect(column - 200, bottom - 300, column + 200, finish.y1 - 200))
        self.exits.append(Exit(self.b, "bottom", Rect(column - 200, bottom - 300, column + 200, bottom)))
        self.outline = self.ring.union(Rect(self.ring.x0, bottom - 300, self.ring.x1, self.ring.y1))
        return self


# MIM capacitor banks

CAP_SHIFT = 730  # the generator draws the plate this far left of the cell's origin
PLATE_M3 = (200, 1660)  # bottom metal3 beyond the capacitor, left and right
TOP_INSET = 195  # metal4 top plate inside the capacitor
STUB = (1160, 1640, 140)  # the bottom plate's metal4 contact: from, to (past the right edge), and past the top and bottom
CAP_TO_METAL3 = 1340  # unrelated metal3 stays this far from a MIM cap
COLUMN_SPACE = 1200  # between metal3 plates, enough for CAP_TO_METAL3 past the neighbour's contact strip
LANE_SPACE = 3000  # a column gap that carries a group's wires out of the bank
ROW_SPACE = 1200
COLLECTOR_SPACE = 2000  # above the bottom ring row, where each group gathers its plates
WIDE_SPACE = 400


@dataclasses.dataclass
class Group:
    name: str
    top: str
    bottom: str
    units: int
    fill: str = "left"  # the side whose columns fill first; spare slots end at the other


@dataclasses.dataclass
class MimBank:
    """Unit MIM capacitors in columns, one net pair per group, with a ring of dummy units all round.

    Each group gathers its plates in the gap above the bottom ring row and leaves through a lane between two
    ring dummies: top plates on metal4, bottom plates on metal3. Dummies have both plates on `supply`, which
    reaches them on metal2 under the ring.
    """

    name: str
    model: str
    unit: int  # nm, square
    groups: list
    rows: int
    supply: str = "vss"

    exits: list = dataclasses.field(default_factory=list)  # (net, layer, Rect at the bank's bottom)
    slots: dict = dataclasses.field(default_factory=dict)  # (row, column): group name or None
    outline: Rect = None
    supply_line: Rect = None

    @staticmethod
    def slot_count(groups, rows):
        return (sum(math.ceil(group.units / rows) for group in groups) + 2) * (rows + 2)

    @classmethod
    def size(cls, groups, rows, unit):
        """Width and height of a bank, its lanes' ends included, without drawing it."""
        bank = cls("", "", unit, groups, rows)
        bank.grid()
        corner = bank.capacitor(bank.rows + 1, len(bank.xs) - 1)
        return corner.x1 + sum(PLATE_M3), corner.y1 + 2 * PLATE_M3[0] + 1000

    def columns_of(self, group):
        return math.ceil(group.units / self.rows)

    def grid(self):
        """Slots, each group's columns and lane, and the corner of every column and row."""
        column = 1
        self.spans, self.lanes = {}, {}
        for group in self.groups:
            count = self.columns_of(group)
            order = list(range(column, column + count))
            if group.fill == "right":
                order.reverse()
            for index in range(group.units):
                self.slots[1 + index % self.rows, order[index // self.rows]] = group.name
            first, last = column, column + count - 1
            self.spans[group.name] = (first, last)
            if count == 1:
                self.lanes[group.name] = first
            else:
                self.lanes[group.name] = first + count // 2 - 1 if group.fill == "left" else last - count // 2
            column += count
        columns, rows = column + 1, self.rows + 2
        for row in range(rows):
            for col in range(columns):
                self.slots.setdefault((row, col), None)
        width, height = self.unit + sum(PLATE_M3), self.unit + 2 * PLATE_M3[0]
        gaps = [LANE_SPACE if col in self.lanes.values() else COLUMN_SPACE for col in range(columns - 1)]
        self.xs = [sum(width + gap for gap in gaps[:col]) for col in range(columns)]
        self.ys = [sum(height + (COLLECTOR_SPACE if row == 0 else ROW_SPACE) for row in range(r)) for r in range(rows)]

    def capacitor(self, row, column):
        x, y = self.xs[column] + PLATE_M3[0], self.ys[row] + PLATE_M3[0]
        return Rect(x, y, x + self.unit, y + self.unit)

    def build(self, script):
        if self.unit > 30000 or self.unit < 2000:
            raise LayoutError(f"{self.name}: a MIM unit must be 2 to 30 um, not {self.unit} nm")
        cell = script.generated(f"{self.name}_unit", self.model, {"w": self.unit / 1000, "l": self.unit / 1000, "nx": 1, "ny": 1})
        half = self.unit // 2
        script.check_origin(cell, "mimcap", Rect(-half - CAP_SHIFT, -half, half - CAP_SHIFT, half))
        script.edit(self.name)

        self.grid()
        spans = self.spans
        columns, rows = len(self.xs), len(self.ys)
        for row in range(rows):
            for col in range(columns):
                cap = self.capacitor(row, col)
                script.place(cell, f"{self.name}_{row}_{col}", Place(cap.cx + CAP_SHIFT, cap.cy))

        plates = {key: self.capacitor(*key) for key in self.slots}

        def m3(cap):
            return Rect(cap.x0 - PLATE_M3[0], cap.y0 - PLATE_M3[0], cap.x1 + PLATE_M3[1], cap.y1 + PLATE_M3[0])

        def m4(cap):
            return cap.grow(-TOP_INSET)

        # active plates joined inside each group
        for (row, col), name in self.slots.items():
            if name is None:
                continue
            cap = plates[row, col]
            if self.slots.get((row + 1, col)) == name:
                above = plates[row + 1, col]
                script.paint("m3", Rect(m3(cap).x0, m3(cap).y1, m3(cap).x1, m3(above).y0))
                script.paint("m4", Rect(m4(cap).x0, m4(cap).y1 - 100, m4(cap).x1, m4(above).y0 + 100))
            if self.slots.get((row, col + 1)) == name:
                right = plates[row, col + 1]
                script.paint("m3", Rect(m3(cap).x1, m3(cap).y0, m3(right).x0, m3(cap).y1))

        # collectors under the first active row, and lanes through the bottom ring row
        below, above = plates[0, 0].y1, plates[1, 0].y0
        m3_band = (below + CAP_TO_METAL3, above - PLATE_M3[0])
        m4_band = (below + STUB[2] + WIDE_SPACE, above - STUB[2] - WIDE_SPACE)
        bottom = plates[0, 0].y0 - PLATE_M3[0] - 1000
        for group in self.groups:
            first, last = spans[group.name]
            lane_after = self.lanes[group.name]
            here, there = plates[0, lane_after], plates[0, lane_after + 1]
            lane3 = (m3(here).x1 + WIDE_SPACE, there.x0 - CAP_TO_METAL3)
            lane4 = (here.x1 + STUB[1] + WIDE_SPACE, m4(there).x0 - WIDE_SPACE)
            script.paint("m3", Rect(m3(plates[1, first]).x0, m3_band[0], max(m3(plates[1, last]).x1, lane3[1]), m3_band[1]))
            script.paint("m4", Rect(m4(plates[1, first]).x0, m4_band[0], max(m4(plates[1, last]).x1, lane4[1]), m4_band[1]))
            for col in range(first, last + 1):
                if self.slots[1, col] == group.name:
                    cap = plates[1, col]
                    script.paint("m4", Rect(m4(cap).x0, m4_band[1] - 100, m4(cap).x1, m4(cap).y0 + 100))
            script.paint("m3", Rect(lane3[0], bottom, lane3[1], m3_band[0] + 100))
            script.paint("m4", Rect(lane4[0], bottom, lane4[1], m4_band[0] + 100))
            self.exits.append((group.bottom, "m3", Rect(lane3[0], bottom, lane3[1], bottom + 500)))
            self.exits.append((group.top, "m4", Rect(lane4[0], bottom, lane4[1], bottom + 500)))

        # dummies: top plate to its own bottom contact, then to the supply
        for (row, col), name in self.slots.items():
            if name is not None:
                continue
            cap = plates[row, col]
            script.paint("m4", Rect(cap.x1 - 500, cap.cy - 1000, cap.x1 + STUB[0] + 140, cap.cy + 1000))
            ring = row in (0, rows - 1) or col in (0, columns - 1)
            if ring:
                script.via("m2", "m3", Rect(cap.x1 + 1260, cap.cy - 400, cap.x1 + 1540, cap.cy + 400))
            else:
                above = plates[row + 1, col]
                if self.slots[row + 1, col] is not None:
                    raise LayoutError(f"{self.name}: spare slot {row},{col} is not under another dummy")
                script.paint("m3", Rect(m3(cap).x0, m3(cap).y1, m3(cap).x1, m3(above).y0))
        x_left, x_right = plates[0, 0].x1 + 1400, plates[0, columns - 1].x1 + 1400
        y_bottom, y_top = plates[0, 0].cy, plates[rows - 1, 0].cy
        script.paint("m2", Rect(x_left - 400, y_bottom - 500, x_left + 400, y_top + 500))
        script.paint("m2", Rect(x_right - 400, y_bottom - 500, x_right + 400, y_top + 500))
        script.paint("m2", Rect(x_left - 400, y_bottom - 500, x_right + 400, y_bottom + 500))
        script.paint("m2", Rect(x_left - 400, y_top - 500, x_right + 400, y_top + 500))
        self.supply_line = Rect(x_left - 400, y_bottom - 500, x_right + 400, y_bottom + 500)
        self.outline = bounding([m3(plates[0, 0]), m3(plates[rows - 1, columns - 1]), Rect(0, bottom, 1, 0)])
        return self
