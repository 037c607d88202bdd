"""The feedback OTA cell: its arrays and banks placed around two matched pairs, and the wiring between them."""

import dataclasses

from subris.sizing.multiplicity import MIM, NFET, PFET, ota_devices

from . import mos, passives
from .magic import LayoutError, Place, Rect, Script, bounding, nm

PORTS = ["in_p", "in_n", "out_p", "out_n", "iref", "vdd", "vss"]
DUMMY_FINGERS = 2
SPINE_WIDTH = 1000
SPINE_PITCH = 2000
LINE = 600  # metal2 runs between blocks
CLEAR = 2500  # between blocks
BAND = 6000  # between the n-pair's ring and the p-pair's well; the bias links cross here
LEVEL = 2500  # between runs of one channel
SPINE_CLEAR = 2000  # from a bank exit's edge to another net's spine, past its via stack


@dataclasses.dataclass
class Placed:
    block: object
    place: Place

    def rect(self, rect):
        return self.place.rect(rect)

    @property
    def outline(self):
        return self.place.rect(self.block.outline)

    @property
    def ring(self):
        return self.place.rect(self.block.ring)


def ring_entry(name, kind, devices, placed, active):
    """One ring of the guard-ring manifest: its devices, tap kind, net and boxes in cell coordinates."""
    nwell = getattr(placed.block, "pmos", False)
    return {"name": name, "kind": kind, "devices": list(devices), "ring": "nwell" if nwell else "substrate",
            "net": placed.block.supply, "active_um": placed.rect(active).microns(), "ring_um": placed.ring.microns(),
            "ring_width_um": mos.RING_WIDTH / 1000}


def device_table(ota):
    """ota_devices() checked for what the layout needs: equal pairs that split into units, one MIM unit size."""
    devices = {device["name"]: device for device in ota_devices(ota)}
    unit = ota["unit_fingers"]
    for a, b in (("MN_p", "MN_n"), ("MP_p", "MP_n")):
        first, second = devices[a], devices[b]
        if any(first[key] != second[key] for key in ("model", "w", "l", "m")):
            raise LayoutError(f"{a} and {b} differ, so they can't be a matched pair")
        if first["m"] % unit:
            raise LayoutError(f"{a} has {first['m']} fingers, which do not split into units of {unit}")
    mims = {(device["w"], device["l"]) for device in devices.values() if device["kind"] == "mim"}
    if len(mims) != 1 or any(w != l for w, l in mims):
        raise LayoutError(f"the MIM bank needs one square unit for every capacitor, not {sorted(mims)}")
    return devices


def pair_array(name, devices, a, b, supply, unit_fingers):
    first, second = devices[a], devices[b]
    units = first["m"] // unit_fingers
    unit = mos.Unit(first["model"], nm(first["w"]), nm(first["l"]), unit_fingers)
    grid = mos.common_centroid(units, unit.width + mos.COLUMN_GAP, unit.w + mos.ROW_GAP)
    rows = mos.pair_rows(grid, (a, first["d"], first["g"]), (b, second["d"], second["g"]), unit_fingers, DUMMY_FINGERS, supply)
    sides = {first["d"]: "left", first["g"]: "left", second["d"]: "right", second["g"]: "right"}
    return mos.MosArray(name, first["model"], unit.w, unit.l, rows, supply, sides, (first["d"], supply, second["d"]), grid)


def bias_array(name, fets, supply, side):
    """One row of the loop's transistors between two dummies; at most two gate nets, one under the row and one above."""
    if not fets:
        raise LayoutError(f"{name}: no transistor")
    gates = list(dict.fromkeys(device["g"] for device in fets))
    if len(gates) > 2:
        raise LayoutError(f"{name}: {len(gates)} gate nets do not fit one row")
    first = fets[0]
    slots = [mos.Slot(None, (supply,) * 3, DUMMY_FINGERS, True, "left")]
    for device in fets:
        if device["s"] != supply or device["b"] != supply:
            raise LayoutError(f"{device['name']} is not on {supply}")
        slots.append(mos.Slot(device["name"], (device["d"], device["g"], device["s"]), device["m"], len(gates) == 1 or device["g"] == gates[1]))
    slots.append(mos.Slot(None, (supply,) * 3, DUMMY_FINGERS, True, "right"))
    nets = {device[key] for device in fets for key in ("d", "g")} - {supply}
    return mos.MosArray(name, first["model"], nm(first["w"]), nm(first["l"]), [slots], supply, dict.fromkeys(nets, side))


