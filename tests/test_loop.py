"""Closed-loop helper tests"""

import numpy as np
import pytest

from fintank import loop

TOP = """* top
.subckt pll_top ref fb vdda vss
xvco tankp tankn vctrl vdda vss vco_core
xcp up dn vctrl vdda vss cp
cwire_vctrl vctrl vss 20f
.ends pll_top
"""


# Block lists

def test_behavioural_set_all_minus_one():
    chosen = loop.behavioural_set("all,-cp")
    assert "cp" not in chosen and "vco_core" in chosen and len(chosen) == len(loop.BLOCKS) - 1


def test_behavioural_set_empty_and_names():
    assert loop.behavioural_set("") == set()
    assert loop.behavioural_set("none") == set()
    assert loop.behavioural_set("pfd, cp") == {"pfd", "cp"}


def test_behavioural_set_unknown_name_raises():
    with pytest.raises(loop.LoopError):
        loop.behavioural_set("all,-vco")


# Netlist swap

def test_swap_points_only_the_named_instance():
    text = loop.swap_blocks(TOP, {"cp": "cp_behavioural"})
    assert "xcp up dn vctrl vdda vss cp_behavioural\n" in text
    assert "xvco tankp tankn vctrl vdda vss vco_core\n" in text
    assert "cwire_vctrl vctrl vss 20f" in text


def test_swap_carries_parameters():
    text = loop.swap_blocks(TOP, {"vco_core": "vco_core_fitted slope=4.7e8"})
    assert "xvco tankp tankn vctrl vdda vss vco_core_fitted slope=4.7e8\n" in text


def test_swap_of_missing_block_raises():
    with pytest.raises(loop.LoopError):
        loop.swap_blocks(TOP, {"pfd": "pfd_behavioural"})


# Band and pump choice

def search(frequencies, target=6.4e9):
    asked = []

    def frequency_of(band):
        asked.append(band)
        return frequencies[band]

    band, measured = loop.band_search(frequency_of, target, len(frequencies))
    return band, asked, measured


def test_band_search_picks_nearest_below_or_above():
    steps = 6.0e9 + 0.125e9 * np.arange(8)
    band, asked, _ = search(steps)
    assert band == 3 and len(asked) <= 4
    band, _, _ = search(steps + 0.1e9)
    assert band == 2


def test_band_search_at_the_ends():
    steps = 6.45e9 + 0.1e9 * np.arange(8)
    assert search(steps)[0] == 0
    steps = 5.5e9 + 0.1e9 * np.arange(8)
    assert search(steps)[0] == 7


def test_band_search_garbled_raises():
    with pytest.raises(loop.LoopError):
        search([6.0e9, 6.2e9, np.nan, 6.6e9])
    with pytest.raises(loop.LoopError):
        search([6.0e9, 6.2e9, 6.4e9])


def test_lock_voltage_on_known_line():
    voltage, slope = loop.lock_voltage(0.6, 6.35e9, 0.75, 6.42e9, 6.4e9, 0.3, 0.9)
    assert slope == pytest.approx(0.07e9 / 0.15)
    assert voltage == pytest.approx(0.6 + 0.05e9 / slope)


def test_lock_voltage_same_answer_in_either_order():
    first = loop.lock_voltage(0.6, 6.45e9, 0.45, 6.38e9, 6.4e9, 0.3, 0.9)
    second = loop.lock_voltage(0.45, 6.38e9, 0.6, 6.45e9, 6.4e9, 0.3, 0.9)
    assert first == pytest.approx(second)
    assert first[0] < 0.6


def test_lock_voltage_clamps_and_keeps_sign():
    voltage, slope = loop.lock_voltage(0.6, 6.2e9, 0.75, 6.1e9, 6.4e9, 0.3, 0.9)
    assert slope < 0 and voltage == 0.3


def test_lock_voltage_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.lock_voltage(0.6, 6.3e9, 0.6, 6.4e9, 6.4e9, 0.3, 0.9)
    with pytest.raises(loop.LoopError):
        loop.lock_voltage(0.6, 6.3e9, 0.75, 6.3e9, 6.4e9, 0.3, 0.9)


def test_pump_code_meets_product():
    assert loop.pump_code(470e6) == 7
    assert loop.pump_code(940e6) == 0
    assert loop.pump_code(300e6) == 15
    assert loop.pump_code(470e6 * 150 / 120) == 4


def test_pump_code_rejects_wrong_sign():
    with pytest.raises(loop.LoopError):
        loop.pump_code(-470e6)
    with pytest.raises(loop.LoopError):
        loop.pump_code(np.nan)


# Offsets and settling

def test_nearest_offsets_sign_follows_lag():
    ref = 5e-9 * np.arange(4)
    assert loop.nearest_offsets(ref, ref + 100e-12) == pytest.approx([100e-12] * 4, rel=1e-6, abs=0)
    assert loop.nearest_offsets(ref, ref - 100e-12) == pytest.approx([-100e-12] * 4, rel=1e-6, abs=0)


def test_nearest_offsets_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.nearest_offsets([], [1e-9])
    with pytest.raises(loop.LoopError):
        loop.nearest_offsets([0, 5e-9], [np.inf])


