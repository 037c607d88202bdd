"""Constant-gm reference of the feedback OTA, sized on ngspice runs of the reference feeding the OTA.

The core is a cascoded beta multiplier whose NMOS pair and PMOS mirror are the
OTA's own devices at its L and finger width. Its resistor is res_high_po of
R1's width, so the OTA's gm times R1 holds over the corners. The segment
length is searched until the least gm R1 over the specification's corners sits
at the OTA's operating gm R1 from the co-design.
"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris import spice
from subris.gmid.lookup import temp_label
from subris.sizing.corners import RESCAP, TABLE_CORNERS
from subris.sizing.multiplicity import NFET, PFET, RES
from subris.sizing.ota import SizingError, pick

ENV = Environment(loader=PackageLoader("subris.sizing", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True)

CELL = "ota_reference"
RATIO = 8  # MN2 over MN1
MIRROR_FINGERS = 2
CASCODE_L_UM = 1.0
OUTPUT_SEGMENTS = 2
# bias diodes of the cascodes and the start-up pull-up: (w, l) in um
FIXED = {"MNB": (1.4, 4.0), "MPB": (10.0, 4.0), "MSL": (0.42, 20.0)}
START_L_UM = 12.0
SEARCH_STEPS = 8
LENGTH_GRID_UM = 0.01
RAMPS_S = (10e-6, 1e-3)
SETTLE_S = 200e-6
RAMP_POINTS = 4000
STARTUP_TOLERANCE = 0.01
# starting node voltages as fractions of the supply: the off state, the rails swapped, and two in between
STARTS = {
    "off": {"gn": 0.0, "gp": 1.0, "vcn": 0.0, "vcp": 1.0, "su": 1.0},
    "full": {"gn": 1.0, "gp": 0.0, "vcn": 1.0, "vcp": 0.0, "su": 0.0},
    "middle": {"gn": 0.5, "gp": 0.5, "vcn": 0.5, "vcp": 0.5, "su": 0.5},
    "low": {"gn": 0.15, "gp": 0.85, "vcn": 0.2, "vcp": 0.8, "su": 0.0},
}
UNIQUE_TOLERANCE = 1e-3


class ReferenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class RunCorner:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str

    @property
    def table(self):
        return f"{self.process}_{temp_label(int(self.temp))}"


def _number(section, key, where):
    value = section.get(key) if isinstance(section, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ReferenceError(f"{where}.{key} is missing or not a positive number ({value!r})")
    return float(value)


def read_design(design):
    """The parts of design.json that the reference follows, each checked."""
    if not isinstance(design, dict):
        raise ReferenceError("the design is not a JSON object")
    for key in ("ota", "passives", "network", "target", "solved_from"):
        if not isinstance(design.get(key), dict):
            raise ReferenceError(f"the design has no {key} section")
    ota = design["ota"]
    for key in ("l_um", "finger_w_um", "vdd"):
        _number(ota, key, "ota")
    if not isinstance(ota.get("cell"), str) or not ota["cell"]:
        raise ReferenceError("ota.cell is missing")
    mirror = ota.get("mirror")
    reference = _number(mirror, "reference_fingers", "ota.mirror")
    if reference != round(reference):
        raise ReferenceError(f"ota.mirror.reference_fingers is {reference}, not a whole number")
    corners = ota.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ReferenceError("ota.corners is missing")
    for corner in TABLE_CORNERS:
        if corner.name not in corners:
            raise ReferenceError(f"ota.corners has no {corner.name}")
        for key in ("iref_a", "i_total_a"):
            _number(corners[corner.name], key, f"ota.corners.{corner.name}")
    unit = design["passives"].get("r1_unit")
    width = _number(unit, "w_um", "passives.r1_unit")
    _number(unit, "l_um", "passives.r1_unit")
    if width not in RES:
        raise ReferenceError(f"passives.r1_unit.w_um is {width}, which is no res_high_po width")
    nominal = design["passives"].get("corners", {}).get("tt_27c")
    _number(nominal, "r1_unit_ohm", "passives.corners.tt_27c")
    _number(design["network"], "r1_ohm", "network")
    _number(design["target"], "if_hz", "target")
    solved = design["solved_from"].get("ota")
    _number(solved, "gm_r1_floor", "solved_from.ota")
    allowance = solved.get("floor_allowance") if isinstance(solved, dict) else None
    if not isinstance(allowance, (int, float)) or isinstance(allowance, bool) or not 0 <= allowance < 0.5:
        raise ReferenceError(f"solved_from.ota.floor_allowance is missing or garbled ({allowance!r})")
    return design


def section_for(design, segment_l_um):
    """The reference's own section for one resistor segment length, without figures."""
    read_design(design)
    ota = design["ota"]
    output = round(ota["mirror"]["reference_fingers"])
    unit = design["passives"]["r1_unit"]
    return {
        "cell": CELL,
        "generator": "subris reference size",
        "l_um": ota["l_um"], "finger_w_um": ota["finger_w_um"], "cascode_l_um": CASCODE_L_UM,
        "ratio": RATIO, "output_ratio": output, "mirror_fingers": MIRROR_FINGERS,
        "fixed": {name: {"w_um": w, "l_um": l} for name, (w, l) in FIXED.items()},
        "resistor": {"w_um": unit["w_um"], "segment_l_um": segment_l_um,
                     "core_segments": OUTPUT_SEGMENTS * output, "output_segments": OUTPUT_SEGMENTS},
    }


