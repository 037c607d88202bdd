"""The OTA sized with the network: the least block current that holds the zero ratio at every corner.

For each setting of the levers the full model solves the network at tt 27 C,
and the least gm R1 is found at every table corner at its best bank code with
the code's residual on the low-C2 side; the greatest binds. The bias holds gm
R1 at the margin times that, or at the OTA's own floor if higher, so the OTA's
current comes from the tables at each corner. Settings are ranked by an
estimate of the block's current, screened on their margins and evaluated
exactly, and within a tolerance of the least current the least MIM area wins.
"""

import itertools
import math
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from subris.equations import filtering_tia as tia
from subris.equations import fit
from subris.equations import full_model as fm
from subris.equations import nodal, solve
from subris.gmid.lookup import TableError
from subris.sizing.corners import TABLE_CORNERS
from subris.sizing.ota import SizingError, pick

NOMINAL = "tt_27c"
LEAST_MARGIN_DEG = 45.0
# the full model's network and the OTA's gm are solved in turn this many times
NETWORK_ITERATIONS = 2
# the fit's least gm R1 is searched within this factor of the roots' one
FIT_BRACKET = 1.3
# density grid of the per-width tables, A/um
DENSITIES = np.logspace(math.log10(0.02e-6), math.log10(4e-6), 48)
MARGIN_HZ = np.logspace(3, 10, 701)
CELL_MARGIN_HZ = np.logspace(1, 10, 901)
# settings are checked until the estimate passes the best exact total by this
# much, which covers the fit reading the zero ratio a few percent below the roots
ESTIMATE_SLACK = 0.08


# per-width device tables

@dataclass(frozen=True)
class HalfGrid:
    """One OTA half's figures per um of device width against density, at one L and corner."""

    density: np.ndarray
    values: dict

    NAMES = ("gmn", "gmp", "gds_n", "gds_p", "cgg_n", "cgd_n", "cdd_n", "cgg_p", "cgd_p", "cdd_p", "gmbs_p")


def half_grid(nfet, pfet, l_um, vdd, densities=DENSITIES):
    """P sits at the NMOS gate voltage through RDC, so the NMOS has VDS = VGS and the PMOS the rest."""
    kept, rows = [], []
    for density in densities:
        try:
            vgs = 0.8
            for _ in range(4):
                n = nfet.at_density(l_um, density, vds=vgs)
                vgs = n["vgs"]
            p = pfet.at_density(l_um, density, vds=vdd - vgs)
        except TableError:
            continue
        kept.append(density)
        rows.append([n["gm"], p["gm"], n["gds"], p["gds"], n["cgg_w"], n["cgd_w"], n["cdd_w"],
                     p["cgg_w"], p["cgd_w"], p["cdd_w"], p["gmbs"]])
    if len(kept) < 2:
        raise SizingError(f"the tables hold fewer than two densities of the OTA half at L = {l_um} um")
    table = np.array(rows)
    return HalfGrid(np.array(kept), {name: table[:, i] for i, name in enumerate(HalfGrid.NAMES)})


@dataclass(frozen=True)
class Well:
    """The PMOS n-well driven from N through a coupling capacitor: the capacitance of the well per um of
    PMOS width is its junction to the substrate plus the channel's to the body, taken as gmbs/gm of Cgg."""

    junction_f_per_um: float


def well_capacitance(per_um, width_um, well):
    """The driven well's capacitance for figures given per um of width (numbers or arrays)."""
    return width_um * (well.junction_f_per_um + per_um["gmbs_p"] / per_um["gmp"] * per_um["cgg_p"])


def half_gm(grid, width_um, cls_f, well=None):
    """gmn + gmp through the level-shift divider (and gmbs through the well's), at every density of the grid."""
    v = grid.values
    share = 1.0 if cls_f is None else cls_f / (cls_f + width_um * v["cgg_p"])
    gm = width_um * (v["gmn"] + v["gmp"] * share)
    if well is not None:
        well_share = cls_f / (cls_f + well_capacitance(v, width_um, well))
        gm = gm + width_um * v["gmbs_p"] * well_share
    return gm


def ota_at(grid, width_um, cls_f, gm, rb=None, rdc=None, well=None):
    """The half's model elements and its current where gmn + gmp (through the divider) equals gm."""
    curve = half_gm(grid, width_um, cls_f, well)
    if not curve[0] * (1 - 1e-9) <= gm <= curve[-1] * (1 + 1e-9):
        return None, None
    logs = np.log(grid.density)
    position = float(np.clip(np.interp(math.log(gm), np.log(curve), logs), logs[0], logs[-1]))
    per_um = {name: float(np.interp(position, logs, values)) for name, values in grid.values.items()}
    v = {name: value * width_um for name, value in per_um.items()}
    ota = fm.Ota(gmn=v["gmn"], gmp=v["gmp"], gds=v["gds_n"] + v["gds_p"], cgg_n=v["cgg_n"], cgd_n=v["cgd_n"],
                 cdd_n=v["cdd_n"], cgg_p=v["cgg_p"], cgd_p=v["cgd_p"], cdd_p=v["cdd_p"], cls=cls_f, rb=rb, rdc=rdc)
    if well is not None:
        # the well takes its own coupling capacitor, as large as the gate's
        ota = replace(ota, gmbs=v["gmbs_p"], cwell=well_capacitance(per_um, width_um, well), cw=cls_f)
    return ota, math.exp(position) * width_um


def least_half_current(grid, gm):
    """The least current of one half for gm at the grid's best (gmn + gmp)/I, with no level-shift loss.

    This is the bound that no width or capacitor can beat at this L and corner.
    """
    per_amp = (grid.values["gmn"] + grid.values["gmp"]) / grid.density
    return gm / float(np.max(per_amp))


# corners, codes and picks

def residual(steps):
    """Half the largest step between neighbouring codes, as a fraction."""
    if len(steps) < 2 or any(b <= a for a, b in zip(steps, steps[1:])):
        raise SizingError("bank factors must rise from code to code")
    return 0.5 * max(b / a - 1 for a, b in zip(steps, steps[1:]))


