"""Class-AB second-order filtering TIA: closed form, half circuits and inversion."""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from subris.equations import fit, full_model, nodal

# the specification's zero-ratio row
LEAST_ZERO_RATIO = 10.0
# the -3 dB corner is read against the gain here, as the ac bench does
REFERENCE_HZ = 100e3
BOLTZMANN = 1.380649e-23
NOISE_TEMP_K = 300.15


class SolveError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    r1: float
    r2: float
    c1: float
    c2: float
    rd: float = 0.0

    def scaled(self, k):
        """Every capacitor times k, as one bank code does."""
        return replace(self, c1=self.c1 * k, c2=self.c2 * k)


# closed form

def coefficients(r1, r2, c1, c2, rd, gm):
    """H(s) of the half circuit with an ideal op-amp, ascending powers of s.

    Works on numbers and on sympy symbols alike. With rd = 0 this is the
    reference's equations (10) to (12) with the 1/gm that its equation (9)
    drops from the numerator.
    """
    coupling = 2 * c1 + c2 * (1 + gm * rd)
    numerator = [-r1, -r1 * coupling / gm, -r1 * c1 * c2 * (r2 + rd) / gm]
    denominator = [1, c1 * r1 + coupling / gm, c1 * c2 * (r1 * r2 + (r2 - r1 + rd) / gm)]
    return numerator, denominator


def closed_form(network, gm):
    numerator, denominator = coefficients(network.r1, network.r2, network.c1, network.c2, network.rd, gm)
    return np.array(numerator, dtype=float), np.array(denominator, dtype=float)


def wo_q_wz(network, gm):
    """The closed form's own wo, Q and wz in rad/s."""
    numerator, denominator = closed_form(network, gm)
    wo = math.sqrt(denominator[0] / denominator[2])
    return wo, math.sqrt(denominator[2]) / denominator[1], math.sqrt(numerator[0] / numerator[2])


def least_gm_closed(network, ratio=LEAST_ZERO_RATIO):
    """gm at which the closed form's wz/wo equals ratio."""
    r1, r2, rd = network.r1, network.r2, network.rd
    return (ratio**2 * (r2 + rd) - r2 + r1 - rd) / (r1 * r2)


# the ideal half circuit, as the full model with an ideal cell and op-amp

def ideal_elements(network, gm, rdc=None, mode="dm", noise_across=None):
    """The closed form's circuit as nodal elements, with RDC when it is given."""
    ota = full_model.Ota(gmn=gm, gmp=0.0, gds=0.0, rdc=rdc)
    return full_model.elements(network, ota, full_model.OpAmp.ideal(), mode=mode, noise_across=noise_across)


def nodal_response(network, gm, freq_hz, rdc=None, mode="dm"):
    return nodal.solve_numeric(ideal_elements(network, gm, rdc, mode), freq_hz)["out"]


# figures of a response

def response(model, network, gm, freq_hz):
    numerator, denominator = model(network, gm)
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def model_figures(model, network, gm):
    """wo, Q and wz of a model by the same pick as the fitted bench reading."""
    numerator, denominator = model(network, gm)
    return fit.pick(np.roots(numerator[::-1]), np.roots(denominator[::-1]))


def f3db_hz(model, network, gm, reference_hz=REFERENCE_HZ, points_per_decade=40, decades=3):
    """First frequency above the reference where the gain is 3 dB below the reference's."""
    target = abs(response(model, network, gm, reference_hz)) / math.sqrt(2)

    def below(f):
        return abs(response(model, network, gm, f)) - target

    grid = reference_hz * np.logspace(0, decades, decades * points_per_decade + 1)
    gains = np.abs(response(model, network, gm, grid)) - target
    crossing = np.nonzero(gains < 0)[0]
    if len(crossing) == 0:
        raise SolveError(f"no -3 dB corner within {decades} decades above {reference_hz:g} Hz")
    i = crossing[0]
    return brentq(below, grid[i - 1], grid[i], xtol=1e-6, rtol=1e-12)


def zt_dbohm(model, network, gm, freq_hz):
    return 20 * math.log10(abs(response(model, network, gm, freq_hz)))


# inversion

@dataclass(frozen=True)
class Request:
    cutoff_hz: float
    q: float
    if_hz: float
    rd_ohm: float
    design_gm_s: float
    split: str            # "c2" or "r2": the element that the target fixes
    split_value: float
    cutoff_is: str = "f3db"
    zt_dbohm: float | None = None
    r1_ohm: float | None = None