def devices(section):
    """Every device of the reference with its finger or segment count."""
    for key in ("l_um", "finger_w_um", "cascode_l_um", "ratio", "output_ratio", "mirror_fingers"):
        _number(section, key, CELL)
    resistor = section.get("resistor")
    for key in ("w_um", "segment_l_um", "core_segments", "output_segments"):
        _number(resistor, key, f"{CELL}.resistor")
    if resistor["w_um"] not in RES:
        raise ReferenceError(f"{CELL}: no res_high_po of width {resistor['w_um']} um")
    width, length, cascode = section["finger_w_um"], section["l_um"], section["cascode_l_um"]
    ratio, output, mirror = (round(section[key]) for key in ("ratio", "output_ratio", "mirror_fingers"))
    fixed = section.get("fixed", {})

    def fet(name, model, d, g, s, fingers, l_um=length, w_um=width):
        bulk = "vss" if model == NFET else "vdd"
        return {"name": name, "kind": "fet", "model": model, "d": d, "g": g, "s": s, "b": bulk,
                "w": w_um, "l": l_um, "m": fingers}

    def sized(name, model, d, g, s):
        spec = fixed.get(name)
        return fet(name, model, d, g, s, 1, _number(spec, "l_um", f"{CELL}.fixed.{name}"),
                   _number(spec, "w_um", f"{CELL}.fixed.{name}"))

    def res(name, a, segments):
        return {"name": name, "kind": "res", "model": RES[resistor["w_um"]], "a": a, "b": "vss", "sub": "vss",
                "w": resistor["w_um"], "l": resistor["segment_l_um"], "segments": round(segments)}

    if resistor["core_segments"] != resistor["output_segments"] * output:
        raise ReferenceError(f"{CELL}: the output resistor must be the core's over {output}")
    return [
        # replica NMOS: the pair, the output and the branches that follow gn
        fet("MN1", NFET, "d1", "gn", "vss", 1),
        fet("MN2", NFET, "d2", "gn", "s2", ratio),
        fet("MNO", NFET, "d3", "gn", "s3", ratio * output),
        fet("MN3", NFET, "vcp", "gn", "vss", 1),
        fet("MSD", NFET, "su", "gn", "vss", 1),
        # NMOS cascodes and the start-up switch
        fet("MNC1", NFET, "gn", "vcn", "d1", 1, cascode),
        fet("MNC2", NFET, "gp", "vcn", "d2", 1, cascode),
        fet("MNCO", NFET, "iref", "vcn", "d3", output, cascode),
        fet("MSI", NFET, "gp", "su", "gn", 1, cascode),
        # replica PMOS mirror
        fet("MP1", PFET, "y1", "gp", "vdd", mirror),
        fet("MP2", PFET, "y2", "gp", "vdd", mirror),
        fet("MP3", PFET, "vcn", "gp", "vdd", 1),
        # PMOS cascodes
        fet("MPC1", PFET, "gn", "vcp", "y1", 1, cascode),
        fet("MPC2", PFET, "gp", "vcp", "y2", 1, cascode),
        # cascode bias diodes and the start-up pull-up
        sized("MNB", NFET, "vcn", "vcn", "vss"),
        sized("MPB", PFET, "vcp", "vcp", "vdd"),
        sized("MSL", PFET, "su", "vss", "vdd"),
        res("RC", "s2", resistor["core_segments"]),
        res("RO", "s3", resistor["output_segments"]),
    ]