def code_network(network, passives, corner, steps, side=-1):
    """The network at a corner's best code, its RC product off by the code's residual on one side.

    A code can only land within half a step of the corner's RC product. On the
    low side (side -1) C2 against the fixed capacitance at N is smallest, which
    binds the zero ratio; on the high side (+1) the capacitors are largest,
    which binds the loop's margin. Outside the bank's range the end code holds.
    """
    nominal = passives[NOMINAL]
    r = passives[corner]["r1_unit_ohm"] / nominal["r1_unit_ohm"]
    c = passives[corner]["mim_f"] / nominal["mim_f"]
    k = min(max((1 + side * residual(steps)) / (r * c), steps[0]), steps[-1])
    return fm.corner_network(network, passives, corner, k)


def low_side_network(network, passives, corner, steps):
    return code_network(network, passives, corner, steps, -1)


def least_gm_r1(ratio_at, corners, bracket, first=None, every=False, least_ratio=tia.LEAST_ZERO_RATIO):
    """The greatest over the corners of the gm R1 at which ratio_at(corner, gm_r1) reaches least_ratio.

    bracket(corner) gives the gm R1 range that the cell can reach there. With
    every False a corner whose ratio already holds at the running greatest is
    not solved, which gives the same greatest in fewer steps. Returns the
    value, its corner and the per-corner values that were solved.
    """
    order = list(corners)
    if first is not None:
        order.remove(first)
        order.insert(0, first)
    found = {}
    best = None
    for corner in order:
        low, high = bracket(corner)

        def short(gm_r1):
            return ratio_at(corner, gm_r1) - least_ratio

        if best is not None and not every and low <= best <= high and short(best) >= 0:
            continue
        if short(high) < 0:
            raise SizingError(f"{corner}: wz/wo stays below {least_ratio} up to gm R1 = {high:.4g}, "
                              f"the most that this size reaches in the tables")
        found[corner] = low if short(low) >= 0 else brentq(short, low, high, xtol=1e-3)
        if best is None or found[corner] > best:
            best = found[corner]
    corner, value = pick(found)
    return value, corner, found


# the op-amp's share

@dataclass(frozen=True)
class OpAmpBudget:
    """What the op-amp's current is made of, until the op-amp issue sizes it from noise tables."""

    input_pair_a: float
    cmfb_a: float
    class_a_ratio: float
    output_gm_id: float
    output_own_f: float
    output_devices: int = 1     # 2 for a push-pull stage, whose two devices both give gm

    def current(self, drive_peak_a, load_f, p2_hz):
        """Input pair, CMFB and two output stages, each carrying its drive and its second pole."""
        for_drive = self.class_a_ratio * drive_peak_a
        for_pole = 2 * math.pi * p2_hz * (self.output_own_f + load_f) / (self.output_gm_id * self.output_devices)
        stage = max(for_drive, for_pole)
        return {"total_a": self.input_pair_a + self.cmfb_a + 2 * stage, "output_stage_a": stage,
                "for_drive_a": for_drive, "for_pole_a": for_pole}


def drive_peak(network, ota, opamp, extras, freq_hz, vod_peak):
    """Peak current out of one output stage at freq_hz with vod_peak across the outputs."""
    nodes = nodal.solve_numeric(fm.elements(network, ota, opamp, extras), [freq_hz])
    drive = nodes["oi"][0] if "oi" in nodes else None
    if drive is None:
        raise SizingError("the op-amp model has no Riso, so its output current cannot be read")
    scale = (vod_peak / 2) / abs(nodes["out"][0])
    return abs(drive - nodes["out"][0]) / opamp.riso * scale


def load_capacitance(network, ota, opamp, extras, freq_hz, mode="dm"):
    """Capacitance that one output stage sees through Riso at freq_hz, from the loop broken there."""
    nodes = nodal.solve_numeric(fm.elements(network, ota, opamp, extras, mode, loop_broken=True), [freq_hz])
    current = (1.0 - nodes["out"][0]) / opamp.riso
    return max(current.imag, 0.0) / (2 * math.pi * freq_hz)


# the search

@dataclass(frozen=True)
class Levers:
    l_um: float
    fingers: int
    cls_units: int
    c2_f: float
    rd_ohm: float
    gp_dm_s: float
    gbw_hz: float
    p2_hz: float
    zero_at: float          # compensation zero over p2; 0 for none
    cmfb_gbw_hz: float
    cm_input_gain: float    # the op-amp's first-stage common-mode gain over its differential gain


