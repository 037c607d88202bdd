"""Full model of the filtering TIA's half circuits: the real OTA, a two-pole op-amp, Riso, RDC and the loads."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from subris import loopgain
from subris.equations import fit, nodal
from subris.equations.nodal import GROUND, Element

# the bench's own source and load on every input and output
SOURCE_F = 2e-12
LOAD_F = 2e-12


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    """One OTA half's small-signal elements, as sizing writes them per corner."""

    gmn: float
    gmp: float
    gds: float
    cgg_n: float = 0.0
    cgd_n: float = 0.0
    cdd_n: float = 0.0
    cgg_p: float = 0.0
    cgd_p: float = 0.0
    cdd_p: float = 0.0
    cls: float | None = None     # None: the PMOS gate is N itself
    rb: float | None = None
    rdc: float | None = None
    # the PMOS n-well driven from N through its own capacitor, held at DC through rb
    gmbs: float = 0.0
    cwell: float = 0.0
    cw: float | None = None

    @classmethod
    def ideal(cls, gm):
        return cls(gmn=gm, gmp=0.0, gds=0.0)

    @classmethod
    def from_sizing(cls, row):
        return cls(gmn=row["gmn_s"], gmp=row["gmp_s"], gds=row["gds_n_s"] + row["gds_p_s"],
                   cgg_n=row["cgg_n_f"], cgd_n=row["cgd_n_f"], cdd_n=row["cdd_n_f"],
                   cgg_p=row["cgg_p_f"], cgd_p=row["cgd_p_f"], cdd_p=row["cdd_p_f"],
                   cls=row["cls_f"], rb=row["rb_ohm"], rdc=row["rdc_ohm"])


@dataclass(frozen=True)
class OpAmp:
    """Two-pole fully differential op-amp with its CMFB. gbw_hz None is the ideal nullor.

    In the common-mode half the main path sees X through cm_input_gain (0 for
    an input pair that rejects its common mode, 1 for two single-ended
    op-amps), and the CMFB senses the output pin with its own two poles.
    Without a CMFB the output common mode is held ideally. A compensation
    zero comes with a third pole p3 above it, as a nulling resistor's does.
    """

    gbw_hz: float | None = None
    p2_hz: float = math.inf
    dc_gain: float = 1e3
    cx: float = 0.0          # its input capacitance at X
    riso: float = 0.0
    cm_input_gain: float = 0.0
    cmfb_gbw_hz: float | None = None
    cmfb_p2_hz: float = math.inf
    cmfb_gain: float = 1e2
    # a Miller nulling resistor's left-half-plane zero, and the pole it brings
    zero_hz: float = math.inf
    p3_hz: float = math.inf
    # A sized cell's CMFB, which acts through the main path: cmfb_scale times
    # A(s), with one pole more at its control node. It takes the place of the
    # CMFB's own two poles above.
    cmfb_scale: float | None = None
    cmfb_pole_hz: float = math.inf

    @classmethod
    def ideal(cls):
        return cls()


