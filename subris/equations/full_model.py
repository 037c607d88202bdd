"""Full model of the filtering TIA's half circuits: the real OTA, a two-pole op-amp, Riso, RDC and the loads."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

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
class Extras:
    """Damping levers and loads beyond the ideal network."""

    cp: float = 0.0           # capacitance from P to ground
    gp: float = 0.0           # conductance from P to ground
    gp_dm: float = 0.0        # conductance at P in the differential half only (a resistor between the P nodes)
    source: float = 0.0       # capacitance at each input (the bench's 2 pF)
    load: float = 0.0         # capacitance at each output pin
    wiring: dict = field(default_factory=dict)   # extra capacitances, {(node, node): farads}


def elements(network, ota, opamp, extras=Extras(), mode="dm", loop_broken=False, noise_across=None,
             opamp_noise=False):
    """One half circuit as nodal elements, numeric or sympy symbols.

    The opposite output is -out (dm) or +out (cm), seen through a mirror. With
    loop_broken the op-amp's output is a unit source, the input current is
    off, and X reads the feedback factor beta. noise_across names a resistor
    that gets a unit current source in parallel, in place of the input
    current.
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
    add("iin", "I", (GROUND, "x"), 0 if loop_broken or noise_across or opamp_noise else 1)
    capacitor("cx", "x", GROUND, opamp.cx + extras.source)
    sense = "x"
    if opamp_noise:
        sense = "xs"
        add("ven", "V", ("xs", "x"), 1.0)
    drive = "oi" if opamp.riso > 0 else "out"
    if opamp.riso > 0:
        add("riso", "R", ("oi", "out"), opamp.riso)
    if loop_broken:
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
    CMFB returns its own gain times the pin.
    """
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


def closed_loop_poles(network, ota, opamp, extras=Extras(), mode="dm"):
    return nodal.rational(elements(network, ota, opamp, extras, mode), "out")[1]


def phase_margin(freq_hz, loop):
    """Worst phase margin in degrees over every unity crossing of |T|, with the phase unwrapped from DC."""
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or freq.size != values.size:
        raise ModelError("a loop gain needs matching frequency and value arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))) or np.any(np.diff(freq) <= 0):
        raise ModelError("the loop gain holds non-finite values or frequencies that do not rise")
    if values[0].real <= 0 or abs(values[0].imag) > 0.1 * abs(values[0]):
        raise ModelError("the loop gain is not positive at its first frequency, so the feedback is not negative there")
    magnitude = np.log(np.abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise ModelError("|T| never crosses 1 in the band, so no margin can be read")
    margins = []
    for i in crossings:
        weight = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        margins.append(180.0 + phase[i] + weight * (phase[i + 1] - phase[i]))
    return min(margins)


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