class Context:
    """Everything a setting is judged against: tables, passives, the target and its assumptions."""

    def __init__(self, data, tables, passives, mim_unit_f):
        self.data = data
        self.passives = passives
        self.mim_unit_f = mim_unit_f
        self.tables = tables
        self.vdd = data["target"]["vdd"]
        self.if_hz = data["target"]["if_hz"]
        self.corners = [corner.name for corner in TABLE_CORNERS if corner.name in passives]
        self.temps = {corner.name: corner.temp for corner in TABLE_CORNERS}
        ota, opamp, codesign = data["ota"], data["opamp"], data["codesign"]
        self.margin = ota["gm_margin"]
        self.floor = ota["gm_r1_floor"]
        self.floor_allowance = ota["floor_allowance"]
        self.finger_w = ota["finger_w_um"]
        self.budget = OpAmpBudget(opamp["input_pair_a"], opamp["cmfb_a"], opamp["class_a_ratio"],
                                  opamp["output_gm_id"], opamp["output_own_f"], opamp.get("output_devices", 1))
        self.well = Well(ota["well_junction_f_per_um"]) if ota.get("well_drive") else None
        self.opamp_base = fm.OpAmp(gbw_hz=1e6, dc_gain=10 ** (opamp["dc_gain_db"] / 20), cx=opamp["cx_f"],
                                   riso=opamp["riso_ohm"],
                                   cmfb_gain=10 ** (opamp["cmfb_gain_db"] / 20), cmfb_p2_hz=opamp["cmfb_p2_hz"],
                                   p3_hz=opamp["p3_hz"])
        self.extras = fm.Extras(source=fm.SOURCE_F, load=fm.LOAD_F)
        self.other_a = codesign["bias_a"]
        self.current_tolerance = codesign["current_tolerance"]
        # a Miller stage loads its own output, which the ideal source behind Riso does not
        self.least_loop_db = codesign["least_loop_gain_db"] + codesign["loop_gain_allowance_db"]
        self.n_swing_limit = codesign["n_swing_limit_v"]
        self.gbw_spread = codesign["gbw_spread"]
        self.margin_sides = {"low": (-1,), "both": (-1, 1)}[codesign["margin_sides"]]
        self.vod_peak = codesign["vod_pp"] / 2
        self.noise_limit = codesign["noise_limit_a"]
        self.area_limit_um2 = codesign["area_limit_um2"]
        self._grids = {}
        self._networks = {}
        self._solved = {}
        self.cells = None
        self.cell_current_a = None
        self.margin_hz = MARGIN_HZ
        self.least_margin_deg = {"dm": LEAST_MARGIN_DEG, "cm": LEAST_MARGIN_DEG}

    def use_switches(self, n_f, x_f):
        """The bank switches' capacitance at N and at X, in every half circuit from now on."""
        if not all(isinstance(value, float) and math.isfinite(value) and value >= 0 for value in (n_f, x_f)):
            raise SizingError(f"the switches' capacitance must be a finite number of farads, not {n_f!r} and {x_f!r}")
        self.extras = replace(self.extras, wiring={("n", fm.GROUND): n_f, ("x", fm.GROUND): x_f})
        self._solved = {}

    def use_cells(self, cells, current_a, allowance_deg=None):
        """Read the margins and the loop gain on a sized op-amp's own circuit, one per corner, whose current is fixed.

        The zero ratio and the network's solve keep the two-pole op-amp of the
        levers. The cell carries its own spread over the corners, so the GBW
        is not spread again. allowance_deg ({"dm": .., "cm": ..}) raises the
        least margin by what extraction takes from the schematic's.
        """
        missing = sorted(set(self.corners) - set(cells))
        if missing:
            raise SizingError(f"the op-amp cell has no model at {', '.join(missing)}")
        for mode, extra in (allowance_deg or {}).items():
            if mode not in self.least_margin_deg or not extra >= 0:
                raise SizingError(f"a margin allowance is a positive number for dm or cm, not {mode} = {extra!r}")
        for mode, extra in (allowance_deg or {}).items():
            self.least_margin_deg[mode] = LEAST_MARGIN_DEG + extra
        self.cells = cells
        self.cell_current_a = current_a
        self.gbw_spread = 0.0
        # a sized op-amp's dominant pole can sit near 5 kHz, so its loop is read from 10 Hz
        self.margin_hz = CELL_MARGIN_HZ

    def grid(self, l_um, corner):
        key = (l_um, corner)
        if key not in self._grids:
            self._grids[key] = half_grid(self.tables[("nfet", corner)], self.tables[("pfet", corner)], l_um, self.vdd)
        return self._grids[key]

    def request(self, c2_f, rd_ohm):
        data = dict(self.data, network={**self.data["network"], "c2_f": c2_f, "rd_ohm": rd_ohm})
        data["network"].pop("r2_ohm", None)
        return solve.request(data)

    def network(self, c2_f, rd_ohm):
        """The closed form's network for C2 and Rd, and the bank factors."""
        key = (c2_f, rd_ohm)
        if key not in self._networks:
            network, _ = tia.place(self.request(c2_f, rd_ohm), self.margin)
            banks = self.data["banks"]
            steps = tia.banks(network, banks["k_min"], banks["k_max"], banks["bits"], banks["max_step"])["k"]
            self._networks[key] = (network, steps)
        return self._networks[key]

    def network_of(self, levers):
        """The setting's own network once the full model has solved it, else the closed form's."""
        closed, steps = self.network(levers.c2_f, levers.rd_ohm)
        return self._solved.get(levers, closed), steps

    def opamp(self, levers):
        zero = levers.zero_at * levers.p2_hz if levers.zero_at else math.inf
        return replace(self.opamp_base, gbw_hz=levers.gbw_hz, p2_hz=levers.p2_hz, zero_hz=zero,
                       p3_hz=self.opamp_base.p3_hz if levers.zero_at else math.inf,
                       cmfb_gbw_hz=levers.cmfb_gbw_hz, cm_input_gain=levers.cm_input_gain)

    def cls_f(self, levers, corner):
        return levers.cls_units * self.passives[corner]["mim_f"]

    def resistors(self, network, levers, corner):
        """RDC and RB of the cell at a corner, scaled as res_high_po is."""
        ota = self.data["ota"]
        r_scale = self.passives[corner]["res_ohm"] / self.passives[NOMINAL]["res_ohm"]
        rdc = tia.rdc_for_doublet(network, ota["rdc_doublet_max_hz"]) * r_scale
        rb = ota["rb_min_omega_rc"] / (2 * math.pi * self.if_hz * self.cls_f(levers, NOMINAL)) * r_scale
        return rb, rdc

    def at_corner(self, levers, corner, gm_r1, side=-1):
        """Scaled network, the OTA at gm R1 and its current, at one corner and side of the code's residual."""
        network, steps = self.network_of(levers)
        scaled = code_network(network, self.passives, corner, steps, side)
        rb, rdc = self.resistors(network, levers, corner)
        ota, current = ota_at(self.grid(levers.l_um, corner), levers.fingers * self.finger_w,
                              self.cls_f(levers, corner), gm_r1 / scaled.r1, rb, rdc, self.well)
        return scaled, ota, current

    def extras_for(self, levers):
        return replace(self.extras, gp_dm=levers.gp_dm_s)

    def bracket(self, levers, corner):
        """The gm R1 that this size reaches inside the tables at a corner."""
        network, steps = self.network_of(levers)
        scaled = low_side_network(network, self.passives, corner, steps)
        curve = half_gm(self.grid(levers.l_um, corner), levers.fingers * self.finger_w, self.cls_f(levers, corner),
                        self.well)
        return curve[0] * scaled.r1, curve[-1] * scaled.r1

    def ratio(self, levers, corner, gm_r1, opamp, fitted=False):
        opamp = at(opamp, corner)
        scaled, ota, _ = self.at_corner(levers, corner, gm_r1)
        if ota is None:
            raise SizingError(f"{corner}: gm R1 = {gm_r1:.4g} is outside the tables at this size")
        reading = fm.transfer(scaled, ota, opamp, self.extras_for(levers))
        try:
            return (fm.fitted(reading) if fitted else reading.figures).ratio
        except fit.FitError:
            return -math.inf

    def least(self, levers, opamp, every=False, fitted=False):
        first = "ss_125c" if "ss_125c" in self.corners else None
        if not fitted:
            return least_gm_r1(lambda corner, g: self.ratio(levers, corner, g, opamp), self.corners,
                               lambda corner: self.bracket(levers, corner), first=first, every=every)

        # the fit's answer lies near the roots' one, and far from it the fit
        # can fail on zeros that leave its band, so it is bracketed there
        _, _, roots = least_gm_r1(lambda corner, g: self.ratio(levers, corner, g, opamp), self.corners,
                                  lambda corner: self.bracket(levers, corner), first=first, every=True)

        def near(corner):
            low, high = self.bracket(levers, corner)
            return max(low, roots[corner] / FIT_BRACKET), min(high, roots[corner] * FIT_BRACKET)

        _, _, fitted = least_gm_r1(lambda corner, g: self.ratio(levers, corner, g, opamp, True), self.corners,
                                   near, first=first, every=True)

        # Where a root sits between the fit's band and the top of its orders
        # the fit can read the ratio well above the roots, so both must hold.
        both = {corner: max(roots[corner], fitted[corner]) for corner in self.corners}
        corner, value = pick(both)
        return value, corner, both