@dataclass(frozen=True)
class OpAmpCell:
    """The sized op-amp as its own small-signal circuit, for one corner.

    The pair drives the first-stage node d1, the Miller stage drives o
    through its own conductance and capacitance, Cc with Rz closes the Miller
    loop, and o reaches the pin through Riso. The pins load the sense
    resistors with their capacitors, and in the common-mode half the sense
    node drives the CMFB pair, whose diode node cmc moves the first-stage
    loads. Unlike OpAmp, the network loads the output stage as it does on
    the transistors.
    """

    gm1: float
    g_d1: float
    c_d1: float
    cc: float
    rz: float
    gm5: float
    g_o: float
    c_o: float
    riso: float
    cx: float
    cm_input_gain: float
    gm_c: float
    gm_c3: float
    gm3: float
    c_cmc: float
    r_sense: float
    c_sense: float
    c_cms: float = 0.0
    # gate-drain capacitances of one load (cmc to d1) and one output device (d1 to o), which the
    # node capacitances above include as if they went to ground
    cgd3: float = 0.0
    cgd5: float = 0.0
    # the lag pair's transconductance behind its low-pass from the sense node
    gm_lag: float = 0.0
    r_lag: float = 0.0
    c_lag: float = 0.0

    @classmethod
    def from_sizing(cls, row, c_sense):
        return cls(gm1=row["gm1_s"], g_d1=row["gds1_s"] + row["gds3_s"], c_d1=row["c_d1_f"], cc=row["cc_f"],
                   rz=row["rz_ohm"], gm5=row["gm5_s"], g_o=row["gds5_s"] + row["gds6_s"], c_o=row["c_own_f"],
                   riso=row["riso_ohm"], cx=row["c_in_f"], cm_input_gain=row["cm_input_gain"], gm_c=row["gm_c_eff_s"],
                   gm_c3=row["gm_c3_s"], gm3=row["gm3_s"], c_cmc=row["c_cmc_f"], r_sense=row["sense_ohm"],
                   c_sense=c_sense, c_cms=row["c_cms_f"], cgd3=row["cgd3_f"],
                   cgd5=row["cgd5_f"], gm_lag=row["gm_lag_s"], r_lag=row["lag_ohm"],
                   c_lag=row["c_lag_f"])

    @classmethod
    def of_sized(cls, cell):
        """One model per corner of the sized op-amp in design.json, its sense capacitors at each corner's MIM."""
        return {corner: cls.from_sizing(row, cell["cs"]["units"] * cell["passives"][corner]["mim_f"])
                for corner, row in cell["corners"].items()}


def _cell_stages(opamp, mode, sense, drive, add, capacitor):
    """The op-amp cell's elements from its input node to its output stage's node."""
    # d1 here is the gate of our own output device, the other side's first-stage drain
    gain = 1.0 if mode == "dm" else opamp.cm_input_gain
    add("g1", "G", (GROUND, "d1", sense, GROUND), opamp.gm1 * gain)
    add("rd1", "R", ("d1", GROUND), 1 / opamp.g_d1)
    capacitor("cd1", "d1", GROUND, opamp.c_d1 - opamp.cgd3 - opamp.cgd5)
    add("rz", "R", ("d1", "zc"), opamp.rz)
    capacitor("cc", "zc", drive, opamp.cc)
    capacitor("cgd5", "d1", drive, opamp.cgd5)
    add("g5", "G", (drive, GROUND, "d1", GROUND), opamp.gm5)
    add("ro", "R", (drive, GROUND), 1 / opamp.g_o)
    capacitor("co", drive, GROUND, opamp.c_o - opamp.cgd5)

    # sense network: the pins' midpoint is still in the differential half, as is cmc
    if mode == "dm":
        add("rs", "R", ("out", GROUND), opamp.r_sense)
        capacitor("cs", "out", GROUND, opamp.c_sense)
        capacitor("cgd3", "d1", GROUND, opamp.cgd3)
        return

    # the shared nodes cms and cmc cut in half, so that each load's gate-drain
    # capacitance couples our half of cmc to our own d1; gm_c is the CMFB pair's
    # transconductance with its degeneration
    add("rs", "R", ("out", "cms"), opamp.r_sense)
    capacitor("cs", "out", "cms", opamp.c_sense)
    capacitor("ccms", "cms", GROUND, opamp.c_cms / 2)
    add("gc", "G", ("cmc", GROUND, "cms", GROUND), opamp.gm_c / 4)
    if opamp.gm_lag:
        add("rlag", "R", ("cms", "cml"), 2 * opamp.r_lag)
        capacitor("clag", "cml", GROUND, opamp.c_lag / 2)
        add("gcl", "G", ("cmc", GROUND, "cml", GROUND), opamp.gm_lag / 4)
    add("rcmc", "R", ("cmc", GROUND), 2 / opamp.gm_c3)
    capacitor("ccmc", "cmc", GROUND, opamp.c_cmc / 2 - opamp.cgd3)
    capacitor("cgd3", "cmc", "d1", opamp.cgd3)
    add("g3", "G", ("d1", GROUND, "cmc", GROUND), opamp.gm3)


