"""Loop gain of the block's feed-forward loop by double injection at Riso, differential and common mode.

The netlist is copied and each op-amp output is broken between its
second-stage drain (o_p, o_n) and Riso by a probe: a series voltage source
and a shunt current source, both zero at DC so that the operating point is
the closed loop's. Four ac runs (voltage and current, each differential and
common mode) give Middlebrook's Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from subris import spice

SIDES = ("p", "n")
DRIVER = "o_{side}"
PIN = "out_{side}"
PORTS = "inp inn outp outn trim0 trim1 trim2 trim3 vdd 0"
SWEEP = "dec 40 100 3e9"
CHAIN_LIMIT = 1000
# T at the sweep's first frequency must lie within this of positive real
FIRST_PHASE_DEG = 30.0
RUNS = ("dm_v", "dm_i", "cm_v", "cm_i")
PROBES = [f"lg_{kind}_{side}" for kind in ("v", "i", "c", "x", "y") for side in SIDES]


class LoopGainError(RuntimeError):
    pass


# netlist surgery

@dataclass
class Resistor:
    block: int           # index of the logical line
    subckt: str
    terminals: list      # token indices of its two ends
    nodes: list


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blanks kept as they are."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] = lines[-1] + " " + stripped[1:].strip()
        else:
            lines.append(raw)
    return lines


def _resistor_nodes(tokens):
    """Token indices of a resistor's two ends, or None for any other element."""
    name = tokens[0].lower()
    if name.startswith("r"):
        # a plain R counts only under the name Riso, as in a macromodel
        if not name.startswith("riso") or len(tokens) < 4:
            return None
        return [1, 2]
    if name.startswith("x"):
        ends = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if ends < 4:
            return None
        if "res_high_po" not in tokens[ends - 1].lower():
            return None
        return [1, 2]
    return None


def _on(net, name):
    net, name = net.lower(), name.lower()
    return net == name or net.startswith(name + "__")


def resistors(lines):
    found, subckt, depth = [], "", 0
    for number, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if depth:
                raise LoopGainError(f"line {number + 1}: a .subckt inside {subckt}")
            if len(tokens) < 2:
                raise LoopGainError(f"line {number + 1}: a .subckt without a name")
            subckt, depth = tokens[1].lower(), 1
            continue
        if keyword == ".ends":
            if not depth:
                raise LoopGainError(f"line {number + 1}: .ends without .subckt")
            subckt, depth = "", 0
            continue
        ends = _resistor_nodes(tokens)
        if ends:
            found.append(Resistor(number, subckt, ends, [tokens[i] for i in ends]))
    if depth:
        raise LoopGainError(f"the netlist ends inside .subckt {subckt}")
    return found


def find_riso(lines, side, driver=DRIVER, pin=PIN):
    """The chain of resistor segments from the driver net to the pin: exactly one on the side."""
    driver, pin = driver.format(side=side), pin.format(side=side)
    every = resistors(lines)
    first = [r for r in every if any(_on(node, driver) for node in r.nodes)]
    if len(first) != 1:
        raise LoopGainError(f"found {len(first)} Riso on {driver}, need exactly one on side {side}")
    chain = [first[0]]
    node = next(n for n in first[0].nodes if not _on(n, driver))
    for _ in range(CHAIN_LIMIT):
        if _on(node, pin):
            return chain
        here = chain[-1]
        onward = [r for r in every if r.subckt == here.subckt and r is not here and node.lower() in
                  (n.lower() for n in r.nodes)]
        if len(onward) != 1:
            raise LoopGainError(f"Riso of side {side} branches or ends at {node} before it reaches {pin}")
        chain.append(onward[0])
        node = next(n for n in onward[0].nodes if n.lower() != node.lower())
    raise LoopGainError(f"Riso of side {side} has more than {CHAIN_LIMIT} segments")


