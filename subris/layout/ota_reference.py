"""The OTA's reference cell: one column of device arrays and resistor chains, every net on a metal1 spine to the left."""

from subris.sizing.ota_reference import ReferenceError, devices as reference_devices

from . import mos, passives
from .fb_ota import LINE, Drawing, Placed, ring_entry
from .magic import LayoutError, Place, Rect, Script, bounding, nm

PORTS = ["iref", "vdd", "vss"]
DUMMY_FINGERS = 2
CLEAR = 4000  # between blocks, n-wells included
SPINE_WIDTH = 1000
SPINE_PITCH = 2000
SPINE_CLEAR = 3000  # from the blocks' left edge to the first spine
LEVEL = 1500  # between the resistor ends' runs


def centroid_order(ratio, output):
    """MN1 in the middle, MN2 and MNO spread evenly over two mirrored halves, so all three share one centroid."""
    pair, out = ratio, ratio * output
    if pair % 2 or out % 2:
        raise LayoutError(f"a ratio of {ratio} with an output of {output} does not split into two mirrored halves")
    count_a, count_o = pair // 2, out // 2
    total = count_a + count_o
    left = []
    for k in range(total):
        left.append("MN2" if (k + 1) * count_a // total > k * count_a // total else "MNO")
    return left + ["MN1"] + left[::-1]


def mirror_order(fingers):
    left = ["MP1" if k % 2 == 0 else "MP2" for k in range(fingers)]
    return left + left[::-1]


def centroid(order, name):
    places = [k for k, item in enumerate(order) if item == name]
    return sum(places) / len(places)


def row(name, table, order, supply, dummies=DUMMY_FINGERS):
    """One row of one-finger units in the given order, between two dummies where asked; at most two gate nets."""
    fets = [table[device] for device in dict.fromkeys(order)]
    first = fets[0]
    for device in fets:
        if (device["model"], device["w"], device["l"]) != (first["model"], first["w"], first["l"]):
            raise LayoutError(f"{name}: {device['name']} is not the size of {first['name']}")
        if device["b"] != supply:
            raise LayoutError(f"{name}: {device['name']} has its body on {device['b']}, not {supply}")
        if order.count(device["name"]) != device["m"]:
            raise LayoutError(f"{name}: {device['name']} has {device['m']} fingers, the row places {order.count(device['name'])}")
    gates = list(dict.fromkeys(device["g"] for device in fets))
    if len(gates) > 2:
        raise LayoutError(f"{name}: {len(gates)} gate nets do not fit one row")
    slots = [mos.Slot(None, (supply,) * 3, dummies, True, "left")] if dummies else []
    for item in order:
        device = table[item]
        slots.append(mos.Slot(item, (device["d"], device["g"], device["s"]), 1, len(gates) == 1 or device["g"] == gates[1]))
    if dummies:
        slots.append(mos.Slot(None, (supply,) * 3, dummies, True, "right"))
    nets = {device[key] for device in fets for key in ("d", "g", "s")} - {supply}
    return mos.MosArray(name, first["model"], nm(first["w"]), nm(first["l"]), [slots], supply, dict.fromkeys(sorted(nets), "left"))


class Builder(Drawing):
    def __init__(self, design):
        section = design.get("ota_reference")
        if not isinstance(section, dict):
            raise LayoutError("the design has no ota_reference section")
        self.section = section
        self.cell = section["cell"]
        try:
            self.devices = {device["name"]: device for device in reference_devices(section)}
        except (ReferenceError, KeyError) as error:
            raise LayoutError(f"{self.cell}: {error}") from None
        self.script = Script()
        self.placed = {}

    def arrays(self):
        table = self.devices
        core = centroid_order(round(self.section["ratio"]), round(self.section["output_ratio"]))
        mirror = mirror_order(round(self.section["mirror_fingers"]))
        for order, names in ((core, ("MN1", "MN2", "MNO")), (mirror, ("MP1", "MP2"))):
            if len({centroid(order, name) for name in names}) != 1:
                raise LayoutError(f"{', '.join(names)} do not share one centroid in {order}")
        self.patterns = {"n_core": core, "p_mirror": mirror}
        output = round(self.section["output_ratio"])
        cell = self.cell
        # bottom to top; the bias diodes and the start-up pull-up match nothing, so they go without dummies
        return {
            "n_bias": row(f"{cell}_n_bias", table, ["MNB"], "vss", 0),
            "n_core": row(f"{cell}_n_core", table, ["MN3", *core, "MSD"], "vss"),
            "n_cascode": row(f"{cell}_n_cascode", table, ["MNC1", "MNC2", *["MNCO"] * output, "MSI"], "vss"),
            "p_mirror": row(f"{cell}_p_mirror", table, ["MP3", *mirror], "vdd"),
            "p_cascode": row(f"{cell}_p_cascode", table, ["MPC1", "MPC2"], "vdd"),
            "p_bias": row(f"{cell}_p_bias", table, ["MPB"], "vdd", 0),
            "p_start": row(f"{cell}_p_start", table, ["MSL"], "vdd", 0),
        }

    def chains(self):
        chains = {}
        for key in ("RC", "RO"):
            device = self.devices[key]
            chains[key] = passives.ResistorChain(f"{self.cell}_{key.lower()}", device["model"], nm(device["w"]),
                                                 nm(device["l"]), device["segments"], device["a"], device["b"])
        return chains

    def build(self):
        script = self.script
        arrays = {key: array.build(script) for key, array in self.arrays().items()}
        chains = {key: chain.build(script) for key, chain in self.chains().items()}

        # the column: resistor chains side by side at the bottom, the arrays above
        x = 0
        for key in ("RC", "RO"):
            chain = chains[key]
            self.placed[key] = Placed(chain, Place(x - chain.outline.x0, -chain.outline.y0))
            x = self.placed[key].outline.x1 + CLEAR
        y = max(placed.outline.y1 for placed in self.placed.values()) + CLEAR
        for key, array in arrays.items():
            self.placed[key] = Placed(array, Place(-array.outline.x0, y - array.outline.y0))
            y = self.placed[key].outline.y1 + CLEAR

        script.edit(self.cell)
        for key, placed in self.placed.items():
            script.place(placed.block.name, f"{key}_0", placed.place)

        # spines, one per net, left of the column
        nets = []
        for key in arrays:
            for exit in self.placed[key].block.exits:
                if exit.net not in nets:
                    nets.append(exit.net)
        for net in ("s2", "s3", "vss", "vdd"):
            if net not in nets:
                nets.append(net)
        left = min(placed.outline.x0 for placed in self.placed.values())
        self.spines = {net: left - SPINE_CLEAR - SPINE_WIDTH // 2 - k * SPINE_PITCH for k, net in enumerate(nets)}
        self.span = {net: [None, None] for net in nets}

        # array exits straight across to their spines
        for key in arrays:
            placed = self.placed[key]
            for exit in placed.block.exits:
                if exit.side != "left":
                    raise LayoutError(f"{key}: {exit.net} leaves on the {exit.side}")
                self.to_spine(exit.net, placed.rect(exit.rect))

        # each array's ring to its supply spine along the ring's bottom side
        half_ring = mos.RING_WIDTH // 2
        for key in arrays:
            placed = self.placed[key]
            ring = placed.ring
            y = ring.y0 + half_ring
            self.hline("m2", y, self.spines[placed.block.supply] - 500, ring.x0 + half_ring + 300, 400)
            self.script.via("m1", "m2", Rect(ring.x0 + half_ring - 130, y - 130, ring.x0 + half_ring + 130, y + 130))
            self.via_on_spine(placed.block.supply, y, 400)

        # resistor ends down to their own levels, the leftmost end highest, then across to the spines
        ends = []
        for key in ("RC", "RO"):
            placed = self.placed[key]
            device = self.devices[key]
            for net, exit in zip((device["a"], device["b"]), placed.block.exits):
                ends.append((net, placed.rect(exit.rect)))
        ends.sort(key=lambda end: end[1].cx)
        top = min(placed.outline.y0 for key, placed in self.placed.items() if key in ("RC", "RO"))
        for index, (net, rect) in enumerate(ends):
            level = top - LEVEL * (index + 1)
            self.vline("m2", rect.cx, rect.y1, level - LINE // 2, rect.width)
            self.hline("m2", level, self.spines[net] - 500, rect.cx + rect.width // 2)
            self.via_on_spine(net, level, LINE)

        # the resistors' rings on vss along their top sides
        rings = [self.placed[key].ring for key in ("RC", "RO")]
        y = rings[0].y1 - half_ring
        if any(ring.y1 != rings[0].y1 for ring in rings):
            raise LayoutError("the resistor chains' rings are not level")
        self.hline("m2", y, self.spines["vss"] - 500, rings[-1].x0 + half_ring + 300, 400)
        for ring in rings:
            self.script.via("m1", "m2", Rect(ring.x0 + half_ring - 130, y - 130, ring.x0 + half_ring + 130, y + 130))
        self.via_on_spine("vss", y, 400)

        for net, x in self.spines.items():
            y0, y1 = self.span[net]
            if y0 is None:
                raise LayoutError(f"nothing reaches the {net} spine")
            self.vline("m1", x, y0 - 400, y1 + 400, SPINE_WIDTH)

        for index, port in enumerate(PORTS, start=1):
            if port not in self.spines:
                raise LayoutError(f"the port {port} has no spine")
            x = self.spines[port]
            y0, y1 = self.span[port]
            middle = (y0 + y1) // 2
            script.label(port, "m1", Rect(x - 400, middle - 400, x + 400, middle + 400), index)
        return self

    def reach(self, net, y0, y1):
        span = self.span[net]
        span[0] = y0 if span[0] is None else min(span[0], y0)
        span[1] = y1 if span[1] is None else max(span[1], y1)

    def via_on_spine(self, net, y, height):
        x = self.spines[net]
        cut = max(min(height, 2000) - 120, 260)
        self.script.via("m1", "m2", Rect(x - 300, y - cut // 2, x + 300, y - cut // 2 + cut))
        self.reach(net, y - height // 2, y + height // 2)

    def to_spine(self, net, rect):
        x = self.spines[net]
        self.paint("m2", Rect(min(x - 500, rect.x0), rect.y0, max(x + 500, rect.x1), rect.y1))
        self.via_on_spine(net, rect.cy, rect.height)

    def manifest(self):
        rings = []
        for key, placed in self.placed.items():
            block = placed.block
            if key in ("RC", "RO"):
                rings.append(ring_entry(key, "resistor", [key], placed, bounding(block.bodies)))
                continue
            devices = list(dict.fromkeys(slot.device for slot, _ in block.placed if slot.device))
            kind = "pair" if key in self.patterns else "bias"
            entry = ring_entry(key, kind, devices, placed, block.active(set(devices)))
            if kind == "pair":
                letters = {"MN1": "M", "MN2": "A", "MNO": "B", "MP1": "A", "MP2": "B"}
                entry["pattern"] = ["".join(letters[item] for item in self.patterns[key])]
            rings.append(entry)
        return {"cell": self.cell, "rings": rings}

    def extent(self):
        spines = [Rect(x - SPINE_WIDTH // 2, self.span[net][0], x + SPINE_WIDTH // 2, self.span[net][1])
                  for net, x in self.spines.items()]
        return bounding([placed.outline for placed in self.placed.values()] + spines)
