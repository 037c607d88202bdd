"""The feed-forward op-amp cell: matched pairs up the middle, bias, start-up and resistors beside them, the Miller bank on top.

Each block is a cell of its own whose wires leave at its sides, or at the bottom of a resistor chain. Beside the
middle column runs a channel of metal1 spines, one per net, with an inner group for the middle column and an outer
group for the side column, and the wires reach them on metal2. Metal3 links join the spines of one net at heights
that nothing else takes, and the bank's plates come down to their spines on metal3 and metal4 above the blocks.
"""


from subris.sizing.multiplicity import MIM, opamp_devices

from . import mos, passives
from .fb_ota import Placed, ring_entry
from .magic import METALS, LayoutError, Place, Rect, Script, bounding, nm

PORTS = ["in_p", "in_n", "out_p", "out_n", "iref", "vdd", "vss"]
PAIRS = [("sink_pair", "M6_p", "M6_n"), ("lag_pair", "MC1L", "MC2L"), ("cmfb_pair", "MC1", "MC2"),
         ("input_pair", "M1_p", "M1_n"), ("load_pair", "M3_p", "M3_n"), ("second_pair", "M5_p", "M5_n")]
BIAS = ["MB", "MT", "MCT_a", "MCT_b", "MCTL", "MC3", "MC4"]
STARTUP = ["MSD", "MSX_p", "MSX_n", "MSL"]
CHAINS = [("RZ_p", "RZ_n"), ("RISO_p", "RISO_n"), ("RS_p", "RS_n"), ("RV_t", "RV_b"), ("RG_a", "RG_b"), ("RL_a", "RL_b")]
CAPS = ("CC_p", "CC_n", "CS_p", "CS_n", "CL")
CHANNELS = ("left_outer", "left_inner", "right_inner", "right_outer")

DUMMY_FINGERS = 2
MOST_UNIT_FINGERS = 4
MOST_FOLDS = 4
FOLD_WIDTH = 36000  # a bias array of one gate net is folded until it is this narrow
SPINE_WIDTH = 600
SPINE_PITCH = 1100
CLEAR = 2500  # between blocks, and from a block to the nearest spine
WELL_CLEAR = 3000  # between blocks of which one sits in an n-well
LEVEL_STEP = 1200  # between the metal2 runs under a row of chains
BAND_STEP = 2500  # between the runs that bring the bank's plates down
BANK_CLEAR = 2000  # from the highest run to the bank
SPACE = {"m1": 140, "m2": 140, "m3": 300, "m4": 300}  # the kit's metal spacing


def _same(devices, a, b, keys):
    first, second = devices[a], devices[b]
    if any(first[key] != second[key] for key in keys):
        raise LayoutError(f"{a} and {b} differ, so they can't be matched")


def device_table(opamp):
    """opamp_devices() checked for what the layout needs: the expected devices, equal pairs, one MIM unit."""
    devices = {device["name"]: device for device in opamp_devices(opamp)}
    expected = {name for _, a, b in PAIRS for name in (a, b)} | set(BIAS) | set(STARTUP) | {name for pair in CHAINS for name in pair} | set(CAPS)
    if set(devices) != expected:
        raise LayoutError(f"the op-amp's devices differ from the layout's: {sorted(set(devices) ^ expected)}")
    for _, a, b in PAIRS:
        _same(devices, a, b, ("model", "w", "l", "m", "b"))
    for a, b in CHAINS:
        _same(devices, a, b, ("model", "w", "l", "segments"))
    _same(devices, "CC_p", "CC_n", ("w", "l", "m"))
    _same(devices, "CS_p", "CS_n", ("w", "l", "m"))
    if len({(devices[name]["w"], devices[name]["l"]) for name in CAPS}) != 1:
        raise LayoutError("the MIM bank needs one unit for every capacitor")
    cap = devices[CAPS[0]]
    if cap["w"] != cap["l"]:
        raise LayoutError(f"the MIM bank needs a square unit, not {cap['w']} by {cap['l']} um")
    return devices


