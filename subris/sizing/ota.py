"""Sizing of the class-AB feedback OTA from the gm/ID tables."""

import math

from subris.gmid.lookup import Table, TableError
from subris.sizing.corners import TABLE_CORNERS


class SizingError(RuntimeError):
    pass


def pick(per_corner, greatest=True):
    """Corner and value of the greatest (or least) figure; ties go to the first listed, NaN fails."""
    if not per_corner:
        raise SizingError("no corners to pick from")
    chosen = None
    for corner, value in per_corner.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"{corner}: the figure is not a number ({value!r})")
        if chosen is None or (value > per_corner[chosen] if greatest else value < per_corner[chosen]):
            chosen = corner
    return chosen, per_corner[chosen]


def worst(per_corner, key):
    """Corner name and value of the greatest figure of the rows; ties go to the first listed."""
    return pick({corner: row[key] for corner, row in per_corner.items()})


def budget_check(per_corner, budget_a):
    """The worst corner's current for both halves against the budget."""
    corner, current = worst(per_corner, "i_total_a")
    return {"corner": corner, "i_total_a": current, "budget_a": budget_a, "meets": current <= budget_a}


class Half:
    """One OTA half at one corner: an NMOS and a PMOS of equal width sharing a current."""

    def __init__(self, nfet, pfet, l_um, width_um, vdd, cls_f=None):
        self.nfet = nfet
        self.pfet = pfet
        self.l = l_um
        self.width = width_um
        self.vdd = vdd
        self.cls = cls_f

    def point(self, current):
        density = current / self.width
        vgs = 0.8
        # P sits at the NMOS gate voltage through RDC, so VDS = VGS
        for _ in range(3):
            n = self.nfet.at_density(self.l, density, vds=vgs, vsb=0.0)
            vgs = n["vgs"]
        p = self.pfet.at_density(self.l, density, vds=self.vdd - vgs, vsb=0.0)
        gmn = n["gm_id"] * current
        gmp = p["gm_id"] * current
        cgg_p = p["cgg_w"] * self.width
        share = 1.0 if self.cls is None else self.cls / (self.cls + cgg_p)
        cgg_n = n["cgg_w"] * self.width
        return {
            "density_a_per_um": density,
            "i_half_a": current,
            "vgs_n": vgs,
            "vsg_p": p["vgs"],
            "gmn_s": gmn,
            "gmp_s": gmp,
            "gm_s": gmn + gmp * share,
            "level_shift_loss": 1.0 - share,
            "go_s": gmn / n["gm_gds"] + gmp / p["gm_gds"],
            "cgg_p_f": cgg_p,
            "cap_n_f": cgg_n + (cgg_p if self.cls is None else self.cls * cgg_p / (self.cls + cgg_p)),
            "cap_np_f": (n["cgd_w"] + p["cgd_w"] * share) * self.width,
            # per device, for the full model
            "gds_n_s": gmn / n["gm_gds"],
            "gds_p_s": gmp / p["gm_gds"],
            "cgg_n_f": cgg_n,
            "cgd_n_f": n["cgd_w"] * self.width,
            "cdd_n_f": n["cdd_w"] * self.width,
            "cgd_p_f": p["cgd_w"] * self.width,
            "cdd_p_f": p["cdd_w"] * self.width,
        }

    def current_for(self, gm, low_density, high_density, steps=24):
        """Bisection on current until the half's gm equals gm."""
        low, high = low_density * self.width, high_density * self.width
        if self.point(high)["gm_s"] < gm:
            return None
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if self.point(middle)["gm_s"] < gm:
                low = middle
            else:
                high = middle
        return high


def tables(root):
    found = {}
    for corner in TABLE_CORNERS:
        for device in ("nfet", "pfet"):
            found[(device, corner.name)] = Table.load(device, corner.process, corner.temp, root=root)
    return found


def table(design):
    """Per-corner current and gm table of a sized design, as plain text."""
    ota = design["ota"]
    lines = [f"OTA {ota['cell']}: L = {ota['l_um']} um, {ota['mirror']['ratio'] * ota['mirror']['reference_fingers']:.0f}"
             f" fingers of {ota['finger_w_um']} um per device, level shift {ota['cls']['units']} units",
             f"{'corner':<9} {'I both':>8} {'gm target':>9} {'gm':>7} {'gmn':>7} {'gmp':>7} {'go':>7} "
             f"{'C at N':>7} {'loss':>5} {'density':>8} {'Iref':>7}",
             f"{'':<9} {'mA':>8} {'mS':>9} {'mS':>7} {'mS':>7} {'mS':>7} {'mS':>7} {'pF':>7} {'%':>5} "
             f"{'uA/um':>8} {'uA':>7}"]
    for name, row in ota["corners"].items():
        lines.append(f"{name:<9} {row['i_total_a'] * 1e3:8.3f} {row['gm_target_s'] * 1e3:9.2f} "
                     f"{row['gm_s'] * 1e3:7.2f} {row['gmn_s'] * 1e3:7.2f} {row['gmp_s'] * 1e3:7.2f} "
                     f"{row['go_s'] * 1e3:7.3f} {row['cap_n_f'] * 1e12:7.2f} {row['level_shift_loss'] * 100:5.1f} "
                     f"{row['density_a_per_um'] * 1e6:8.3f} {row['iref_a'] * 1e6:7.2f}")
    budget = ota["budget"]
    verdict = "meets" if budget["meets"] else "MISSES"
    lines.append(f"worst {budget['corner']}: {budget['i_total_a'] * 1e3:.3f} mA for both halves, "
                 f"{verdict} the {budget['budget_a'] * 1e3:.2f} mA budget")
    return "\n".join(lines)
