"""Guard-ring rule: every protected group in a cell's GDS must sit inside a closed, contacted tap ring on its own net.

The manifest is JSON, {"cell": name, "rings": [...]}. Each ring entry has name, kind ("pair", "bias" or "resistor"),
devices, ring ("substrate" or "nwell"), net, active_um and ring_um ([x0, y0, x1, y1] in cell coordinates),
ring_width_um, and for a pair its pattern. Only kind, active_um, ring and net are used; the rest comes from the GDS.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

KINDS = ("pair", "bias", "resistor")
RING_TYPES = {"substrate": "p+ tap on the substrate", "nwell": "n+ tap in an n-well"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44),
    "capm2": (97, 44), "met5": (72, 20),
}
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
LABEL_PURPOSES = (5, 16, 20)  # label, pin and drawing
SIDES = ("left", "bottom", "right", "top")


class RuleError(Exception):
    """The check cannot run: a file, a cell or a manifest field is missing or garbled."""


def _box_um(entry, key):
    value = entry.get(key)
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise RuleError(f"{key} must be four numbers")
    x0, y0, x1, y1 = value
    if x1 <= x0 or y1 <= y0:
        raise RuleError(f"{key} {value} is empty or inverted")
    return value


def _ring_entry(entry, index):
    if not isinstance(entry, dict):
        raise RuleError(f"ring {index} is not an object")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise RuleError(f"ring {index} has no name")
    try:
        missing = [key for key in ("kind", "devices", "ring", "net", "active_um", "ring_um", "ring_width_um") if key not in entry]
        if missing:
            raise RuleError(f"no {', '.join(missing)}")
        if entry["kind"] not in KINDS:
            raise RuleError(f"kind {entry['kind']!r} is not one of {', '.join(KINDS)}")
        if entry["ring"] not in RING_TYPES:
            raise RuleError(f"ring {entry['ring']!r} is not one of {', '.join(RING_TYPES)}")
        devices = entry["devices"]
        if not isinstance(devices, list) or not devices or not all(isinstance(d, str) and d for d in devices):
            raise RuleError("devices must be a list of names")
        if not isinstance(entry["net"], str) or not entry["net"]:
            raise RuleError("net must be a name")
        _box_um(entry, "active_um")
        _box_um(entry, "ring_um")
        width = entry["ring_width_um"]
        if not isinstance(width, (int, float)) or isinstance(width, bool) or not width > 0:
            raise RuleError("ring_width_um must be a positive number")
        if entry["kind"] == "pair":
            pattern = entry.get("pattern")
            if not isinstance(pattern, list) or not pattern or not all(isinstance(row, str) for row in pattern):
                raise RuleError("a pair needs its pattern as a list of rows")
    except RuleError as error:
        raise RuleError(f"ring {name}: {error}") from None
    return entry


def read_manifest(path):
    path = Path(path)
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise RuleError(f"cannot read the manifest {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"the manifest {path} is not JSON: {error}") from None
    if not isinstance(manifest, dict):
        raise RuleError(f"the manifest {path} is not an object")
    cell, rings = manifest.get("cell"), manifest.get("rings")
    if not isinstance(cell, str) or not cell:
        raise RuleError(f"the manifest {path} names no cell")
    if not isinstance(rings, list) or not rings:
        raise RuleError(f"the manifest {path} lists no ring")
    entries = [_ring_entry(entry, index) for index, entry in enumerate(rings)]
    names = [entry["name"] for entry in entries]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise RuleError(f"the manifest {path} lists {', '.join(doubled)} more than once")
    return {"cell": cell, "rings": entries}


def read_gds(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{path} holds no cell {cell}")
    return layout, top


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def enclosing(region, devices):
    """Polygons of region whose holes hold every device, smallest first, and the most devices any one polygon holds.

    The devices may sit in several holes of one polygon, because tap strips between the columns of an array join the ring.
    """
    count = devices.count()
    found, most = [], 0
    for polygon in region.merged().each():
        if polygon.holes() == 0:
            continue
        inside = devices.inside(holes(polygon)).count()
        most = max(most, inside)
        if inside == count:
            found.append(polygon)
    found.sort(key=lambda polygon: (polygon.area(), polygon.bbox().left, polygon.bbox().bottom))
    return found, most


def interior_point(polygon):
    """A point inside the polygon: the vertex mean of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class Geometry:
    """Flat regions of one cell, the nets through tap up to met5, and the label names on each net."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu

        def flat(name):
            index = layout.find_layer(*LAYERS[name])
            return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

        self.r = {name: flat(name) for name in LAYERS}
        r = self.r
        self.taps = {"substrate": (r["tap"] & r["psdm"]) - r["nwell"], "nwell": r["tap"] & r["nsdm"] & r["nwell"]}
        self.gates = r["poly"] & r["diff"]
        self.bodies = r["poly"] & r["polyres"] & (r["rpm"] + r["urpm"])

        # A via over a MIM top plate lands on the plate, not on the metal below, so it is split before it joins.
        conductors = {
            "tap": r["tap"], "sd": r["diff"] - r["poly"], "poly": r["poly"] - r["polyres"], "licon": r["licon"],
            "li": r["li"], "mcon": r["mcon"], "met1": r["met1"], "via": r["via"], "met2": r["met2"], "via2": r["via2"],
            "met3": r["met3"], "via3": r["via3"] - r["capm"], "via3_cap": r["via3"] & r["capm"], "capm": r["capm"],
            "met4": r["met4"], "via4": r["via4"] - r["capm2"], "via4_cap": r["via4"] & r["capm2"], "capm2": r["capm2"],
            "met5": r["met5"],
        }
        links = [("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                 ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
                 ("capm", "via3_cap"), ("via3_cap", "met4"), ("met4", "via4"), ("via4", "met5"), ("capm2", "via4_cap"),
                 ("via4_cap", "met5")]
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.conductors = conductors
        for name, region in conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for a, b in links:
            self.l2n.connect(conductors[a], conductors[b])
        self.l2n.extract_netlist()

        self.labels = {}
        for metal in METALS:
            number = LAYERS[metal][0]
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(number, purpose)
                if index is None:
                    continue
                for text in db.Texts(top.begin_shapes_rec(index)).each():
                    net = self.l2n.probe_net(conductors[metal], text.position())
                    if net is not None:
                        self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def box(self, microns):
        return db.Box(*(round(value / self.dbu) for value in microns))

    def devices(self, kind, active_um):
        shapes = self.bodies if kind == "resistor" else self.gates
        return shapes.inside(db.Region(self.box(active_um)))

    def names_at(self, point):
        net = self.l2n.probe_net(self.conductors["tap"], point)
        return set() if net is None else self.labels.get(net.cluster_id, set())

    def um(self, box):
        return f"({box.left * self.dbu:g}, {box.bottom * self.dbu:g}; {box.right * self.dbu:g}, {box.top * self.dbu:g}) um"


def _side_boxes(ring, devices):
    """The ring's four sides: the bands between its outer edge and the box of the holes that hold the devices."""
    outer = ring.bbox()
    inner = db.Box()
    for n in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(n)))
        if not devices.inside(db.Region(hole)).is_empty():
            inner += hole.bbox()
    return {"left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top)}


def _ring_fault(geometry, ring, devices, net):
    """Why this tap ring does not pass, or None."""
    r = geometry.r
    tap = db.Region(ring)
    loops = {}
    for metal in ("li", "met1"):
        found, _ = enclosing(r[metal] & tap, devices)
        if not found:
            return f"{metal} over the ring at {geometry.um(ring.bbox())} is not a closed loop around the devices"
        loops[metal] = db.Region(found[0])
    sides = _side_boxes(ring, devices)
    for contact, cover in (("licon", tap & loops["li"]), ("mcon", loops["li"] & loops["met1"])):
        placed = r[contact].inside(cover)
        missing = [side for side in SIDES if (placed & db.Region(sides[side])).is_empty()]
        if missing:
            return f"no {contact} on the {' and '.join(missing)} side{'s' if len(missing) > 1 else ''} of the ring at {geometry.um(ring.bbox())}"
    names = geometry.names_at(interior_point(ring))
    if not names:
        return f"the ring at {geometry.um(ring.bbox())} is on no labelled net, it should be on {net}"
    if net not in names:
        return f"the ring at {geometry.um(ring.bbox())} is on {', '.join(sorted(names))}, not {net}"
    if len(names) > 1:
        return f"the ring's net {net} also carries {', '.join(sorted(names - {net}))}"
    return None


def check_ring(geometry, entry):
    """(passed, message) for one manifest entry."""
    kind, ring_type, net = entry["kind"], entry["ring"], entry["net"]
    what = "resistor bodies" if kind == "resistor" else "gates"
    devices = geometry.devices(kind, entry["active_um"])
    count = devices.count()
    if count == 0:
        return False, f"no {what} inside active_um {entry['active_um']}"
    rings, most = enclosing(geometry.taps[ring_type], devices)
    if not rings:
        return False, f"no closed ring of {RING_TYPES[ring_type]} holds all {count} {what}, at most {most} are enclosed"
    faults = []
    for ring in rings:
        fault = _ring_fault(geometry, ring, devices, net)
        if fault is None:
            return True, f"{RING_TYPES[ring_type]} on {net} at {geometry.um(ring.bbox())} around {count} {what}"
        faults.append(fault)
    return False, faults[0]


def check_cell(gds, manifest):
    """[(ring name, passed, message)] for one cell; RuleError if the check cannot run."""
    manifest = read_manifest(manifest)
    layout, top = read_gds(gds, manifest["cell"])
    geometry = Geometry(layout, top)
    return manifest["cell"], [(entry["name"], *check_ring(geometry, entry)) for entry in manifest["rings"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m subris.rules.guard_ring",
                                     description="Check the guard rings of cells against the layout generator's manifests.")
    parser.add_argument("--gds", action="append", default=[], help="a cell's GDS, once per cell")
    parser.add_argument("--manifest", action="append", default=[], help="its guard-ring manifest, in the same order")
    args = parser.parse_args(argv)
    if not args.gds or len(args.gds) != len(args.manifest):
        parser.error("give one --manifest for each --gds, at least one of each")

    failed = 0
    for gds, manifest in zip(args.gds, args.manifest):
        try:
            cell, results = check_cell(gds, manifest)
        except RuleError as error:
            print(f"FAIL {gds}: {error}")
            failed += 1
            continue
        for name, passed, message in results:
            print(f"{'PASS' if passed else 'FAIL'} {cell} {name}: {message}")
            failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