def pair_unit(device, centroid=True):
    """Fingers per unit for a pair: the common-centroid array with the fewest holes, then the least area.

    A pair of one finger each has no such array; unless it must be common-centroid, it is placed side by side.
    """
    if device["m"] == 1 and not centroid:
        return 1, [["A", "B"]]
    best = None
    dummy = mos.Unit(device["model"], nm(device["w"]), nm(device["l"]), DUMMY_FINGERS).width + mos.COLUMN_GAP
    for fingers in range(1, MOST_UNIT_FINGERS + 1):
        if device["m"] % fingers:
            continue
        unit = mos.Unit(device["model"], nm(device["w"]), nm(device["l"]), fingers)
        try:
            grid = mos.common_centroid(device["m"] // fingers, unit.width + mos.COLUMN_GAP, unit.w + mos.ROW_GAP)
        except mos.PatternError:
            continue
        area = (len(grid[0]) * (unit.width + mos.COLUMN_GAP) + 2 * dummy) * len(grid)
        key = (sum(row.count(None) for row in grid), area, fingers)
        if best is None or key < best[0]:
            best = (key, fingers, grid)
    if best is None:
        raise LayoutError(f"{device['name']}: no common-centroid array for {device['m']} fingers")
    return best[1], best[2]


def pair_array(name, devices, a, b, centroid=True):
    """Two equal devices in one common-centroid array; a's wires leave on the left, b's on the right, shared ones on both."""
    first, second = devices[a], devices[b]
    supply = first["b"]
    fingers, grid = pair_unit(first, centroid)
    unit = mos.Unit(first["model"], nm(first["w"]), nm(first["l"]), fingers)
    rows = mos.pair_rows(grid, (a, first["d"], first["g"], first["s"]), (b, second["d"], second["g"], second["s"]),
                         fingers, DUMMY_FINGERS, supply)
    sides = dict.fromkeys((first["d"], first["g"]), "left")
    for net in (second["d"], second["g"]):
        sides[net] = "both" if sides.get(net) == "left" else "right"
    sources = [net for net in dict.fromkeys((first["s"], second["s"])) if net != supply]
    if len(sources) == 1:
        sides[sources[0]] = "both"
    elif sources:
        # a degenerated pair: each source leaves on its own device's side
        sides[first["s"]], sides[second["s"]] = "left", "right"
    order = (first["d"], *sources[:1], supply, *sources[1:], second["d"])
    return mos.MosArray(name, first["model"], unit.w, unit.l, rows, supply, sides, order, grid)


def row_arrays(prefix, fets, side, dummies):
    """The devices in rows, one array for each size and at most two gate nets; every wire leaves on `side`."""
    groups = {}
    for device in fets:
        groups.setdefault((device["model"], device["w"], device["l"]), []).append(device)
    arrays = []
    for members in groups.values():
        chunks = [[]]
        for device in members:
            if len({d["g"] for d in chunks[-1]} | {device["g"]}) > 2:
                chunks.append([])
            chunks[-1].append(device)
        for chunk in chunks:
            arrays.append(row_array(f"{prefix}_{len(arrays)}", chunk, side, dummies))
    return arrays


def fold(fets, rows):
    """The devices' fingers dealt into at most `rows` rows of near-equal fingers, every other row reversed, as (device, fingers).

    Shorter rows have their largest piece split until every row has as many pieces, where the pieces allow it.
    """
    target = -(-sum(device["m"] for device in fets) // rows)
    lines, line, room = [], [], target
    for device in fets:
        left = device["m"]
        while left:
            take = min(left, room)
            line.append((device, take))
            left -= take
            room -= take
            if not room:
                lines.append(line)
                line, room = [], target
    if line:
        lines.append(line)
    lines = [line[::-1] if k % 2 else line for k, line in enumerate(lines)]
    most = max(len(line) for line in lines)
    for line in lines:
        while len(line) < most:
            k = max(range(len(line)), key=lambda i: line[i][1])
            device, count = line[k]
            if count < 2:
                break
            line[k:k + 1] = [(device, count // 2), (device, count - count // 2)]
    return lines


def row_slots(lines, supply, dummies, up):
    most = max(len(line) for line in lines)
    rows = []
    for line in lines:
        slots = [mos.Slot(None, (supply,) * 3, dummies, True, "left")] if dummies else []
        slots += [mos.Slot(device["name"], (device["d"], device["g"], device["s"]), count, up(device)) for device, count in line]
        slots += [mos.Slot(None, (supply,) * 3, 1, True, "right") for _ in range(most - len(line))]
        if dummies:
            slots.append(mos.Slot(None, (supply,) * 3, dummies, True, "right"))
        rows.append(slots)
    return rows


def row_width(model, w, l, rows):
    widths = [max(mos.Unit(model, w, l, row[c].fingers).width for row in rows) for c in range(len(rows[0]))]
    return sum(widths) + (len(widths) - 1) * mos.COLUMN_GAP


def row_array(name, fets, side, dummies):
    """Devices of one size in an array; with one gate net it is folded into as few rows as bring it under FOLD_WIDTH.

    A diffusion too narrow for its tracks stays in one row, because its tracks take the room under the row.
    """
    first = fets[0]
    supply = first["b"]
    model, w, l = first["model"], nm(first["w"]), nm(first["l"])
    for device in fets:
        if device["b"] != supply:
            raise LayoutError(f"{device['name']} has its body on {device['b']}, not on {supply}")
    gates = list(dict.fromkeys(device["g"] for device in fets))
    nets = {device[key] for device in fets for key in ("d", "g", "s")} - {supply}
    sides = dict.fromkeys(sorted(nets), side)
    if len(gates) == 1:
        choices = [row_slots(fold(fets, count), supply, dummies, lambda device: True) for count in range(1, MOST_FOLDS + 1)]
        choices = [rows for rows in choices if len(rows) == 1 or not mos.MosArray(name, model, w, l, rows, supply, sides).reach_below()]
        rows = next((rows for rows in choices if row_width(model, w, l, rows) <= FOLD_WIDTH),
                    min(choices, key=lambda rows: row_width(model, w, l, rows)))
    else:
        rows = row_slots([[(device, device["m"]) for device in fets]], supply, dummies, lambda device: device["g"] == gates[1])
    return mos.MosArray(name, model, w, l, rows, supply, sides)


def chain_row_width(chains):
    return mos.EXIT_OVERHANG + 300 + sum(chain.ring.width for _, _, chain in chains) + (len(chains) - 1) * CLEAR


def overlaps(a, b, space=0):
    return a.x0 - space < b.x1 and b.x0 - space < a.x1 and a.y0 - space < b.y1 and b.y0 - space < a.y1


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def clashes(shapes):
    """Pairs of shapes on one layer closer than its spacing: of different nets, or of one net without touching."""
    found = []
    for layer, items in shapes.items():
        items = sorted(items, key=lambda item: item[0].x0)
        for i, (rect, net) in enumerate(items):
            for other, other_net in items[i + 1:]:
                if other.x0 >= rect.x1 + SPACE[layer]:
                    break
                if overlaps(rect, other, SPACE[layer]) and (other_net != net or not touches(rect, other)):
                    found.append((layer, net, rect, other_net, other))
    return found


class Wires:
    """The top cell's own metal, by layer and net, so that it can be checked before Magic runs."""

    def __init__(self, script):
        self.script = script
        self.shapes = {layer: [] for layer in SPACE}

    def paint(self, layer, rect, net):
        self.script.paint(layer, rect)
        self.shapes[layer].append((rect, net))

    def via(self, lower, upper, rect, net):
        self.script.via(lower, upper, rect)
        for layer in METALS[METALS.index(lower):METALS.index(upper) + 1]:
            self.shapes[layer].append((rect.grow(50), net))

    def check(self):
        found = clashes(self.shapes)
        if found:
            layer, net, rect, other_net, other = found[0]
            raise LayoutError(f"{len(found)} wiring clashes, the first on {layer} between {net} at {rect.microns()} and {other_net} at {other.microns()}")


def free_level(shapes, xs, low, high, preferred, half=350):
    """The height nearest `preferred` for a metal3 link at xs, with metal1-to-metal3 stacks at both ends, clear of every other shape.

    Shapes of the link's own net are kept clear as well, because a gap under the spacing is an error whatever the nets.
    """
    x0, x1 = min(xs) - half, max(xs) + half
    banned = []
    for layer, spans in (("m3", [(x0, x1)]), ("m2", [(x - half, x + half) for x in xs])):
        space = SPACE[layer]
        for rect, _ in shapes[layer]:
            if any(rect.x0 - space < b and a - space < rect.x1 for a, b in spans):
                banned.append((rect.y0 - space - half, rect.y1 + space + half))
    banned.sort()
    free, start = [], low
    for a, b in banned:
        if a > start:
            free.append((start, min(a, high)))
        start = max(start, b)
        if start >= high:
            break
    if start < high:
        free.append((start, high))
    best = None
    for a, b in free:
        a, b = -(-a // 10) * 10, b // 10 * 10
        if a > b:
            continue
        y = min(max(preferred // 10 * 10, a), b)
        if best is None or abs(y - preferred) < abs(best - preferred):
            best = y
    return best


class Builder:
    def __init__(self, design):
        self.opamp = design["ff_opamp"]
        self.cell = self.opamp["cell"]
        self.devices = device_table(self.opamp)
        self.script = Script()
        self.wires = Wires(self.script)

    # blocks

    def blocks(self):
        cell, devices, script = self.cell, self.devices, self.script
        self.pairs = [(name, pair_array(f"{cell}_{name}", devices, a, b, name == "input_pair").build(script), (a, b)) for name, a, b in PAIRS]
        bias = [(array.name[len(cell) + 1:], array.build(script))
                for array in row_arrays(f"{cell}_bias", [devices[name] for name in BIAS], "right", DUMMY_FINGERS)]
        startup = [(array.name[len(cell) + 1:], array.build(script))
                   for array in row_arrays(f"{cell}_startup", [devices[name] for name in STARTUP], "left", 0)]
        chains = []
        for a, b in CHAINS:
            first = devices[a]
            chain = passives.ResistorChain(f"{cell}_{a.lower()}", first["model"], nm(first["w"]), nm(first["l"]),
                                           first["segments"], "a", "b").build(script)
            chains.append((a, b, chain))
        self.arrays = {side: sorted(found, key=lambda item: item[1].pmos) for side, found in (("left", bias), ("right", startup))}

        # chains in rows no wider than the widest array or chain
        widest = max([array.outline.width for found in self.arrays.values() for _, array in found]
                     + [chain.ring.width + mos.EXIT_OVERHANG + 300 for _, _, chain in chains])
        self.chain_groups = [[]]
        for item in chains:
            group = self.chain_groups[-1] + [item]
            if self.chain_groups[-1] and chain_row_width(group) > widest:
                self.chain_groups.append([item])
            else:
                self.chain_groups[-1] = group

    # placement

    def place_middle(self):
        self.middle = {}
        y, previous = 0, None
        for name, block, _ in self.pairs:
            if previous is not None:
                y += WELL_CLEAR if previous != block.pmos else CLEAR
            self.middle[name] = Placed(block, Place(-block.ring.cx, y - block.outline.y0))
            y = self.middle[name].outline.y1
            previous = block.pmos

    def channel_nets(self):
        """The nets that need a spine in each channel group, from the blocks' wires and rings."""
        nets = {channel: [] for channel in CHANNELS}

        def add(channel, net):
            if net not in nets[channel]:
                nets[channel].append(net)

        for _, block, _ in self.pairs:
            for exit in block.exits:
                add("left_inner" if exit.side == "left" else "right_inner", exit.net)
            add("left_inner", block.supply)
            add("right_inner", block.supply)
        for side in ("left", "right"):
            channel = f"{side}_outer"
            for _, block in self.arrays[side]:
                for exit in block.exits:
                    add(channel, exit.net)
                add(channel, block.supply)
            for group in self.chain_groups:
                for item in group:
                    device = self.devices[item[0 if side == "left" else 1]]
                    add(channel, device["a"])
                    add(channel, device["b"])
            add(channel, "vss")
        for channel in CHANNELS:
            if "vss" not in nets[channel]:
                add(channel, "vss")
        return nets

    def place_spines(self):
        nets = self.channel_nets()
        left = min(placed.outline.x0 for placed in self.middle.values())
        right = max(placed.outline.x1 for placed in self.middle.values())
        self.spines = {}
        x = left - CLEAR - SPINE_WIDTH // 2
        for channel in ("left_inner", "left_outer"):
            for net in nets[channel]:
                self.spines[channel, net] = x
                x -= SPINE_PITCH
            x -= SPINE_PITCH
        self.edge = {"left": x + 2 * SPINE_PITCH - SPINE_WIDTH // 2 - CLEAR}
        x = right + CLEAR + SPINE_WIDTH // 2
        for channel in ("right_inner", "right_outer"):
            for net in nets[channel]:
                self.spines[channel, net] = x
                x += SPINE_PITCH
            x += SPINE_PITCH
        self.edge["right"] = x - 2 * SPINE_PITCH + SPINE_WIDTH // 2 + CLEAR
        self.reach = {key: [] for key in self.spines}

    def place_sides(self):
        """Arrays up from the bottom of each side column, then the rows of chains above, each row level across both sides."""
        self.side = {}
        tops = []
        for side, found in self.arrays.items():
            y = -WELL_CLEAR
            for name, block in found:
                y += WELL_CLEAR
                dx = self.edge[side] - (block.outline.x1 if side == "left" else block.outline.x0)
                self.side[name] = Placed(block, Place(dx, y - block.outline.y0))
                y = self.side[name].outline.y1
            tops.append(y)
        y = max(tops)
        self.chain_rows = []
        for group in reversed(self.chain_groups):
            rows = {side: self.place_chains(side, [(item[0 if side == "left" else 1], item[2]) for item in group], y + WELL_CLEAR)
                    for side in ("left", "right")}
            self.chain_rows += rows.values()
            y = max(row["top"] for row in rows.values())

    def place_chains(self, side, chains, y):
        """Chains side by side from the channel outward, their bottoms level, with room under them for a run per end."""
        toward = 1 if side == "left" else -1
        count = 2 * len(chains)
        lowest = y + 300
        bottom = lowest + (count - 1) * LEVEL_STEP + 1000
        placed = []
        ring_edge = self.edge[side] - toward * (mos.EXIT_OVERHANG + 300)
        for name, chain in chains:
            flip = side == "right"
            trial = Place(0, bottom - chain.outline.y0, flip, False).rect(chain.ring)
            dx = ring_edge - (trial.x1 if side == "left" else trial.x0)
            item = Placed(chain, Place(dx, bottom - chain.outline.y0, flip, False))
            self.side[name] = item
            placed.append((name, item, self.devices[name]))
            ring_edge = (item.ring.x0 if side == "left" else item.ring.x1) - toward * CLEAR
        return {"side": side, "placed": placed, "lowest": lowest, "top": max(item.outline.y1 for _, item, _ in placed)}

    # wiring

    def to_spine(self, channel, net, rect):
        """A metal2 wire carried sideways onto its spine."""
        if (channel, net) not in self.spines:
            raise LayoutError(f"no {net} spine in the {channel} channel")
        x = self.spines[channel, net]
        self.wires.paint("m2", Rect(min(x - 400, rect.x0), rect.y0, max(x + 400, rect.x1), rect.y1), net)
        height = min(rect.height, 2000)
        self.wires.via("m1", "m2", Rect(x - 250, rect.cy - height // 2 + 60, x + 250, rect.cy + height // 2 - 60), net)
        self.reach[channel, net] += [rect.y0, rect.y1]

    def ring_tap(self, channel, net, ring, side, y):
        """A metal2 stub from one side of a tap ring to the supply spine."""
        x = ring.x0 + mos.RING_WIDTH // 2 if side == "left" else ring.x1 - mos.RING_WIDTH // 2
        self.wires.via("m1", "m2", Rect(x - 130, y - 130, x + 130, y + 130), net)
        self.to_spine(channel, net, Rect(x - 180, y - 300, x + 180, y + 300))

    def wire_arrays(self):
        for name, placed in self.middle.items():
            block = placed.block
            for exit in block.exits:
                self.to_spine("left_inner" if exit.side == "left" else "right_inner", exit.net, placed.rect(exit.rect))
            y = placed.ring.y0 + mos.RING_WIDTH // 2
            self.ring_tap("left_inner", block.supply, placed.ring, "left", y)
            self.ring_tap("right_inner", block.supply, placed.ring, "right", y)
        for side, found in self.arrays.items():
            channel = f"{side}_outer"
            inward = "right" if side == "left" else "left"
            for name, _ in found:
                placed = self.side[name]
                for exit in placed.block.exits:
                    self.to_spine(channel, exit.net, placed.rect(exit.rect))
                self.ring_tap(channel, placed.block.supply, placed.ring, inward, placed.ring.y0 + mos.RING_WIDTH // 2)

    def wire_chains(self):
        self.chain_ends = {}
        for row in self.chain_rows:
            side = row["side"]
            channel = f"{side}_outer"
            inward = "right" if side == "left" else "left"
            edge = self.edge[side]
            ends = []
            for name, placed, device in row["placed"]:
                for net, exit in zip((device["a"], device["b"]), placed.block.exits):
                    ends.append((abs(edge - placed.rect(exit.rect).cx), name, net, placed.rect(exit.rect)))
            ends.sort(key=lambda end: end[0])
            for level, (_, name, net, rect) in enumerate(ends):
                y = row["lowest"] + (len(ends) - 1 - level) * LEVEL_STEP
                self.wires.paint("m2", Rect(rect.x0, y - 300, rect.x1, rect.y1), net)
                run = Rect(min(rect.x0, edge), y - 300, max(rect.x1, edge), y + 300)
                self.to_spine(channel, net, run)
                self.chain_ends[name, net] = Rect(rect.cx - 200, y - 250, rect.cx + 200, y + 250)
            placed = [item for _, item, _ in row["placed"]]
            for near, far in zip(placed, placed[1:]):
                y0 = near.ring.y0
                x0, x1 = sorted((far.ring.x1 - 300, near.ring.x0 + 300) if side == "left" else (near.ring.x1 - 300, far.ring.x0 + 300))
                self.wires.paint("m1", Rect(x0, y0, x1, y0 + mos.RING_WIDTH), "vss")
            nearest = placed[0].ring
            self.ring_tap(channel, "vss", nearest, inward, nearest.y1 - mos.RING_WIDTH // 2)

    # the bank and its runs

    def bank_groups(self):
        devices = self.devices
        return [passives.Group(name, devices[name]["top"], devices[name]["bottom"], devices[name]["m"], fill)
                for name, fill in zip(CAPS, ("left", "right", "left", "right", "left"))]

    def band_routes(self, exits, levels):
        """Shapes of the bank's runs: each exit down to its level and along to the nearest spine of its net."""
        shapes = {layer: [] for layer in SPACE}
        plan = []
        for (net, layer, rect), y in zip(exits, levels):
            spines = [x for (channel, name), x in self.spines.items() if name == net]
            if not spines:
                raise LayoutError(f"the bank's {net} has no spine to go to")
            x = min(spines, key=lambda spine: abs(spine - rect.cx))
            channel = next(channel for (channel, name), spine in self.spines.items() if name == net and spine == x)
            vertical = Rect(rect.x0, y - 600, rect.x1, rect.y1)
            run = Rect(min(x - 400, rect.x0), y - 600, max(x + 400, rect.x1), y + 600)
            stack = Rect(x - 300, y - 300, x + 300, y + 300)
            shapes[layer] += [(vertical, net), (run, net)]
            for metal in METALS[METALS.index("m1"):METALS.index(layer) + 1]:
                shapes[metal].append((stack.grow(50), net))
            plan.append((net, layer, vertical, run, stack, channel, y))
        return shapes, plan

    def first_order(self, exits, levels):
        """The first assignment of levels to exits, in the order of itertools.permutations, whose runs clash nowhere.

        Exits take their levels one at a time and a clash prunes the branch, because with ten exits the
        permutations alone run to millions.
        """
        count = len(exits)

        def search(k, used, shapes, chosen):
            if k == count:
                return chosen
            for index in range(count):
                if index in used:
                    continue
                added, _ = self.band_routes([exits[k]], [levels[index]])
                merged = {layer: shapes[layer] + added[layer] for layer in SPACE}
                if clashes(merged):
                    continue
                found = search(k + 1, used | {index}, merged, chosen + [index])
                if found is not None:
                    return found
            return None

        return search(0, frozenset(), {layer: [] for layer in SPACE}, [])

    def plan_bank(self, base):
        """Rows of the bank and the order of its runs: the smallest cell whose runs clash nowhere, then the fewest slots."""
        groups = self.bank_groups()
        unit = nm(self.devices[CAPS[0]]["w"])
        below = bounding([placed.outline for placed in self.placed_blocks()])
        best = None
        for rows in range(1, 13):
            bank = passives.MimBank("probe", MIM, unit, groups, rows).build(Script())
            count = len(bank.exits)
            levels = [base + BAND_STEP * (count - 1 - k) for k in range(count)]
            vss_level = levels[0] + BAND_STEP
            place = Place(-(bank.outline.x0 + bank.outline.x1) // 2, vss_level + BANK_CLEAR - bank.outline.y0)
            exits = [(net, layer, place.rect(rect)) for net, layer, rect in bank.exits]
            order = self.first_order(exits, levels)
            if order is None:
                continue
            placed_levels = [levels[index] for index in order]
            outline = place.rect(bank.outline)
            size = below.union(outline)
            key = (size.width * size.height, passives.MimBank.slot_count(groups, rows))
            if best is None or key < best[0]:
                best = (key, rows, placed_levels, vss_level, place)
        if best is None:
            raise LayoutError("every row count of the bank puts its runs across each other")
        return best[1:]

    def make_bank(self):
        top = max(placed.outline.y1 for placed in self.placed_blocks())
        rows, self.levels, self.vss_level, place = self.plan_bank(top + CLEAR)
        bank = passives.MimBank(f"{self.cell}_cc_bank", MIM, nm(self.devices[CAPS[0]]["w"]), self.bank_groups(), rows).build(self.script)
        self.bank = Placed(bank, place)

    def wire_bank(self):
        bank, place, vss_level = self.bank.block, self.bank.place, self.vss_level
        exits = [(net, layer, place.rect(rect)) for net, layer, rect in bank.exits]
        _, plan = self.band_routes(exits, self.levels)
        for net, layer, vertical, run, stack, channel, y in plan:
            self.wires.paint(layer, vertical, net)
            self.wires.paint(layer, run, net)
            self.wires.via("m1", layer, stack, net)
            self.reach[channel, net].append(y)

        # dummies of the bank to every vss spine
        supply = place.rect(bank.supply_line)
        x = supply.x0 + 400
        self.wires.paint("m2", Rect(x - 400, vss_level - 500, x + 400, supply.cy), "vss")
        xs = [x] + [spine for (channel, net), spine in self.spines.items() if net == "vss"]
        self.wires.paint("m2", Rect(min(xs) - 400, vss_level - 500, max(xs) + 400, vss_level + 500), "vss")
        for channel in CHANNELS:
            spine = self.spines[channel, "vss"]
            self.wires.via("m1", "m2", Rect(spine - 250, vss_level - 300, spine + 250, vss_level + 300), "vss")
            self.reach[channel, "vss"].append(vss_level)

    # links between the spines of one net

    def link(self):
        bottom = min(placed.outline.y0 for placed in self.placed_blocks())
        top = min(self.levels) - 600 - CLEAR
        nets = list(dict.fromkeys(net for _, net in self.spines))
        for net in nets:
            if net == "vss":
                continue
            present = [channel for channel in CHANNELS if (channel, net) in self.spines and self.reach[channel, net]]
            for a, b in zip(present, present[1:]):
                xs = [self.spines[a, net], self.spines[b, net]]
                ya, yb = self.reach[a, net], self.reach[b, net]
                preferred = (max(min(ya), min(yb)) + min(max(ya), max(yb))) // 2
                y = free_level(self.wires.shapes, xs, bottom, top, preferred)
                if y is None:
                    raise LayoutError(f"no free height for a link of {net}")
                self.wires.paint("m3", Rect(min(xs) - 350, y - 300, max(xs) + 350, y + 300), net)
                for x in xs:
                    self.wires.via("m1", "m3", Rect(x - 300, y - 300, x + 300, y + 300), net)
                self.reach[a, net].append(y)
                self.reach[b, net].append(y)

    def draw_spines(self):
        for (channel, net), x in self.spines.items():
            ys = self.reach[channel, net]
            if not ys:
                raise LayoutError(f"nothing reaches the {net} spine of the {channel} channel")
            self.wires.paint("m1", Rect(x - SPINE_WIDTH // 2, min(ys) - 400, x + SPINE_WIDTH // 2, max(ys) + 400), net)

    # labels

    def labels(self):
        found = {}
        for channel in CHANNELS:
            for (where, net), x in self.spines.items():
                if where != channel or net in found or net not in PORTS:
                    continue
                ys = self.reach[channel, net]
                y = (min(ys) + max(ys)) // 2
                found[net] = ("m1", Rect(x - 300, y - 300, x + 300, y + 300))
        for half in ("p", "n"):
            riso = self.devices[f"RISO_{half}"]
            found[riso["b"]] = ("m2", self.chain_ends[riso["name"], riso["b"]])
            self.script.label(riso["a"], "m2", self.chain_ends[riso["name"], riso["a"]])
        for index, port in enumerate(PORTS, start=1):
            if port not in found:
                raise LayoutError(f"the port {port} has no label")
            layer, rect = found[port]
            self.script.label(port, layer, rect, index)

    def placed_blocks(self):
        return list(self.middle.values()) + list(self.side.values())

    def build(self):
        self.blocks()
        self.place_middle()
        self.place_spines()
        self.place_sides()
        self.make_bank()
        self.script.edit(self.cell)
        for name, placed in list(self.middle.items()) + list(self.side.items()) + [("bank", self.bank)]:
            self.script.place(placed.block.name, f"{name}_0", placed.place)
        self.wire_arrays()
        self.wire_chains()
        self.wire_bank()
        self.link()
        self.draw_spines()
        self.labels()
        self.wires.check()
        self.placed = {**self.middle, **self.side, "bank": self.bank}
        return self

    # guard-ring manifest

    def manifest(self):
        rings = []
        for name, _, devices in self.pairs:
            placed = self.middle[name]
            entry = ring_entry(name, "pair", devices, placed, placed.block.active(set(devices)))
            entry["pattern"] = ["".join(cell or "." for cell in row) for row in placed.block.grid]
            rings.append(entry)
        for found in self.arrays.values():
            for name, _ in found:
                placed = self.side[name]
                devices = [slot.device for slot, _ in placed.block.placed if slot.device]
                rings.append(ring_entry(name, "bias", list(dict.fromkeys(devices)), placed, placed.block.active(set(devices))))
        for row in self.chain_rows:
            for name, placed, _ in row["placed"]:
                rings.append(ring_entry(name, "resistor", [name], placed, bounding(placed.block.bodies)))
        return {"cell": self.cell, "rings": rings}

    def extent(self):
        shapes = [rect for items in self.wires.shapes.values() for rect, _ in items]
        return bounding([placed.outline for placed in self.placed.values()] + shapes)
