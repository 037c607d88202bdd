"""Target files: reading and checking."""

import math
import tomllib
from pathlib import Path

BLOCKS = ("filtering_tia", "first_order_tia")

# ranges that the equation layer accepts, as the README gives them
CUTOFF_HZ = (0.5e6, 5e6)
ZT_DBOHM = (70.0, 90.0)
Q_RANGE = (0.5, 3.0)
VDD = (3.0, 3.6)

POSITIVE = "positive"
NON_NEGATIVE = "non-negative"
WHOLE = "whole"
NAME = "name"
POSITIVE_LIST = "list of positive numbers"
NON_NEGATIVE_LIST = "list of non-negative numbers"
WHOLE_LIST = "list of whole numbers"

COMMON = {"name": NAME, "block": NAME, "if_hz": POSITIVE, "cutoff_hz": POSITIVE, "vdd": POSITIVE}
SECTIONS = {
    "first_order_tia": {
        "target": (COMMON | {"zt_dbohm": POSITIVE}, {}),
    },
    "filtering_tia": {
        "target": (COMMON | {"q": POSITIVE}, {"zt_dbohm": POSITIVE, "cutoff_is": NAME}),
        "network": ({"rd_ohm": NON_NEGATIVE},
                    {"c2_f": POSITIVE, "r2_ohm": POSITIVE, "r1_ohm": POSITIVE}),
        "banks": ({"bits": WHOLE, "k_min": POSITIVE, "k_max": POSITIVE, "max_step": POSITIVE,
                   "mim_unit_um": POSITIVE, "switch_l_um": POSITIVE, "switch_nfet_w_um": POSITIVE,
                   "switch_pfet_w_um": POSITIVE, "switch_units_per_finger": WHOLE}, {}),
        "ota": ({key: POSITIVE for key in (
            "gm_margin", "max_density_a_per_um", "current_budget_a", "finger_w_um", "unit_fingers", "reference_fingers",
            "rdc_doublet_max_hz", "rb_min_omega_rc", "res_w_um", "res_segment_l_um", "mim_unit_um",
            "cc_units", "gm_r1_floor", "loop_l_um")} | {"floor_allowance": NON_NEGATIVE, "cell": NAME},
                {"well_drive": NON_NEGATIVE, "well_junction_f_per_um": POSITIVE}),
        "opamp": ({key: POSITIVE for key in (
            "input_pair_a", "cmfb_a", "class_a_ratio", "output_gm_id", "output_own_f", "dc_gain_db", "cx_f",
            "riso_ohm", "cmfb_gain_db", "cmfb_p2_hz", "p3_hz")}, {"output_devices": WHOLE}),
        "opamp_cell": ({key: POSITIVE for key in (
            "finger_w_um", "iref_a", "tail_a", "zero_over_p2", "sense_cap_units", "reference_fingers", "pair_l_um", "load_l_um", "output_l_um", "bias_l_um",
            "cmfb_fingers", "cmfb_load_fingers", "cc_unit_um", "noise_fraction", "most_fingers", "res_w_um",
            "res_segment_l_um", "sense_segments", "divider_segments", "cmfb_degeneration_l_um", "rz_w_um", "riso_w_um", "least_res_l_um",
            "pullup_w_um", "pullup_l_um", "follower_w_um", "follower_l_um", "detector_w_um", "detector_l_um",
            "lag_fingers", "lag_share", "lag_segments", "lag_cap_units")}
            | {"cell": NAME, "output_corner": NAME, "gbw_at": NAME, "loop_gain_allowance_db": NON_NEGATIVE}, {}),
        "codesign": ({"l_um": POSITIVE_LIST, "fingers": WHOLE_LIST, "cls_units": WHOLE_LIST,
                      "gp_dm_s": NON_NEGATIVE_LIST, "gbw_hz": POSITIVE_LIST, "p2_hz": POSITIVE_LIST,
                      "zero_at": NON_NEGATIVE_LIST, "cmfb_gbw_hz": POSITIVE_LIST,
                      "cm_input_gain": NON_NEGATIVE_LIST, "c2_f": POSITIVE_LIST,
                      "rd_ohm": NON_NEGATIVE_LIST, "reference_opamp": NON_NEGATIVE_LIST,
                      "bias_a": POSITIVE, "block_limit_a": POSITIVE, "current_tolerance": NON_NEGATIVE,
                      "loop_gain_allowance_db": NON_NEGATIVE, "n_swing_limit_v": POSITIVE, "gbw_spread": NON_NEGATIVE,
                      "margin_sides": NAME, "least_loop_gain_db": POSITIVE, "vod_pp": POSITIVE,
                      "noise_limit_a": POSITIVE, "area_limit_um2": POSITIVE}, {}),
    },
}


class TargetError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"target file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise TargetError(f"{path}: {exc}") from exc
    check(data, path.name)
    return data