def run_corners(design, limits=None):
    """The specification's corners, then the table corners at the OTA's own supply."""
    from subris.block_bench import BenchError, spec_corners
    try:
        spec = spec_corners(limits) if limits else spec_corners()
    except BenchError as error:
        raise ReferenceError(str(error)) from error
    found = []
    for corner in spec:
        if corner.res != corner.cap or corner.res != RESCAP.get(corner.process):
            raise ReferenceError(f"{corner.name}: res {corner.res} and cap {corner.cap} are not the tables' {corner.process} corner")
        found.append(RunCorner(corner.name, corner.process, corner.temp, corner.vdd, corner.res))
    vdd = design["ota"]["vdd"]
    found += [RunCorner(c.name, c.process, c.temp, vdd, c.rescap) for c in TABLE_CORNERS]
    return found


def _write_netlists(design, section, folder):
    from subris.netlist.writer import ota_netlist, reference_netlist
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ota = folder / f"{design['ota']['cell']}.spice"
    ota.write_text(ota_netlist(design))
    reference = folder / f"{CELL}.spice"
    reference.write_text(reference_netlist({**design, CELL: section}))
    return ota.resolve(), reference.resolve()


def _common(design, corner, netlists):
    unit = design["passives"]["r1_unit"]
    return dict(cell=CELL, ota_cell=design["ota"]["cell"], corner=corner.name, temp=corner.temp, vdd=corner.vdd,
                models=spice.model_lines(corner.process, corner.rescap, corner.rescap),
                ota_netlist=netlists[0], reference_netlist=netlists[1],
                r1_model=RES[unit["w_um"]], r1_l=unit["l_um"], frequency=design["target"]["if_hz"])


def op_deck(design, corner, netlists, ideal=None):
    return ENV.get_template("ota_reference_op.spice.j2").render(ideal=ideal, **_common(design, corner, netlists))


def ramp_deck(design, corner, netlists, ramp, initial=None):
    """A supply ramp, a start from set node voltages at full supply (initial), or the DC solution when neither is given."""
    stop = ramp + SETTLE_S if ramp or initial else 0
    ic = None
    if initial:
        ic = " ".join(f"v(xref.{node})={fraction * corner.vdd:.4g}" for node, fraction in initial.items())
    return ENV.get_template("ota_reference_ramp.spice.j2").render(
        ramp=ramp, ic=ic, stop=stop, step=stop / RAMP_POINTS, window=SETTLE_S / 10, **_common(design, corner, netlists))


def _positive(found, key, name):
    value = found.get(key)
    if value is None or not math.isfinite(value):
        raise ReferenceError(f"{name}: no value for {key}")
    return value


def gm_r1(design, gm_s, r1_unit_ohm):
    """gm times R1 at the corner: the network's R1 scaled by the unit resistor's simulated value, as the OTA's bench does."""
    nominal = design["passives"]["corners"]["tt_27c"]["r1_unit_ohm"]
    return gm_s * design["network"]["r1_ohm"] * r1_unit_ohm / nominal


def given_netlists(design, folder):
    """Both cells' netlists from a folder, such as sign-off's extracted ones; each must be there."""
    paths = tuple(Path(folder) / f"{cell}.spice" for cell in (design["ota"]["cell"], CELL))
    for path in paths:
        if not path.is_file():
            raise ReferenceError(f"no netlist {path}")
    return tuple(path.resolve() for path in paths)


