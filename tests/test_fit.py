"""Rational fit and wo, Q, wz readings against responses built from known roots."""

import numpy as np
import pytest

from subris.equations.fit import FitError, evaluate, figures, fit, pick

TWO_PI = 2 * np.pi
FREQ = np.logspace(3, 8, 200)


def _pair(w, q):
    # roots of s^2 + s w / q + w^2
    real = -w / (2 * q)
    imag = np.sqrt(w * w - real * real + 0j)
    return [complex(real, imag.real), complex(real, -imag.real)]


def _response(zeros, poles, freq=FREQ, dc=10e3):
    s = TWO_PI * 1j * np.asarray(freq)
    top = np.prod([1 - s / zero for zero in zeros], axis=0)
    bottom = np.prod([1 - s / pole for pole in poles], axis=0)
    return dc * top / bottom


WO = TWO_PI * 1.415e6
WZ = TWO_PI * 15e6
BIQUAD_POLES = _pair(WO, 1.0)
BIQUAD_ZEROS = _pair(WZ, 0.8)
DOUBLET = (-TWO_PI * 14.98e3, -TWO_PI * 14.85e3)


def _check(reading, wo, q, wz):
    print(f"wo {reading.wo / wo - 1:+.1e}, Q {reading.q / q - 1:+.1e}, wz {reading.wz / wz - 1:+.1e}")
    assert reading.wo == pytest.approx(wo, rel=0.01)
    assert reading.q == pytest.approx(q, rel=0.01)
    assert reading.wz == pytest.approx(wz, rel=0.01)
    assert reading.ratio == pytest.approx(wz / wo, rel=0.01)


def test_biquad():
    reading = figures(FREQ, _response(BIQUAD_ZEROS, BIQUAD_POLES), 2, 2)
    _check(reading, WO, 1.0, WZ)
    assert reading.dropped == ()


def test_third_order_with_complex_zero_pair():
    zeros = [-TWO_PI * complex(11.9e6, 7.7e6), -TWO_PI * complex(11.9e6, -7.7e6), -TWO_PI * 116e6]
    poles = _pair(TWO_PI * 1.4e6, 1.0) + [-TWO_PI * 60e6]
    reading = figures(FREQ, _response(zeros, poles), 3, 3)
    _check(reading, TWO_PI * 1.4e6, 1.0, TWO_PI * np.hypot(11.9e6, 7.7e6))


def test_third_order_with_real_zeros():
    zeros = [-TWO_PI * 6e6, -TWO_PI * 30e6, -TWO_PI * 120e6]
    poles = _pair(TWO_PI * 1.4e6, 1.0) + [-TWO_PI * 60e6]
    reading = figures(FREQ, _response(zeros, poles), 3, 3)
    _check(reading, TWO_PI * 1.4e6, 1.0, TWO_PI * np.sqrt(6e6 * 30e6))


def test_doublet_is_dropped():
    pole, zero = DOUBLET
    reading = figures(FREQ, _response(BIQUAD_ZEROS + [zero], BIQUAD_POLES + [pole]), 3, 3)
    _check(reading, WO, 1.0, WZ)
    assert len(reading.dropped) == 1
    assert reading.dropped[0][0] == pytest.approx(pole, rel=0.01)
    assert reading.dropped[0][1] == pytest.approx(zero, rel=0.01)


def test_pick_ignores_root_order():
    poles = _pair(TWO_PI * 1.4e6, 0.9) + [-TWO_PI * 60e6, -TWO_PI * 200e6]
    zeros = [-TWO_PI * 6e6, -TWO_PI * 30e6, -TWO_PI * 120e6]
    first = pick(zeros, poles)
    assert pick(zeros, poles[::-1]) == first
    assert pick(zeros[::-1], poles) == first
    assert pick(zeros[::-1], poles[::-1]) == first
    assert first.wo == pytest.approx(TWO_PI * 1.4e6, rel=1e-9)
    assert first.q == pytest.approx(0.9, rel=1e-9)
    assert first.wz == pytest.approx(TWO_PI * np.sqrt(6e6 * 30e6), rel=1e-9)


def test_evaluate_matches_the_exact_response():
    pole, zero = DOUBLET
    exact = _response(BIQUAD_ZEROS + [zero], BIQUAD_POLES + [pole])
    shape = evaluate(fit(FREQ, exact, 3, 3), FREQ)
    assert np.max(np.abs(shape / exact - 1)) < 1e-3


GOOD = _response(BIQUAD_ZEROS, BIQUAD_POLES)