def split(text, at="driver", driver=DRIVER, pin=PIN):
    """The netlist with a probe at each side's Riso, at its driver end or at the pin."""
    if at not in ("driver", "pin"):
        raise LoopGainError(f"a probe goes at the driver or at the pin, not {at!r}")
    lines = logical_lines(text)
    inserts = {}
    for side in SIDES:
        chain = find_riso(lines, side, driver, pin)
        end = chain[0] if at == "driver" else chain[-1]
        net = driver.format(side=side) if at == "driver" else pin.format(side=side)
        tokens = lines[end.block].split()
        index = next(i for i in end.terminals if _on(tokens[i], net))
        near = tokens[index]
        tokens[index] = f"lgt_{side}"
        lines[end.block] = " ".join(tokens)
        # x is the side that drives the loop, y the side that the loop returns through
        x, y = (near, f"lgt_{side}") if at == "driver" else (f"lgt_{side}", near)
        inserts.setdefault(end.block, []).extend([
            f"Vlgs_{side} lgs_{side} {x} dc 0",
            f"Elgv_{side} {y} lgs_{side} lg_v_{side} 0 1",
            f"Glgi_{side} 0 {x} lg_i_{side} 0 1",
            f"Hlgc_{side} lg_c_{side} 0 Vlgs_{side} 1",
            f"Elgx_{side} lg_x_{side} 0 {x} 0 1",
            f"Elgy_{side} lg_y_{side} 0 {y} 0 1",
        ])
    out = [".global " + " ".join(PROBES)]
    for number, line in enumerate(lines):
        out.append(line)
        out.extend(inserts.get(number, []))
    return "\n".join(out) + "\n"


# the deck

# the block on its bench: supply, the source's and the load's 2 pF, and the trim code
BENCH = """Vdd vdd 0 {vdd}
Cinp inp 0 {source}
Cinn inn 0 {source}
Coutp outp 0 {load}
Coutn outn 0 {load}
{trims}
Xdut {ports} {cell}"""

# One ngspice process for each injection, and each must find the same operating point. An ac
# analysis solves its operating point again after op, and the block's, with megaohms at N and the
# level shift, can take more than the default 100 Newton steps from zero. Where ngspice then gives
# up on gmin and source stepping it settles a transient op that stops short of equilibrium (states
# of 31 and 58 mA were seen), so the direct solve gets 1000 steps and a transient op fails the run.
# The pins start from vdd/2 by .nodeset, because from zero the solve also found a 35.8 mA state
# at ss_m40c_3v0 that the block never reaches from a 10 us supply ramp (1.068 mA there).
DECK = """loop gain of {cell} by double injection at Riso ({name})
{header}
{netlist}
{bench}
Vlgvp lg_v_p 0 dc 0 ac {vp}
Vlgvn lg_v_n 0 dc 0 ac {vn}
Vlgip lg_i_p 0 dc 0 ac {ip}
Vlgin lg_i_n 0 dc 0 ac {in_}
.options itl1=1000
.nodeset v(inp)={half} v(inn)={half} v(outp)={half} v(outn)={half}
.control
set wr_singlescale
set wr_vecnames
op
let lg_supply_ma = -i(vdd) * 1e3
let lg_vod_mv = (v(outp) - v(outn)) * 1e3
let lg_voc_v = (v(outp) + v(outn)) / 2
print lg_supply_ma lg_vod_mv lg_voc_v
ac {sweep}
wrdata {name}.txt v(lg_x_p) v(lg_x_n) v(lg_y_p) v(lg_y_n) v(lg_c_p) v(lg_c_n)
.endc
.end
"""
# the supply currents of the four runs must agree this closely, or they found different operating points
SAME_OPERATING_POINT = 1e-4


def trim_lines(code, vdd, bits=4):
    if not 0 <= code < 2**bits or int(code) != code:
        raise LoopGainError(f"trim code {code!r} is not a {bits}-bit code")
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd if (int(code) >> bit) & 1 else 0}" for bit in range(bits))


def bench(vdd, code, cell="filtering_tia", source=2e-12, load=2e-12):
    return BENCH.format(vdd=vdd, source=source, load=load, trims=trim_lines(code, vdd), ports=PORTS, cell=cell)


def deck(header, netlist, vdd, code, name, cell="filtering_tia", sweep=SWEEP):
    """The deck of one injection around the split netlist, given as its text or as an .include line."""
    if name not in RUNS:
        raise LoopGainError(f"no injection {name!r}, only {', '.join(RUNS)}")
    mode, kind = name.split("_")
    # the n side in opposite phase for the differential loop
    other = "1 180" if mode == "dm" else "1"
    vp, vn, ip, in_ = ("1", other, "0", "0") if kind == "v" else ("0", "0", "1", other)
    return DECK.format(cell=cell, name=name, header=header, netlist=netlist.rstrip("\n"),
                       bench=bench(vdd, code, cell), sweep=sweep, vp=vp, vn=vn, ip=ip, in_=in_, half=vdd / 2)