def bank_exits(groups, unit, rows):
    """The bank's exits with the bank centred on x = 0, from a throwaway drawing."""
    bank = passives.MimBank("probe", MIM, unit, groups, rows).build(Script())
    shift = -(bank.outline.x0 + bank.outline.x1) // 2
    return [(net, rect.x0 + shift, rect.x1 + shift) for net, _, rect in bank.exits]


def clashes(exits, spines):
    """Exits that come within SPINE_CLEAR of another net's spine, as (net, spine net)."""
    return [(net, other) for net, x0, x1 in exits for other, x in spines
            if other != net and x0 - SPINE_CLEAR < x < x1 + SPINE_CLEAR]


def bank_rows(groups, unit, below, spines=()):
    """Rows of the bank's inner part that give the smallest cell with the bank on top of `below`; then the fewest slots.

    An exit runs straight down past the via stacks that join the spines at the
    levels above its own, so a row count that puts an exit within SPINE_CLEAR
    of another net's spine is passed over.
    """
    best = None
    for rows in range(1, 13):
        if clashes(bank_exits(groups, unit, rows), spines):
            continue
        width, height = passives.MimBank.size(groups, rows, unit)
        key = (max(width, below.width) * (height + below.height), passives.MimBank.slot_count(groups, rows))
        if best is None or key < best[0]:
            best = (key, rows)
    if best is None:
        raise LayoutError("every row count of the bank puts an exit on another net's spine")
    return best[1]


class Drawing:
    """Straight runs of metal in a builder's own top cell, through its self.script."""

    def paint(self, layer, rect):
        self.script.paint(layer, rect)

    def hline(self, layer, y, x0, x1, width=LINE):
        self.paint(layer, Rect(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2))

    def vline(self, layer, x, y0, y1, width=LINE):
        self.paint(layer, Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)))


