"""Closed-loop helper tests"""

from pathlib import Path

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


def test_paired_band_search_finds_the_same_band_in_two_rounds():
    rng = np.random.default_rng(7)
    for _ in range(2000):
        frequencies = np.sort(rng.uniform(6.0e9, 6.8e9, 8))
        target = rng.choice(np.concatenate([frequencies, rng.uniform(5.9e9, 6.9e9, 4)]))
        rounds = []

        def frequencies_of(bands):
            rounds.append(list(bands))
            return [frequencies[band] for band in bands]

        band, measured = loop.paired_band_search(frequencies_of, target)
        assert band == search(frequencies, target)[0]
        assert len(rounds) <= 2 and all(len(bands) <= 2 for bands in rounds)
        assert all(measured[band] == frequencies[band] for band in measured)


def test_paired_band_search_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.paired_band_search(lambda bands: [np.nan] * len(bands), 6.4e9)
    with pytest.raises(loop.LoopError):
        loop.paired_band_search(lambda bands: [6.4e9], 6.4e9)
    with pytest.raises(loop.LoopError):
        loop.paired_band_search(lambda bands: [6.4e9] * len(bands), 6.4e9, 6)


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
    assert loop.pump_code(470e6 * 300 / 240) == 4


def test_pump_code_at_measured_gains():
    # Chords the loop bench read at tt and fast with the first cut
    assert loop.pump_code(549e6) == 5
    assert loop.pump_code(461e6) == 7
    current = loop.pump_current(loop.pump_code(549e6))
    assert current * 549e6 == pytest.approx(300e-6 * 470e6, rel=0.05)


def test_pump_current_steps():
    assert loop.pump_current(0) == pytest.approx(160e-6)
    assert loop.pump_current(5) == pytest.approx(260e-6)
    assert loop.pump_current(15) == pytest.approx(460e-6)
    assert loop.pump_current(np.int64(7)) == pytest.approx(300e-6)


def test_pump_current_rejects_codes_off_the_trim():
    for code in (-1, 16, 2.5, "3", None, True):
        with pytest.raises(loop.LoopError):
            loop.pump_current(code)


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


def test_cycle_counts_hold_when_the_slow_edge_sits_on_a_fast_edge():
    fast = np.arange(0, 200) * 156.25e-12
    slow = fast[5:190:32] + np.array([0.1e-12, -0.1e-12] * 3)
    assert list(loop.cycle_counts(fast, slow)) == [32] * 5


def test_cycle_counts_see_a_slip_on_a_fast_edge():
    fast = np.delete(np.arange(0, 200) * 156.25e-12, 60)
    slow = np.arange(5, 190, 32) * 156.25e-12 + np.array([0.1e-12, -0.1e-12] * 3)
    counts = list(loop.cycle_counts(fast, slow))
    assert counts == [32, 31, 32, 32, 32]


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


# Edges traced to a fast signal

def chirp(time, start_hz, rate_hz_per_s):
    return start_hz * time + 0.5 * rate_hz_per_s * time ** 2


def test_traced_edges_follow_the_crossing_that_made_each_edge():
    start_hz, rate, delay, step = 6.4e9, 20e6 / 60e-9, 655e-12, 3.125e-12
    time = np.arange(0, 60e-9, step)
    signal = np.sin(2 * np.pi * chirp(time, start_hz, rate))

    # Every 32nd rising crossing makes an fb edge delay later, sliced on the time grid
    cycles = np.arange(32, int(chirp(time[-1], start_hz, rate)) - 32, 32)
    crossings = (-start_hz + np.sqrt(start_hz ** 2 + 2 * rate * cycles)) / rate
    true_edges = crossings + delay
    sliced = np.ceil(true_edges / step) * step
    edges, found = loop.traced_edges(time, signal, sliced, delay + 30e-12)
    error = edges - true_edges - np.mean(sliced - true_edges)
    print(f"largest error {np.max(np.abs(error)) * 1e12:.4f} ps over {len(edges)} edges, delay {found * 1e12:.3f} ps")
    assert len(edges) == len(sliced)
    assert np.max(np.abs(error)) < 0.02e-12
    assert found == pytest.approx(delay + np.mean(sliced - true_edges), abs=0.01e-12)

    # The crossing nearest each edge is four cycles late, and its delay moves with the chirp
    nearest, _ = loop.smooth_edges(time, signal, sliced)
    nearest = nearest[np.abs(nearest[None, :] - sliced[:, None]).argmin(axis=1)]
    assert np.ptp(nearest - true_edges) > 10 * np.ptp(edges - true_edges)


def test_traced_edges_garbled_delay_raises():
    time = np.arange(0, 10e-9, 3e-12)
    signal = np.sin(2 * np.pi * 6.4e9 * time)
    for delay in (-1e-12, np.nan):
        with pytest.raises(loop.LoopError):
            loop.traced_edges(time, signal, [5e-9, 10e-9], delay)


# Reference grid and step halves

def test_grid_deviation_finds_the_displaced_edge():
    edges = 1e-9 + 5e-9 * np.arange(11)
    edges[4] += 0.3e-12
    assert loop.grid_deviation(edges, 5e-9) == pytest.approx(0.3e-12 * (1 - 1 / 11), rel=1e-6)
    assert loop.grid_deviation(edges + 2e-9, 5e-9) == pytest.approx(0.3e-12 * (1 - 1 / 11), rel=1e-6)