def runs(prefix, header, netlist, vdd, code, cell="filtering_tia"):
    """The four ngspice runs of one loop-gain reading."""
    return [spice.Run(f"{prefix}_{name}", deck(header, netlist, vdd, code, name, cell)) for name in RUNS]


# reading the runs

def read_run(path):
    """Frequency and the six probe vectors of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"no probe data at {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise LoopGainError(f"{path} is empty")
    header = rows[0].split()
    names = ["v(lg_x_p)", "v(lg_x_n)", "v(lg_y_p)", "v(lg_y_n)", "v(lg_c_p)", "v(lg_c_n)"]
    if header != ["frequency"] + [name for name in names for _ in range(2)]:
        raise LoopGainError(f"{path}: unexpected columns {' '.join(header)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            numbers = [float(word) for word in row.split()]
        except ValueError as error:
            raise LoopGainError(f"{path}:{number}: garbled line {row.strip()!r}") from error
        if len(numbers) != 13 or not all(math.isfinite(n) for n in numbers):
            raise LoopGainError(f"{path}:{number}: expected 13 finite columns, got {row.strip()!r}")
        values.append(numbers)
    if len(values) < 2:
        raise LoopGainError(f"{path} holds fewer than two frequencies")
    array = np.array(values)
    freq = array[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise LoopGainError(f"{path}: frequencies do not rise")
    vectors = {name[2:-1]: array[:, 1 + 2 * i] + 1j * array[:, 2 + 2 * i] for i, name in enumerate(names)}
    return freq, vectors


def _mode(vectors, key, mode):
    sign = -1.0 if mode == "dm" else 1.0
    return vectors[f"{key}_p"] + sign * vectors[f"{key}_n"]


def middlebrook(voltage_run, current_run, mode):
    """T from the voltage and current injections of one mode.

    Tv = -vx/vy with the series source driven, and Ti = -i_driver/i_load with
    the shunt source driven, where i_driver = i_load - iz flows from the
    driver into the probe's node. lg_c reads the sense source's current,
    which flows from the load side to the driver.
    """
    vx, vy = _mode(voltage_run, "lg_x", mode), _mode(voltage_run, "lg_y", mode)
    load = -_mode(current_run, "lg_c", mode)
    injected = 2.0
    driver = load - injected
    if np.any(vy == 0):
        raise LoopGainError("the probe's load side reads zero, so the loop is not closed through it")
    if np.any(driver == 0):
        raise LoopGainError("the driver side takes none of the injected current, so Ti has no reading")
    tv = -vx / vy
    # 1/Ti, so that a stiff driver (Ti very large) stays finite
    inverse = -load / driver
    denominator = 1 + (tv + 2) * inverse
    if np.any(denominator == 0):
        raise LoopGainError("the double injection is singular at some frequency")
    return (tv - inverse) / denominator


# figures of a loop

@dataclass(frozen=True)
class Margins:
    pm_deg: float
    pm_hz: float
    gm_db: float
    gm_hz: float
    gm_in_band: bool
    t_db_at: float | None
    crossings: int


def margins(freq_hz, loop, at_hz=None, first_phase_deg=FIRST_PHASE_DEG):
    """Worst phase margin over every unity crossing, worst gain margin, and |T| at at_hz if asked.

    The phase is unwrapped from the first frequency, where T must lie within
    first_phase_deg of positive real (negative feedback). A gain margin is read at every crossing of
    -180 degrees (or any odd multiple) where |T| < 1; with none in the band,
    the gain margin is |T| at the band's top, flagged as not in band.
    """
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or freq.size != values.size:
        raise LoopGainError("a loop gain needs matching frequency and value arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))) or np.any(np.diff(freq) <= 0):
        raise LoopGainError("the loop gain holds non-finite values or frequencies that do not rise")
    if values[0].real <= 0 or abs(np.angle(values[0], deg=True)) > first_phase_deg:
        raise LoopGainError("the loop gain is not positive at its first frequency, so the feedback is not negative")
    if at_hz is not None and not freq[0] <= at_hz <= freq[-1]:
        raise LoopGainError(f"{at_hz:g} Hz is outside the sweep")
    magnitude = np.log10(np.abs(values)) * 20
    phase = np.degrees(np.unwrap(np.angle(values)))
    log_f = np.log10(freq)

    def between(i, level, series):
        weight = (level - series[i]) / (series[i + 1] - series[i])
        return weight

    above = magnitude >= 0
    unity = np.nonzero(above[:-1] != above[1:])[0]
    if len(unity) == 0:
        raise LoopGainError("|T| never crosses 1 in the band, so no phase margin can be read")
    pms = []
    for i in unity:
        w = between(i, 0.0, magnitude)
        pms.append((180.0 + phase[i] + w * (phase[i + 1] - phase[i]), 10 ** (log_f[i] + w * (log_f[i + 1] - log_f[i]))))
    pm, pm_hz = min(pms)

    # distance of the phase from the nearest odd multiple of -180 degrees
    shifted = (phase + 180.0) / 360.0
    turns = np.floor(shifted)
    gms = []
    for i in range(len(freq) - 1):
        if turns[i] != turns[i + 1]:
            level = max(turns[i], turns[i + 1]) * 360.0 - 180.0
            w = between(i, level, phase)
            gain = magnitude[i] + w * (magnitude[i + 1] - magnitude[i])
            if gain < 0:
                gms.append((-gain, 10 ** (log_f[i] + w * (log_f[i + 1] - log_f[i]))))
    if gms:
        gm_db, gm_hz = min(gms)
        in_band = True
    else:
        gm_db, gm_hz, in_band = -magnitude[-1], freq[-1], False
    t_db = None if at_hz is None else float(np.interp(math.log10(at_hz), log_f, magnitude))
    return Margins(pm_deg=float(pm), pm_hz=float(pm_hz), gm_db=float(gm_db), gm_hz=float(gm_hz),
                   gm_in_band=in_band, t_db_at=t_db, crossings=len(unity))


def measure(done, at_hz):
    """Both loops from the four finished runs of one reading, in RUNS order.

    Each run's log must be clean and every run must have found the same
    operating point.
    """
    if len(done) != len(RUNS) or any(not run.name.endswith("_" + name) for name, run in zip(RUNS, done)):
        raise LoopGainError(f"a reading needs the runs {', '.join(RUNS)} in that order")
    supplies = []
    for run in done:
        check_log(run.log, run.folder)
        supply = spice.measures(run.log).get("lg_supply_ma")
        if supply is None:
            raise LoopGainError(f"{run.name} printed no supply current, see {run.folder}")
        supplies.append(supply)
    if max(supplies) - min(supplies) > SAME_OPERATING_POINT * max(abs(s) for s in supplies):
        raise LoopGainError(f"the four runs found different operating points ({', '.join(f'{s:.4g}' for s in supplies)}"
                            f" mA), see {done[0].folder}")
    readings = {name: read_run(Path(run.folder) / f"{name}.txt") for name, run in zip(RUNS, done)}
    freq = readings["dm_v"][0]
    for name, (other, _) in readings.items():
        if other.size != freq.size or np.any(np.abs(other / freq - 1) > 1e-9):
            raise LoopGainError(f"run {name} sweeps other frequencies than dm_v")
    found = {}
    for mode in ("dm", "cm"):
        loop = middlebrook(readings[f"{mode}_v"][1], readings[f"{mode}_i"][1], mode)
        found[mode] = (loop, margins(freq, loop, at_hz))
    return freq, found


def figures(found):
    """The printed figures of both loops, name to value."""
    out = {}
    for mode, (_, m) in found.items():
        out[f"pm_{mode}_deg"] = m.pm_deg
        out[f"pm_{mode}_mhz"] = m.pm_hz / 1e6
        out[f"gm_{mode}_db"] = m.gm_db
        out[f"gm_{mode}_mhz"] = m.gm_hz / 1e6
        out[f"gm_{mode}_in_band"] = 1.0 if m.gm_in_band else 0.0
        out[f"t_if_{mode}_db"] = m.t_db_at
        out[f"crossings_{mode}"] = float(m.crossings)
    return out


# gmin stepping that fails before a later method converges is only a note
FAILURES = re.compile(r"(?im)^.*(singular matrix|timestep too small|no convergence|iteration limit reached|"
                      r"source stepping failed|transient op started|\berror\b).*$")


def check_log(log, folder):
    """ngspice's log must show no failed operating point and no error."""
    bad = FAILURES.search(log)
    if bad:
        raise LoopGainError(f"ngspice did not converge or failed ({bad.group(0).strip()}), see {folder}")
