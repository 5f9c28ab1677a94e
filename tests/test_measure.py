"""Waveform measurement tests"""

import numpy as np
import pytest

from fintank import measure


def sine(frequency, amplitude=1.0, phase=0.0, cycles=20, points=200):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


def clock_edges(period, count, offset=0.0):
    return offset + period * np.arange(count)


# Frequency and crossings

def test_frequency_of_known_sine():
    t, v = sine(6.4e9)
    assert measure.frequency(t, v) == pytest.approx(6.4e9, rel=1e-4)


def test_frequency_ignores_level_offset_and_start():
    t, v = sine(3.2e9, amplitude=0.3)
    assert measure.frequency(t, v + 0.6, level=0.6, start=1e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_rising_and_falling_crossings_differ_by_half_period():
    t, v = sine(1e9)
    rising = measure.crossings(t, v, rising=True)
    falling = measure.crossings(t, v, rising=False)
    assert rising[1] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t, np.zeros_like(t))


def test_garbled_traces_raise():
    t, v = sine(1e9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t[:-1], v)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t, bad)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t[::-1], v)


def test_amplitude_of_sine():
    t, v = sine(6.4e9, amplitude=0.45)
    assert measure.amplitude(t, v) == pytest.approx(0.45, rel=1e-3)


# Phase offset

def test_lagging_feedback_gives_positive_offset():
    ref = clock_edges(5e-9, 10)
    offsets = measure.phase_offsets(ref, ref + 120e-12)
    assert offsets == pytest.approx(np.full(10, 120e-12), rel=1e-6, abs=0)


def test_leading_feedback_gives_negative_offset():
    ref = clock_edges(5e-9, 10, offset=1e-9)
    offsets = measure.phase_offsets(ref, ref - 80e-12)
    assert offsets == pytest.approx(np.full(10, -80e-12), rel=1e-6, abs=0)


def test_slipped_cycle_raises():
    ref = clock_edges(5e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.phase_offsets(ref, clock_edges(10e-9, 5))


def test_offsets_need_edges():
    with pytest.raises(measure.MeasurementError):
        measure.phase_offsets([1e-9], [1e-9])


# Cycle means and the lock criterion

def test_cycle_means_of_ramp():
    t = np.linspace(0, 10e-9, 1001)
    means = measure.cycle_means(t, 2 * t / 1e-9, [0, 5e-9, 10e-9])
    assert means == pytest.approx([5.0, 15.0])


def test_cycle_means_outside_trace_raise():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_means(t, t, [0, 20e-9])


def settling(start, final, cycles=60):
    return start * np.exp(-np.arange(cycles) / 6) + final


def test_settled_loop_is_locked():
    assert measure.locked(settling(300e-12, 5e-12), np.full(60, 0.6) + 1e-4 * np.arange(60) / 60)


def test_loop_that_started_near_lock_does_not_count():
    assert not measure.locked(settling(100e-12, 5e-12), np.full(60, 0.6))


def test_offset_outside_window_is_not_locked():
    offsets = settling(300e-12, 5e-12)
    offsets[-3] = -60e-12
    assert not measure.locked(offsets, np.full(60, 0.6))


def test_drifting_vctrl_is_not_locked():
    vctrl = 0.6 + 0.5e-3 * np.arange(60)
    assert not measure.locked(settling(300e-12, 5e-12), vctrl)


def test_lock_needs_enough_cycles():
    with pytest.raises(measure.MeasurementError):
        measure.locked(np.zeros(10), np.zeros(10))


# Spur

def test_spur_of_known_ripple():
    f_ref, kvco, ripple = 200e6, 500e6, 1e-3
    t = np.linspace(0, 40 / f_ref, 40 * 400 + 1)
    vctrl = 0.6 + ripple * np.cos(2 * np.pi * f_ref * t)
    expected = 20 * np.log10(kvco * ripple / f_ref / 2)
    assert measure.spur_dbc(t, vctrl, f_ref, kvco) == pytest.approx(expected, abs=0.05)


def test_spur_grows_with_gain():
    f_ref = 200e6
    t = np.linspace(0, 20 / f_ref, 20 * 400 + 1)
    vctrl = 0.6 + 1e-3 * np.sin(2 * np.pi * f_ref * t) + 1e-3 * np.sin(4 * np.pi * f_ref * t)
    low = measure.spur_dbc(t, vctrl, f_ref, 250e6)
    high = measure.spur_dbc(t, vctrl, f_ref, 500e6)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_rejects_bad_inputs():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(t, np.zeros_like(t), 200e6, 500e6)
    t = np.linspace(0, 20e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(t, np.zeros_like(t), 200e6, -1)


# Band overlap

def test_overlap_of_known_bands():
    bands = [(6.0, 6.3), (6.2, 6.5), (6.45, 6.7)]
    assert measure.overlap_pct(bands) == pytest.approx(100 * 0.05 / 0.25)


def test_overlap_picks_worst_in_either_order():
    bands = [(6.0, 6.3), (6.2, 6.5), (6.45, 6.7)]
    assert measure.overlap_pct(bands[::-1]) == pytest.approx(20.0)
    swapped = [(6.0, 6.3), (6.28, 6.5), (6.35, 6.7)]
    assert measure.overlap_pct(swapped) == pytest.approx(100 * 0.02 / 0.22)
    assert measure.overlap_pct(swapped[::-1]) == pytest.approx(100 * 0.02 / 0.22)


def test_bands_that_miss_give_negative_overlap():
    assert measure.overlap_pct([(6.0, 6.2), (6.3, 6.5)]) == pytest.approx(-50.0)


def test_garbled_bands_raise():
    with pytest.raises(measure.MeasurementError):
        measure.overlap_pct([(6.0, 6.2)])
    with pytest.raises(measure.MeasurementError):
        measure.overlap_pct([(6.0, 6.2), (6.5, 6.3)])
    with pytest.raises(measure.MeasurementError):
        measure.overlap_pct([(6.0, np.nan), (6.1, 6.3)])


# Supply power

def test_power_of_constant_draw():
    t = np.linspace(0, 10e-9, 101)
    assert measure.supply_power(t, np.full_like(t, -2e-3), 1.2, 2e-9, 8e-9) == pytest.approx(2.4e-3)


def test_power_sign_follows_direction():
    t = np.linspace(0, 10e-9, 101)
    assert measure.supply_power(t, np.full_like(t, 1e-3), 1.2, 0, 10e-9) < 0


def test_power_window_outside_trace_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.supply_power(t, np.zeros_like(t), 1.2, 5e-9, 20e-9)
