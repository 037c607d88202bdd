"""build/design.json for a target: passives, OTA sizing and its operating-point check."""

import json
import math
from pathlib import Path

from subris import spice, target
from subris.netlist import writer
from subris.sizing import ota as ota_sizing
from subris.equations import filtering_tia as tia
from subris.gmid.noise import NoiseTable
from subris.sizing import banks as bank_section
from subris.sizing import codesign, passives, switches
from subris.sizing import opamp as opamp_sizing
from subris.sizing.corners import TABLE_CORNERS

NOMINAL = "tt_27c"
# lowest density the current bisection starts from
DENSITY_FLOOR = 1e-9


def _pfet_diode(table, l_um, current_density, vdd):
    """VSG of a diode-connected PMOS carrying the given density."""
    low, high = 0.05, vdd - 0.05
    for _ in range(50):
        middle = 0.5 * (low + high)
        if table.at_vgs(l_um, middle, vds=middle)["id_w"] < current_density:
            low = middle
        else:
            high = middle
    return high


def bias_loop(tabs, corner, l_um, finger_w, loop, reference_fingers, row, vdd):
    """Reference current that sets the halves' current, through the replica loop.

    The replica PMOS (MPD) is the OTA's own device at its gate voltage. The
    replica NMOS diode (MND) and its mirror (MNM) are longer, at loop l_um,
    so that MNM's drain, which sits near vdd, moves its current little with
    the supply. MPD's drain then sits at MND's VGS rather than at P, and the
    replica carries what the tables give there.
    """
    nfet, pfet = tabs[("nfet", corner)], tabs[("pfet", corner)]
    loop_l = loop["l_um"]
    width_ref = reference_fingers * finger_w
    width_mirror = loop["n_ratio"] * width_ref
    width_diode = loop["p_fingers"] * finger_w
    width_out = loop["p_ratio"] * width_diode
    dref = row["vgs_n"]
    for _ in range(8):
        replica = width_ref * pfet.at_vgs(l_um, row["vsg_p"], vds=vdd - dref)["id_w"]
        dref = nfet.at_density(loop_l, replica / width_ref, vds=dref)["vgs"]
    vsg = 1.0
    for _ in range(8):
        mirrored = width_mirror * nfet.at_vgs(loop_l, dref, vds=vdd - vsg)["id_w"]
        vsg = _pfet_diode(pfet, l_um, mirrored / width_diode, vdd)
    iref = width_out * pfet.at_vgs(l_um, vsg, vds=row["vsg_p"])["id_w"]
    return {"replica_a": replica, "iref_a": iref, "mirror_ratio": row["i_half_a"] / iref,
            "replica_ratio": row["i_half_a"] / replica, "v_dref": dref, "loop_a": replica + mirrored + iref}


def noise_tables(root):
    return {(device, corner.name): NoiseTable.load(device, corner.process, corner.temp, root=root)
            for corner in TABLE_CORNERS for device in ("nfet", "pfet")}


def solved_network(design_path, data):
    """The network that `subris solve` wrote for this target."""
    design_path = Path(design_path)
    try:
        solved = json.loads(design_path.read_text())
    except (OSError, ValueError) as exc:
        raise ota_sizing.SizingError(f"no solved network in {design_path}: run `subris solve` first") from exc
    # every section counts, since the split, Rd, banks and gm margin move the network
    if solved.get("solved_from") != data or "network" not in solved:
        raise ota_sizing.SizingError(f"{design_path} holds another target's network: run `subris solve` "
                                     f"on {data['target']['name']} first")
    # a sized design.json keeps the closed form's network inside the block's
    return solved["network"].get("closed_form", solved["network"])


def block_current(rows, chosen, data, ota_bound=None, opamp_rows=None):
    """The block's current at 3.3 V per corner: the OTA from the tables with its replica loop, the op-amp
    (the sized cell's where there is one, else the co-design's estimate) and the bias share. ota_bound is
    the halves' least current at the worst corner, for the record."""
    other_a = data["codesign"]["bias_a"]
    table = {}
    for name, row in rows.items():
        ota_a = row["i_total_a"] + row["loop_a"]
        opamp_a = opamp_rows[name]["current_a"] if opamp_rows else chosen["opamp"]["total_a"]
        table[name] = {"ota_a": ota_a, "opamp_a": opamp_a, "bias_a": other_a, "total_a": ota_a + opamp_a + other_a}
    corner, total = codesign.pick({name: row["total_a"] for name, row in table.items()})
    limit = data["codesign"]["block_limit_a"]
    return codesign.plain({"corners": table, "worst_corner": corner, "worst_a": total, "limit_a": limit,
                           "meets": total <= limit, "ota_bound_a": ota_bound})