def evaluate(design, section, root, corners, jobs=2, ideal=False, netlists=None):
    """gm R1 and the supply currents per corner, with the reference (or sizing's ideal source) feeding the OTA."""
    root = Path(root)
    netlists = netlists or _write_netlists(design, section, root / "netlist")
    runs = []
    for corner in corners:
        current = design["ota"]["corners"][corner.table]["iref_a"] if ideal else None
        label = "ideal" if ideal else "reference"
        runs.append(spice.Run(f"{label}_{corner.name}_{corner.vdd:.1f}v", op_deck(design, corner, netlists, current)))
    figures = {}
    for corner, done in zip(corners, spice.run_all(runs, root, jobs)):
        found = spice.measures(done.log)
        gm = _positive(found, "gm_s", done.name)
        unit = _positive(found, "r1_unit_ohm", done.name)
        row = {"gm_s": gm, "gm_r1": gm_r1(design, gm, unit), "r1_unit_ohm": unit, "vdd": corner.vdd,
               "i_ota_a": _positive(found, "i_ota_a", done.name),
               "i_reference_a": _positive(found, "i_reference_a", done.name),
               "i_sink_a": _positive(found, "i_sink_a", done.name)}
        if row["gm_s"] <= 0 or row["i_ota_a"] <= 0 or row["i_sink_a"] <= 0:
            raise ReferenceError(f"{done.name}: the OTA is not biased ({row})")
        figures[f"{corner.name}@{corner.vdd:.1f}"] = row
    return figures


def least(per_corner, key="gm_r1"):
    try:
        return pick({name: row[key] for name, row in per_corner.items()}, greatest=False)
    except SizingError as error:
        raise ReferenceError(str(error)) from error


def greatest(per_corner, key="gm_r1"):
    try:
        return pick({name: row[key] for name, row in per_corner.items()}, greatest=True)
    except SizingError as error:
        raise ReferenceError(str(error)) from error


def floor_verdict(per_corner, floor):
    """The least gm R1 and whether it holds the floor; a value under the floor by any amount misses."""
    corner, value = least(per_corner)
    return {"corner": corner, "gm_r1": value, "holds_floor": value >= floor}


def target_gm_r1(design):
    """The OTA's operating gm R1 of the co-design, which holds the floor with its allowance and the
    margin over the least gm R1 with the banks' switches."""
    try:
        value = design["codesign"]["chosen"]["gm_r1"]
    except (KeyError, TypeError):
        raise ReferenceError("design.json has no codesign.chosen.gm_r1 to size the reference for") from None
    ota = design["solved_from"]["ota"]
    floor = ota["gm_r1_floor"] * (1 + ota["floor_allowance"])
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < floor:
        raise ReferenceError(f"codesign.chosen.gm_r1 {value!r} is garbled or under the floor with its allowance {floor:.3f}")
    return value


def size(design, root, jobs=2, limits=None):
    """The segment length whose least gm R1 over the specification's corners is the OTA's operating gm R1."""
    read_design(design)
    corners = run_corners(design, limits)[:-len(TABLE_CORNERS)]
    target = target_gm_r1(design)
    tried = []
    length = START_L_UM
    for step in range(SEARCH_STEPS):
        figures = evaluate(design, section_for(design, length), Path(root) / f"step{step}", corners, jobs)
        corner, value = least(figures)
        tried.append((length, value))
        if target <= value <= target * 1.002:
            break
        if len(tried) < 2:
            # gm follows 1/R closely enough for the first step
            length *= value / target
        else:
            (l0, v0), (l1, v1) = tried[-2], tried[-1]
            slope = math.log(v1 / v0) / math.log(l1 / l0)
            if not math.isfinite(slope) or slope >= 0:
                raise ReferenceError(f"gm R1 does not fall as the resistor grows ({tried})")
            length = l1 * (target / v1) ** (1 / slope)
        length = math.floor(length / LENGTH_GRID_UM) * LENGTH_GRID_UM
    else:
        raise ReferenceError(f"no segment length within {SEARCH_STEPS} steps: {tried}")
    length = round(length, 4)
    section = section_for(design, length)
    section["search"] = [{"segment_l_um": l, "least_gm_r1": v} for l, v in tried]
    section["target_gm_r1"] = target
    return section


def sized_section(design):
    """The design checked, and its reference section, which subris reference size writes."""
    read_design(design)
    section = design.get(CELL)
    if not isinstance(section, dict):
        raise ReferenceError(f"the design has no {CELL} section: run subris reference size")
    return section


