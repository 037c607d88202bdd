"""The feed-forward op-amp: a two-stage Miller op-amp sized from the gm/ID and noise tables."""

import math
from dataclasses import replace

from subris import spice
from subris.gmid.lookup import TableError
from subris.sizing.corners import TABLE_CORNERS
from subris.sizing.multiplicity import PFET, RES, MIM
from subris.sizing.ota import SizingError, pick

NOMINAL = "tt_27c"
# two lengths of each resistor width give its sheet and end resistance
PROBE_LENGTHS_UM = (2.0, 20.0)
MIM_PROBE_HZ = 1e6
# the first-stage drain and the tail settle together
OPERATING_ITERATIONS = 12


def settings_of(data):
    """The target's [opamp_cell] as devices and resistors, with the co-design's output gm/ID."""
    cell = data["opamp_cell"]
    fw = cell["finger_w_um"]
    bias = {"l_um": cell["bias_l_um"]}
    return {
        "cell": cell["cell"], "finger_w_um": fw, "iref_a": cell["iref_a"],
        "reference_fingers": cell["reference_fingers"], "cc_unit_um": cell["cc_unit_um"],
        "noise_fraction": cell["noise_fraction"], "most_fingers": cell["most_fingers"],
        "output_corner": cell["output_corner"], "gbw_at": cell["gbw_at"],
        "output_gm_id": data["opamp"]["output_gm_id"], "tail_a": cell["tail_a"], "zero_over_p2": cell["zero_over_p2"],
        "sense_cap_units": cell["sense_cap_units"], "lag_cap_units": cell["lag_cap_units"],
        "lag_share": cell["lag_share"], "loop_gain_allowance_db": cell["loop_gain_allowance_db"],
        "fets": {
            "M1": {"l_um": cell["pair_l_um"]}, "M3": {"l_um": cell["load_l_um"]},
            "M5": {"l_um": cell["output_l_um"]}, "M6": dict(bias), "MT": dict(bias), "MB": dict(bias),
            "MCT": dict(bias),
            "MC1": {"l_um": cell["bias_l_um"], "fingers": cell["cmfb_fingers"]},
            "MC3": {"l_um": cell["load_l_um"], "fingers": cell["cmfb_load_fingers"]},
            "MCL": {"l_um": cell["bias_l_um"], "fingers": cell["lag_fingers"]},
            "MCTL": dict(bias),
            "MSD": {"l_um": cell["detector_l_um"], "w_um": cell["detector_w_um"], "fingers": 1},
            "MSL": {"l_um": cell["pullup_l_um"], "w_um": cell["pullup_w_um"], "fingers": 1},
            "MSX": {"l_um": cell["follower_l_um"], "w_um": cell["follower_w_um"], "fingers": 1},
        },
        "resistors": {
            "rz": {"w_um": cell["rz_w_um"], "least_l_um": cell["least_res_l_um"]},
            "riso": {"w_um": cell["riso_w_um"], "least_l_um": cell["least_res_l_um"]},
            "sense": {"w_um": cell["res_w_um"], "segment_l_um": cell["res_segment_l_um"],
                      "segments": cell["sense_segments"]},
            "divider": {"w_um": cell["res_w_um"], "segment_l_um": cell["res_segment_l_um"],
                        "segments": cell["divider_segments"]},
            # one of the two equal halves between the CMFB pair's sources
            "degeneration": {"w_um": cell["res_w_um"], "segment_l_um": cell["cmfb_degeneration_l_um"],
                             "segments": 1},
            # the low-pass in front of the undegenerated CMFB pair
            "lag": {"w_um": cell["res_w_um"], "segment_l_um": cell["res_segment_l_um"],
                    "segments": cell["lag_segments"]},
        },
    }


# resistors, MIM unit and start-up pull-up per corner