def ota_bound(tabs, rows, levers, vdd):
    """Both halves' least current at the worst corner's gm, at the chosen L with no capacitance."""
    corner, _ = codesign.pick({name: row["i_total_a"] for name, row in rows.items()})
    grid = codesign.half_grid(tabs[("nfet", corner)], tabs[("pfet", corner)], levers["l_um"], vdd)
    return {"corner": corner, "i_total_a": 2 * codesign.least_half_current(grid, rows[corner]["gm_target_s"])}


def block_network(closed, chosen, data):
    """The network that the full model solved at tt 27 C for the chosen setting, with its banks and RP.

    The closed form's solve from `subris solve` is kept beside it, because it
    is what the equation layer's own checks hold.
    """
    solved = chosen["network"]
    banks = data["banks"]
    network = tia.Network(solved["r1_ohm"], solved["r2_ohm"], solved["c1_f"], solved["c2_f"], solved["rd_ohm"])
    gp_dm = chosen["levers"]["gp_dm_s"]
    return codesign.plain({
        **solved,
        "rp_ohm": 2 / gp_dm if gp_dm else None,
        "solved_by": "the full model at tt_27c with the chosen OTA and op-amp",
        "banks": tia.banks(network, banks["k_min"], banks["k_max"], banks["bits"], banks["max_step"]),
        "full_code_f": tia.full_code_capacitance(network, banks["k_max"]),
        "closed_form": closed,
    })


def mim_unit(side_um, ota_target, runs_root, name):
    """One MIM unit's capacitance at tt 27 C from the kit."""
    found = passives.units([c for c in TABLE_CORNERS if c.name == NOMINAL], ota_target["res_w_um"],
                           ota_target["res_segment_l_um"], side_um, Path(runs_root) / name)
    return found[NOMINAL]["mim_f"]