def _f3db_over_fo(q):
    """A plain biquad's -3 dB frequency over its fo."""
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def invert(request, model=closed_form):
    """R1 (unless given), and R2 and C1 or C1 and C2, for the cutoff, Q and transimpedance."""
    if (request.zt_dbohm is None) == (request.r1_ohm is None):
        raise SolveError("give exactly one of the transimpedance and R1")
    if request.split not in ("c2", "r2"):
        raise SolveError(f"the split fixes c2 or r2, not {request.split!r}")
    gm = request.design_gm_s

    # start from the ideal biquad
    wo = 2 * math.pi * request.cutoff_hz
    if request.cutoff_is == "f3db":
        wo /= _f3db_over_fo(request.q)
    elif request.cutoff_is != "fo":
        raise SolveError(f"the cutoff is f3db or fo, not {request.cutoff_is!r}")
    r1 = request.r1_ohm or 10 ** (request.zt_dbohm / 20)
    c1 = 1 / (wo * request.q * r1)
    if request.split == "c2":
        c2 = request.split_value
        r2 = request.q / (wo * c2)
    else:
        r2 = request.split_value
        c2 = request.q / (wo * r2)

    free = ["c1", "r2" if request.split == "c2" else "c2"]
    if request.r1_ohm is None:
        free.append("r1")
    start = {"r1": r1, "r2": r2, "c1": c1, "c2": c2}

    def network_of(x):
        values = dict(start)
        values.update({name: math.exp(value) for name, value in zip(free, x)})
        return Network(values["r1"], values["r2"], values["c1"], values["c2"], request.rd_ohm)

    def residuals(x):
        network = network_of(x)
        figures = model_figures(model, network, gm)
        if request.cutoff_is == "f3db":
            cutoff = f3db_hz(model, network, gm)
        else:
            cutoff = figures.wo / (2 * math.pi)
        errors = [math.log(cutoff / request.cutoff_hz), math.log(figures.q / request.q)]
        if request.r1_ohm is None:
            errors.append((zt_dbohm(model, network, gm, request.if_hz) - request.zt_dbohm) / 20 * math.log(10))
        return errors

    x0 = [math.log(start[name]) for name in free]
    try:
        result = least_squares(residuals, x0, xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=200)
    except (SolveError, fit.FitError, ValueError) as exc:
        raise SolveError(f"the network could not be solved: {exc}") from exc
    if max(abs(e) for e in result.fun) > 1e-9:
        raise SolveError(f"the network could not be solved (residuals {list(result.fun)})")
    return network_of(result.x)


def least_gm(network, start_gm, ratio=LEAST_ZERO_RATIO, model=closed_form, steps=40):
    """Least gm at which the model's zero ratio reaches ratio, bracketed from start_gm by halving or doubling."""
    def short(gm):
        try:
            return model_figures(model, network, gm).ratio - ratio
        except fit.FitError as exc:
            raise SolveError(f"no zero ratio at gm = {gm:.4g} S: {exc}") from exc

    low = high = start_gm
    if short(start_gm) >= 0:
        for _ in range(steps):
            low /= 2
            if short(low) < 0:
                break
        else:
            raise SolveError(f"wz/wo stays above {ratio} down to gm = {low:.3g} S")
    else:
        for _ in range(steps):
            high *= 2
            if short(high) >= 0:
                break
        else:
            raise SolveError(f"wz/wo stays below {ratio} up to gm = {high:.3g} S")
    return math.exp(brentq(lambda x: short(math.exp(x)), math.log(low), math.log(high), xtol=1e-13))


def place(request, margin, iterations=30):
    """The network placed at the gm that the OTA will be sized for: margin times its own least gm."""
    if margin < 1:
        raise SolveError(f"a gm margin of {margin} is below 1, so the zero ratio would be missed")
    r1 = request.r1_ohm or 10 ** (request.zt_dbohm / 20)
    gm = margin * 100 / r1
    for _ in range(iterations):
        network = invert(replace(request, design_gm_s=gm))
        wanted = margin * least_gm(network, gm)
        if abs(wanted / gm - 1) < 1e-12:
            return network, wanted
        gm = wanted
    raise SolveError(f"the design gm did not settle within {iterations} iterations")


# banks

def banks(network, k_min, k_max, bits, max_step):
    """Fixed part and LSB of the C1 and C2 banks, which scale every capacitor by one k."""
    codes = 2**bits - 1
    unit = (k_max / k_min - 1) / codes
    if unit > max_step:
        raise SolveError(f"a {bits}-bit bank from k = {k_min} to {k_max} steps {unit:.2%}, above {max_step:.2%}")
    steps = [k_min * (1 + code * unit) for code in range(codes + 1)]
    return {
        "bits": bits,
        "k": steps,
        "step": unit,
        "c1": {"fixed_f": k_min * network.c1, "lsb_f": k_min * unit * network.c1},
        "c2": {"fixed_f": k_min * network.c2, "lsb_f": k_min * unit * network.c2},
        "nominal_code": min(range(codes + 1), key=lambda code: abs(math.log(steps[code]))),
    }


def full_code_capacitance(network, k_max):
    """Bank capacitance of the whole block at code 15: C1 and two C2 in each half."""
    return 2 * k_max * (network.c1 + 2 * network.c2)


# noise

def input_noise(network, gm, freq_hz, temp_k=NOISE_TEMP_K, rdc=None):
    """Each resistor's noise at freq_hz referred to Id, in A/rtHz."""
    signal = nodal_response(network, gm, freq_hz, rdc=rdc)
    names = ["r1", "r2"] + (["rd"] if network.rd > 0 else []) + (["rdc"] if rdc is not None else [])
    ohms = {"r1": network.r1, "r2": network.r2, "rd": network.rd, "rdc": rdc}
    found = {}
    for name in names:
        elements = ideal_elements(network, gm, rdc, noise_across=name)
        out = nodal.solve_numeric(elements, freq_hz)["out"]
        # both halves add in power, and Vod over Id is the half circuit's H
        psd = 2 * np.abs(out) ** 2 * 4 * BOLTZMANN * temp_k / ohms[name] / np.abs(signal) ** 2
        found[name] = float(np.sqrt(psd[0]))
    return found


def rdc_for_doublet(network, doublet_hz):
    """The least RDC that keeps its doublet (near 1/(2 pi RDC C2)) at or below doublet_hz."""
    return 1 / (2 * math.pi * doublet_hz * network.c2)


def rdc_effect_db(network, gm, rdc, freq_hz):
    """Change of |H| in dB that RDC makes at each frequency."""
    with_rdc = nodal_response(network, gm, freq_hz, rdc=rdc)
    without = nodal_response(network, gm, freq_hz)
    return 20 * np.log10(np.abs(with_rdc) / np.abs(without))


def as_dict(network):
    return {f"{name}_{'ohm' if name.startswith('r') else 'f'}": value for name, value in asdict(network).items()}