def check(design, root, jobs=2, limits=None, netlists=None):
    """The reference in design.json at every corner against the ideal source: gm R1, currents and the pickers' verdicts.

    With a folder of netlists both cells come from there, the ideal-source runs too.
    """
    section = sized_section(design)
    corners = run_corners(design, limits)
    spec = corners[:-len(TABLE_CORNERS)]
    table = corners[-len(TABLE_CORNERS):]
    given = given_netlists(design, netlists) if netlists else None
    figures = evaluate(design, section, Path(root) / "reference", corners, jobs, netlists=given)
    ideal = evaluate(design, section, Path(root) / "ideal", table, jobs, ideal=True, netlists=given)
    spec_rows = {f"{c.name}@{c.vdd:.1f}": figures[f"{c.name}@{c.vdd:.1f}"] for c in spec}
    table_rows = {}
    for c in table:
        key = f"{c.name}@{c.vdd:.1f}"
        with_reference, with_ideal = figures[key], ideal[key]
        sized = design["ota"]["corners"][c.name]
        table_rows[c.name] = {
            "gm_r1": with_reference["gm_r1"], "gm_r1_ideal": with_ideal["gm_r1"],
            "i_sized_a": sized["i_total_a"], "iref_sized_a": sized["iref_a"],
            "i_ota_ideal_a": with_ideal["i_ota_a"],
            "i_ota_a": with_reference["i_ota_a"], "i_reference_a": with_reference["i_reference_a"],
            "i_sink_a": with_reference["i_sink_a"],
            "i_total_a": with_reference["i_ota_a"] + with_reference["i_reference_a"],
        }
    floor = design["solved_from"]["ota"]["gm_r1_floor"]
    greatest_corner, greatest_value = greatest(spec_rows)
    worst_corner, worst_current = greatest(table_rows, "i_total_a")
    # the least gm R1 of the network on whole units with the banks' switches, which the OTA's
    # operating gm R1 carries its margin over
    try:
        network_least = design["banks"]["least_gm_r1"]
    except (KeyError, TypeError):
        raise ReferenceError("design.json has no banks.least_gm_r1 to hold the reference against") from None
    margin = design["ota"].get("gm_margin")
    return {
        "netlists": str(netlists) if netlists else "schematic",
        "floor": floor, "target": target_gm_r1(design), "network_least_gm_r1": network_least, "gm_margin": margin,
        "spec": spec_rows, "table": table_rows,
        "least": floor_verdict(spec_rows, floor),
        "greatest": {"corner": greatest_corner, "gm_r1": greatest_value},
        "worst_current": {"corner": worst_corner, "i_total_a": worst_current},
    }


def _pick_corners(spec, corners):
    if not corners:
        return spec
    unknown = sorted(set(corners) - {c.name for c in spec})
    if unknown:
        raise ReferenceError(f"no specification corner {', '.join(unknown)}")
    return [c for c in spec if c.name in corners]


def operating_points(design, root, jobs=2, limits=None, starts=STARTS, corners=None):
    """Where the reference settles from each set of node voltages at full supply, against its DC solution, per corner.

    The start is a transient from the set voltages because ngspice's operating point search takes a nodeset
    only as a hint and finds the conducting state even where the zero-current state also holds.
    """
    section = sized_section(design)
    corners = _pick_corners(run_corners(design, limits)[:-len(TABLE_CORNERS)], corners)
    netlists = _write_netlists(design, section, Path(root) / "netlist")
    jobs_list = [(corner, label) for corner in corners for label in ("dc", *starts)]

    def one(job):
        corner, label = job
        deck = ramp_deck(design, corner, netlists, 0, None if label == "dc" else starts[label])
        done = spice.run_all([spice.Run(f"start_{corner.name}_{label}", deck)], root, 1)[0]
        return _positive(spice.measures(done.log), "i_dc_a" if label == "dc" else "i_end_a", done.name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(one, jobs_list))
    found = {}
    for (corner, label), value in zip(jobs_list, values):
        found.setdefault(corner.name, {})[label] = value
    result = {}
    for corner, currents in found.items():
        dc = currents.pop("dc")
        spread = max(abs(value / dc - 1) for value in currents.values()) if dc > 0 else math.inf
        result[corner] = {"dc_a": dc, "currents_a": currents, "spread": spread,
                          "unique": dc > 0 and spread <= UNIQUE_TOLERANCE}
    return result