def passives_deck(corner, widths, cc_unit_um, pullup, vdd):
    lines = [f"op-amp passives at {corner.name}", spice.model_lines(corner.process, corner.rescap, corner.rescap),
             f".temp {corner.temp}"]
    names = []
    for w in widths:
        for index, length in enumerate(PROBE_LENGTHS_UM):
            name = f"r_{str(w).replace('.', 'p')}_{index}"
            lines += [f"V{name} n{name} 0 dc 1", f"X{name} n{name} 0 0 {RES[w]} l={length}"]
            names.append(name)
    lines += [f"Vmim c 0 dc 0 ac 1", f"Xmim c 0 {MIM} w={cc_unit_um} l={cc_unit_um}",
              f"Vpull su 0 dc 0", f"Vsup sup 0 dc {vdd}",
              f"Xpull su 0 sup sup {PFET} w={pullup['w_um']} l={pullup['l_um']}",
              ".control", "op"]
    for name in names:
        lines.append(f"let {name} = -1/i(v{name})")
    lines += [f"print {' '.join(names)}", "let pullup_a = i(vpull)", "print pullup_a",
              f"ac lin 1 {MIM_PROBE_HZ} {MIM_PROBE_HZ}", f"let mim_f = -imag(i(vmim))/(2*pi*{MIM_PROBE_HZ})",
              "print mim_f", ".endc", ".end", ""]
    return "\n".join(lines), names


def passives(settings, root, corners=TABLE_CORNERS, vdd=3.3):
    """Sheet and end resistance of each resistor width, the Cc unit and the pull-up current, per corner."""
    resistors = settings["resistors"]
    widths = sorted({spec["w_um"] for spec in resistors.values()})
    for w in widths:
        if w not in RES:
            raise SizingError(f"no res_high_po of width {w} um")
    runs, keys = [], None
    for corner in corners:
        deck, keys = passives_deck(corner, widths, settings["cc_unit_um"], settings["fets"]["MSL"], vdd)
        runs.append(spice.Run(f"opamp_passives_{corner.name}", deck))
    values = {}
    for corner, run in zip(corners, spice.run_all(runs, root)):
        found = spice.measures(run.log)
        missing = [k for k in keys + ["pullup_a", "mim_f"] if k not in found]
        if missing:
            raise spice.SpiceError(f"{run.name}: no value for {', '.join(missing)}")
        row = {"mim_f": found["mim_f"], "pullup_a": found["pullup_a"], "res": {}}
        for w in widths:
            short, long = (found[f"r_{str(w).replace('.', 'p')}_{i}"] for i in range(2))
            sheet = (long - short) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])  # ohm per um of length
            row["res"][w] = {"per_um": sheet, "ends": short - sheet * PROBE_LENGTHS_UM[0]}
        values[corner.name] = row
    return values


def resistance(units, spec):
    """A resistor of segments in series at one corner."""
    cell = units["res"][spec["w_um"]]
    return spec["segments"] * (cell["per_um"] * spec["segment_l_um"] + cell["ends"])


# a resistor shorter than the least length takes that length if it then reads this close
LENGTH_ROUNDING = 0.05


def length_for(units, w_um, ohms, least_um):
    """Length of one segment of width w_um that reads ohms at the nominal corner."""
    cell = units["res"][w_um]
    length = (ohms - cell["ends"]) / cell["per_um"]
    if length < least_um:
        if cell["per_um"] * least_um + cell["ends"] > ohms * (1 + LENGTH_ROUNDING):
            raise SizingError(f"{ohms:.0f} ohm needs {length:.2f} um of {w_um} um res_high_po, "
                              f"under {least_um} um")
        length = least_um
    return round(length, 2)


# operating point from the tables