def _value(where, section, key, value, kind):
    label = f"{where}: [{section}] {key}"
    if kind in (POSITIVE_LIST, NON_NEGATIVE_LIST, WHOLE_LIST):
        if not isinstance(value, list) or not value:
            raise TargetError(f"{label} must be a non-empty {kind}, not {value!r}")
        single = {POSITIVE_LIST: POSITIVE, NON_NEGATIVE_LIST: NON_NEGATIVE, WHOLE_LIST: WHOLE}[kind]
        for item in value:
            _value(where, section, key, item, single)
        return
    if kind == NAME:
        if not isinstance(value, str) or not value:
            raise TargetError(f"{label} must be a name, not {value!r}")
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{label} must be a number, not {value!r}")
    if kind == WHOLE and (not isinstance(value, int) or value < 1):
        raise TargetError(f"{label} must be a whole number of at least 1, not {value!r}")
    if kind == POSITIVE and value <= 0:
        raise TargetError(f"{label} must be positive, not {value!r}")
    if kind == NON_NEGATIVE and value < 0:
        raise TargetError(f"{label} must not be negative, not {value!r}")


def _within(where, section, key, value, low, high, low_open=False):
    below = value <= low if low_open else value < low
    if below or value > high:
        side = "above" if low_open else "from"
        raise TargetError(f"{where}: [{section}] {key} = {value:g} is outside the accepted range "
                          f"({side} {low:g} to {high:g})")


def check(data, where="target"):
    if not isinstance(data.get("target"), dict):
        raise TargetError(f"{where}: section [target] is missing")
    block = data["target"].get("block")
    if block not in BLOCKS:
        raise TargetError(f"{where}: [target] block must be one of {', '.join(BLOCKS)}, not {block!r}")
    sections = SECTIONS[block]

    for section in data:
        if section not in sections:
            raise TargetError(f"{where}: section [{section}] is not used by a {block} target")
    for section, (required, optional) in sections.items():
        if not isinstance(data.get(section), dict):
            raise TargetError(f"{where}: section [{section}] is missing")
        for key in data[section]:
            if key not in required and key not in optional:
                raise TargetError(f"{where}: [{section}] {key} is not a known key")
        for key, kind in required.items():
            if key not in data[section]:
                raise TargetError(f"{where}: [{section}] {key} is missing")
            _value(where, section, key, data[section][key], kind)
        for key, kind in optional.items():
            if key in data[section]:
                _value(where, section, key, data[section][key], kind)

    # ranges
    top = data["target"]
    _within(where, "target", "cutoff_hz", top["cutoff_hz"], *CUTOFF_HZ)
    _within(where, "target", "vdd", top["vdd"], *VDD)
    if top["if_hz"] >= top["cutoff_hz"]:
        raise TargetError(f"{where}: [target] if_hz = {top['if_hz']:g} must lie below cutoff_hz")
    if "zt_dbohm" in top:
        _within(where, "target", "zt_dbohm", top["zt_dbohm"], *ZT_DBOHM)
    if block == "filtering_tia":
        _check_filtering(data, where)
    return data


def _check_filtering(data, where):
    top, network, banks = data["target"], data["network"], data["banks"]
    _within(where, "target", "q", top["q"], *Q_RANGE, low_open=True)
    if top.get("cutoff_is", "f3db") not in ("f3db", "fo"):
        raise TargetError(f"{where}: [target] cutoff_is must be f3db or fo, not {top['cutoff_is']!r}")
    if ("zt_dbohm" in top) == ("r1_ohm" in network):
        raise TargetError(f"{where}: give exactly one of [target] zt_dbohm and [network] r1_ohm")
    if "r1_ohm" in network:
        low, high = (10 ** (bound / 20) for bound in ZT_DBOHM)
        _within(where, "network", "r1_ohm", network["r1_ohm"], low, high)
    if ("c2_f" in network) == ("r2_ohm" in network):
        raise TargetError(f"{where}: the R2 to C2 split needs exactly one of [network] c2_f and r2_ohm")
    corners = [f"{process}_{label}" for process in ("tt", "ss", "ff") for label in ("m40c", "27c", "125c")]
    cell = data["opamp_cell"]
    if cell["gbw_at"] not in ["least"] + corners:
        raise TargetError(f"{where}: [opamp_cell] gbw_at must be least or a table corner, not {cell['gbw_at']!r}")
    if cell["output_corner"] not in corners:
        raise TargetError(f"{where}: [opamp_cell] output_corner must be a table corner, not {cell['output_corner']!r}")
    if not 0 < cell["noise_fraction"] <= 1:
        raise TargetError(f"{where}: [opamp_cell] noise_fraction must be above 0 and at most 1")
    if data["codesign"]["margin_sides"] not in ("low", "both"):
        raise TargetError(f"{where}: [codesign] margin_sides must be low or both, "
                          f"not {data['codesign']['margin_sides']!r}")
    if not banks["k_min"] < 1 < banks["k_max"]:
        raise TargetError(f"{where}: [banks] k_min and k_max must bracket 1 "
                          f"(k_min = {banks['k_min']:g}, k_max = {banks['k_max']:g})")


def override(data, setting, where="--set"):
    """A copy of a checked target with one SECTION.KEY=VALUE changed, checked again."""
    name, separator, text = setting.partition("=")
    section, dot, key = name.strip().partition(".")
    if not separator or not dot or not key:
        raise TargetError(f"{where}: {setting!r} is not SECTION.KEY=VALUE")
    try:
        value = tomllib.loads(f"value = {text.strip()}")["value"]
    except tomllib.TOMLDecodeError as exc:
        raise TargetError(f"{where}: {setting!r} has no TOML value ({exc})") from exc
    changed = {name: dict(values) if isinstance(values, dict) else values for name, values in data.items()}
    if not isinstance(changed.get(section), dict):
        raise TargetError(f"{where}: no section [{section}]")
    changed[section][key] = value
    return check(changed, where)