def _ramp_one(design, netlists, corner, ramp, root):
    name = f"ramp_{corner.name}_{'dc' if not ramp else f'{ramp * 1e6:.0f}us'}"
    done = spice.run_all([spice.Run(name, ramp_deck(design, corner, netlists, ramp))], root, 1)[0]
    found = spice.measures(done.log)
    key = "i_end_a" if ramp else "i_dc_a"
    return _positive(found, key, name)


def startup(design, root, jobs=2, limits=None, corners=None, ramps=RAMPS_S):
    """Each corner's DC output current, then its value at the end of every supply ramp; a run misses beyond 1 %."""
    section = sized_section(design)
    spec = _pick_corners(run_corners(design, limits)[:-len(TABLE_CORNERS)], corners)
    netlists = _write_netlists(design, section, Path(root) / "netlist")
    jobs_list = [(corner, ramp) for corner in spec for ramp in (0, *ramps)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(lambda job: _ramp_one(design, netlists, job[0], job[1], root), jobs_list))
    found = {}
    for (corner, ramp), value in zip(jobs_list, values):
        found.setdefault(corner.name, {})[ramp] = value
    rows = {}
    for corner, values in found.items():
        dc = values[0]
        for ramp in ramps:
            error = values[ramp] / dc - 1 if dc > 0 else math.inf
            rows[f"{corner}@{ramp * 1e6:.0f}us"] = {"corner": corner, "ramp_s": ramp, "i_dc_a": dc,
                                                    "i_end_a": values[ramp], "error": error,
                                                    "reached": dc > 0 and abs(error) <= STARTUP_TOLERANCE}
    return rows


def block_table(design, root, jobs=2):
    """The block's current at the OTA's supply at the nine table corners with the OTA on this reference.

    The OTA and the reference come from ngspice, the op-amp from its sizing (its 5 uA reference
    current included, whose own source is not built). The banks draw nothing, and the trim
    inverters leak nanoamperes, which the table leaves out.
    """
    section = sized_section(design)
    try:
        opamp = {name: row["current_a"] for name, row in design["ff_opamp"]["corners"].items()}
        limit = design["block_current"]["limit_a"]
    except (KeyError, TypeError):
        raise ReferenceError("the design has no sized op-amp currents or block current limit") from None
    table = run_corners(design)[-len(TABLE_CORNERS):]
    figures = evaluate(design, section, Path(root), table, jobs)
    rows = {}
    for corner in table:
        found = figures[f"{corner.name}@{corner.vdd:.1f}"]
        if corner.name not in opamp:
            raise ReferenceError(f"the op-amp has no sized current at {corner.name}")
        rows[corner.name] = {"ota_a": found["i_ota_a"], "reference_a": found["i_reference_a"],
                             "opamp_a": opamp[corner.name],
                             "total_a": found["i_ota_a"] + found["i_reference_a"] + opamp[corner.name]}
    return current_verdict(rows, limit)


def current_verdict(rows, limit_a):
    """The worst corner of a current table and whether it holds the limit; a corner over it by any amount misses."""
    corner, worst = greatest(rows, "total_a")
    return {"generator": "subris reference size: the OTA and its reference in ngspice, the op-amp's sized current",
            "corners": rows, "worst_corner": corner, "worst_a": worst, "limit_a": limit_a, "meets": worst <= limit_a}


def write_block(design_path, table):
    path = Path(design_path)
    design = json.loads(path.read_text())
    design["block_current"]["with_reference"] = table
    path.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")


def block_current_table(table):
    lines = [f"{'corner':<9}{'OTA':>8}{'ref':>8}{'op-amp':>8}{'block':>8}", f"{'':<9}{'mA':>8}{'mA':>8}{'mA':>8}{'mA':>8}"]
    for name, row in table["corners"].items():
        lines.append(f"{name:<9}{row['ota_a'] * 1e3:8.3f}{row['reference_a'] * 1e3:8.3f}{row['opamp_a'] * 1e3:8.3f}"
                     f"{row['total_a'] * 1e3:8.3f}")
    lines.append(f"worst {table['worst_corner']}: {table['worst_a'] * 1e3:.3f} mA, "
                 f"{'holds' if table['meets'] else 'MISSES'} the {table['limit_a'] * 1e3:.2f} mA limit")
    return "\n".join(lines)