def whole_unit_banks(context, chosen, data, ota_target, ota_unit_f, runs_root):
    """The chosen network moved onto whole units of one MIM unit, and the banks' section of design.json.

    The unit is the largest square, at most the target's mim_unit_um, whose whole number makes C1's
    LSB, read from the kit's area and edge capacitance. chosen["network"] takes the network on whole
    units, so the OTA, the op-amp and the block's checks all see it. The least gm R1 is read again
    on it with the switches' capacitance, and chosen["gm_r1"] takes the operating gm R1 it needs.
    """
    target = data["banks"]
    levers = codesign.Levers(**chosen["levers"])
    opamp = context.opamp(levers)
    context.use_switches(0.0, 0.0)
    largest_um, ota_um = target["mim_unit_um"], ota_target["mim_unit_um"]
    if largest_um == ota_um:
        raise ota_sizing.SizingError("the banks' largest unit must differ from the OTA's to read area and edge apart")
    largest_f = mim_unit(largest_um, ota_target, runs_root, "bank_unit_largest")
    # area and edge capacitance from two sizes of the same square unit
    per_um2 = (ota_unit_f / ota_um - largest_f / largest_um) / (ota_um - largest_um)
    per_um = (largest_f - per_um2 * largest_um ** 2) / (4 * largest_um)
    per_finger = target["switch_units_per_finger"]
    side, _ = codesign.unit_for(chosen["network"]["c1_f"], target, largest_f, per_um2, per_um, multiple=per_finger)
    unit_f = mim_unit(side, ota_target, runs_root, "bank_unit")
    solved = chosen["network"]
    start = tia.Network(solved["r1_ohm"], solved["r2_ohm"], solved["c1_f"], solved["c2_f"], solved["rd_ohm"])
    network, units = codesign.whole_units(context, levers, chosen["gm_r1"], opamp, target, unit_f, start, per_finger)
    context._solved[levers] = network
    bare, _, _ = context.least(levers, opamp)

    # the switches' capacitance at N (both C2 banks) and X (C1) at the code that adds most, then
    # the network solved again with it
    section = {"bits": target["bits"], "unit": {"w_um": side, "l_um": side},
               "c1": {**units["c1"], "switched": "x"}, "c2": {**units["c2"], "switched": "n"},
               "switch": {"l_um": target["switch_l_um"], "nfet_w_um": target["switch_nfet_w_um"],
                          "pfet_w_um": target["switch_pfet_w_um"],
                          "units_per_finger": target["switch_units_per_finger"]}}
    section = bank_section.checked({"banks": section})
    nominal = [c for c in TABLE_CORNERS if c.name == NOMINAL]
    readings = switches.characterise(section, Path(runs_root) / "switches", jobs=1, corners=nominal)
    codes = range(2 ** target["bits"])
    added = {kind: max(switches.at_code(section, reading, kind, code)["c_added_f"]
                       for reading in readings[NOMINAL]["supplies"].values() for code in codes)
             for kind in bank_section.KINDS}
    switch_caps = {"n_f": 2 * added["c2"], "x_f": added["c1"], "corner": NOMINAL}
    context.use_switches(switch_caps["n_f"], switch_caps["x_f"])
    network, units = codesign.whole_units(context, levers, chosen["gm_r1"], opamp, target, unit_f, start, per_finger)
    before = dict(chosen["network"])
    chosen["network"] = {**before, "r1_ohm": network.r1, "r2_ohm": network.r2, "c1_f": network.c1, "c2_f": network.c2}
    context._solved[levers] = network
    least, binding, _ = context.least(levers, opamp)
    searched = chosen["gm_r1"]
    chosen["gm_r1"] = codesign.operating_gm_r1(context, least)
    figures = codesign.code_figures(context, levers, network, chosen["gm_r1"], opamp, target)
    return codesign.plain({
        "generator": "subris size: the co-design's network on whole MIM units",
        **section,
        "unit": {**section["unit"], "f": unit_f},
        "c1": {**units["c1"], "switched": "x"},
        "c2": {**units["c2"], "switched": "n"},
        "continuous": before,
        "switch_caps": switch_caps,
        "least_gm_r1_without_switches": bare,
        "least_gm_r1": least, "binding_corner": binding,
        "operating_gm_r1": {"searched": searched, "with_switches": chosen["gm_r1"]},
        "codes": figures,
    })


