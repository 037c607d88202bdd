"""Target files: reading and checking."""

import tomllib
from pathlib import Path

REQUIRED = {
    "target": ("name", "if_hz", "cutoff_hz", "q", "zt_dbohm", "vdd"),
    "network": ("r1_ohm", "r2_ohm", "c1_f", "c2_f", "rd_ohm", "least_gm_s", "least_gm_r1_ohm"),
    "ota": ("cell", "gm_margin", "max_density_a_per_um", "min_l_um", "max_width_um", "current_tolerance",
            "max_cls_f", "current_budget_a", "finger_w_um", "unit_fingers",
            "reference_fingers", "rdc_doublet_max_hz", "rb_min_omega_rc", "res_w_um",
            "res_segment_l_um", "mim_unit_um", "cc_units"),
}


class TargetError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"target file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise TargetError(f"{path}: {exc}") from exc
    check(data, path.name)
    return data


def check(data, where="target"):
    for section, keys in REQUIRED.items():
        if section not in data:
            raise TargetError(f"{where}: section [{section}] is missing")
        for key in keys:
            if key not in data[section]:
                raise TargetError(f"{where}: [{section}] {key} is missing")
            value = data[section][key]
            if key in ("name", "cell"):
                if not isinstance(value, str) or not value:
                    raise TargetError(f"{where}: [{section}] {key} must be a name")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise TargetError(f"{where}: [{section}] {key} must be a positive number, not {value!r}")
    return data