class Builder(Drawing):
    def __init__(self, design):
        self.ota = design["ota"]
        self.cell = self.ota["cell"]
        self.devices = device_table(self.ota)
        self.script = Script()

    def stack(self, lower, upper, x, y, size=800):
        self.script.via(lower, upper, Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def build(self):
        devices, unit_fingers = self.devices, self.ota["unit_fingers"]
        cell = self.cell
        script = self.script

        # blocks, each in a cell of its own
        n_pair = pair_array(f"{cell}_nmos_pair", devices, "MN_p", "MN_n", "vss", unit_fingers).build(script)
        p_pair = pair_array(f"{cell}_pmos_pair", devices, "MP_p", "MP_n", "vdd", unit_fingers).build(script)
        fets = [device for device in devices.values() if device["kind"] == "fet" and device["name"] not in ("MN_p", "MN_n", "MP_p", "MP_n")]
        bias_p = bias_array(f"{cell}_pmos_bias", [d for d in fets if d["model"] == PFET], "vdd", "right").build(script)
        bias_n = bias_array(f"{cell}_nmos_bias", [d for d in fets if d["model"] == NFET], "vss", "left").build(script)
        chains = {}
        for key in ("RDC", "RB"):
            first = devices[f"{key}_p"]
            if any(devices[f"{key}_n"][name] != first[name] for name in ("model", "w", "l", "segments")):
                raise LayoutError(f"{key}_p and {key}_n differ")
            chains[key] = passives.ResistorChain(f"{cell}_{key.lower()}", first["model"], nm(first["w"]), nm(first["l"]),
                                                 first["segments"], "a", "b").build(script)
        groups = [passives.Group("CLS_p", devices["CLS_p"]["top"], devices["CLS_p"]["bottom"], devices["CLS_p"]["m"], "left"),
                  passives.Group("CC", devices["CC"]["top"], devices["CC"]["bottom"], devices["CC"]["m"], "left"),
                  passives.Group("CLS_n", devices["CLS_n"]["top"], devices["CLS_n"]["bottom"], devices["CLS_n"]["m"], "right")]
        unit_cap = nm(devices["CLS_p"]["w"])

        # centre column: the n pair, the band, the p pair
        n = Placed(n_pair, Place(-n_pair.ring.cx, -n_pair.ring.y0))
        p_bottom = n.ring.y1 + BAND + 600
        p = Placed(p_pair, Place(-p_pair.ring.cx, p_bottom - p_pair.ring.y0))

        # spines beside the pairs: out, in, gp, iref going outward
        ends = [(placed.rect(exit.rect), exit.side) for placed in (n, p) for exit in placed.block.exits]
        left_edge = min(min(rect.x0 for rect, side in ends if side == "left"), -max(rect.x1 for rect, side in ends if side == "right"))
        spines = {}
        for half, sign, edge in (("p", -1, left_edge), ("n", 1, -left_edge)):
            d = devices
            names = [d[f"MN_{half}"]["d"], d[f"MN_{half}"]["g"], d[f"MP_{half}"]["g"], d[f"RB_{half}"]["a"]]
            for k, net in enumerate(names):
                spines[half, net] = edge + sign * (1500 + SPINE_WIDTH // 2 + k * SPINE_PITCH)
        outer = {"p": spines["p", devices["RB_p"]["a"]], "n": spines["n", devices["RB_n"]["a"]]}
        spine_nets = {net for _, net in spines}
        loop = sorted({exit.net for exit in bias_p.exits} & {exit.net for exit in bias_n.exits} - spine_nets)
        strays = {exit.net for exit in bias_p.exits + bias_n.exits} - spine_nets - set(loop)
        if strays:
            raise LayoutError(f"the bias arrays have nets that lead nowhere: {sorted(strays)}")
        jogs = {half: {net: outer[half] + sign * (2500 + 2000 * index) for index, net in enumerate(loop)}
                for half, sign in (("p", -1), ("n", 1))}
        reach_out = 2500 + 2000 * max(len(loop) - 1, 0)
        column_edge = {"p": outer["p"] - reach_out - CLEAR, "n": outer["n"] + reach_out + CLEAR}

        # side columns: bias array by its pair's supply ring, resistor chains above and below
        bp = Placed(bias_p, Place(column_edge["p"] - bias_p.outline.x1, p.ring.y0 - bias_p.ring.y0))
        bn = Placed(bias_n, Place(column_edge["n"] - bias_n.outline.x0, n.ring.y1 - bias_n.ring.y1))
        rb, rdc = chains["RB"], chains["RDC"]
        rb_bottom = max(bp.outline.y1, bn.outline.y1) + CLEAR
        rdc_top = min(bp.outline.y0, bn.outline.y0) - CLEAR
        resistors = {
            ("RB", "p"): Placed(rb, Place(column_edge["p"] - rb.outline.x1, rb_bottom + rb.outline.y1, False, True)),
            ("RB", "n"): Placed(rb, Place(column_edge["n"] + rb.outline.x1, rb_bottom + rb.outline.y1, True, True)),
            ("RDC", "p"): Placed(rdc, Place(column_edge["p"] - rdc.outline.x1, rdc_top - rdc.outline.y1)),
            ("RDC", "n"): Placed(rdc, Place(column_edge["n"] + rdc.outline.x1, rdc_top - rdc.outline.y1, True, False)),
        }

        # channels above and below the columns, and the bank on top
        top = max(p.outline.y1, *(placed.outline.y1 for (key, _), placed in resistors.items() if key == "RB"))
        bottom = min(n.outline.y0, *(placed.outline.y0 for (key, _), placed in resistors.items() if key == "RDC"))
        near_top, far_top = top + 1200, top + 1200 + LEVEL
        near_bottom, far_bottom = bottom - 1200, bottom - 1200 - LEVEL
        vss_level = far_bottom - LEVEL
        iref_level = far_top + LEVEL
        vdd_level = iref_level - 1200
        in_level = iref_level + LEVEL
        gp_level = in_level + LEVEL
        left_link = min(bp.outline.x0, *(placed.ring.x0 for (_, half), placed in resistors.items() if half == "p")) - CLEAR
        right_link = max(bn.outline.x1, *(placed.ring.x1 for (_, half), placed in resistors.items() if half == "n")) + CLEAR

        # the bank: as many rows as give the smallest cell
        lower = Rect(left_link - 500, vss_level - 500, right_link + 500, gp_level + 2000)
        rows = bank_rows(groups, unit_cap, lower, [(net, x) for (_, net), x in spines.items()])
        bank = passives.MimBank(f"{cell}_mim_bank", MIM, unit_cap, groups, rows).build(script)
        bank_place = Place(-(bank.outline.x0 + bank.outline.x1) // 2, gp_level + 2000 - bank.outline.y0)
        bk = Placed(bank, bank_place)

        script.edit(cell)
        for name, placed in [("n_pair", n), ("p_pair", p), ("bias_p", bp), ("bias_n", bn), ("bank", bk)]:
            script.place(placed.block.name, f"{name}_0", placed.place)
        for (key, half), placed in resistors.items():
            script.place(placed.block.name, f"{key.lower()}_{half}_0", placed.place)

        spine_span = {key: [None, None] for key in spines}

        def reach(half, net, y):
            span = spine_span[half, net]
            span[0] = y if span[0] is None else min(span[0], y)
            span[1] = y if span[1] is None else max(span[1], y)

        def to_spine(half, net, rect):
            """A metal2 exit rectangle carried sideways onto its spine."""
            x = spines[half, net]
            self.paint("m2", Rect(min(x - 500, rect.x0), rect.y0, max(x + 500, rect.x1), rect.y1))
            height = min(rect.height, 2000)
            self.script.via("m1", "m2", Rect(x - 300, rect.cy - height // 2 + 60, x + 300, rect.cy + height // 2 - 60))
            reach(half, net, rect.y0)
            reach(half, net, rect.y1)

        # pair exits
        for placed in (n, p):
            for exit in placed.block.exits:
                half = "p" if exit.side == "left" else "n"
                to_spine(half, exit.net, placed.rect(exit.rect))

        # loop: iref to its spine, the nets between the two bias arrays down their jogs and across the band
        band = {net: n.ring.y1 + 2000 + 1500 * index for index, net in enumerate(loop)}
        for placed, half in ((bp, "p"), (bn, "n")):
            for exit in placed.block.exits:
                rect = placed.rect(exit.rect)
                if (half, exit.net) in spines:
                    to_spine(half, exit.net, rect)
                    continue
                if exit.net not in band:
                    raise LayoutError(f"no route for the loop net {exit.net}")
                x = jogs[half][exit.net]
                self.paint("m2", Rect(min(x - 400, rect.x0), rect.y0, max(x + 400, rect.x1), rect.y1))
                self.script.via("m1", "m2", Rect(x - 300, rect.cy - 130, x + 300, rect.cy + 130))
                self.vline("m1", x, rect.cy, band[exit.net], 800)
        for net, y in band.items():
            self.hline("m2", y, jogs["p"][net] - 400, jogs["n"][net] + 400)
            for half in ("p", "n"):
                self.script.via("m1", "m2", Rect(jogs[half][net] - 300, y - 130, jogs[half][net] + 300, y + 130))

        # supplies of the bias arrays from their pair's ring, along the side of both rings that they share
        half_ring = mos.RING_WIDTH // 2
        links = {}
        for placed, pair, y in ((bp, p, p.ring.y0 + half_ring), (bn, n, n.ring.y1 - half_ring)):
            if placed.ring.x1 < pair.ring.x0:
                xs = (placed.ring.x1 - half_ring, pair.ring.x0 + half_ring)
            else:
                xs = (pair.ring.x1 - half_ring, placed.ring.x0 + half_ring)
            self.hline("m2", y, xs[0] - 300, xs[1] + 300, 500)
            for x in xs:
                self.script.via("m1", "m2", Rect(x - 130, y - 130, x + 130, y + 130))
            links[pair.block.supply] = Rect(xs[0] + 3000, y - 250, xs[0] + 4000, y + 250)

        # resistor chains: each end up or down to its own level, then along to its spine
        for (key, half), placed in resistors.items():
            ends = [(net, placed.rect(exit.rect)) for net, exit in zip((devices[f"{key}_{half}"]["a"], devices[f"{key}_{half}"]["b"]), placed.block.exits)]
            upward = key == "RB"
            ends.sort(key=lambda end: abs(end[1].cx - spines[half, end[0]]))
            if abs(ends[0][1].cx) > abs(ends[1][1].cx):
                raise LayoutError(f"{key}_{half}: its ends would cross on the way to their spines")
            for (net, rect), level in zip(ends, ((near_top, far_top) if upward else (near_bottom, far_bottom))):
                self.vline("m2", rect.cx, rect.y1 if upward else rect.y0, level + (LINE // 2 if upward else -LINE // 2), rect.width)
                self.hline("m2", level, rect.cx - rect.width // 2 * (1 if half == "p" else -1), spines[half, net])
                self.paint("m2", Rect(spines[half, net] - 500, level - LINE // 2, spines[half, net] + 500, level + LINE // 2))
                self.script.via("m1", "m2", Rect(spines[half, net] - 300, level - 130, spines[half, net] + 300, level + 130))
                reach(half, net, level)

        # the bank's wires down to the spines and the p pair's ring
        cc_top = devices["CC"]["top"]
        for net, layer, rect in bank.exits:
            rect = bk.rect(rect)
            if net == devices["CC"]["bottom"]:
                self.vline("m3", rect.cx, rect.y0 + 100, vdd_level - 400, rect.width)
                self.stack("m2", "m3", rect.cx, vdd_level)
                self.vline("m2", rect.cx, vdd_level, p.ring.y1 - mos.RING_WIDTH // 2, 800)
                if not p.ring.x0 < rect.cx < p.ring.x1:
                    raise LayoutError("the CC lane does not lie over the p pair's ring")
                self.script.via("m1", "m2", Rect(rect.cx - 300, p.ring.y1 - mos.RING_WIDTH + 100, rect.cx + 300, p.ring.y1 - 100))
                continue
            if net == cc_top:
                self.vline(layer, rect.cx, rect.y0 + 100, iref_level - 600, rect.width)
                xs = [spines[half, net] for half in ("p", "n")]
                self.hline(layer, iref_level, min(xs) - 400, max(xs) + 400, 1200)
                for half in ("p", "n"):
                    self.stack("m1", layer, spines[half, net], iref_level)
                    reach(half, net, iref_level)
                continue
            half = "p" if ("p", net) in spines else "n"
            level = gp_level if layer == "m4" else in_level
            self.vline(layer, rect.cx, rect.y0 + 100, level - 600, rect.width)
            self.hline(layer, level, rect.cx, spines[half, net], 1200)
            self.stack("m1", layer, spines[half, net], level)
            reach(half, net, level)

        # spines
        for (half, net), x in spines.items():
            y0, y1 = spine_span[half, net]
            if y0 is None:
                raise LayoutError(f"nothing reaches the {net} spine")
            self.vline("m1", x, y0 - 400, y1 + 400, SPINE_WIDTH)

        # substrate ties: resistor rings, bank dummies and the n pair on one metal2 run below everything
        supply_y = bk.rect(bank.supply_line).cy
        self.hline("m2", supply_y, left_link - 500, right_link + 500, 1000)
        self.hline("m2", vss_level, left_link - 500, right_link + 500, 1000)
        for x in (left_link, right_link):
            self.vline("m1", x, vss_level - 500, supply_y + 500, 1000)
            for y in (vss_level, supply_y):
                self.script.via("m1", "m2", Rect(x - 300, y - 300, x + 300, y + 300))
        for (key, half), placed in resistors.items():
            ring = placed.ring
            x_link = left_link if half == "p" else right_link
            x_side = ring.x0 + mos.RING_WIDTH // 2 if half == "p" else ring.x1 - mos.RING_WIDTH // 2
            self.hline("m1", ring.cy, x_link, x_side, 1000)
        self.vline("m1", n.ring.cx, vss_level, n.ring.y0 + half_ring, 1000)
        self.script.via("m1", "m2", Rect(n.ring.cx - 300, vss_level - 300, n.ring.cx + 300, vss_level + 300))

        # port labels, one on each port's own metal in this cell
        labels = {}
        for half in ("p", "n"):
            for key in ("d", "g"):
                net = devices[f"MN_{half}"][key]
                x = spines[half, net]
                y0, y1 = spine_span[half, net]
                labels[net] = ("m1", Rect(x - 400, (y0 + y1) // 2 - 400, x + 400, (y0 + y1) // 2 + 400))
        x = spines["p", cc_top]
        y0, y1 = spine_span["p", cc_top]
        labels[cc_top] = ("m1", Rect(x - 400, (y0 + y1) // 2 - 400, x + 400, (y0 + y1) // 2 + 400))
        labels[p_pair.supply] = ("m2", links[p_pair.supply])
        labels[n_pair.supply] = ("m2", Rect(n.ring.cx - 500, vss_level - 400, n.ring.cx + 500, vss_level + 400))
        for index, port in enumerate(PORTS, start=1):
            if port not in labels:
                raise LayoutError(f"the port {port} has no label")
            layer, rect = labels[port]
            script.label(port, layer, rect, index)

        self.placed = {"n_pair": n, "p_pair": p, "bias_p": bp, "bias_n": bn, "bank": bk, **{f"{k}_{h}": v for (k, h), v in resistors.items()}}
        return self

    def manifest(self):
        rings = []
        for key, devices in (("n_pair", ("MN_p", "MN_n")), ("p_pair", ("MP_p", "MP_n"))):
            placed = self.placed[key]
            entry = ring_entry(key, "pair", devices, placed, placed.block.active(set(devices)))
            entry["pattern"] = ["".join(cell or "." for cell in row) for row in placed.block.grid]
            rings.append(entry)
        for key in ("bias_p", "bias_n"):
            placed = self.placed[key]
            devices = [slot.device for slot, _ in placed.block.placed if slot.device]
            rings.append(ring_entry(key, "bias", devices, placed, placed.block.active(set(devices))))
        for key in ("RDC_p", "RDC_n", "RB_p", "RB_n"):
            placed = self.placed[key]
            rings.append(ring_entry(key, "resistor", [key], placed, bounding(placed.block.bodies)))
        return {"cell": self.cell, "rings": rings}

    def extent(self):
        return bounding(placed.outline for placed in self.placed.values())
