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
