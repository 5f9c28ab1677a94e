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
    text = loop.swap_blocks(TOP, {"cp"})
    assert "xcp up dn vctrl vdda vss cp_behavioural" in text
    assert "xvco tankp tankn vctrl vdda vss vco_core\n" in text
    assert "cwire_vctrl vctrl vss 20f" in text


def test_swap_of_missing_block_raises():
    with pytest.raises(loop.LoopError):
        loop.swap_blocks(TOP, {"pfd"})


# Band and pump choice

def test_nearest_band_either_side():
    assert loop.nearest_band([6.10e9, 6.35e9, 6.48e9], 6.4e9) == 1
    assert loop.nearest_band([6.48e9, 6.35e9, 6.10e9], 6.4e9) == 1
    assert loop.nearest_band([6.30e9, 6.42e9], 6.4e9) == 1


def test_nearest_band_garbled_raises():
    with pytest.raises(loop.LoopError):
        loop.nearest_band([], 6.4e9)
    with pytest.raises(loop.LoopError):
        loop.nearest_band([6.3e9, np.nan], 6.4e9)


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
    assert loop.nearest_offsets(ref, ref + 100e-12) == pytest.approx([100e-12] * 4)
    assert loop.nearest_offsets(ref, ref - 100e-12) == pytest.approx([-100e-12] * 4)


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
