"""The capacitor banks' section of a design: units per bit, and the switch fingers that follow them."""

import json
import math
from pathlib import Path

KINDS = ("c1", "c2")
SWITCHED = {"c1": "x", "c2": "n"}
LEAST_FINGER_UM = 3.9  # the switch arrays' four source and drain tracks need this much diffusion


class BankError(ValueError):
    pass


def _whole(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise BankError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BankError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def checked(design):
    """design["banks"] checked; a missing or garbled entry raises BankError naming it."""
    if not isinstance(design, dict) or not isinstance(design.get("banks"), dict):
        raise BankError("the design has no banks section")
    banks = design["banks"]
    bits = _whole(banks.get("bits"), "banks.bits")
    unit = banks.get("unit")
    if not isinstance(unit, dict):
        raise BankError("banks.unit is missing")
    w = _positive(unit.get("w_um"), "banks.unit.w_um")
    l = _positive(unit.get("l_um"), "banks.unit.l_um")
    if w != l:
        raise BankError(f"the MIM unit must be square, not {w} by {l} um")
    result = {"bits": bits, "unit": {"w_um": w, "l_um": l}}
    for kind in KINDS:
        bank = banks.get(kind)
        if not isinstance(bank, dict):
            raise BankError(f"banks.{kind} is missing")
        if bank.get("switched") != SWITCHED[kind]:
            raise BankError(f"banks.{kind}.switched must be {SWITCHED[kind]!r}, not {bank.get('switched')!r}")
        result[kind] = {"fixed_units": _whole(bank.get("fixed_units"), f"banks.{kind}.fixed_units"),
                        "lsb_units": _whole(bank.get("lsb_units"), f"banks.{kind}.lsb_units"),
                        "switched": bank["switched"]}
    switch = banks.get("switch")
    if not isinstance(switch, dict):
        raise BankError("banks.switch is missing")
    result["switch"] = {"l_um": _positive(switch.get("l_um"), "banks.switch.l_um"),
                        "nfet_w_um": _positive(switch.get("nfet_w_um"), "banks.switch.nfet_w_um"),
                        "pfet_w_um": _positive(switch.get("pfet_w_um"), "banks.switch.pfet_w_um"),
                        "units_per_finger": _whole(switch.get("units_per_finger"), "banks.switch.units_per_finger")}
    if result["switch"]["l_um"] < 0.5:
        raise BankError(f"banks.switch.l_um is {result['switch']['l_um']}, under the thick-oxide least of 0.5 um")
    for device in ("nfet", "pfet"):
        if result["switch"][f"{device}_w_um"] < LEAST_FINGER_UM:
            raise BankError(f"banks.switch.{device}_w_um must be at least {LEAST_FINGER_UM} um for the array's tracks")
    per = result["switch"]["units_per_finger"]
    for kind in KINDS:
        if result[kind]["lsb_units"] % per:
            raise BankError(f"banks.{kind}.lsb_units ({result[kind]['lsb_units']}) is no multiple of {per} units per finger")
    return result


def section(design):
    """The banks that every writer uses: design["banks"], which sizing writes on whole units, checked."""
    return checked(design)


def bit_units(banks, kind):
    """Units of each bit, LSB first."""
    lsb = banks[kind]["lsb_units"]
    return [lsb * 2 ** bit for bit in range(banks["bits"])]


def bit_fingers(banks, kind):
    """Fingers of each bit's nfet and pfet, in proportion to its units, so that Ron times C is one constant."""
    per = banks["switch"]["units_per_finger"]
    return [units // per for units in bit_units(banks, kind)]


def groups(banks, kind):
    """{net: units} of one bank: the fixed part on the switched node, and each bit on its own node."""
    found = {"node": banks[kind]["fixed_units"]}
    for bit, units in enumerate(bit_units(banks, kind)):
        found[f"bit{bit}"] = units
    return found