def size(target_path, out_path, tables_root, runs_root):
    data = target.load(target_path)
    if data["target"]["block"] != "filtering_tia":
        raise ota_sizing.SizingError(f"only the filtering TIA has an OTA to size, not {data['target']['block']}")
    network, ota_target = solved_network(out_path, data), data["ota"]
    vdd = data["target"]["vdd"]
    runs_root = Path(runs_root)

    units = passives.units(TABLE_CORNERS, ota_target["res_w_um"], ota_target["res_segment_l_um"],
                           ota_target["mim_unit_um"], runs_root / "passives")
    mim = {name: u["mim_f"] for name, u in units.items()}
    res = {name: u["res_ohm"] for name, u in units.items()}
    tabs = ota_sizing.tables(tables_root)
    context = codesign.Context(data, tabs, units, mim[NOMINAL])
    found = codesign.search(context, codesign.grid_of(data, network["c2_f"], network["rd_ohm"]),
                            data["codesign"]["reference_opamp"])
    chosen, evaluated = found[0], found[1]
    levers = chosen["levers"]
    # The banks' switches load N and X, which raises the least gm R1, so the OTA runs at the
    # operating gm R1 of the network on whole units with the switches. The search itself reads
    # its margins on the two-pole model, which holds no setting with them (the design-point note).
    banks = whole_unit_banks(context, chosen, data, ota_target, mim[NOMINAL], runs_root)
    network = block_network(network, chosen, data)
    r1 = {name: network["r1_ohm"] * u["r1_unit_ohm"] / units[NOMINAL]["r1_unit_ohm"] for name, u in units.items()}
    targets = {name: chosen["gm_r1"] / value for name, value in r1.items()}
    unit = ota_target["unit_fingers"]
    reference = ota_target["reference_fingers"]
    l_um, fingers = levers["l_um"], levers["fingers"]
    if fingers % unit or fingers % reference:
        raise ota_sizing.SizingError(f"{fingers} fingers do not split into units of {unit} and {reference}")
    rows = {}
    for corner in TABLE_CORNERS:
        half = ota_sizing.Half(tabs[("nfet", corner.name)], tabs[("pfet", corner.name)], l_um,
                               fingers * ota_target["finger_w_um"], vdd, levers["cls_units"] * mim[corner.name])
        current = half.current_for(targets[corner.name], DENSITY_FLOOR, ota_target["max_density_a_per_um"])
        if current is None:
            raise ota_sizing.SizingError(f"{corner.name}: the chosen size does not reach its gm below "
                                         f"{ota_target['max_density_a_per_um']} A/um")
        row = half.point(current)
        row["i_total_a"] = 2 * current
        row["gm_target_s"] = targets[corner.name]
        rows[corner.name] = row

    loop = {"n_ratio": 1, "p_fingers": reference, "p_ratio": 1, "l_um": ota_target["loop_l_um"]}
    for name, row in rows.items():
        row["r1_ohm"] = r1[name]
        row.update(bias_loop(tabs, name, l_um, ota_target["finger_w_um"], loop, reference, row, vdd))

    cls_f = {name: levers["cls_units"] * value for name, value in mim.items()}
    c2 = {name: network["c2_f"] * value / mim[NOMINAL] for name, value in mim.items()}
    rdc_segments = math.ceil(max(1 / (2 * math.pi * ota_target["rdc_doublet_max_hz"] * res[n] * c2[n]) for n in res))
    rb_segments = math.ceil(max(ota_target["rb_min_omega_rc"] / (2 * math.pi * data["target"]["if_hz"] * res[n] * cls_f[n])
                                for n in res))
    for name, row in rows.items():
        row["rdc_ohm"] = rdc_segments * res[name]
        row["rdc_doublet_hz"] = 1 / (2 * math.pi * row["rdc_ohm"] * c2[name])
        row["rb_ohm"] = rb_segments * res[name]
        row["cls_f"] = cls_f[name]

    design = {
        "generator": "subris solve, subris size",
        "target": data["target"],
        "solved_from": data,
        "network": network,
        "passives": {"res_unit": {"w_um": ota_target["res_w_um"], "l_um": ota_target["res_segment_l_um"]},
                     "r1_unit": passives.R1_UNIT,
                     "mim_unit_um": ota_target["mim_unit_um"], "corners": units},
        "ota": {
            "cell": ota_target["cell"],
            "gm_margin": ota_target["gm_margin"],
            "l_um": l_um,
            "finger_w_um": ota_target["finger_w_um"],
            "unit_fingers": unit,
            "mirror": {"ratio": fingers / reference, "reference_fingers": reference},
            "loop": loop,
            "rdc": {"w_um": ota_target["res_w_um"], "segment_l_um": ota_target["res_segment_l_um"],
                    "segments": rdc_segments},
            "rb": {"w_um": ota_target["res_w_um"], "segment_l_um": ota_target["res_segment_l_um"],
                   "segments": rb_segments},
            "cls": {"unit_um": ota_target["mim_unit_um"], "units": levers["cls_units"]},
            "cc": {"unit_um": ota_target["mim_unit_um"], "units": ota_target["cc_units"]},
            "vdd": vdd,
            "corners": rows,
            "budget": ota_sizing.budget_check(rows, ota_target["current_budget_a"]),
        },
        "codesign": codesign.summary(chosen, evaluated),
        "opamp": codesign.opamp_targets(chosen, data),
        "banks": banks,
    }

    # the op-amp for the co-design's targets, then both cells in the block's model
    settings = opamp_sizing.settings_of(data)
    opamp_units = opamp_sizing.passives(settings, runs_root / "opamp_passives", vdd=vdd)
    cell = opamp_sizing.size(settings, design["opamp"], tabs, noise_tables(tables_root), opamp_units, vdd)
    cell["passives"] = opamp_units
    cell["in_network"] = opamp_sizing.in_network(data, design, tabs, units, cell)
    design["ff_opamp"] = cell
    design["block_current"] = block_current(rows, chosen, data, ota_bound(tabs, rows, levers, vdd), cell["corners"])
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    return design
