"""The network of a target: solved, checked and written into build/design.json."""

import json
import math
import os
from pathlib import Path

from subris.equations import filtering_tia as tia
from subris.equations import first_order_tia

PASS_BAND_HZ = (200e3,)


def request(data, gm=None):
    """The inversion's request; gm is left for tia.place unless given."""
    top, network = data["target"], data["network"]
    split = "c2" if "c2_f" in network else "r2"
    return tia.Request(
        cutoff_hz=top["cutoff_hz"], q=top["q"], if_hz=top["if_hz"], rd_ohm=network["rd_ohm"],
        design_gm_s=gm, split=split,
        split_value=network["c2_f"] if split == "c2" else network["r2_ohm"],
        cutoff_is=top.get("cutoff_is", "f3db"), zt_dbohm=top.get("zt_dbohm"), r1_ohm=network.get("r1_ohm"))


def filtering(data, mim_unit_f):
    """Every figure of the solved network, in the units that its keys name."""
    banks_target = data["banks"]
    network, gm = tia.place(request(data), data["ota"]["gm_margin"])
    wo, q, wz = tia.wo_q_wz(network, gm)
    least = tia.least_gm(network, gm)
    if_hz = data["target"]["if_hz"]
    full_code = tia.full_code_capacitance(network, banks_target["k_max"])
    unit_area = banks_target["mim_unit_um"] ** 2
    rdc = tia.rdc_for_doublet(network, data["ota"]["rdc_doublet_max_hz"])
    effect = tia.rdc_effect_db(network, gm, rdc, PASS_BAND_HZ + (if_hz,))
    return tia.as_dict(network) | {
        "design_gm_s": gm,
        "fo_hz": wo / (2 * math.pi),
        "q": q,
        "fz_hz": wz / (2 * math.pi),
        "zero_ratio": wz / wo,
        "f3db_hz": tia.f3db_hz(tia.closed_form, network, gm),
        "zt_if_dbohm": tia.zt_dbohm(tia.closed_form, network, gm, if_hz),
        "least_gm_s": least,
        "least_gm_r1": least * network.r1,
        "banks": tia.banks(network, banks_target["k_min"], banks_target["k_max"], banks_target["bits"],
                           banks_target["max_step"]),
        "full_code_f": full_code,
        "mim_unit_f": mim_unit_f,
        "full_code_plate_um2": full_code / mim_unit_f * unit_area,
        "noise_if_a": tia.input_noise(network, gm, if_hz),
        "rdc": {"least_ohm": rdc, "doublet_max_hz": data["ota"]["rdc_doublet_max_hz"],
                "effect_db": {f"{f:.0f}": float(value) for f, value in zip(PASS_BAND_HZ + (if_hz,), effect)}},
    }


def first_order(data):
    top = data["target"]
    network = first_order_tia.invert(top["cutoff_hz"], top["if_hz"], top["zt_dbohm"])
    return {"r1_ohm": network.r1, "c1_f": network.c1, "f3db_hz": first_order_tia.cutoff_hz(network),
            "zt_if_dbohm": 20 * math.log10(abs(first_order_tia.response(network, top["if_hz"])))}


def table(data, network):
    """The solved network as a plain text table."""
    top = data["target"]
    rows = [("R1", network["r1_ohm"] / 1e3, "kohm"), ("C1", network["c1_f"] * 1e12, "pF")]
    if top["block"] == "filtering_tia":
        rows[1:1] = [("R2", network["r2_ohm"] / 1e3, "kohm")]
        rows += [
            ("C2 (each of two)", network["c2_f"] * 1e12, "pF"),
            ("Rd", network["rd_ohm"] / 1e3, "kohm"),
            ("fo", network["fo_hz"] / 1e6, "MHz"),
            ("Q", network["q"], ""),
            ("design gm (margin times least)", network["design_gm_s"] * 1e3, "mS"),
            ("wz/wo at the design gm", network["zero_ratio"], ""),
            ("least gm for wz/wo = 10", network["least_gm_s"] * 1e3, "mS"),
            ("least gm R1", network["least_gm_r1"], ""),
            ("C1 bank fixed / LSB", f"{network['banks']['c1']['fixed_f'] * 1e12:.3f} / "
                                    f"{network['banks']['c1']['lsb_f'] * 1e12:.3f}", "pF"),
            ("C2 bank fixed / LSB", f"{network['banks']['c2']['fixed_f'] * 1e12:.3f} / "
                                    f"{network['banks']['c2']['lsb_f'] * 1e12:.3f}", "pF"),
            ("bank step", network["banks"]["step"] * 100, "%"),
            ("banks at full code", network["full_code_f"] * 1e12, "pF"),
            ("banks' MIM at full code", network["full_code_plate_um2"] / 1e6, "mm2"),
        ]
        rows += [(f"{name.upper()} noise at the IF", value * 1e12, "pA/rtHz")
                 for name, value in network["noise_if_a"].items()]
        rows += [(f"RDC = {network['rdc']['least_ohm'] / 1e6:.2f} Mohm at {float(f) / 1e3:.0f} kHz", value, "dB")
                 for f, value in network["rdc"]["effect_db"].items()]
    rows += [("-3 dB frequency", network["f3db_hz"] / 1e6, "MHz"),
             ("transimpedance at the IF", network["zt_if_dbohm"], "dBohm")]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{top['name']} ({top['block']})"]
    for name, value, unit in rows:
        shown = value if isinstance(value, str) else f"{value:.4g}"
        lines.append(f"  {name:<{width}}  {shown} {unit}".rstrip())
    return "\n".join(lines)


def write(path, data, source, network):
    """A fresh design.json holding the target and its network, replaced in one step."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    design = {"generator": "subris solve", "source": str(source), "target": data["target"], "solved_from": data,
              "network": network}
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    os.replace(partial, path)
    return design
