"""Linear loop view"""

from math import factorial

import numpy as np
from scipy import signal
from scipy.optimize import brentq

from fintank.model.parameters import ParameterError


class LinearError(ParameterError):
    pass


def sampling_delay_s(parameters):
    """The PFD samples once a reference period, modelled as a delay of half a period."""
    return 0.5 / parameters.ref_hz


def lock_point(parameters, band):
    """Control voltage where the band reaches the target, and the local gain there."""
    if not 0 <= band < len(parameters.tuning.middle_hz):
        raise ParameterError(f"no band {band}")

    # Bracket the target inside the supply
    target = parameters.target_hz
    low, high = (float(parameters.tuning.frequency(band, v)) for v in (0.0, parameters.vdd))
    if not low <= target <= high:
        raise LinearError(f"band {band} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz over 0 to "
                          f"{parameters.vdd} V and cannot reach {target / 1e9:.3f} GHz")

    v_lock = brentq(lambda v: float(parameters.tuning.frequency(band, v)) - target, 0.0, parameters.vdd, xtol=1e-9)
    return v_lock, float(parameters.tuning.gain(band, v_lock))


def filter_impedance(parameters, s):
    """R + 1/sC1 in parallel with the shunt capacitance on vctrl."""
    loop_filter = parameters.filter
    series = loop_filter.r_ohm + 1 / (s * loop_filter.c1_f)
    shunt = 1 / (s * loop_filter.c_shunt_f)
    return series * shunt / (series + shunt)


def varactor_gain(parameters, kvco_hz_per_v, s):
    """Oscillator gain seen through the varactor's delayed and slow shares, Hz/V."""
    varactor = parameters.varactor
    return kvco_hz_per_v * (varactor.immediate_share + varactor.fast_share / (1 + s * varactor.tau_s)
                            + varactor.slow_share / (1 + s * varactor.slow_tau_s))


def _frequencies(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise LinearError("frequencies must be finite and positive")
    return frequencies


def _check_gain(parameters, code, kvco_hz_per_v):
    if not 0 <= code < len(parameters.pump.up_a):
        raise ParameterError(f"no pump code {code}")
    if not np.isfinite(kvco_hz_per_v) or kvco_hz_per_v <= 0:
        raise LinearError(f"oscillator gain {kvco_hz_per_v} Hz/V is not positive")


def open_loop(parameters, code, kvco_hz_per_v, frequencies):
    """G(j 2 pi f) from the PFD input round to the divider output."""
    _check_gain(parameters, code, kvco_hz_per_v)
    s = 2j * np.pi * _frequencies(frequencies)
    pump_gain = parameters.pump.current(code) / (2 * np.pi)
    oscillator = 2 * np.pi * varactor_gain(parameters, kvco_hz_per_v, s) / s
    delay = np.exp(-s * sampling_delay_s(parameters))
    return pump_gain * filter_impedance(parameters, s) * oscillator / parameters.ratio * delay


def open_loop_phase_deg(parameters, code, kvco_hz_per_v, frequencies):
    """Unwrapped phase of G: two integrators, the zero and poles, and the delay."""
    _check_gain(parameters, code, kvco_hz_per_v)
    frequencies = _frequencies(frequencies)
    s = 2j * np.pi * frequencies
    shaped = filter_impedance(parameters, s) * s * varactor_gain(parameters, kvco_hz_per_v, s)
    delay_deg = np.degrees(2 * np.pi * frequencies * sampling_delay_s(parameters))
    return -180.0 + np.degrees(np.angle(shaped)) - delay_deg


def crossover_and_margin(parameters, code, kvco_hz_per_v):
    """Unity-gain frequency of |G| in Hz and the phase margin there in degrees."""
    def excess(log_frequency):
        return np.log(abs(open_loop(parameters, code, kvco_hz_per_v, [np.exp(log_frequency)])[0]))

    # Bracket the crossing over nine decades
    low, high = np.log(1e2), np.log(1e11)
    if excess(low) <= 0 or excess(high) >= 0:
        raise LinearError("|G| does not cross 1 between 100 Hz and 100 GHz")
    bandwidth = float(np.exp(brentq(excess, low, high, xtol=1e-12)))

    margin = 180.0 + float(open_loop_phase_deg(parameters, code, kvco_hz_per_v, [bandwidth])[0])
    return bandwidth, margin


def _polynomials(parameters, code, kvco_hz_per_v, unit_s, delay_s, pade_order=4):
    """Numerator and denominator of G in time units of unit_s, the delay by a Padé approximant."""
    loop_filter, varactor = parameters.filter, parameters.varactor
    c_total = loop_filter.c1_f + loop_filter.c_shunt_f
    tau_zero = loop_filter.r_ohm * loop_filter.c1_f / unit_s
    tau_pole = loop_filter.r_ohm * loop_filter.c1_f * loop_filter.c_shunt_f / c_total / unit_s
    gain = parameters.pump.current(code) * kvco_hz_per_v / (parameters.ratio * c_total) * unit_s ** 2

    # Varactor shares over their common denominator
    fast = [varactor.tau_s / unit_s, 1.0]
    shares = np.polyadd(np.polymul([varactor.immediate_share], fast), [varactor.fast_share])
    lags = fast
    if varactor.slow_share:
        slow = [varactor.slow_tau_s / unit_s, 1.0]
        shares = np.polyadd(np.polymul(shares, slow), np.polymul([varactor.slow_share], fast))
        lags = np.polymul(lags, slow)

    numerator = gain * np.polymul([tau_zero, 1.0], shares)
    denominator = np.polymul(np.polymul([tau_pole, 1.0], lags), [1.0, 0.0, 0.0])

    delay_numerator, delay_denominator = _pade(delay_s / unit_s, pade_order)
    return np.polymul(numerator, delay_numerator), np.polymul(denominator, delay_denominator)


def _pade(delay, order):
    """Padé approximant of exp(-s delay) as numerator and denominator, highest power first."""
    if delay == 0:
        return np.array([1.0]), np.array([1.0])
    coefficients = [factorial(2 * order - k) * factorial(order) / (factorial(2 * order) * factorial(k) * factorial(order - k))
                    for k in range(order + 1)]
    denominator = np.array([c * delay ** k for k, c in enumerate(coefficients)])[::-1]
    numerator = np.array([c * (-delay) ** k for k, c in enumerate(coefficients)])[::-1]
    return numerator, denominator


def error_step_response(parameters, code, kvco_hz_per_v, times_s, delay_s=None):
    """Phase error after a unit reference step, 1 / (1 + G), at each time.

    delay_s replaces the sampling delay of half a reference period when given.
    """
    _check_gain(parameters, code, kvco_hz_per_v)
    unit = 1 / parameters.ref_hz
    delay_s = sampling_delay_s(parameters) if delay_s is None else delay_s
    numerator, denominator = _polynomials(parameters, code, kvco_hz_per_v, unit, delay_s)
    closed = signal.lti(denominator, np.polyadd(denominator, numerator))

    # Simulate on a uniform grid from zero, 20 points a reference period
    times = np.asarray(times_s, dtype=float) / unit
    if np.any(times < 0) or not np.all(np.isfinite(times)):
        raise LinearError("step response times must be finite and not negative")
    grid = np.linspace(0.0, max(times.max(), 1.0), int(20 * max(times.max(), 1.0)) + 1)
    _, response = signal.step(closed, T=grid)
    return np.interp(times, grid, response)