def at(opamp, corner):
    """The op-amp at a corner: one model for all, or a sized cell's per corner."""
    return opamp[corner] if isinstance(opamp, dict) else opamp


def spread(opamp, factor):
    """The op-amp with its GBW moved by factor, the rest held; a cell's through its pair's gm."""
    if isinstance(opamp, fm.OpAmpCell):
        return replace(opamp, gm1=opamp.gm1 * factor)
    return replace(opamp, gbw_hz=opamp.gbw_hz * factor)


def margins(context, levers, gm_r1, opamp, freqs=None):
    """Stability, margins and loop gain at the IF over every corner at one operating gm R1.

    Each corner is read on the sides of the code's residual that the target
    names and with the op-amp's GBW at both ends of its spread, and the worst
    reading is kept.
    """
    rows = {}
    freqs = context.margin_hz if freqs is None else freqs
    extras = context.extras_for(levers)
    factors = sorted({1 - context.gbw_spread, 1 + context.gbw_spread})
    for corner in context.corners:
        row = {"stable_dm": True, "stable_cm": True, "pm_dm_deg": math.inf, "pm_cm_deg": math.inf,
               "loop_if_db": math.inf, "n_swing_v": 0.0}
        for side in context.margin_sides:
            scaled, ota, current = context.at_corner(levers, corner, gm_r1, side)
            if ota is None:
                raise SizingError(f"{corner}: gm R1 = {gm_r1:.1f} is outside the tables at this size")
            if side == -1:
                row["i_half_a"] = current
            for factor in factors:
                moved = spread(at(opamp, corner), factor)
                for mode in ("dm", "cm"):
                    poles = fm.closed_loop_poles(scaled, ota, moved, extras, mode)
                    row[f"stable_{mode}"] &= bool(np.max(poles.real) < 0)
                    try:
                        margin = fm.phase_margin(*fm.loop_gain(scaled, ota, moved, extras, mode, freqs))
                    except fm.ModelError:
                        margin = -math.inf
                    row[f"pm_{mode}_deg"] = min(row[f"pm_{mode}_deg"], margin)
                _, loop = fm.loop_gain(scaled, ota, moved, extras, "dm", [context.if_hz])
                row["loop_if_db"] = min(row["loop_if_db"], 20 * math.log10(abs(loop[0])))
            nodes = nodal.solve_numeric(fm.elements(scaled, ota, at(opamp, corner), extras), [context.if_hz])
            row["n_swing_v"] = max(row["n_swing_v"], abs(nodes["n"][0] / nodes["out"][0]) * context.vod_peak / 2)
        rows[corner] = row
    return rows


def refusal(context, rows):
    """The first constraint that a setting's corners miss, or None."""
    for corner, row in rows.items():
        if not (row["stable_dm"] and row["stable_cm"]):
            return f"{corner}: a closed-loop pole in the right half plane"
    for key, least, what in (("pm_dm_deg", context.least_margin_deg["dm"], "differential margin"),
                             ("pm_cm_deg", context.least_margin_deg["cm"], "common-mode margin"),
                             ("loop_if_db", context.least_loop_db, "loop gain at the IF")):
        corner, value = pick({c: r[key] if math.isfinite(r[key]) else -1e9 for c, r in rows.items()}, greatest=False)
        if value < least:
            return f"{corner}: {what} {value:.1f} below {least:g}"
    corner, value = pick({c: r["n_swing_v"] for c, r in rows.items()})
    if value > context.n_swing_limit:
        return f"{corner}: N swings {value * 1e3:.1f} mV at 1 Vpp, above {context.n_swing_limit * 1e3:g} mV"
    return None


def operating_gm_r1(context, least):
    """The margin over the least gm R1, or the cell's own floor with its allowance if that is higher."""
    return max(context.margin * least, context.floor * (1 + context.floor_allowance))


def ota_currents(context, levers, gm_r1):
    found = {}
    for corner in context.corners:
        _, ota, current = context.at_corner(levers, corner, gm_r1)
        if ota is None:
            return None
        # both halves and the replica loop, which runs at three reference branches
        reference = context.data["ota"]["reference_fingers"]
        found[corner] = 2 * current + 3 * current * reference / levers.fingers
    return found