def operating_point(cell, corner, tabs, units, vdd):
    """Every device's bias, gm and conductances at one corner, with both stages at the common mode.

    The mirrors copy the reference diode's VGS, and each carries what the
    tables give at its own drain voltage, so their currents run a few
    percent over the ratios where the drains sit above the diode.
    """
    nfet, pfet = tabs[("nfet", corner)], tabs[("pfet", corner)]
    fw, iref = cell["finger_w_um"], cell["iref_a"]
    fets, counts = cell["fets"], cell["counts"]
    vcm = vdd / 2

    def width(name):
        return counts[name] * fets[name].get("w_um", fw)

    def mirrored(name, vds):
        return width(name) * nfet.at_vgs(fets[name]["l_um"], gate, vds=vds)["id_w"]

    mb = nfet.at_density(fets["MB"]["l_um"], iref / width("MB"), vds=0.9)
    for _ in range(OPERATING_ITERATIONS):
        mb = nfet.at_density(fets["MB"]["l_um"], iref / width("MB"), vds=mb["vgs"])
    gate = mb["vgs"]
    sink = mirrored("M6", vcm)
    m5 = pfet.at_density(fets["M5"]["l_um"], sink / width("M5"), vds=vdd - vcm)
    d1 = vdd - m5["vgs"]
    source = 0.6
    for _ in range(OPERATING_ITERATIONS):
        tail = mirrored("MT", max(source, 0.05))
        m1 = nfet.at_density(fets["M1"]["l_um"], tail / 2 / width("M1"), vds=max(d1 - source, 0.05),
                             vsb=min(max(source, 0.0), 1.5))
        source = vcm - m1["vgs"]
    if source < 0.05:
        raise SizingError(f"{corner}: the input pair leaves the tail {source:.2f} V")
    m3 = pfet.at_density(fets["M3"]["l_um"], tail / 2 / width("M3"), vds=m5["vgs"])
    cmfb_source = lag_source = source
    for _ in range(OPERATING_ITERATIONS):
        fast = mirrored("MCT", max(cmfb_source, 0.05))
        mc = nfet.at_density(fets["MC1"]["l_um"], fast / 2 / width("MC1"), vds=1.0, vsb=min(max(cmfb_source, 0.0), 1.5))
        cmfb_source = vcm - mc["vgs"]
        slow = mirrored("MCTL", max(lag_source, 0.05))
        mcl = nfet.at_density(fets["MCL"]["l_um"], slow / 2 / width("MCL"), vds=1.0, vsb=min(max(lag_source, 0.0), 1.5))
        lag_source = vcm - mcl["vgs"]
    cmfb = fast + slow
    mc3 = pfet.at_density(fets["MC3"]["l_um"], cmfb / 2 / width("MC3"), vds=m3["vgs"])
    mt = nfet.at_vgs(fets["MT"]["l_um"], gate, vds=max(source, 0.05))
    m6 = nfet.at_density(fets["M6"]["l_um"], sink / width("M6"), vds=vcm)
    scale = {name: width(name) for name in ("M1", "M3", "M5", "M6", "MC1", "MC3", "MCL", "MT")}
    return {
        "tail_a": tail, "sink_a": sink, "cmfb_a": cmfb, "iref_a": iref,
        "v_tail": source, "v_d1": d1, "v_iref": gate, "vcm": vcm,
        "gm1_s": m1["gm"] * scale["M1"], "gds1_s": m1["gds"] * scale["M1"], "vgs1": m1["vgs"],
        "gm3_s": m3["gm"] * scale["M3"], "gds3_s": m3["gds"] * scale["M3"], "vsg3": m3["vgs"],
        "gm5_s": m5["gm"] * scale["M5"], "gds5_s": m5["gds"] * scale["M5"], "vsg5": m5["vgs"],
        "gm6_s": m6["gm"] * scale["M6"], "gds6_s": m6["gds"] * scale["M6"],
        "c_d1_f": m5["cgg_w"] * scale["M5"] + m1["cdd_w"] * scale["M1"] + m3["cdd_w"] * scale["M3"],
        "c_own_f": m5["cdd_w"] * scale["M5"] + m6["cdd_w"] * scale["M6"],
        "c_in_f": m1["cgg_w"] * scale["M1"],
        "gm_c_s": mc["gm"] * scale["MC1"], "gmbs_c_s": mc["gmbs"] * scale["MC1"], "gm_c3_s": mc3["gm"] * scale["MC3"], "gds_t_s": mt["gds"] * scale["MT"],
        "c_cmc_f": 2 * m3["cgg_w"] * scale["M3"] + (mc3["cgg_w"] + mc3["cdd_w"]) * scale["MC3"]
        + mc["cdd_w"] * scale["MC1"] + mcl["cdd_w"] * scale["MCL"],
        "gm_lag_s": mcl["gm"] * scale["MCL"], "c_lag_gate_f": mcl["cgg_w"] * scale["MCL"],
        "cgd3_f": m3["cgd_w"] * scale["M3"], "cgd5_f": m5["cgd_w"] * scale["M5"],
        "c_cms_f": mc["cgg_w"] * scale["MC1"],
    }


