"""Readings of simulated waveforms: the growth rate and frequency of a ringing, and harmonics."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def _extrema(time_s, values):
    """Times and values of every local extremum, refined by a parabola through three samples."""
    slope = np.diff(values)
    turns = np.nonzero(np.sign(slope[:-1]) * np.sign(slope[1:]) < 0)[0] + 1
    found = []
    for i in turns:
        left, middle, right = values[i - 1], values[i], values[i + 1]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature else 0.0
        step = 0.5 * (time_s[i + 1] - time_s[i - 1])
        found.append((time_s[i] + shift * step, middle - 0.25 * (left - right) * shift))
    return found


def _waveform(time_s, values):
    try:
        time_s = np.asarray(time_s, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise WaveformError(f"a waveform must be numbers: {exc}") from exc
    if time_s.ndim != 1 or time_s.shape != values.shape or time_s.size < 3:
        raise WaveformError("a waveform needs matching time and value arrays of three samples or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise WaveformError("the waveform holds non-finite samples")
    if np.any(np.diff(time_s) <= 0):
        raise WaveformError("the waveform's time does not rise")
    return time_s, values


def ringdown(time_s, values, start_s=0.0, least_swings=8):
    """Growth rate sigma (1/s, negative while it decays) and frequency (Hz) of the ringing after start_s.

    Each swing is the difference between neighbouring extrema, which takes out
    a slow settling tail, and sigma is the slope of its logarithm over time.
    """
    time_s, values = _waveform(time_s, values)
    keep = time_s >= start_s
    extrema = _extrema(time_s[keep], values[keep])
    if len(extrema) < least_swings + 1:
        raise WaveformError(f"{len(extrema)} extrema after {start_s:g} s, {least_swings + 1} are needed")
    times = np.array([t for t, _ in extrema])
    levels = np.array([v for _, v in extrema])
    swings = np.abs(np.diff(levels))
    if np.any(swings <= 0):
        raise WaveformError("two neighbouring extrema are equal, so the swing has no logarithm")
    middles = 0.5 * (times[1:] + times[:-1])
    sigma = np.polyfit(middles, np.log(swings), 1)[0]
    frequency = 1 / (2 * np.mean(np.diff(times)))
    return float(sigma), float(frequency)


def harmonics(time_s, values, freq_hz, count=3):
    """Amplitudes of the first count harmonics of freq_hz, projected over the whole periods of a uniform waveform."""
    time, wave = _waveform(time_s, values)
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise WaveformError("the waveform's time step is not uniform")
    periods = (time[-1] - time[0] + step[0]) * freq_hz
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-3:
        raise WaveformError(f"the waveform holds {periods:.4f} periods of {freq_hz:g} Hz, not a whole number")
    found = []
    for order in range(1, count + 1):
        phase = 2 * np.pi * order * freq_hz * (time - time[0])
        found.append(2 * abs(np.mean(wave * np.exp(-1j * phase))))
    return np.array(found)