@dataclass(frozen=True)
class Extras:
    """Damping levers and loads beyond the ideal network."""

    cp: float = 0.0           # capacitance from P to ground
    gp: float = 0.0           # conductance from P to ground
    gp_dm: float = 0.0        # conductance at P in the differential half only (a resistor between the P nodes)
    source: float = 0.0       # capacitance at each input (the bench's 2 pF)
    load: float = 0.0         # capacitance at each output pin
    wiring: dict = field(default_factory=dict)   # extra capacitances, {(node, node): farads}


def elements(network, ota, opamp, extras=Extras(), mode="dm", loop_broken=False, noise_across=None,
             opamp_noise=False, probe=None):
    """One half circuit as nodal elements, numeric or sympy symbols.

    The opposite output is -out (dm) or +out (cm), seen through a mirror. With
    loop_broken the op-amp's output is a unit source, the input current is
    off, and X reads the feedback factor beta. noise_across names a resistor
    that gets a unit current source in parallel, in place of the input
    current. probe "v" or "i" puts a probe between the op-amp's output stage
    (oi) and Riso (oy), with its series voltage or its shunt current at one
    and the input current off.
    """
    if mode not in ("dm", "cm"):
        raise ModelError(f"unknown half circuit {mode!r}")
    found = []

    def add(name, kind, nodes, value=None):
        found.append(Element(name, kind, nodes, value))

    def capacitor(name, a, b, value):
        if value < 0:
            raise ModelError(f"{name} is negative ({value:g} F)")
        if value > 0:
            add(name, "C", (a, b), value)

    # input, op-amp and Riso
    if probe not in (None, "v", "i"):
        raise ModelError(f"a probe injects a voltage or a current, not {probe!r}")
    add("iin", "I", (GROUND, "x"), 0 if loop_broken or noise_across or opamp_noise or probe else 1)
    capacitor("cx", "x", GROUND, opamp.cx + extras.source)
    sense = "x"
    if opamp_noise:
        sense = "xs"
        add("ven", "V", ("xs", "x"), 1.0)
    drive = "oi" if opamp.riso > 0 else "out"
    if probe and not opamp.riso > 0:
        raise ModelError("a probe needs Riso to sit beside")
    if opamp.riso > 0:
        add("riso", "R", ("oy" if probe else "oi", "out"), opamp.riso)
    if probe:
        add("vprobe", "V", ("oy", "oi"), 1.0 if probe == "v" else 0.0)
        add("iprobe", "I", (GROUND, "oi"), 1.0 if probe == "i" else 0.0)
    if isinstance(opamp, OpAmpCell):
        if loop_broken or opamp_noise:
            raise ModelError("the op-amp cell's loop is read with a probe, and its noise is not modelled")
        _cell_stages(opamp, mode, sense, drive, add, capacitor)
    elif loop_broken:
        add("vtest", "V", (drive, GROUND), 1.0)
    elif opamp.gbw_hz is None:
        if mode == "cm":
            raise ModelError("an ideal op-amp has no common-mode half; give it a gbw_hz")
        add("opamp", "OPAMP", (drive, GROUND, sense))
    else:
        input_gain = 1.0 if mode == "dm" else opamp.cm_input_gain
        stages, last = _two_poles("", sense, input_gain, opamp.dc_gain, opamp.gbw_hz, opamp.p2_hz,
                                  opamp.zero_hz, opamp.p3_hz)
        cmfb = mode == "cm" and (opamp.cmfb_gbw_hz is not None or opamp.cmfb_scale is not None)
        if cmfb:
            correction = _cmfb_path(opamp, stages)
        found.extend(stages)
        # the output stage adds the CMFB's correction to the main path
        add("buffer", "E", ("sum" if cmfb else drive, GROUND, last, GROUND), 1.0)
        if cmfb:
            add("cmfb", "E", (drive, "sum", correction, GROUND), 1.0)
    capacitor("load", "out", GROUND, extras.load)

    # the network
    add("r1", "R", ("out", "x"), network.r1)
    add("c1", "C", ("p", "x"), network.c1)
    add("mirror", "MIRROR", ("opposite", "out"), -1.0 if mode == "dm" else 1.0)
    if network.rd > 0:
        add("rd", "R", ("opposite", "a"), network.rd)
        add("c2a", "C", ("a", "n"), network.c2)
    else:
        add("c2a", "C", ("opposite", "n"), network.c2)
    add("c2b", "C", ("n", "b"), network.c2)
    add("r2", "R", ("b", "p"), network.r2)

    # the OTA half
    gate = "n" if ota.cls is None else "gp"
    add("gmn", "G", ("p", GROUND, "n", GROUND), ota.gmn)
    if ota.gmp:
        add("gmp", "G", ("p", GROUND, gate, GROUND), ota.gmp)
    at_p = ota.gds + extras.gp + (extras.gp_dm if mode == "dm" else 0.0)
    if at_p > 0:
        add("go", "R", ("p", GROUND), 1 / at_p)
    capacitor("cgs_n", "n", GROUND, ota.cgg_n - ota.cgd_n)
    capacitor("cgd_n", "n", "p", ota.cgd_n)
    capacitor("cgs_p", gate, GROUND, ota.cgg_p - ota.cgd_p)
    capacitor("cgd_p", gate, "p", ota.cgd_p)
    capacitor("cdb", "p", GROUND, ota.cdd_n - ota.cgd_n + ota.cdd_p - ota.cgd_p + extras.cp)
    if ota.cls is not None:
        capacitor("cls", "n", "gp", ota.cls)
        if ota.rb:
            add("rb", "R", ("gp", GROUND), ota.rb)
    if ota.cw is not None:
        add("gmbs", "G", ("p", GROUND, "wl", GROUND), ota.gmbs)
        capacitor("cw", "n", "wl", ota.cw)
        capacitor("cwell", "wl", GROUND, ota.cwell)
        add("rw", "R", ("wl", GROUND), ota.rb or 1e9)
    if ota.rdc:
        add("rdc", "R", ("p", "n"), ota.rdc)
    for number, ((a, b), value) in enumerate(sorted(extras.wiring.items())):
        capacitor(f"wiring{number}", a, b, value)
    if noise_across == "p":
        add("inoise", "I", ("p", GROUND), 1)
    elif noise_across:
        match = [e for e in found if e.name == noise_across and e.kind == "R"]
        if not match:
            raise ModelError(f"no resistor {noise_across!r} in the half circuit")
        add("inoise", "I", match[0].nodes, 1)
    return found


