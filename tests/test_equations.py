# ---------------------------------------------------------------------------
# test_equations.py : ramp noise relations against worked values
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.special import sici

from arorampbias import equations as eq

EULER = 0.5772156649015329


# ---------------------------------------------------------------------------
# Worked examples of the lecture
# ---------------------------------------------------------------------------

def test_worked_example_snr_and_enob():
    # C = 100 fF, 0.8 V, V_dssat = 200 mV gives SNR 1200 and ENOB 8.436
    ratio = eq.snr(100e-15, 0.8, 0.2, temp_c=27.0)
    assert ratio == pytest.approx(1200, rel=0.01)
    assert eq.enob(eq.snr_db(ratio)) == pytest.approx(8.44, abs=0.01)


def test_ideal_eight_bit():
    decibels = eq.ideal_snr_db(8)
    assert decibels == pytest.approx(59.0, abs=0.05)
    assert eq.enob(decibels) == pytest.approx(8.00, abs=0.005)


def test_discharge_variance_by_hand():
    # 2 uA into 100 fF over 0.8 V: T = 40 ns. gm = 16 uS at 300.15 K gives
    # S_I = (2/3) 4 k 300.15 16e-6 = 1.7681e-25 A^2/Hz and
    # sigma^2 = 0.5 S_I T / C^2 = 3.5362e-7 V^2, so sigma = 0.5947 mV.
    time = eq.ramp_time(100e-15, 0.8, 2e-6)
    assert time == pytest.approx(40e-9, rel=1e-6, abs=0)
    density = eq.current_noise_density(16e-6, temp_c=27.0)
    assert density == pytest.approx(1.7681e-25, rel=1e-4, abs=0)
    sigma = math.sqrt(eq.discharge_variance(density, time, 100e-15))
    assert sigma == pytest.approx(0.5946e-3, rel=1e-3)


# ---------------------------------------------------------------------------
# Weighted noise integral
# ---------------------------------------------------------------------------

def _band():
    return np.geomspace(1e3, 1e10, 701)


def test_white_spectrum_reduces_to_discharge_variance():
    time, cap, density = 40e-9, 100e-15, 1.0e-24
    freq = _band()
    weighted = eq.weighted_variance(freq, np.full_like(freq, density), time, cap)
    plain = eq.discharge_variance(density, time, cap)
    # the band stops at 10 GHz, which loses 1/(pi^2 1e10 T) = 0.25 % of the total
    assert weighted == pytest.approx(plain * (1 - 1 / (math.pi**2 * 1e10 * time)), rel=1e-3)
    assert weighted == pytest.approx(plain, rel=0.005)


def test_white_plus_flicker_against_hand_value():
    # S(f) = S_w (1 + f_c / f). The flicker part integrates in closed form:
    # int_a^inf sin^2(x)/x^3 dx = sin^2(A)/(2A^2) + sin(2A)/(2A) - Ci(2A), A = pi f_low T,
    # which for small A is 1.5 - gamma - ln(2A). With f_low = 1 kHz, T = 40 ns:
    # A = 1.2566e-4, so the bracket is 1.5 - 0.5772 + 8.2883 = 9.2111.
    time, cap, white, corner = 40e-9, 100e-15, 1.0e-24, 1.0e6
    freq = _band()
    density = white * (1 + corner / freq)
    weighted = eq.weighted_variance(freq, density, time, cap)

    big_a = math.pi * freq[0] * time
    bracket = math.sin(big_a)**2 / (2 * big_a**2) + math.sin(2 * big_a) / (2 * big_a) - sici(2 * big_a)[1]
    assert bracket == pytest.approx(1.5 - EULER - math.log(2 * big_a), rel=1e-6)
    assert bracket == pytest.approx(9.2111, rel=1e-4)
    flicker = white * corner * time**2 * bracket / cap**2
    hand = 0.5 * white * time / cap**2 + flicker
    assert weighted == pytest.approx(hand, rel=0.005)
    # the flicker part is 42 % of the total here, so a lost 1/f term fails
    assert flicker / hand > 0.4


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0.0, -1e-13, float("nan"), float("inf"), "x", None])
def test_bad_capacitance_current_or_span(value):
    with pytest.raises(ValueError, match="capacitance"):
        eq.ramp_time(value, 0.8, 2e-6)
    with pytest.raises(ValueError, match="current"):
        eq.ramp_time(100e-15, 0.8, value)
    with pytest.raises(ValueError, match="span"):
        eq.ramp_time(100e-15, value, 2e-6)
    with pytest.raises(ValueError, match="capacitance"):
        eq.snr(value, 0.8, 0.2)
    with pytest.raises(ValueError, match="capacitance"):
        eq.discharge_variance(1e-24, 40e-9, value)


@pytest.mark.parametrize("freq, density", [
    ([1e3], [1e-24]),
    ([1e3, 1e4], [1e-24]),
    ([1e4, 1e3], [1e-24, 1e-24]),
    ([1e3, 1e4], [1e-24, float("nan")]),
    ([1e3, 1e4], [1e-24, -1e-24]),
    ([0.0, 1e4], [1e-24, 1e-24]),
])
def test_bad_spectrum(freq, density):
    with pytest.raises(ValueError):
        eq.weighted_variance(freq, density, 40e-9, 100e-15)
