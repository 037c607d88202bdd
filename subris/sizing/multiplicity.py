"""Mirror ratios and unit counts of design.json turned into device multiplicities."""

import math

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = {0.35: "sky130_fd_pr__res_high_po_0p35", 0.69: "sky130_fd_pr__res_high_po_0p69",
       1.41: "sky130_fd_pr__res_high_po_1p41", 2.85: "sky130_fd_pr__res_high_po_2p85",
       5.73: "sky130_fd_pr__res_high_po_5p73"}


class MultiplicityError(ValueError):
    pass


def _whole(value, what):
    count = round(value)
    if count < 1 or not math.isclose(count, value, rel_tol=1e-9, abs_tol=1e-9):
        raise MultiplicityError(f"{what} is {value}, which is not a whole number of units")
    return count


def ota_devices(ota):
    """Every device of the feedback OTA, with its finger or unit count.

    The reference branch carries reference_fingers fingers; each main device
    carries ratio times as many, so the halves carry ratio times the
    reference current at the replica's current density.
    """
    finger_w = ota["finger_w_um"]
    length = ota["l_um"]
    unit = ota["unit_fingers"]
    reference = _whole(ota["mirror"]["reference_fingers"], "reference fingers")
    main = _whole(ota["mirror"]["ratio"] * reference, "main device fingers")
    if main % unit:
        raise MultiplicityError(f"{main} main fingers do not split into units of {unit}")
    loop = ota["loop"]
    mirror_n = _whole(loop["n_ratio"] * reference, "replica mirror fingers")
    diode_p = _whole(loop["p_fingers"], "loop diode fingers")
    output_p = _whole(loop["p_ratio"] * diode_p, "loop output fingers")

    def fet(name, model, d, g, s, b, fingers, l_um=length):
        return {"name": name, "kind": "fet", "model": model, "d": d, "g": g, "s": s, "b": b,
                "w": finger_w, "l": l_um, "m": fingers}

    devices = []
    for half in ("p", "n"):
        devices.append(fet(f"MN_{half}", NFET, f"out_{half}", f"in_{half}", "vss", "vss", main))
        devices.append(fet(f"MP_{half}", PFET, f"out_{half}", f"gp_{half}", "vdd", "vdd", main))
    devices += [
        fet("MPD", PFET, "dref", "iref", "vdd", "vdd", reference),
        fet("MND", NFET, "dref", "dref", "vss", "vss", reference, loop["l_um"]),
        fet("MNM", NFET, "gl", "dref", "vss", "vss", mirror_n, loop["l_um"]),
        fet("MPM", PFET, "gl", "gl", "vdd", "vdd", diode_p),
        fet("MPO", PFET, "iref", "gl", "vdd", "vdd", output_p),
    ]

    for key, nets in (("rdc", ("out_{h}", "in_{h}")), ("rb", ("iref", "gp_{h}"))):
        res = ota[key]
        if res["w_um"] not in RES:
            raise MultiplicityError(f"{key}: no res_high_po of width {res['w_um']} um")
        segments = _whole(res["segments"], f"{key} segments")
        for half in ("p", "n"):
            a, b = (n.format(h=half) for n in nets)
            devices.append({"name": f"{key.upper()}_{half}", "kind": "res", "model": RES[res["w_um"]],
                            "a": a, "b": b, "sub": "vss", "w": res["w_um"], "l": res["segment_l_um"],
                            "segments": segments})

    for key, nets in (("cls", ("gp_{h}", "in_{h}")),):
        cap = ota[key]
        units = _whole(cap["units"], f"{key} units")
        for half in ("p", "n"):
            top, bottom = (n.format(h=half) for n in nets)
            devices.append({"name": f"{key.upper()}_{half}", "kind": "mim", "model": MIM,
                            "top": top, "bottom": bottom, "w": cap["unit_um"], "l": cap["unit_um"],
                            "m": units})
    cc = ota["cc"]
    devices.append({"name": "CC", "kind": "mim", "model": MIM, "top": "iref", "bottom": "vdd",
                    "w": cc["unit_um"], "l": cc["unit_um"], "m": _whole(cc["units"], "cc units")})
    return devices


def _res(name, res, a, b):
    if res["w_um"] not in RES:
        raise MultiplicityError(f"{name}: no res_high_po of width {res['w_um']} um")
    return {"name": name, "kind": "res", "model": RES[res["w_um"]], "a": a, "b": b, "sub": "vss",
            "w": res["w_um"], "l": res["segment_l_um"], "segments": _whole(res["segments"], f"{name} segments")}