def _two_poles(prefix, sense, input_gain, dc_gain, gbw_hz, p2_hz, zero_hz=math.inf, p3_hz=math.inf):
    """An inverting first stage for the GBW, a second stage for p2 and an optional lead for the zero.

    Stages run at unit transconductances. Returns the elements and the node
    that carries the path's output.
    """
    g1, g2 = 1e-3, 1e-3
    first, second = f"{prefix}m1", f"{prefix}m2"
    stages = []
    if input_gain:
        stages.append(Element(f"{prefix}g1", "G", (first, GROUND, sense, GROUND), g1 * input_gain))
    stages += [Element(f"{prefix}r1o", "R", (first, GROUND), dc_gain / g1),
               Element(f"{prefix}c1o", "C", (first, GROUND), g1 / (2 * math.pi * gbw_hz)),
               Element(f"{prefix}g2", "G", (GROUND, second, first, GROUND), g2),
               Element(f"{prefix}r2o", "R", (second, GROUND), 1 / g2)]
    if math.isfinite(p2_hz):
        stages.append(Element(f"{prefix}c2o", "C", (second, GROUND), g2 / (2 * math.pi * p2_hz)))
    if not math.isfinite(zero_hz):
        return stages, second
    if not p3_hz > zero_hz:
        raise ModelError(f"the compensation zero at {zero_hz:g} Hz needs its third pole above it, not at {p3_hz:g} Hz")

    # lead: series R with C across it into a shunt R, then the lost DC gain made up
    copy, lead = f"{prefix}m2b", f"{prefix}m3"
    series = 1e3
    stages += [Element(f"{prefix}copy", "E", (copy, GROUND, second, GROUND), p3_hz / zero_hz),
               Element(f"{prefix}rz", "R", (copy, lead), series),
               Element(f"{prefix}cz", "C", (copy, lead), 1 / (2 * math.pi * zero_hz * series)),
               Element(f"{prefix}rs", "R", (lead, GROUND), series / (p3_hz / zero_hz - 1))]
    return stages, lead