def noise(cell, corner, noise_tabs, point):
    """Differential input noise at 800 kHz: the pair and the first-stage loads."""
    fets, counts, fw = cell["fets"], cell["counts"], cell["finger_w_um"]
    half = point["tail_a"] / 2
    try:
        pair = noise_tabs[("nfet", corner)].point(fets["M1"]["l_um"], fw, counts["M1"], half,
                                                   vsb=min(max(point["v_tail"], 0.0), 1.0))
        load = noise_tabs[("pfet", corner)].point(fets["M3"]["l_um"], fw, counts["M3"], half)
    except TableError as exc:
        raise SizingError(f"{corner}: {exc}") from exc
    load_at_input = load["vn_v"] * load["gm_s"] / pair["gm_s"]
    return {"pair_v": pair["vn_v"], "load_v": load_at_input,
            "total_v": math.sqrt(2 * pair["vn_v"] ** 2 + 2 * load_at_input ** 2)}


def figures(cell, corner, point, units, load_f):
    """Small-signal figures of one corner: DC gain, GBW, poles and zero, from the operating point."""
    resistors = cell["resistors"]
    sense = resistance(units, resistors["sense"])
    cc = cell["cc"]["units"] * units["mim_f"]
    rz = resistance(units, resistors["rz"])
    first = point["gm1_s"] / (point["gds1_s"] + point["gds3_s"])
    second = point["gm5_s"] / (point["gds5_s"] + point["gds6_s"] + 1 / sense)
    c_out = load_f + point["c_own_f"] + cell["cs"]["units"] * units["mim_f"]
    c_d1 = point["c_d1_f"]
    gm5 = point["gm5_s"]
    p2 = gm5 * cc / (2 * math.pi * (c_d1 * c_out + cc * (c_d1 + c_out)))
    lead = rz - 1 / gm5
    zero = 1 / (2 * math.pi * cc * lead) if lead > 0 else -1 / (2 * math.pi * cc * -lead)
    # The CMFB pair's sources sit on their own tails with the degeneration between them, so each
    # moves gm_c / (1 + gm_c R / 2) per volt across its gates. The CMFB moves both loads' current by
    # gm3 gm_eff / (2 gm_c3) per volt at the pins, which the second stages turn into output as they
    # do the pair's gm1. The input common mode reaches the first-stage drains only through the
    # tail's output conductance, in the sense that raises the outputs.
    # Each degenerated source follows its gate, so the body effect adds to
    # the degeneration. The lag pair adds its gm at DC and drops out above
    # its low-pass, so cmfb_scale is the degenerated pair's alone and
    # cmfb_dc_scale both.
    degeneration = 2 * resistance(units, resistors["degeneration"])
    gm_c = point["gm_c_s"] / (1 + (point["gm_c_s"] + point["gmbs_c_s"]) * degeneration / 2)
    cmfb_scale = point["gm3_s"] * gm_c / (2 * point["gm_c3_s"] * point["gm1_s"])
    lag_ohm = resistance(units, resistors["lag"])
    c_lag = cell["lag"]["units"] * units["mim_f"] + point["c_lag_gate_f"]
    return {
        "degeneration_ohm": degeneration, "gm_c_eff_s": gm_c, "gm_lag_s": point["gm_lag_s"],
        "lag_ohm": lag_ohm, "c_lag_f": c_lag, "lag_pole_hz": 1 / (2 * math.pi * lag_ohm * c_lag),
        "cmfb_scale": cmfb_scale, "cmfb_dc_scale": cmfb_scale * (1 + point["gm_lag_s"] / gm_c),
        "cmfb_pole_hz": point["gm_c3_s"] / (2 * math.pi * point["c_cmc_f"]),
        "cm_input_gain": -point["gds_t_s"] / (2 * point["gm1_s"]),
        "dc_gain_db": 20 * math.log10(first * second), "first_gain": first, "second_gain": second,
        "cm_gain": point["gds_t_s"] / (2 * point["gm1_s"]) * first * second,
        "gbw_hz": point["gm1_s"] / (2 * math.pi * cc), "p2_hz": p2, "zero_hz": zero,
        "p3_hz": 1 / (2 * math.pi * rz * c_d1), "cc_f": cc, "rz_ohm": rz, "c_out_f": c_out,
        "riso_ohm": resistance(units, resistors["riso"]), "sense_ohm": sense,
    }