def test_settle_index():
    window = 50e-12
    assert loop.settle_index([300e-12, 120e-12, -60e-12, 40e-12, 10e-12], window) == 3
    assert loop.settle_index([10e-12, -20e-12], window) == 0
    assert loop.settle_index([10e-12, 60e-12], window) is None
    assert loop.settle_index([-60e-12, 10e-12], window) == 1


def test_settle_index_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.settle_index([], 50e-12)


# Tuning fit

def test_fit_tuning_recovers_quadratic():
    voltages = [0.6, 0.75, 0.5]
    frequencies = [6.35e9 + 500e6 * (v - 0.6) - 300e6 * (v - 0.6) ** 2 for v in voltages]
    center, value, slope, curve = loop.fit_tuning(voltages, frequencies)
    assert (center, value) == pytest.approx((0.6, 6.35e9))
    assert slope == pytest.approx(500e6, rel=1e-6)
    assert curve == pytest.approx(-300e6, rel=1e-6)


def test_fit_tuning_linear_from_two_points():
    assert loop.fit_tuning([0.6, 0.45], [6.44e9, 6.35e9])[2:] == pytest.approx((0.6e9, 0.0))


def test_fit_tuning_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.fit_tuning([0.6, 0.6, 0.5], [6.3e9, 6.4e9, 6.2e9])
    with pytest.raises(loop.LoopError):
        loop.fit_tuning([0.6], [6.3e9])


def test_fitted_voltage_takes_root_near_the_guess():
    fit = (0.6, 6.35e9, 500e6, -300e6)
    voltage = loop.fitted_voltage(fit, 6.4e9, 0.7, 0.3, 0.9)
    assert 6.35e9 + 500e6 * (voltage - 0.6) - 300e6 * (voltage - 0.6) ** 2 == pytest.approx(6.4e9)
    assert 0.6 < voltage < 0.8


def test_fitted_voltage_falling_tuning():
    assert loop.fitted_voltage((0.6, 6.35e9, -500e6, 0.0), 6.4e9, 0.6, 0.3, 0.9) == pytest.approx(0.5)


def test_fitted_voltage_out_of_reach_raises():
    with pytest.raises(loop.LoopError):
        loop.fitted_voltage((0.6, 6.35e9, 0.0, -300e6), 6.4e9, 0.6, 0.3, 0.9)


# Cycle counts

def test_cycle_counts_of_divide_by_32():
    fast = np.arange(0, 200) * 156.25e-12 + 10e-12
    slow = fast[::32] + 40e-12
    assert list(loop.cycle_counts(fast, slow)) == [32] * (len(slow) - 1)


def test_cycle_counts_sees_a_missing_edge():
    fast = np.arange(0, 100) * 1.0
    slow = np.array([0.5, 32.5, 63.5])
    assert list(loop.cycle_counts(fast, slow)) == [32, 31]


def test_cycle_counts_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.cycle_counts([1.0, 2.0], [5.0])
    with pytest.raises(loop.LoopError):
        loop.cycle_counts([2.0, 1.0], [0.0, 5.0])


# Smooth fb edges and step comparison

def test_smooth_edges_remove_quantisation_and_keep_delay():
    period, delay = 5e-9, 37e-12
    time = np.arange(0, 20 * period, 10e-12)
    signal = np.sin(2 * np.pi * time / period)
    true_edges = period * np.arange(1, 19) + delay
    sliced = np.ceil(true_edges / 10e-12) * 10e-12
    edges, found = loop.smooth_edges(time, signal, sliced)
    assert np.max(np.abs(edges[1:19] - true_edges)) < 6e-12
    assert np.max(np.abs(edges[1:19] - true_edges - np.mean(sliced - true_edges))) < 0.05e-12
    assert found == pytest.approx(delay + np.mean(sliced - true_edges), rel=1e-6, abs=0)


def test_smooth_edges_reject_edges_that_do_not_follow():
    period = 5e-9
    time = np.arange(0, 10 * period, 10e-12)
    signal = np.sin(2 * np.pi * time / period)
    sliced = period * np.arange(1, 9) + np.where(np.arange(8) % 2, 0, 1.5e-9)
    with pytest.raises(loop.LoopError):
        loop.smooth_edges(time, signal, sliced)
    with pytest.raises(loop.LoopError):
        loop.smooth_edges(time, signal[:-1], sliced)
    with pytest.raises(loop.LoopError):
        loop.smooth_edges(time, np.full_like(time, 0.5), sliced)


def test_step_error_takes_the_largest_difference_either_way():
    measured = np.array([300e-12, 200e-12, 100e-12, 10e-12])
    assert loop.step_error_pct(measured + [0, 30e-12, 0, 0], measured, 300e-12) == pytest.approx(10, rel=1e-9)
    assert loop.step_error_pct(measured, measured + [0, 30e-12, 0, 0], 300e-12) == pytest.approx(10, rel=1e-9)
    assert loop.step_error_pct(measured - [0, 0, 60e-12, 0], measured, -300e-12) == pytest.approx(20, rel=1e-9)


def test_step_error_rejects_garbled_input():
    with pytest.raises(loop.LoopError):
        loop.step_error_pct([1e-12, 2e-12], [1e-12], 300e-12)
    with pytest.raises(loop.LoopError):
        loop.step_error_pct([1e-12, np.nan], [1e-12, 2e-12], 300e-12)
    with pytest.raises(loop.LoopError):
        loop.step_error_pct([1e-12], [1e-12], 0)