def opamp_figures(context, levers, gm_r1, opamp):
    """Drive, load and the op-amp's current, at the corners where each is greatest."""
    peaks, loads = {}, {}
    extras = context.extras_for(levers)
    for corner in context.corners:
        scaled, ota, _ = context.at_corner(levers, corner, gm_r1)
        peaks[corner] = drive_peak(scaled, ota, opamp, extras, context.if_hz, context.vod_peak)
        loads[corner] = load_capacitance(scaled, ota, opamp, extras, levers.p2_hz)
    peak_corner, peak = pick(peaks)
    load_corner, load = pick(loads)
    budget = context.budget.current(peak, load, levers.p2_hz)
    return budget | {"drive_peak_a": peak, "drive_corner": peak_corner, "load_f": load, "load_corner": load_corner}


def noise_figures(context, levers, gm_r1, opamp, corner="ff_125c"):
    """Noise at the IF without the op-amp, and the share left for it under the limit."""
    scaled, ota, _ = context.at_corner(levers, corner, gm_r1)
    parts = fm.input_noise(scaled, ota, opamp, context.extras_for(levers), context.if_hz,
                           context.temps[corner] + 273.15)
    without = math.sqrt(sum(value ** 2 for value in parts.values()))
    left = context.noise_limit ** 2 - without ** 2
    share = math.sqrt(left) if left > 0 else 0.0
    admittance = fm.opamp_noise_gain(scaled, ota, opamp, context.extras_for(levers), context.if_hz)
    return {"corner": corner, "parts_a": parts, "without_opamp_a": without, "opamp_share_a": share,
            "admittance_x_s": admittance, "opamp_share_v": share / admittance}


def area(context, levers):
    """MIM plate at full code, banks and level-shift capacitors, in um2 (spacing not counted)."""
    network, _ = context.network_of(levers)
    banks = tia.full_code_capacitance(network, context.data["banks"]["k_max"])
    # the context's MIM unit is the OTA's, whose plate area goes with its capacitance
    unit_um2 = context.data["ota"]["mim_unit_um"] ** 2
    return (banks / context.mim_unit_f + 2 * levers.cls_units) * unit_um2


def area_c2_limit(context, levers):
    """The C2 above which the plate alone passes the area limit, with C1 of this setting's network."""
    network, _ = context.network_of(levers)
    unit_um2 = context.data["ota"]["mim_unit_um"] ** 2
    plate_f = context.area_limit_um2 / unit_um2 * context.mim_unit_f - 2 * levers.cls_units * context.mim_unit_f
    return (plate_f / (2 * context.data["banks"]["k_max"]) - network.c1) / 2


def settings(grid):
    """Every setting of a grid: lists of values keyed by the Levers' fields."""
    names = [field for field in Levers.__dataclass_fields__]
    missing = [name for name in names if name not in grid]
    if missing:
        raise SizingError(f"the search grid has no values for {', '.join(missing)}")
    for name in names:
        if not grid[name]:
            raise SizingError(f"the search grid's {name} is empty")
    return [Levers(*values) for values in itertools.product(*(grid[name] for name in names))]


def estimate(context, ota_levers, reference_opamp):
    """Least gm R1 and OTA current of one OTA and network setting, with the reference op-amp."""
    least, corner, _ = context.least(ota_levers, reference_opamp)
    gm_r1 = operating_gm_r1(context, least)
    currents = ota_currents(context, ota_levers, gm_r1)
    return least, corner, currents


def response_figures(reading, request):
    """The cutoff as the target names it, Q and the transimpedance at the IF, of one full-model reading."""
    def gain(freq):
        return abs(fm.response(reading, [freq])[0])

    if request.cutoff_is == "fo":
        cutoff = reading.figures.wo / (2 * math.pi)
    else:
        target = gain(tia.REFERENCE_HZ) / math.sqrt(2)
        grid = tia.REFERENCE_HZ * np.logspace(0, 3, 121)
        below = np.nonzero(np.abs(fm.response(reading, grid)) < target)[0]
        if len(below) == 0 or below[0] == 0:
            raise SizingError("the full model's response has no -3 dB corner within three decades")
        i = below[0]
        cutoff = brentq(lambda freq: gain(freq) - target, grid[i - 1], grid[i], xtol=1e-6, rtol=1e-12)
    return cutoff, reading.figures.q, 20 * math.log10(gain(request.if_hz))


def solve_network(request, network, ota, opamp, extras, free=None):
    """R1 (unless given), C1 and R2 for the cutoff, Q and transimpedance of the full model, C2 and Rd held.

    With free given, only those two elements move, for the cutoff and Q alone.
    """
    fixed_free = free is not None
    if fixed_free and len(free) != 2:
        raise SizingError(f"the cutoff and Q need two free elements, not {list(free)}")
    free = list(free) if fixed_free else ["c1", "r2"] + (["r1"] if request.r1_ohm is None else [])

    def network_of(x):
        return replace(network, **{name: math.exp(value) for name, value in zip(free, x)})

    def residuals(x):
        cutoff, q, zt = response_figures(fm.transfer(network_of(x), ota, opamp, extras), request)
        errors = [math.log(cutoff / request.cutoff_hz), math.log(q / request.q)]
        if request.r1_ohm is None and not fixed_free:
            errors.append((zt - request.zt_dbohm) / 20 * math.log(10))
        return errors

    x0 = [math.log(getattr(network, name)) for name in free]
    try:
        result = least_squares(residuals, x0, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=200)
    except (fit.FitError, fm.ModelError, ValueError) as exc:
        raise SizingError(f"the full model's network could not be solved: {exc}") from exc
    if max(abs(e) for e in result.fun) > 1e-6:
        raise SizingError(f"the full model's network could not be solved (residuals {list(result.fun)})")
    return network_of(result.x)


