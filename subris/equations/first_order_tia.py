"""Plain first-order active-RC TIA: R1 in parallel with C1 around the op-amp."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Network:
    r1: float
    c1: float


def coefficients(r1, c1):
    """H(s) = -R1 / (1 + s R1 C1), ascending powers of s."""
    return [-r1], [1, r1 * c1]


def response(network, freq_hz):
    numerator, denominator = coefficients(network.r1, network.c1)
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return numerator[0] / (denominator[0] + denominator[1] * s)


def cutoff_hz(network):
    """The pole, which is the -3 dB frequency against DC."""
    return 1 / (2 * math.pi * network.r1 * network.c1)


def invert(cutoff, if_hz, zt_dbohm):
    """R1 that gives the transimpedance at the IF, and C1 for the cutoff."""
    r1 = 10 ** (zt_dbohm / 20) * math.sqrt(1 + (if_hz / cutoff) ** 2)
    return Network(r1, 1 / (2 * math.pi * cutoff * r1))
