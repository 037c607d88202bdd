"""Ringing readings against damped and growing sinusoids of known rate."""

import math

import numpy as np
import pytest

from subris import waveform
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


# harmonics over whole periods

def _tone(periods=8, points=400, third=1e-3, phase=0.3, offset=0.0):
    time = np.arange(periods * points) / points / 800e3
    wave = offset + 0.5 * np.sin(2 * np.pi * 800e3 * time) + third * np.sin(3 * 2 * np.pi * 800e3 * time + phase)
    return time, wave


@pytest.mark.parametrize("third", [1e-3, 1e-5])
def test_harmonics_recover_a_known_third(third):
    time, wave = _tone(third=third, offset=0.2)
    first, second, found = waveform.harmonics(time, wave, 800e3)
    assert first == pytest.approx(0.5, rel=1e-9)
    assert found == pytest.approx(third, rel=1e-6)
    assert second < 1e-12


def test_harmonics_equal_an_fft_of_the_same_samples():
    time, wave = _tone(third=3e-4)
    spectrum = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
    fft_hd3 = 20 * np.log10(spectrum[3 * 8] / spectrum[8])
    found = waveform.harmonics(time, wave, 800e3)
    assert 20 * np.log10(found[2] / found[0]) == pytest.approx(fft_hd3, abs=0.01)


@pytest.mark.parametrize("cut", [1, 37])
def test_harmonics_refuse_a_window_of_broken_periods(cut):
    time, wave = _tone()
    with pytest.raises(waveform.WaveformError, match="whole number"):
        waveform.harmonics(time[:-cut], wave[:-cut], 800e3)


def test_harmonics_refuse_an_uneven_step_and_garbled_samples():
    time, wave = _tone()
    uneven = time.copy()
    uneven[5] += 1e-11
    with pytest.raises(waveform.WaveformError, match="not uniform"):
        waveform.harmonics(uneven, wave, 800e3)
    with pytest.raises(waveform.WaveformError):
        waveform.harmonics(time, np.where(time > 5e-6, np.nan, wave), 800e3)
    with pytest.raises(waveform.WaveformError):
        waveform.harmonics(time, ["a"] * len(time), 800e3)