def whole_units(context, levers, gm_r1, opamp, banks, unit_f, network, multiple=1):
    """The chosen network on whole units of one MIM unit, with each LSB exactly its fixed part over the steps.

    Both banks are rounded to whole LSBs and R1 and R2 are solved again for the cutoff and Q. R1
    goes as 1/C1, so the unit is chosen to make C1's LSB whole (unit_for), and C2's rounding then
    moves R1 and the transimpedance little.
    """
    steps = 2 ** banks["bits"] - 1
    ratio = banks["k_min"] * steps / (banks["k_max"] - banks["k_min"])
    if abs(ratio - round(ratio)) > 1e-9:
        raise SizingError(f"a fixed part of {ratio:g} LSBs is not a whole number of units")
    ratio = round(ratio)
    lsb_per_c = (banks["k_max"] - banks["k_min"]) / steps

    # Each LSB is a whole number of the switches' fingers too. C2 rounds up, because the switches'
    # capacitance at N costs zero ratio and a larger C2 dilutes it.
    def rounded(c_f, up=False):
        count = lsb_per_c * c_f / unit_f / multiple
        units = max(1, math.ceil(count - 1e-9) if up else round(count)) * multiple
        return units, ratio * units * unit_f / banks["k_min"]

    request = context.request(levers.c2_f, levers.rd_ohm)
    context._solved[levers] = network
    scaled, ota, _ = context.at_corner(levers, NOMINAL, gm_r1)
    if ota is None:
        raise SizingError("the OTA leaves the tables at the chosen network")
    extras = context.extras_for(levers)
    c1_units, c1 = rounded(network.c1)
    c2_units, c2 = rounded(network.c2, up=True)
    network = solve_network(request, replace(network, c1=c1, c2=c2), ota, opamp, extras, free=("r1", "r2"))
    return network, {"c1": {"fixed_units": ratio * c1_units, "lsb_units": c1_units},
                     "c2": {"fixed_units": ratio * c2_units, "lsb_units": c2_units}}


def unit_for(c1_f, banks, largest_f, per_um2_f, per_um_f, grid_um=0.01, multiple=1):
    """The side of the square MIM unit that makes C1's LSB a whole number of units, at most the largest unit.

    The number is a multiple of `multiple`, the units that one switch finger serves.

    The unit's capacitance is taken as area plus edge, per_um2_f w^2 + 4 per_um_f w.
    """
    lsb = (banks["k_max"] - banks["k_min"]) / (2 ** banks["bits"] - 1) * c1_f
    count = math.ceil(lsb / largest_f / multiple - 1e-9) * multiple
    wanted = lsb / count
    side = (-4 * per_um_f + math.sqrt(16 * per_um_f ** 2 + 4 * per_um2_f * wanted)) / (2 * per_um2_f)
    return round(side / grid_um) * grid_um, count


def code_figures(context, levers, network, gm_r1, opamp, banks, codes=(0, 7, 15)):
    """Cutoff times k, Q and transimpedance of the full model at tt 27 C at each of some codes."""
    request = context.request(levers.c2_f, levers.rd_ohm)
    scaled, ota, _ = context.at_corner(levers, NOMINAL, gm_r1)
    steps = 2 ** banks["bits"] - 1
    rows = {}
    for code in codes:
        k = banks["k_min"] + (banks["k_max"] - banks["k_min"]) * code / steps
        coded = replace(network, c1=network.c1 * k, c2=network.c2 * k)
        cutoff, q, zt = response_figures(fm.transfer(coded, ota, opamp, context.extras_for(levers)), request)
        rows[str(code)] = {"k": k, "cutoff_hz": cutoff, "cutoff_times_k_hz": cutoff * k, "q": q, "zt_dbohm": zt}
    return rows


def settle_network(context, levers, opamp, ratio_opamp=None, iterations=NETWORK_ITERATIONS):
    """The setting's network solved by the full model at tt 27 C, at the OTA's own operating gm R1.

    The OTA's gm depends on the least gm R1, which depends on the network, so
    the two are solved in turn a fixed number of times.
    """
    request = context.request(levers.c2_f, levers.rd_ohm)
    context._solved.pop(levers, None)
    for _ in range(iterations):
        least, _, _ = context.least(levers, ratio_opamp or opamp)
        scaled, ota, _ = context.at_corner(levers, NOMINAL, operating_gm_r1(context, least))
        if ota is None:
            raise SizingError("the OTA leaves the tables while its network is solved")
        network, _ = context.network_of(levers)
        context._solved[levers] = solve_network(request, network, ota, opamp, context.extras_for(levers))
    return context._solved[levers]


def screen(context, levers, estimate_least):
    """The constraints at the estimate's operating point, which is cheaper than the exact evaluation."""
    try:
        rows = margins(context, levers, operating_gm_r1(context, estimate_least), context.cells or context.opamp(levers))
    except SizingError as exc:
        return str(exc)
    return refusal(context, rows)


def evaluate(context, levers):
    """Every figure of one setting, exact: its own op-amp, the fit's zero ratio and the margins."""
    try:
        return _evaluate(context, levers)
    except (SizingError, fm.ModelError, fit.FitError) as exc:
        return {"levers": asdict(levers), "refused": str(exc)}


def _evaluate(context, levers):
    # A faster op-amp lowers the zero ratio, so it is read at the top of the
    # GBW's spread, and the ac bench's reading decides, so the exact least gm R1
    # comes from the fit.
    opamp = context.opamp(levers)
    fast = spread(opamp, 1 + context.gbw_spread)
    network = settle_network(context, levers, opamp, fast)
    least, corner, per_corner = context.least(levers, fast, every=True, fitted=True)
    gm_r1 = operating_gm_r1(context, least)
    currents = ota_currents(context, levers, gm_r1)
    if currents is None:
        return {"levers": asdict(levers), "refused": f"gm R1 = {gm_r1:.1f} is outside the tables at this size"}
    worst_corner, ota_a = pick(currents)
    op = opamp_figures(context, levers, gm_r1, opamp)
    if context.cells:
        op = dict(op, total_a=context.cell_current_a)
    rows = margins(context, levers, gm_r1, context.cells or opamp)
    fitted = {c: context.ratio(levers, c, least, fast, fitted=True) for c in context.corners}
    roots = {c: context.ratio(levers, c, least, fast) for c in context.corners}
    result = {
        "levers": asdict(levers), "network": tia.as_dict(network), "least_gm_r1": least, "binding_corner": corner, "least_gm_r1_corners": per_corner,
        "gm_r1": gm_r1, "floor_binds": gm_r1 > context.margin * least,
        "ota_a": currents, "ota_worst_corner": worst_corner, "opamp": op,
        "block_a": {c: currents[c] + op["total_a"] + context.other_a for c in currents},
        "margins": rows, "fitted_ratio_at_least": fitted, "roots_ratio_at_least": roots,
        "noise": noise_figures(context, levers, gm_r1, opamp), "area_um2": area(context, levers),
        "area_c2_limit_f": area_c2_limit(context, levers),
    }
    result["worst_corner"], result["worst_block_a"] = pick(result["block_a"])
    fitted_corner, fitted_least = pick(fitted, greatest=False)
    reason = refusal(context, rows)
    roots_corner, roots_least = pick(roots, greatest=False)
    if reason is None and fitted_least < tia.LEAST_ZERO_RATIO * (1 - 1e-3):
        reason = f"{fitted_corner}: the fit reads wz/wo {fitted_least:.3f} at the least gm R1"
    if reason is None and roots_least < tia.LEAST_ZERO_RATIO * (1 - 1e-3):
        reason = f"{roots_corner}: the roots give wz/wo {roots_least:.3f} at the least gm R1"
    result["refused"] = reason
    return result