@pytest.mark.parametrize("freq, response, orders", [
    pytest.param([], [], (2, 2), id="empty"),
    pytest.param(FREQ, GOOD[:-1], (2, 2), id="unequal_lengths"),
    pytest.param(list(FREQ[:-1]) + ["1e8"], GOOD, (2, 2), id="string_frequency"),
    pytest.param(FREQ, list(GOOD[:-1]) + [None], (2, 2), id="none_response"),
    pytest.param(FREQ, np.where(np.arange(200) == 50, np.nan, GOOD), (2, 2), id="nan"),
    pytest.param(np.where(np.arange(200) == 50, np.inf, FREQ), GOOD, (2, 2), id="inf"),
    pytest.param(np.concatenate([FREQ[:100], FREQ[99:199]]), GOOD, (2, 2), id="repeated_frequency"),
    pytest.param(FREQ[::-1], GOOD, (2, 2), id="falling_frequency"),
    pytest.param(FREQ, GOOD, (1, 2), id="numerator_below_2"),
    pytest.param(FREQ, GOOD, (2, 1), id="denominator_below_2"),
    pytest.param(FREQ, GOOD, (2.5, 2), id="fractional_order"),
    pytest.param(FREQ[:4], GOOD[:4], (2, 2), id="too_few_samples"),
    pytest.param(FREQ, np.exp(-TWO_PI * 1j * FREQ * 50e-9), (2, 2), id="pure_delay"),
    pytest.param(FREQ, _response(BIQUAD_ZEROS, [-pole for pole in BIQUAD_POLES]), (2, 2),
                 id="unstable_pair"),
])
def test_figures_refuses(freq, response, orders):
    with pytest.raises(FitError):
        figures(freq, response, *orders)


def test_pick_refuses_right_half_plane_pair():
    with pytest.raises(FitError, match="unstable"):
        pick(BIQUAD_ZEROS, [-pole for pole in BIQUAD_POLES])


def test_pick_refuses_too_few_roots():
    with pytest.raises(FitError):
        pick(BIQUAD_ZEROS[:1], BIQUAD_POLES)
    with pytest.raises(FitError):
        pick(BIQUAD_ZEROS, BIQUAD_POLES[:1])


# a pole at 1e5 rad/s below a Q = 1 pair, zeros a pair at 1e8 rad/s
@pytest.mark.parametrize("zero, pair, dropped", [
    pytest.param(-1.49e5, 1.0e7, True, id="spread_just_under_cancel"),
    pytest.param(-1.51e5, 1.0e7, False, id="spread_just_over_cancel"),
    pytest.param(-1.0e5 / 1.49, 1.0e7, True, id="zero_below_just_under_cancel"),
    pytest.param(-1.0e5 / 1.51, 1.0e7, False, id="zero_below_just_over_cancel"),
    pytest.param(-1.0e5, 1.01e6, True, id="just_under_far"),
    pytest.param(-1.0e5, 0.99e6, False, id="just_over_far"),
    pytest.param(-1.02e5, 1.01e6, False, id="zero_just_over_far"),
])
def test_pick_limits(zero, pair, dropped):
    poles = [-1.0e5] + _pair(pair, 1.0)
    zeros = [zero] + _pair(1e8, 0.8)
    reading = pick(zeros, poles, far=10.0, cancel=1.5)
    if dropped:
        assert reading.dropped == ((complex(-1.0e5), complex(zero)),)
        assert reading.wo == pytest.approx(pair, rel=1e-9)
        assert reading.q == pytest.approx(1.0, rel=1e-9)
        assert reading.wz == pytest.approx(1e8, rel=1e-9)
    else:
        assert reading.dropped == ()
        assert len(reading.poles) == 3


def test_two_doublets_side_by_side_are_both_dropped():
    # RDC near 15 kHz and the level shift's RB near 11.5 kHz
    doublets = [(-TWO_PI * 11.5e3, -TWO_PI * 11.2e3), (-TWO_PI * 14.98e3, -TWO_PI * 14.85e3)]
    for order in (doublets, doublets[::-1]):
        poles = BIQUAD_POLES + [pole for pole, _ in order]
        zeros = BIQUAD_ZEROS + [zero for _, zero in order]
        reading = pick(zeros, poles)
        assert len(reading.dropped) == 2
        assert reading.wo == pytest.approx(WO, rel=1e-9)
        assert reading.wz == pytest.approx(WZ, rel=1e-9)


def test_a_complex_pair_is_never_taken_for_a_doublet():
    # zeros only 1.2 times above the dominant pair: a poor design, read as it is
    zeros = _pair(1.2 * WO, 1.0) + [-TWO_PI * 500e6]
    poles = BIQUAD_POLES + [-TWO_PI * 300e6]
    reading = pick(zeros, poles)
    assert reading.dropped == ()
    assert reading.ratio == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("skew, dropped", [(0.9e-6, True), (1.1e-6, False)], ids=["just_real", "just_complex"])
def test_a_doublet_root_with_a_hair_of_imaginary_part(skew, dropped):
    # fitted real roots can come back with a tiny imaginary part
    pole = complex(-1.0e5, 1.0e5 * skew)
    poles = [pole, pole.conjugate()] + _pair(1e7, 1.0)
    zeros = [complex(-1.01e5, 0.0), complex(-1.02e5, 0.0)] + _pair(1e8, 0.8)
    reading = pick(zeros, poles)
    assert (len(reading.dropped) == 2) == dropped
