"""Small SKY130 GDS drawings for the guard-ring rule tests, in microns."""

import json

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20),
    "polyres": (66, 13), "rpm": (86, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONTACT = 0.17
CONTACT_PITCH = 0.5


class Drawing:
    def __init__(self, cell="demo"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = cell
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, layer, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def transistor(self, x, y):
        self.box("diff", x, y, x + 2, y + 1)
        self.box("poly", x + 0.8, y - 0.3, x + 1.3, y + 1.3)
        return [x, y, x + 2, y + 1]

    def pair(self, x, y):
        """Two transistors side by side; returns their box."""
        self.transistor(x, y)
        self.transistor(x + 3, y)
        return [x, y, x + 5, y + 1]

    def resistors(self, x, y, count=2):
        """Poly resistor bodies on rpm, 0.35 um wide and 5 um long; returns the box of the bodies."""
        pitch = 1.2
        for k in range(count):
            left = x + k * pitch
            self.box("poly", left, y - 0.6, left + 0.35, y + 5.6)
            self.box("polyres", left, y, left + 0.35, y + 5)
        self.box("rpm", x - 0.4, y - 0.8, x + (count - 1) * pitch + 0.75, y + 5.8)
        return [x, y, x + (count - 1) * pitch + 0.35, y + 5]

    def ring(self, active, clearance=1.0, width=0.6, well="substrate", nwell=True, gaps=None, omit=(), gap=0.2):
        """A tap ring of four abutting sides around active, contacted on li and met1.

        gaps maps a layer (tap, li, met1) to the side where that layer is cut by `gap` um; omit holds
        (contact, side) pairs left out.
        """
        gaps = gaps or {}
        ix0, iy0, ix1, iy1 = active[0] - clearance, active[1] - clearance, active[2] + clearance, active[3] + clearance
        ox0, oy0, ox1, oy1 = ix0 - width, iy0 - width, ix1 + width, iy1 + width
        sides = {"left": (ox0, oy0, ix0, oy1), "right": (ix1, oy0, ox1, oy1),
                 "bottom": (ix0, oy0, ix1, iy0), "top": (ix0, iy1, ix1, oy1)}
        implant = "nsdm" if well == "nwell" else "psdm"
        if well == "nwell" and nwell:
            self.box("nwell", ox0 - 0.6, oy0 - 0.6, ox1 + 0.6, oy1 + 0.6)
        for side, (x0, y0, x1, y1) in sides.items():
            self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
            for layer in ("tap", "li", "met1"):
                for piece in _cut((x0, y0, x1, y1), gap if gaps.get(layer) == side else 0):
                    self.box(layer, *piece)
            for contact in ("licon", "mcon"):
                if (contact, side) in omit:
                    continue
                for cx, cy in _centres((x0, y0, x1, y1)):
                    self.box(contact, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
        return Ring((ox0, oy0, ox1, oy1), ((ox0 + ix0) / 2, (oy0 + oy1) / 2))

    def strap(self, start, length=3.0):
        """A met1 strap from a point on the ring leftwards; returns its far end."""
        x, y = start
        self.box("met1", x - length, y - 0.3, x + 0.3, y + 0.3)
        return x - length + 0.3, y

    def up_to_met2(self, point, via=True):
        x, y = point
        self.box("met1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if via:
            self.box("via", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def mim(self, point, capm=True):
        """From met1 at point up to a met3 plate, with a MIM top plate on met4 over it."""
        x, y = point
        self.up_to_met2(point)
        self.box("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
        self.box("met3", x - 3, y - 3, x + 0.4, y + 0.4)
        if capm:
            self.box("capm", x - 2.8, y - 2.8, x - 0.8, y - 0.8)
        self.box("via3", x - 2.2, y - 2.2, x - 1.4, y - 1.4)
        self.box("met4", x - 2.6, y - 2.6, x - 1.0, y - 1.0)
        return x - 1.8, y - 1.8

    def write(self, path):
        self.layout.write(str(path))
        return path


class Ring:
    def __init__(self, outer, left_middle):
        self.outer = outer
        self.left_middle = left_middle


def _cut(rect, gap):
    x0, y0, x1, y1 = rect
    if not gap:
        return [rect]
    if x1 - x0 > y1 - y0:
        middle = (x0 + x1) / 2
        return [(x0, y0, middle - gap / 2, y1), (middle + gap / 2, y0, x1, y1)]
    middle = (y0 + y1) / 2
    return [(x0, y0, x1, middle - gap / 2), (x0, middle + gap / 2, x1, y1)]


def _centres(rect):
    x0, y0, x1, y1 = rect
    along_x = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    count = int((stop - start - 0.3) // CONTACT_PITCH) + 1
    first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
    offsets = [round(first + k * CONTACT_PITCH, 3) for k in range(count)]
    return [(p, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, p) for p in offsets]


def entry(name, active, ring, kind="pair", well="substrate", net="vss", devices=None):
    result = {"name": name, "kind": kind, "devices": devices or ([name] if kind == "resistor" else ["MA", "MB"]),
              "ring": well, "net": net, "active_um": list(active), "ring_um": list(ring.outer), "ring_width_um": 0.6}
    if kind == "pair":
        result["pattern"] = ["AB"]
    return result


def write_manifest(path, cell, rings):
    path.write_text(json.dumps({"cell": cell, "rings": rings}, indent=2) + "\n")
    return path