def search(context, grid, reference, limit=400):
    """The setting of least block current at its worst corner that holds every constraint.

    reference is the op-amp setting (gbw_hz, p2_hz, zero_at, cmfb_gbw_hz,
    cm_input_gain) that the estimate uses. A setting whose constraints fail
    at the estimate's operating point is screened out before the exact
    evaluation, and the limit counts both. Returns the chosen result, every
    setting that was screened or evaluated (refused or not), and the ranking.
    """
    candidates = settings(grid)
    ota_keys = sorted({(c.l_um, c.fingers, c.cls_units, c.c2_f, c.rd_ohm, c.gp_dm_s) for c in candidates})
    estimates = {}
    for key in ota_keys:
        levers = Levers(*key, *reference)
        try:
            estimates[key] = estimate(context, levers, context.opamp(levers))
        except (SizingError, fm.ModelError, fit.FitError) as exc:
            estimates[key] = exc
    # the op-amp's share: drive at the estimate's OTA, load at each p2
    drives, loads = {}, {}
    ranked = []
    for levers in candidates:
        key = (levers.l_um, levers.fingers, levers.cls_units, levers.c2_f, levers.rd_ohm, levers.gp_dm_s)
        found = estimates[key]
        if isinstance(found, Exception) or found[2] is None:
            continue
        _, ota_a = pick(found[2])
        if key not in drives:
            scaled, ota, _ = context.at_corner(levers, "ff_125c", operating_gm_r1(context, found[0]))
            opamp = context.opamp(Levers(*key, *reference))
            drives[key] = (scaled, ota, drive_peak(scaled, ota, opamp, context.extras_for(levers), context.if_hz,
                                                   context.vod_peak))
        scaled, ota, peak = drives[key]
        if (key, levers.p2_hz) not in loads:
            opamp = context.opamp(Levers(*key, *reference))
            loads[key, levers.p2_hz] = load_capacitance(scaled, ota, opamp, context.extras_for(levers), levers.p2_hz)
        opamp_a = context.cell_current_a or context.budget.current(peak, loads[key, levers.p2_hz], levers.p2_hz)["total_a"]
        ranked.append((ota_a + opamp_a + context.other_a, levers, found[0]))
    if not ranked:
        raise SizingError("no setting of the grid reaches the zero ratio inside the tables")
    ranked.sort(key=lambda item: (item[0], item[1].fingers * item[1].l_um))

    evaluated, best = [], None
    for estimate_a, levers, least in ranked[:limit]:
        if best is not None and estimate_a > best["worst_block_a"] * (1 + ESTIMATE_SLACK):
            break
        reason = screen(context, levers, least)
        if reason is not None:
            evaluated.append({"levers": asdict(levers), "refused": f"screened: {reason}", "estimate_a": estimate_a})
            continue
        result = evaluate(context, levers)
        result["estimate_a"] = estimate_a
        evaluated.append(result)
        if result["refused"] is None and (best is None or result["worst_block_a"] < best["worst_block_a"]):
            best = result
    if best is None:
        reasons = "; ".join(f"{r['levers']}: {r['refused']}" for r in evaluated[:5])
        error = SizingError(f"none of the {len(evaluated)} cheapest settings holds every constraint: {reasons}")
        error.evaluated = evaluated
        raise error

    # within the tolerance of the least current the least MIM area wins
    close = [r for r in evaluated if r["refused"] is None
             and r["worst_block_a"] <= best["worst_block_a"] * (1 + context.current_tolerance)]
    best = min(close, key=lambda r: (r["area_um2"], r["worst_block_a"]))
    best["chosen"] = True
    return best, evaluated, ranked


# the design-point study

def grid_of(data, c2_f=None, rd_ohm=None):
    """The target's search grid, with C2 and Rd fixed when they are given."""
    grid = {name: list(data["codesign"][name]) for name in Levers.__dataclass_fields__}
    if c2_f is not None:
        grid["c2_f"] = [c2_f]
    if rd_ohm is not None:
        grid["rd_ohm"] = [rd_ohm]
    return grid


def _study_part(arguments):
    data, tables_root, passives, mim_unit_f, c2_f, rd_ohm, limit, cells = arguments
    from subris.sizing import ota as ota_sizing
    context = Context(data, ota_sizing.tables(tables_root), passives, mim_unit_f)
    if cells:
        context.use_cells(*cells)
    try:
        best, evaluated, ranked = search(context, grid_of(data, c2_f, rd_ohm), data["codesign"]["reference_opamp"],
                                         limit)
    except SizingError as exc:
        return {"c2_f": c2_f, "rd_ohm": rd_ohm, "refused": str(exc), "evaluated": getattr(exc, "evaluated", [])}
    return {"c2_f": c2_f, "rd_ohm": rd_ohm, "best": best, "evaluated": evaluated, "ranked": len(ranked)}


def study(data, tables_root, passives, mim_unit_f, jobs, limit=400, cells=None):
    """The search at every C2 and Rd of the grid, one process per pair; cells is use_cells' arguments."""
    import multiprocessing

    pairs = [(c2, rd) for c2 in data["codesign"]["c2_f"] for rd in data["codesign"]["rd_ohm"]]
    work = [(data, tables_root, passives, mim_unit_f, c2, rd, limit, cells) for c2, rd in pairs]
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        return pool.map(_study_part, work, chunksize=1)