def test_grid_deviation_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.grid_deviation([1e-9, 11e-9], 5e-9)
    with pytest.raises(loop.LoopError):
        loop.grid_deviation([1e-9], 5e-9)
    with pytest.raises(loop.LoopError):
        loop.grid_deviation([1e-9, 6e-9], 0.0)


def test_step_halves_split_a_common_drift_from_the_step():
    response = np.array([100e-12, 60e-12, 20e-12])
    drift = np.array([0.0, 5e-12, 12e-12])
    odd, even = loop.step_halves(response + drift, -response + drift)
    assert odd == pytest.approx(response, abs=1e-18)
    assert even == pytest.approx(drift, abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.step_halves([1e-12, 2e-12], [1e-12])
    with pytest.raises(loop.LoopError):
        loop.step_halves([1e-12, np.inf], [1e-12, 2e-12])


# Lock verdict of the check runs

def test_check_verdict_holds_runs_that_close_on_the_settled_offset():
    held, common, ends = loop.check_verdict(10e-12, [110e-12, 60e-12, 30e-12], [-90e-12, -40e-12, -5e-12], 50e-12)
    assert held
    assert common == pytest.approx(2.5e-12, abs=1e-18)
    assert ends == pytest.approx([20e-12, -15e-12], abs=1e-18)


def test_check_verdict_fails_a_shared_drift_that_the_difference_hides():
    # Both runs walk 120 ps the same way, so lag - lead still shows the correction
    lag = np.array([100e-12, 150e-12, 220e-12])
    lead = np.array([-100e-12, -50e-12, 20e-12])
    held, common, ends = loop.check_verdict(0.0, lag, lead, 50e-12)
    assert not held and common == pytest.approx(120e-12, abs=1e-18)
    held, common, _ = loop.check_verdict(0.0, -lead, -lag, 50e-12)
    assert not held and common == pytest.approx(-120e-12, abs=1e-18)


def test_check_verdict_fails_one_run_far_from_the_settled_offset():
    # The common drift is small, but the leading run ends 70 ps off, in either order
    lag, lead = [100e-12, 40e-12], [-100e-12, -70e-12]
    held, common, ends = loop.check_verdict(0.0, lag, lead, 50e-12)
    assert not held and abs(common) < 50e-12 and ends[1] == pytest.approx(-70e-12, abs=1e-18)
    held, _, ends = loop.check_verdict(0.0, [100e-12, 70e-12], [-100e-12, -40e-12], 50e-12)
    assert not held and ends[0] == pytest.approx(70e-12, abs=1e-18)


def test_check_verdict_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.check_verdict(0.0, [1e-12], [1e-12, 2e-12], 50e-12)
    with pytest.raises(loop.LoopError):
        loop.check_verdict(0.0, [1e-12, np.nan], [1e-12, 2e-12], 50e-12)
    with pytest.raises(loop.LoopError):
        loop.check_verdict(np.nan, [1e-12, 2e-12], [1e-12, 2e-12], 50e-12)


# Capacitors on a node

def test_grounded_capacitance_sums_both_orders_and_skips_other_nodes():
    netlist = "Cwire vctrl 0 20f\nCload 0 vctrl 1.5p\nCother tankp 0 20f\nCbetween vctrl tankp 5f\nRx vctrl 0 1k"
    assert loop.grounded_capacitance(netlist, "vctrl") == pytest.approx(1.52e-12, rel=1e-12)
    assert loop.grounded_capacitance(netlist, "tankp") == pytest.approx(20e-15, rel=1e-12)
    assert loop.grounded_capacitance(netlist, "nowhere") == 0.0


def test_grounded_capacitance_garbled_value_raises():
    with pytest.raises(loop.LoopError):
        loop.grounded_capacitance("Cwire vctrl 0 {load}", "vctrl")


# Edge model from a given state

def test_model_offsets_start_at_the_offset_and_correct_it():
    from fintank.model import linear
    from fintank.model.edge import Controls
    from fintank.model.parameters import LoopParameters

    parameters = LoopParameters.from_json((Path(__file__).parent / "cases" / "model_loop.json").read_text())
    v_lock, _ = linear.lock_point(parameters, 3)
    controls = Controls(band=3, cp_code=5, cp_en=True, preset=0, pd=False)
    lag = loop.model_offsets(parameters, controls, v_lock, v_lock, 100e-12, 10)
    lead = loop.model_offsets(parameters, controls, v_lock, v_lock, -100e-12, 10)
    odd, even = loop.step_halves(lag, lead)
    print(f"odd half (ps): {np.round(odd * 1e12, 2)}; largest even half {np.max(np.abs(even)) * 1e12:.3f} ps")
    assert len(lag) == 11
    assert lag[0] == pytest.approx(100e-12, abs=1e-15) and lead[0] == pytest.approx(-100e-12, abs=1e-15)
    assert np.all(np.diff(odd) < 0) and odd[-1] < 0.5 * odd[0]
    assert np.max(np.abs(even)) < 0.05 * odd[0]