def write(design_path, section):
    path = Path(design_path)
    design = json.loads(path.read_text())
    design[CELL] = section
    path.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")


# Plain-text tables

def gm_table(report):
    floor, network, margin = report["floor"], report["network_least_gm_r1"], report["gm_margin"]
    lines = [f"OTA gm R1 with {CELL} in place of the ideal source ({report['netlists']} netlists); floor {floor}, "
             f"network least {network:.2f} x margin {margin} = {network * margin:.2f}",
             f"{'corner':<13} {'vdd':>4} {'gm mS':>7} {'gm R1':>8} {'over floor %':>12} {'over least':>10} {'Iref uA':>8}"]
    for name, row in report["spec"].items():
        corner, vdd = name.split("@")
        lines.append(f"{corner:<13} {float(vdd):4.1f} {row['gm_s'] * 1e3:7.3f} {row['gm_r1']:8.3f} "
                     f"{(row['gm_r1'] / floor - 1) * 100:12.2f} {row['gm_r1'] / network:10.4f} {row['i_sink_a'] * 1e6:8.3f}")
    least, greatest_row = report["least"], report["greatest"]
    verdict = "holds" if least["holds_floor"] else "MISSES"
    lines.append(f"least {least['corner']} {least['gm_r1']:.3f} ({verdict} the floor), greatest "
                 f"{greatest_row['corner']} {greatest_row['gm_r1']:.3f}, spread {greatest_row['gm_r1'] / least['gm_r1']:.4f}")
    return "\n".join(lines)


def current_table(report):
    lines = ["Supply current at the table corners at 3.3 V (mA); sized = design.json's two halves, "
             "ideal = the OTA simulated on sizing's ideal source",
             f"{'corner':<9} {'sized':>7} {'ideal':>7} {'OTA':>7} {'ref':>7} {'total':>7} {'vs ideal %':>10} "
             f"{'Iref uA':>8} {'sized uA':>8} {'gm R1':>8} {'ideal gm R1':>11}"]
    for name, row in report["table"].items():
        lines.append(f"{name:<9} {row['i_sized_a'] * 1e3:7.3f} {row['i_ota_ideal_a'] * 1e3:7.3f} "
                     f"{row['i_ota_a'] * 1e3:7.3f} {row['i_reference_a'] * 1e3:7.3f} {row['i_total_a'] * 1e3:7.3f} "
                     f"{(row['i_total_a'] / row['i_ota_ideal_a'] - 1) * 100:10.1f} {row['i_sink_a'] * 1e6:8.3f} "
                     f"{row['iref_sized_a'] * 1e6:8.3f} {row['gm_r1']:8.3f} {row['gm_r1_ideal']:11.3f}")
    worst = report["worst_current"]
    lines.append(f"worst {worst['corner']}: {worst['i_total_a'] * 1e3:.3f} mA for the OTA and its reference")
    return "\n".join(lines)


def points_table(result):
    lines = [f"{'corner':<13} {'DC':>9} " + " ".join(f"{label:>9}" for label in STARTS) + f" {'spread':>9} verdict",
             f"{'':<13} {'uA':>9} " + " ".join(f"{'uA':>9}" for _ in STARTS)]
    for corner, row in result.items():
        lines.append(f"{corner:<13} {row['dc_a'] * 1e6:9.3f} " + " ".join(f"{row['currents_a'][label] * 1e6:9.3f}" for label in STARTS)
                     + f" {row['spread']:9.2e} {'one point' if row['unique'] else 'MORE THAN ONE'}")
    return "\n".join(lines)


def startup_table(rows):
    lines = [f"{'corner':<13} {'ramp us':>8} {'DC uA':>9} {'end uA':>9} {'error %':>8} verdict"]
    for row in rows.values():
        lines.append(f"{row['corner']:<13} {row['ramp_s'] * 1e6:8.0f} {row['i_dc_a'] * 1e6:9.3f} "
                     f"{row['i_end_a'] * 1e6:9.3f} {row['error'] * 100:8.3f} {'reached' if row['reached'] else 'MISSED'}")
    return "\n".join(lines)