def opamp_devices(opamp):
    """Every device of the feed-forward op-amp, with its finger or unit count.

    The tail, the output sinks and the CMFB tail mirror the reference diode
    by their current ratios; the first-stage loads mirror the CMFB's diode.
    out_p is the output that falls when in_p rises.
    """
    finger_w = opamp["finger_w_um"]
    reference = _whole(opamp["reference_fingers"], "reference fingers")
    ratios = opamp["ratios"]
    fets = opamp["fets"]

    def fingers(name):
        return _whole(fets[name]["fingers"], f"{name} fingers")

    def mirrored(name, ratio_key, base):
        return _whole(ratios[ratio_key] * base, f"{name} fingers")

    counts = {
        "MB": reference,
        "MT": mirrored("MT", "tail", reference),
        "M6": mirrored("M6", "sink", reference),
        "MCT": mirrored("MCT", "cmfb_tail", reference),
        "MCTL": mirrored("MCTL", "lag_tail", reference),
        "M1": fingers("M1"), "M5": fingers("M5"), "MC1": fingers("MC1"), "MC3": fingers("MC3"),
        "MCL": fingers("MCL"),
    }
    counts["M3"] = mirrored("M3", "load", counts["MC3"])
    # the CMFB pair's tail split in two, one under each source
    if counts["MCT"] % 2:
        raise MultiplicityError(f"the CMFB's tail of {counts['MCT']} fingers does not split in two")
    counts["MCT_a"] = counts["MCT"] // 2

    def fet(name, model, d, g, s, b, kind):
        spec = fets[kind.removesuffix("_a")]
        width = spec.get("w_um", finger_w)
        count = counts[kind] if kind in counts else _whole(spec.get("fingers", 1), f"{name} fingers")
        return {"name": name, "kind": "fet", "model": model, "d": d, "g": g, "s": s, "b": b,
                "w": width, "l": spec["l_um"], "m": count}

    devices = [
        fet("M1_p", NFET, "d1_p", "in_p", "tail", "vss", "M1"),
        fet("M1_n", NFET, "d1_n", "in_n", "tail", "vss", "M1"),
        fet("MT", NFET, "tail", "iref", "vss", "vss", "MT"),
        fet("M3_p", PFET, "d1_p", "cmc", "vdd", "vdd", "M3"),
        fet("M3_n", PFET, "d1_n", "cmc", "vdd", "vdd", "M3"),
        fet("M5_p", PFET, "o_p", "d1_n", "vdd", "vdd", "M5"),
        fet("M5_n", PFET, "o_n", "d1_p", "vdd", "vdd", "M5"),
        fet("M6_p", NFET, "o_p", "iref", "vss", "vss", "M6"),
        fet("M6_n", NFET, "o_n", "iref", "vss", "vss", "M6"),
        fet("MB", NFET, "iref", "iref", "vss", "vss", "MB"),
        fet("MC1", NFET, "cmc", "cms", "ctail_a", "vss", "MC1"),
        fet("MC2", NFET, "cf", "cmr", "ctail_b", "vss", "MC1"),
        fet("MCT_a", NFET, "ctail_a", "iref", "vss", "vss", "MCT_a"),
        fet("MCT_b", NFET, "ctail_b", "iref", "vss", "vss", "MCT_a"),
        fet("MC1L", NFET, "cmc", "cmsl", "ctail_l", "vss", "MCL"),
        fet("MC2L", NFET, "cf", "cmrl", "ctail_l", "vss", "MCL"),
        fet("MCTL", NFET, "ctail_l", "iref", "vss", "vss", "MCTL"),
        fet("MC3", PFET, "cmc", "cmc", "vdd", "vdd", "MC3"),
        fet("MC4", PFET, "cf", "cf", "vdd", "vdd", "MC3"),
        fet("MSD", NFET, "su", "cms", "vss", "vss", "MSD"),
        fet("MSL", PFET, "su", "vss", "vdd", "vdd", "MSL"),
        fet("MSX_p", NFET, "vdd", "su", "in_p", "vss", "MSX"),
        fet("MSX_n", NFET, "vdd", "su", "in_n", "vss", "MSX"),
    ]

    resistors = opamp["resistors"]
    for half, other in (("p", "n"), ("n", "p")):
        devices.append(_res(f"RZ_{half}", resistors["rz"], f"d1_{other}", f"zc_{half}"))
        devices.append(_res(f"RISO_{half}", resistors["riso"], f"o_{half}", f"out_{half}"))
        devices.append(_res(f"RS_{half}", resistors["sense"], f"out_{half}", "cms"))
    devices.append(_res("RV_t", resistors["divider"], "vdd", "cmr"))
    devices.append(_res("RV_b", resistors["divider"], "cmr", "vss"))
    devices.append(_res("RG_a", resistors["degeneration"], "ctail_a", "cdm"))
    devices.append(_res("RG_b", resistors["degeneration"], "ctail_b", "cdm"))
    # The lag pair sees the difference of the sense node and the divider through one low-pass, half
    # of its resistor on each side and CL between them, so that the divider's supply ripple reaches
    # it no sooner than the sense node does.
    lag = resistors["lag"]
    if lag["segments"] % 2:
        raise MultiplicityError(f"the lag resistor's {lag['segments']} segments do not split in two")
    half_lag = {**lag, "segments": lag["segments"] // 2}
    devices.append(_res("RL_a", half_lag, "cms", "cmsl"))
    devices.append(_res("RL_b", half_lag, "cmr", "cmrl"))

    cc, cs = opamp["cc"], opamp["cs"]
    units = _whole(cc["units"], "cc units")
    sense_units = _whole(cs["units"], "cs units")
    for half in ("p", "n"):
        # bottom plates on the nets that are driven hard
        devices.append({"name": f"CC_{half}", "kind": "mim", "model": MIM, "top": f"zc_{half}", "bottom": f"o_{half}",
                        "w": cc["unit_um"], "l": cc["unit_um"], "m": units})
        devices.append({"name": f"CS_{half}", "kind": "mim", "model": MIM, "top": "cms", "bottom": f"out_{half}",
                        "w": cs["unit_um"], "l": cs["unit_um"], "m": sense_units})
    lag_cap = opamp["lag"]
    devices.append({"name": "CL", "kind": "mim", "model": MIM, "top": "cmsl", "bottom": "cmrl",
                    "w": lag_cap["unit_um"], "l": lag_cap["unit_um"], "m": _whole(lag_cap["units"], "lag units")})
    return devices