def _cmfb_path(opamp, stages):
    """The CMFB's elements, sensing the pin, added to stages; returns the node of its correction."""
    if opamp.cmfb_scale is None:
        found, node = _two_poles("c", "out", 1.0, opamp.cmfb_gain, opamp.cmfb_gbw_hz, opamp.cmfb_p2_hz)
        stages += found
        return node
    found, node = _two_poles("c", "out", opamp.cmfb_scale, opamp.dc_gain, opamp.gbw_hz, opamp.p2_hz,
                             opamp.zero_hz, opamp.p3_hz)
    stages += found
    if not math.isfinite(opamp.cmfb_pole_hz):
        return node
    series = 1e3
    stages += [Element("cbuf", "E", ("cfq", GROUND, node, GROUND), 1.0),
               Element("crp", "R", ("cfq", "cfp"), series),
               Element("ccp", "C", ("cfp", GROUND), 1 / (2 * math.pi * opamp.cmfb_pole_hz * series))]
    return "cfp"


def cmfb_gain(opamp, freq_hz):
    """The CMFB's path from the pin to the output stage, without its sign."""
    if opamp.cmfb_scale is None:
        return amplifier(opamp.cmfb_gain, opamp.cmfb_gbw_hz, opamp.cmfb_p2_hz, freq_hz)
    gain = opamp.cmfb_scale * amplifier(opamp.dc_gain, opamp.gbw_hz, opamp.p2_hz, freq_hz, opamp.zero_hz, opamp.p3_hz)
    if math.isfinite(opamp.cmfb_pole_hz):
        gain = gain / (1 + 2j * np.pi * np.asarray(freq_hz, dtype=float) / (2 * math.pi * opamp.cmfb_pole_hz))
    return gain


def amplifier(dc_gain, gbw_hz, p2_hz, freq_hz, zero_hz=math.inf, p3_hz=math.inf):
    """A(jw) of one path."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    gain = dc_gain / (1 + s * dc_gain / (2 * math.pi * gbw_hz))
    if math.isfinite(p2_hz):
        gain = gain / (1 + s / (2 * math.pi * p2_hz))
    if math.isfinite(zero_hz):
        gain = gain * (1 + s / (2 * math.pi * zero_hz)) / (1 + s / (2 * math.pi * p3_hz))
    return gain


@dataclass(frozen=True)
class Reading:
    zeros: np.ndarray
    poles: np.ndarray
    gain: complex
    figures: fit.Figures


def transfer(network, ota, opamp, extras=Extras(), mode="dm"):
    """Zeros, poles and gain of Vout/Iin for one half, and its wo, Q and wz by the fit's pick."""
    zeros, poles, gain = nodal.rational(elements(network, ota, opamp, extras, mode), "out")
    return Reading(zeros, poles, gain, fit.pick(zeros, poles))


def response(reading, freq_hz):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return reading.gain * np.prod(s[:, None] - reading.zeros[None, :], axis=1) / \
        np.prod(s[:, None] - reading.poles[None, :], axis=1)