def response(row, freqs):
    """Open-loop gain of the two-pole model with its zero and third pole."""
    a0 = 10 ** (row["dc_gain_db"] / 20)
    p1 = row["gbw_hz"] / a0
    values = []
    for f in freqs:
        s = 1j * f
        gain = a0 / (1 + s / p1) / (1 + s / row["p2_hz"]) / (1 + s / row["p3_hz"])
        gain *= (1 + s / row["zero_hz"])
        values.append(gain)
    return values


def cmfb_response(row, freqs):
    """The CMFB's loop in the open op-amp: its scale times the main path, with its control node's pole and the lag pair."""
    ratio = row["gm_lag_s"] / row["gm_c_eff_s"]
    return [row["cmfb_scale"] * gain * (1 + ratio / (1 + 1j * f / row["lag_pole_hz"])) / (1 + 1j * f / row["cmfb_pole_hz"])
            for f, gain in zip(freqs, response(row, freqs))]


def unity(row, path=response):
    """Unity-gain frequency and phase margin of a path of the model, by bisection on a log scale."""
    low, high = 1e3, 1e10
    if abs(path(row, [high])[0]) > 1:
        raise SizingError("the op-amp model has gain above 10 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(path(row, [middle])[0]) > 1:
            low = middle
        else:
            high = middle
    gain = path(row, [low])[0]
    lag = -math.degrees(math.atan2(gain.imag, gain.real))
    lag = lag % 360
    return low, 180 - lag


def current(cell, point, units, vdd):
    divider = 2 * resistance(units, cell["resistors"]["divider"])
    return point["iref_a"] + point["tail_a"] + 2 * point["sink_a"] + point["cmfb_a"] + vdd / divider + units["pullup_a"]


# the cell

def counts_for(settings, targets):
    """Finger counts of the mirrors from the currents, and the loads from the tail over the CMFB's tail."""
    iref = settings["iref_a"]
    reference = settings["reference_fingers"]

    def whole(current, name):
        count = round(current / iref * reference)
        if count < 1:
            raise SizingError(f"{name}: {current:.3g} A is under one finger at {iref:.3g} A for {reference}")
        return count

    counts = {"MB": reference, "MT": whole(settings["tail_a"], "tail"),
              "M6": whole(targets["output_stage_a"], "output sink"),
              "MC1": settings["fets"]["MC1"]["fingers"], "MC3": settings["fets"]["MC3"]["fingers"],
              "MCL": settings["fets"]["MCL"]["fingers"]}
    # the CMFB's tail: the lag pair's share, and the rest split under the degenerated pair's sources
    cmfb = whole(targets["cmfb_a"], "CMFB tail")
    share = settings["lag_share"]
    counts["MCTL"] = round(cmfb * share)
    counts["MCT"] = cmfb - counts["MCTL"]
    if not 0 < share < 1 or abs(cmfb * share - counts["MCTL"]) > 1e-9 or counts["MCT"] % 2 or not counts["MCTL"]:
        raise SizingError(f"a CMFB tail of {cmfb} fingers does not give {share:g} of it to the lag pair "
                          f"and an even rest to the degenerated pair")
    load = counts["MT"] / cmfb * counts["MC3"]
    if abs(load - round(load)) > 1e-9:
        raise SizingError(f"the loads would need {load:g} fingers, which is not whole")
    counts["M3"] = round(load)
    return counts


def build_cell(settings, counts, m1, m5, cc_units, rz_l_um, riso_l_um):
    fets = {name: dict(spec) for name, spec in settings["fets"].items()}
    fets["M1"]["fingers"], fets["M5"]["fingers"] = m1, m5
    resistors = {name: {k: v for k, v in spec.items() if k != "least_l_um"}
                 for name, spec in settings["resistors"].items()}
    resistors["rz"].update(segment_l_um=rz_l_um, segments=1)
    resistors["riso"].update(segment_l_um=riso_l_um, segments=1)
    return {
        "cell": settings["cell"], "finger_w_um": settings["finger_w_um"], "iref_a": settings["iref_a"],
        "reference_fingers": settings["reference_fingers"],
        "ratios": {"tail": counts["MT"] / counts["MB"], "sink": counts["M6"] / counts["MB"],
                   "cmfb_tail": counts["MCT"] / counts["MB"], "lag_tail": counts["MCTL"] / counts["MB"],
                   "load": counts["M3"] / counts["MC3"]},
        "fets": fets, "counts": {**counts, "M1": m1, "M5": m5},
        "resistors": resistors, "cc": {"unit_um": settings["cc_unit_um"], "units": cc_units},
        "cs": {"unit_um": settings["cc_unit_um"], "units": settings["sense_cap_units"]},
        "lag": {"unit_um": settings["cc_unit_um"], "units": settings["lag_cap_units"]},
    }


def size(settings, targets, tabs, noise_tabs, units, vdd, corners=None):
    """The op-amp for the co-design's targets.

    The pair takes the fewest fingers whose noise, with the loads', fits the
    share at the noise corner; the output device the fewest fingers that
    reach the target gm/ID at the current corner; Cc the units that put the
    GBW at its target, raised by the loop-gain allowance, where it is least
    (or at tt 27 C); Rz the zero on p2 at tt 27 C.
    """
    corners = corners or [corner.name for corner in TABLE_CORNERS]
    counts = counts_for(settings, targets)
    noise_corner = targets["noise_corner"]
    share = targets["noise_share_v"] * settings["noise_fraction"]
    rz0 = settings["resistors"]["rz"]["least_l_um"]
    riso_l = length_for(units[NOMINAL], settings["resistors"]["riso"]["w_um"], targets["riso_ohm"],
                        settings["resistors"]["riso"]["least_l_um"])

    def cell_with(m1, m5, cc_units=1, rz_l=rz0):
        return build_cell(settings, counts, m1, m5, cc_units, rz_l, riso_l)

    # output device for its gm/ID where current costs most
    current_corner = settings["output_corner"]
    m5 = None
    for fingers in range(2, settings["most_fingers"] + 1, 2):
        point = operating_point(cell_with(counts["MT"], fingers), current_corner, tabs, units[current_corner], vdd)
        if point["gm5_s"] / point["sink_a"] >= settings["output_gm_id"]:
            m5 = fingers
            break
    if m5 is None:
        raise SizingError(f"the output device does not reach gm/ID {settings['output_gm_id']} at {current_corner}")

    # input pair by its noise
    m1 = None
    for fingers in range(2, settings["most_fingers"] + 1, 2):
        cell = cell_with(fingers, m5)
        point = operating_point(cell, noise_corner, tabs, units[noise_corner], vdd)
        if noise(cell, noise_corner, noise_tabs, point)["total_v"] <= share:
            m1 = fingers
            break
    if m1 is None:
        raise SizingError(f"no pair of up to {settings['most_fingers']} fingers meets {share * 1e9:.1f} nV/rtHz "
                          f"at {noise_corner}")

    # Cc for the GBW, Rz for the zero on p2
    cell = cell_with(m1, m5)
    points = {c: operating_point(cell, c, tabs, units[c], vdd) for c in corners}
    per_unit = {c: points[c]["gm1_s"] / (2 * math.pi * units[c]["mim_f"]) for c in corners}
    at = settings["gbw_at"]
    if at == "least":
        gbw_corner, gm_per_unit = pick(per_unit, greatest=False)
    else:
        gbw_corner, gm_per_unit = at, per_unit[at]
    gbw = targets["gbw_hz"] * 10 ** (settings["loop_gain_allowance_db"] / 20)
    cc_units = max(1, math.floor(gm_per_unit / gbw))
    cell = cell_with(m1, m5, cc_units)
    nominal = points[NOMINAL]
    shape = figures(cell, NOMINAL, nominal, units[NOMINAL], targets["load_f"])
    rz = (1 + shape["c_out_f"] / (settings["zero_over_p2"] * shape["cc_f"])) / nominal["gm5_s"]
    rz_l = length_for(units[NOMINAL], settings["resistors"]["rz"]["w_um"], rz, rz0)
    cell = cell_with(m1, m5, cc_units, rz_l)

    rows = {}
    for c in corners:
        row = {**points[c], **figures(cell, c, points[c], units[c], targets["load_f"])}
        row.update({f"noise_{k}": v for k, v in noise(cell, c, noise_tabs, points[c]).items()})
        row["ugf_hz"], row["pm_deg"] = unity(row)
        row["cmfb_ugf_hz"], row["cmfb_pm_deg"] = unity(row, cmfb_response)
        row["current_a"] = current(cell, points[c], units[c], vdd)
        rows[c] = row
    cell["corners"] = rows
    cell["gbw_corner"] = gbw_corner
    cell["targets"] = targets_check(cell, targets, noise_corner)
    return cell


def targets_check(cell, targets, noise_corner):
    rows = cell["corners"]
    gain_corner, gain = pick({c: r["dc_gain_db"] for c, r in rows.items()}, greatest=False)
    gbw_low_corner, gbw_low = pick({c: r["gbw_hz"] for c, r in rows.items()}, greatest=False)
    gbw_high_corner, gbw_high = pick({c: r["gbw_hz"] for c, r in rows.items()})
    current_corner, current_a = pick({c: r["current_a"] for c, r in rows.items()})
    return {
        "dc_gain_db": {"least": gain, "at": gain_corner, "limit": targets["dc_gain_db"],
                       "meets": gain >= targets["dc_gain_db"]},
        "gbw_hz": {"least": gbw_low, "least_at": gbw_low_corner, "greatest": gbw_high,
                   "greatest_at": gbw_high_corner, "target": targets["gbw_hz"]},
        "noise_v": {"value": rows[noise_corner]["noise_total_v"], "at": noise_corner,
                    "limit": targets["noise_share_v"], "meets": rows[noise_corner]["noise_total_v"] <= targets["noise_share_v"]},
        "current_a": {"greatest": current_a, "at": current_corner, "limit": targets["current_a"],
                      "meets": current_a <= targets["current_a"]},
    }


def macromodel(base, row, cx_f=None):
    """The full model's op-amp at one corner from the sized cell's figures, its CMFB and common mode too."""
    return replace(base, gbw_hz=row["gbw_hz"], dc_gain=10 ** (row["dc_gain_db"] / 20), p2_hz=row["p2_hz"],
                   zero_hz=row["zero_hz"], p3_hz=row["p3_hz"], cx=cx_f if cx_f is not None else base.cx,
                   riso=row["riso_ohm"], cm_input_gain=row["cm_input_gain"], cmfb_scale=row["cmfb_scale"],
                   cmfb_pole_hz=row["cmfb_pole_hz"])


def table(cell):
    keys = (("dc_gain_db", "A0 dB", 1, "{:6.1f}"), ("gbw_hz", "GBW MHz", 1e-6, "{:7.1f}"),
            ("p2_hz", "p2 MHz", 1e-6, "{:6.1f}"), ("zero_hz", "z MHz", 1e-6, "{:6.1f}"),
            ("p3_hz", "p3 MHz", 1e-6, "{:6.0f}"), ("ugf_hz", "UGF MHz", 1e-6, "{:7.1f}"),
            ("pm_deg", "PM deg", 1, "{:6.1f}"), ("noise_total_v", "vn nV", 1e9, "{:6.2f}"),
            ("current_a", "I uA", 1e6, "{:6.1f}"))
    lines = [f"{'corner':<9}" + "".join(f"{label:>9}" for _, label, _, _ in keys)]
    for corner, row in cell["corners"].items():
        lines.append(f"{corner:<9}" + "".join(f"{fmt.format(row[key] * scale):>9}" for key, _, scale, fmt in keys))
    return "\n".join(lines)


def in_network(data, design, tabs, units, cell):
    """The sized op-amp in the block's full model at every corner: margins, loop gain at the IF and zero ratio.

    The network, the OTA's levers and its operating gm R1 are the co-design's
    choice from design.json. The margins and the loop gain take the op-amp
    as its own small-signal circuit, whose output stage the network loads
    through Riso, read by the loop-gain bench's probe; they agree with the
    transistor bench in the differential half (the loop-gain note). The zero
    ratio still takes the cell's two-pole model with its zero, third pole,
    Riso and input capacitance, as the co-design does.
    """
    from subris.equations import filtering_tia as tia
    from subris.equations import full_model as fm
    from subris.sizing import codesign

    chosen = design["codesign"]["chosen"]
    context = codesign.Context(data, tabs, units, units[NOMINAL]["mim_f"])
    caps = design["banks"]["switch_caps"]
    context.use_switches(caps["n_f"], caps["x_f"])
    levers = codesign.Levers(**chosen["levers"])
    network = chosen["network"]
    context._solved[levers] = tia.Network(network["r1_ohm"], network["r2_ohm"], network["c1_f"],
                                          network["c2_f"], network["rd_ohm"])
    base = context.opamp(levers)
    models = {corner: macromodel(base, row, row["c_in_f"]) for corner, row in cell["corners"].items()}
    cells = fm.OpAmpCell.of_sized(cell)
    gm_r1 = chosen["gm_r1"]
    rows = codesign.margins(context, levers, gm_r1, cells, codesign.CELL_MARGIN_HZ)
    least, binding, per_corner = context.least(levers, models, every=True)
    for corner, row in rows.items():
        row["least_gm_r1"] = per_corner[corner]
        row["zero_ratio"] = context.ratio(levers, corner, gm_r1, models)
    loop_corner, loop_db = pick({c: r["loop_if_db"] for c, r in rows.items()}, greatest=False)
    dm_corner, pm_dm = pick({c: r["pm_dm_deg"] for c, r in rows.items()}, greatest=False)
    cm_corner, pm_cm = pick({c: r["pm_cm_deg"] for c, r in rows.items()}, greatest=False)
    least_loop = data["codesign"]["least_loop_gain_db"]
    return codesign.plain({
        "gm_r1": gm_r1, "corners": rows, "least_gm_r1": least, "binding_corner": binding,
        "zero_ratio_holds": least <= gm_r1,
        "loop_if_db": {"least": loop_db, "at": loop_corner, "limit": least_loop, "meets": loop_db >= least_loop},
        "pm_dm_deg": {"least": pm_dm, "at": dm_corner}, "pm_cm_deg": {"least": pm_cm, "at": cm_corner},
        "stable": all(r["stable_dm"] and r["stable_cm"] for r in rows.values()),
    })


def network_table(block):
    lines = [f"{'corner':<9}{'T(IF) dB':>9}{'PM dm':>8}{'PM cm':>8}{'gmR1*':>8}{'wz/wo':>8}{'stable':>8}"]
    for corner, row in block["corners"].items():
        lines.append(f"{corner:<9}{row['loop_if_db']:9.2f}{row['pm_dm_deg']:8.1f}{row['pm_cm_deg']:8.1f}"
                     f"{row['least_gm_r1']:8.2f}{row['zero_ratio']:8.2f}"
                     f"{'yes' if row['stable_dm'] and row['stable_cm'] else 'no':>8}")
    return "\n".join(lines)