# records for design.json

def plain(value):
    """numpy scalars and containers of them as plain Python, for JSON."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.bool_):
        return bool(value)
    if isinstance(value, np.generic):
        return value.item()
    return value


def opamp_targets(chosen, data):
    """What the op-amp issue must build: the co-design's op-amp with its noise share and current."""
    levers = chosen["levers"]
    opamp = data["opamp"]
    zero = levers["zero_at"] * levers["p2_hz"] if levers["zero_at"] else None
    noise = chosen["noise"]
    return plain({
        "gbw_hz": levers["gbw_hz"], "p2_hz": levers["p2_hz"], "zero_hz": zero,
        "p3_hz": opamp["p3_hz"] if zero else None, "dc_gain_db": opamp["dc_gain_db"],
        "cmfb_gbw_hz": levers["cmfb_gbw_hz"], "cmfb_p2_hz": opamp["cmfb_p2_hz"],
        "cm_input_gain": levers["cm_input_gain"], "cx_f": opamp["cx_f"], "riso_ohm": opamp["riso_ohm"],
        "least_loop_gain_db": data["codesign"]["least_loop_gain_db"],
        "noise_share_a": noise["opamp_share_a"], "noise_share_v": noise["opamp_share_v"],
        "noise_corner": noise["corner"], "admittance_x_s": noise["admittance_x_s"],
        "current_a": chosen["opamp"]["total_a"], "output_stage_a": chosen["opamp"]["output_stage_a"],
        "drive_peak_a": chosen["opamp"]["drive_peak_a"], "load_f": chosen["opamp"]["load_f"],
        "class_a_ratio": opamp["class_a_ratio"], "input_pair_a": opamp["input_pair_a"], "cmfb_a": opamp["cmfb_a"],
    })


def summary(chosen, evaluated):
    """The chosen setting and one line for every setting evaluated exactly."""
    lines = []
    for result in evaluated:
        line = {"levers": result["levers"], "refused": result["refused"]}
        if "worst_block_a" in result:
            line.update({"worst_block_a": result["worst_block_a"], "worst_corner": result["worst_corner"],
                         "least_gm_r1": result["least_gm_r1"], "binding_corner": result["binding_corner"],
                         "area_um2": result["area_um2"], "noise_without_opamp_a": result["noise"]["without_opamp_a"]})
        lines.append(line)
    kept = {key: value for key, value in chosen.items() if key not in ("margins",)}
    kept["margins"] = {corner: {key: value for key, value in row.items()} for corner, row in chosen["margins"].items()}
    return plain({"chosen": kept, "evaluated": lines})


def study_table(parts):
    """One line per C2 and Rd: its best setting, or why none held."""
    lines = [f"{'C2':>4} {'Rd':>5} {'block':>6} {'at':<8} {'OTA':>6} {'opamp':>6} {'L':>4} {'W':>5} {'CLS':>5} "
             f"{'gp dm':>5} {'GBW':>4} {'p2':>4} {'zero':>4} {'CMFB':>4} {'gmR1*':>6} {'at':<8} {'area':>6} "
             f"{'noise':>5}",
             f"{'pF':>4} {'ohm':>5} {'mA':>6} {'':<8} {'mA':>6} {'mA':>6} {'um':>4} {'um':>5} {'pF':>5} "
             f"{'mS':>5} {'MHz':>4} {'MHz':>4} {'/p2':>4} {'MHz':>4} {'':>6} {'':<8} {'mm2':>6} {'pA':>5}"]
    for part in parts:
        head = f"{part['c2_f'] * 1e12:4.0f} {part['rd_ohm']:5.0f}"
        best = part.get("best")
        if best is None:
            lines.append(f"{head} none: {part['refused'][:150]}")
            continue
        levers = best["levers"]
        lines.append(
            f"{head} {best['worst_block_a'] * 1e3:6.3f} {best['worst_corner']:<8} "
            f"{max(best['ota_a'].values()) * 1e3:6.3f} {best['opamp']['total_a'] * 1e3:6.3f} "
            f"{levers['l_um']:4.1f} {levers['fingers'] * 10:5.0f} {levers['cls_units'] * 0.812:5.1f} "
            f"{levers['gp_dm_s'] * 1e3:5.1f} {levers['gbw_hz'] / 1e6:4.0f} {levers['p2_hz'] / 1e6:4.0f} "
            f"{levers['zero_at']:4.1f} {levers['cmfb_gbw_hz'] / 1e6:4.0f} {best['least_gm_r1']:6.1f} "
            f"{best['binding_corner']:<8} {best['area_um2'] / 1e6:6.3f} {best['noise']['without_opamp_a'] * 1e12:5.2f}")
    return "\n".join(lines)


def current_table(design):
    """The block's current per corner at 3.3 V, as sizing wrote it."""
    block = design["block_current"]
    lines = [f"{'corner':<9} {'OTA':>7} {'op-amp':>7} {'bias':>7} {'block':>7}",
             f"{'':<9} {'mA':>7} {'mA':>7} {'mA':>7} {'mA':>7}"]
    for name, row in block["corners"].items():
        lines.append(f"{name:<9} {row['ota_a'] * 1e3:7.3f} {row['opamp_a'] * 1e3:7.3f} {row['bias_a'] * 1e3:7.3f} "
                     f"{row['total_a'] * 1e3:7.3f}")
    verdict = "meets" if block["meets"] else "MISSES"
    chosen = design["codesign"]["chosen"]
    lines.append(f"worst {block['worst_corner']}: {block['worst_a'] * 1e3:.3f} mA, {verdict} the "
                 f"{block['limit_a'] * 1e3:.2f} mA limit; least gm R1 {chosen['least_gm_r1']:.2f} binds at "
                 f"{chosen['binding_corner']}, the OTA runs at gm R1 {chosen['gm_r1']:.2f}")
    bound = block["ota_bound_a"]
    lines.append(f"the OTA's halves need at least {bound['i_total_a'] * 1e3:.3f} mA at {bound['corner']} for that gm "
                 f"at the tables' best gm/ID, with no capacitance")
    return "\n".join(lines)