# The ac bench's band, and the model's roots up to a decade above its top. A
# root pair near 300 MHz outside the orders of a fit to 100 MHz made it read
# the zero ratio at ss corners as 15 to 19 where the roots give 10, and inside
# them a 1e-4 ripple on the response moved the reading by 3 %, so the band
# runs to 1 GHz.
FIT_HZ = np.logspace(3, 9, 241)
ORDER_TOP_HZ = 1e10


def orders(reading, top_hz=ORDER_TOP_HZ):
    """The numbers of the model's zeros and poles below top_hz, which a fit of its response must carry."""
    limit = 2 * math.pi * top_hz
    return int(sum(abs(z) < limit for z in reading.zeros)), int(sum(abs(p) < limit for p in reading.poles))


def fitted(reading, freq_hz=FIT_HZ, tolerance=1e-2):
    """wo, Q and wz by the fit routine on the model's own sampled response, as the ac bench reads them."""
    return fit.figures(freq_hz, response(reading, freq_hz), *orders(reading), tolerance=tolerance)


def broken_loop(network, ota, opamp, extras=Extras(), mode="dm", freq_hz=FIT_HZ):
    """Node voltages for a unit source at the op-amp's side of Riso: X is the feedback factor beta."""
    return nodal.solve_numeric(elements(network, ota, opamp, extras, mode, loop_broken=True), freq_hz)


def loop_gain(network, ota, opamp, extras=Extras(), mode="dm", freq_hz=None):
    """T with the loop broken at the op-amp's output, so that 1 + T is the return difference.

    A unit source drives the op-amp's side of Riso. The main path returns
    A(s) times X (scaled by cm_input_gain in the common-mode half), and the
    CMFB returns its own gain times the pin. An op-amp cell has no A(s) of its
    own, so its loop is read by the probe.
    """
    if isinstance(opamp, OpAmpCell):
        return probe_loop(network, ota, opamp, extras, mode, np.logspace(3, 10, 1401) if freq_hz is None else freq_hz)
    if opamp.gbw_hz is None:
        raise ModelError("an ideal op-amp has no loop gain to read")
    freq_hz = np.logspace(3, 10, 1401) if freq_hz is None else np.asarray(freq_hz, dtype=float)
    nodes = broken_loop(network, ota, opamp, extras, mode, freq_hz)
    input_gain = 1.0 if mode == "dm" else opamp.cm_input_gain
    loop = input_gain * amplifier(opamp.dc_gain, opamp.gbw_hz, opamp.p2_hz, freq_hz, opamp.zero_hz,
                                  opamp.p3_hz) * nodes["x"]
    if mode == "cm" and (opamp.cmfb_gbw_hz is not None or opamp.cmfb_scale is not None):
        loop = loop + cmfb_gain(opamp, freq_hz) * nodes["out"]
    return freq_hz, loop


def probe_loop(network, ota, opamp, extras=Extras(), mode="dm", freq_hz=None):
    """T by double injection between the output stage and Riso, as the loop-gain bench reads it.

    Tv = -v(oi)/v(oy) with the series source driven and Ti = -i_driver/i_load
    with the shunt source driven, where i_load flows through Riso to the pin.
    """
    freq_hz = np.logspace(2, 10, 1601) if freq_hz is None else np.asarray(freq_hz, dtype=float)
    voltage = nodal.solve_numeric(elements(network, ota, opamp, extras, mode, probe="v"), freq_hz)
    current = nodal.solve_numeric(elements(network, ota, opamp, extras, mode, probe="i"), freq_hz)
    tv = -voltage["oi"] / voltage["oy"]
    load = (current["oy"] - current["out"]) / opamp.riso
    # 1/Ti, which an ideal output stage takes to zero
    inverse = -load / (load - 1.0)
    return freq_hz, (tv - inverse) / (1 + (tv + 2) * inverse)


