# ---------------------------------------------------------------------------
# equations.py : ramp noise relations of the time-based ADC
# ---------------------------------------------------------------------------
#
# Relations of Lecture 12: Analog-to-Digital Converters, sections
# "Characterization of ADCs" and "Resolution and noise". SI units throughout.

import math

import numpy as np

from .kit import BOLTZMANN, CHARGE, kelvin

# ENOB = (SNR_dB - 20 log10 sqrt(12)) / (20 log10 2)
ENOB_OFFSET_DB = 20.0 * math.log10(math.sqrt(12.0))
DB_PER_BIT     = 20.0 * math.log10(2.0)

# Above this many multiples of 1/T the sinc^2 weight is replaced by its mean
SINC_DENSE_PERIODS = 200
SINC_POINTS_PER_PERIOD = 32


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(number) or math.isinf(number) or number <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


# ---------------------------------------------------------------------------
# Device noise and discharge
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def current_noise_density(gm, temp_c=27.0):
    """S_I = (2/3) 4kT gm, in A^2/Hz."""
    gm = _positive("gm", gm)
    return (2.0 / 3.0) * 4.0 * BOLTZMANN * kelvin(temp_c) * gm


def ramp_time(cap, span, current):
    """T = C dV / I, in s."""
    return _positive("capacitance", cap) * _positive("span", span) / _positive("current", current)


def discharge_variance(density, time, cap):
    """sigma^2(v_in) = (1/2) S_I T / C^2, in V^2."""
    density = _positive("current noise density", density)
    time = _positive("ramp time", time)
    cap = _positive("capacitance", cap)
    return 0.5 * density * time / cap**2


# ---------------------------------------------------------------------------
# Signal-to-noise ratio and ENOB
# ---------------------------------------------------------------------------

def snr(cap, span, v_dssat, temp_c=27.0):
    """SNR = sqrt(Q_max V_dssat / ((8/3) e U_T)), with Q_max = C v_in,max."""
    charge = _positive("capacitance", cap) * _positive("span", span)
    v_dssat = _positive("V_dssat", v_dssat)
    return math.sqrt(charge * v_dssat / ((8.0 / 3.0) * CHARGE * thermal_voltage(temp_c)))


def snr_db(ratio):
    return 20.0 * math.log10(_positive("SNR", ratio))


def enob(snr_decibels):
    value = float(snr_decibels)
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"SNR in dB must be finite, got {snr_decibels!r}")
    return (value - ENOB_OFFSET_DB) / DB_PER_BIT


def ideal_snr_db(bits):
    return 20.0 * math.log10(2**bits * math.sqrt(12.0))


# ---------------------------------------------------------------------------
# Weighted noise integral
# ---------------------------------------------------------------------------

def weighted_variance(freq, density, time, cap):
    """sigma^2(v_in) = (1/C^2) int S_I(f) T^2 sinc^2(pi f T) df, in V^2.

    The density is given at the frequencies of a .noise run and is read
    between them by straight lines in log-log. The band is the run's own,
    from its first to its last frequency.
    """
    time = _positive("ramp time", time)
    cap = _positive("capacitance", cap)
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal-length lists of at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")

    low, high = freq[0], freq[-1]
    edge = min(high, SINC_DENSE_PERIODS / time)

    # Dense part: sinc^2 resolved on a linear grid, plus the run's own points
    step = 1.0 / (SINC_POINTS_PER_PERIOD * time)
    grid = np.union1d(np.arange(low, edge, step), freq[freq <= edge])
    grid = np.union1d(grid, [edge])
    weight = time**2 * np.sinc(grid * time) ** 2
    total = np.trapezoid(_loglog(grid, freq, density) * weight, grid)

    # Tail: sinc^2 averaged to 1/(2 (pi f T)^2)
    if high > edge:
        tail = np.union1d(np.geomspace(edge, high, 400), freq[freq >= edge])
        weight = 1.0 / (2.0 * math.pi**2 * tail**2)
        total += np.trapezoid(_loglog(tail, freq, density) * weight, tail)

    return total / cap**2


def _loglog(points, freq, density):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(np.maximum(density, floor))))
