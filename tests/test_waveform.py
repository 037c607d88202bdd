"""Ringing readings against damped and growing sinusoids of known rate."""

import math

import numpy as np
import pytest

from subris.waveform import WaveformError, ringdown

TIME = np.linspace(0, 2e-6, 20001)


def _ring(sigma, frequency, tail=0.0):
    # a ringing on top of a slow settling tail
    return np.exp(sigma * TIME) * np.cos(2 * math.pi * frequency * TIME + 0.3) + tail * np.exp(-TIME / 1e-6)


@pytest.mark.parametrize("sigma", [-3.33e6, -1e5, 1.26e6], ids=["decaying", "slow", "growing"])
def test_rate_and_frequency_of_a_known_ringing(sigma):
    found_sigma, found_frequency = ringdown(TIME, _ring(sigma, 24.3e6))
    assert found_sigma == pytest.approx(sigma, rel=0.01, abs=2e3)
    assert found_frequency == pytest.approx(24.3e6, rel=0.001)


def test_a_settling_tail_does_not_move_the_rate():
    found_sigma, _ = ringdown(TIME, _ring(-2.4e6, 5e6, tail=0.5), start_s=0.2e-6)
    assert found_sigma == pytest.approx(-2.4e6, rel=0.03)


def test_start_leaves_out_the_early_samples():
    early = np.where(TIME < 0.5e-6, 10 * np.sin(2 * math.pi * 3e6 * TIME), _ring(-1e6, 20e6))
    found_sigma, found_frequency = ringdown(TIME, early, start_s=0.55e-6)
    assert found_sigma == pytest.approx(-1e6, rel=0.02)
    assert found_frequency == pytest.approx(20e6, rel=0.002)


@pytest.mark.parametrize("time, values", [
    ([], []),
    (TIME, _ring(-1e6, 20e6)[:-1]),
    (TIME, np.where(TIME > 1e-6, np.nan, _ring(-1e6, 20e6))),
    (TIME[::-1], _ring(-1e6, 20e6)),
    (TIME, ["x"] * len(TIME)),
    (TIME, np.exp(-TIME / 1e-7)),
], ids=["empty", "unequal", "nan", "falling_time", "garbled", "no_ringing"])
def test_bad_waveforms_fail(time, values):
    with pytest.raises(WaveformError):
        ringdown(time, values)