def closed_loop_poles(network, ota, opamp, extras=Extras(), mode="dm"):
    return nodal.rational(elements(network, ota, opamp, extras, mode), "out")[1]


def phase_margin(freq_hz, loop):
    """Worst phase margin in degrees over every unity crossing of |T|, with the phase unwrapped from DC.

    T must be positive at the first frequency with its imaginary part at most
    a tenth of its size.
    """
    try:
        return loopgain.margins(freq_hz, loop, first_phase_deg=math.degrees(math.asin(0.1))).pm_deg
    except loopgain.LoopGainError as error:
        raise ModelError(str(error)) from error


def corner_network(network, passives, corner, k):
    """The network at a corner and bank factor k: R scaled like R1's unit, C like the MIM unit."""
    nominal = passives["tt_27c"]
    r_scale = passives[corner]["r1_unit_ohm"] / nominal["r1_unit_ohm"]
    c_scale = passives[corner]["mim_f"] / nominal["mim_f"] * k
    return replace(network, r1=network.r1 * r_scale, r2=network.r2 * r_scale, c1=network.c1 * c_scale,
                   c2=network.c2 * c_scale, rd=network.rd * r_scale)


def rc_code(passives, corner, steps):
    """The bank code whose k best undoes the corner's RC product, by its logarithm."""
    nominal = passives["tt_27c"]
    product = (passives[corner]["r1_unit_ohm"] / nominal["r1_unit_ohm"]) * \
        (passives[corner]["mim_f"] / nominal["mim_f"])
    return min(range(len(steps)), key=lambda code: abs(math.log(steps[code] * product)))


# noise at the input

BOLTZMANN = 1.380649e-23


def input_noise(network, ota, opamp, extras, freq_hz, temp_k, gamma=1.0):
    """Each source's noise at freq_hz referred to Id, in A/rtHz, both halves.

    Resistors give 4kT/R. The OTA's two channels give 4kT gamma (gmn + gmp)
    at P, and a conductance at P gives 4kT gp. The op-amp is left out.
    """
    signal = nodal.solve_numeric(elements(network, ota, opamp, extras), [freq_hz])["out"][0]
    sources = {"r1": 1 / network.r1, "r2": 1 / network.r2}
    if network.rd > 0:
        sources["rd"] = 1 / network.rd
    if ota.rdc:
        sources["rdc"] = 1 / ota.rdc
    if ota.rb and ota.cls is not None:
        sources["rb"] = 1 / ota.rb
    found = {}
    for name, conductance in sources.items():
        found[name] = _referred(network, ota, opamp, extras, freq_hz, name, 4 * BOLTZMANN * temp_k * conductance, signal)
    at_p = {"ota": gamma * (ota.gmn + ota.gmp), "gp": extras.gp + extras.gp_dm}
    for name, conductance in at_p.items():
        if conductance > 0:
            found[name] = _referred(network, ota, opamp, extras, freq_hz, "p", 4 * BOLTZMANN * temp_k * conductance,
                                    signal)
    return found


def _referred(network, ota, opamp, extras, freq_hz, resistor, psd, signal):
    out = nodal.solve_numeric(elements(network, ota, opamp, extras, noise_across=resistor), [freq_hz])["out"][0]
    # both halves add in power, and Vod over Id is the half circuit's H
    return float(math.sqrt(2 * abs(out) ** 2 * psd / abs(signal) ** 2))


def opamp_noise_gain(network, ota, opamp, extras, freq_hz):
    """Id-referred current per volt of the op-amp's input noise, both halves, in A/V."""
    signal = nodal.solve_numeric(elements(network, ota, opamp, extras), [freq_hz])["out"][0]
    out = nodal.solve_numeric(elements(network, ota, opamp, extras, opamp_noise=True), [freq_hz])["out"][0]
    # en/2 on each half with opposite signs puts en times out across the outputs, and Vod/Id is H
    return float(abs(out) / abs(signal))
