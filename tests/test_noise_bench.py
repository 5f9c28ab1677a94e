"""Noise bench tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from benches import noise
from fintank import spice

BOLTZMANN = 1.380649e-23
VDD = 1.2


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner("tt", "tt", VDD, 27, header, netlist, tmp_path)


# Stage noise

def ladder_data():
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "a": 0.2 + 2e9 * time, "b": 0.1 + 0.5e9 * time}


LADDER = "Rone a 0 1k\nRtwo a b 1k\nRthree b 0 1k"
SWEEP = "dec 5 1e3 1e10"


def test_each_stage_counts_its_own_noise_over_its_slew(corner):
    # b sees Rtwo and Rthree alone once a is held, and Rthree against 2 kohm if it were not
    stages = [noise.Stage("first", "x", ("a",), (), 0.5e-9), noise.Stage("second", "y", ("b",), ("a",), 0.5e-9)]
    results = noise.stage_noise(corner, "ladder", LADDER, ladder_data(), stages, sweep=SWEEP)
    thermal = 4 * BOLTZMANN * 300.15
    assert [result.slew for result in results] == pytest.approx([2e9, 0.5e9], rel=1e-6)
    assert results[0].density == pytest.approx(thermal * 2000 / 3, rel=1e-3)
    assert results[1].density == pytest.approx(thermal * 500, rel=1e-3)

    # Held, a takes Rone and Rtwo in series with Rthree, and b takes Rtwo and Rthree
    print(f"ladder currents: {results[0].current[0]:.4e} and {results[1].current[0]:.4e} A^2/Hz")
    assert results[0].current == pytest.approx(thermal * 1.5e-3, rel=1e-3)
    assert results[1].current == pytest.approx(thermal * 2e-3, rel=1e-3)
    assert results[0].current_frequencies[-1] >= 1e8

    sensitivities = (-3e-7, 2e-6)
    results = [replace(result, sensitivity=value) for result, value in zip(results, sensitivities)]
    rows, sides, total = noise.stage_table(results, 100e6)
    band = 1e8 - 1e4
    white = [math.sqrt(thermal * 2000 / 3 * (1e10 - 1e8)) / 2e9, math.sqrt(thermal * 500 * (1e10 - 1e8)) / 0.5e9]
    voltage = [math.sqrt(thermal * 2000 / 3 * band) / 2e9, math.sqrt(thermal * 500 * band) / 0.5e9]
    current = [math.sqrt(thermal * 1.5e-3 * band) * 3e-7, math.sqrt(thermal * 2e-3 * band) * 2e-6]
    print(f"ladder stages: white {rows[0][4].white * 1e15:.2f} and {rows[1][4].white * 1e15:.2f} fs, "
          f"low-offset {rows[0][4].current * 1e15:.2f} and {rows[1][4].current * 1e15:.2f} fs")
    assert [row[:2] for row in rows] == [("first", "a"), ("second", "b")]
    assert [row[3] for row in rows] == list(sensitivities)
    for k in range(2):
        assert rows[k][4] == pytest.approx((white[k], voltage[k], current[k]), rel=1e-3)
    assert total == pytest.approx(tuple(math.hypot(*figures) for figures in (white, voltage, current)), rel=1e-3)
    assert sides["x"] == pytest.approx((white[0], voltage[0], current[0]), rel=1e-3)
    assert results[1].baseband([1e6]) == pytest.approx([thermal * 2e-3 * 4e-12], rel=1e-3)
    assert results[1].voltage_baseband([1e6]) == pytest.approx([thermal * 500 / 0.5e9 ** 2], rel=1e-3)


def test_a_pair_senses_half_the_difference_of_its_currents(corner):
    # Rtwo drives both sides at once, and a sum instead of a difference would read a third of this
    stages = [noise.Stage("pair", "x", ("a", "b"), (), 0.5e-9)]
    results = noise.stage_noise(corner, "ladder_pair", LADDER, ladder_data(), stages, sweep=SWEEP)
    thermal = 4 * BOLTZMANN * 300.15
    print(f"ladder pair current: {results[0].current[0]:.4e} A^2/Hz")
    assert results[0].current == pytest.approx(thermal * (0.25e-3 + 1e-3 + 0.25e-3), rel=1e-3)


def test_a_stage_without_a_sensitivity_has_no_low_offset_part(corner):
    stages = [noise.Stage("first", "x", ("a",), (), 0.5e-9)]
    results = noise.stage_noise(corner, "ladder_bare", LADDER, ladder_data(), stages, sweep=SWEEP)
    with pytest.raises(spice.SimulationError, match="no timing sensitivity"):
        noise.stage_table(results, 100e6)
    with pytest.raises(spice.SimulationError, match="no timing sensitivity"):
        results[0].baseband([1e6])


def test_a_stage_that_names_an_unknown_node_fails(corner):
    stages = [noise.Stage("second", "x", ("b",), ("c",), 0.5e-9)]
    with pytest.raises(spice.SimulationError, match="does not hold"):
        noise.stage_noise(corner, "ladder", LADDER, ladder_data(), stages, sweep=SWEEP)


def test_a_stage_without_slew_fails(corner):
    data = ladder_data()
    data["b"] = np.full_like(data["time"], 0.3)
    stages = [noise.Stage("second", "x", ("b",), ("a",), 0.5e-9)]
    with pytest.raises(spice.SimulationError, match="no slew"):
        noise.stage_noise(corner, "ladder", LADDER, data, stages, sweep=SWEEP)


# Timing sensitivity

# A drive that rises to 1 V over 20 ps at 0.2 ns turns on 100 uA into 100 fF, so the output ramps at
# 1 V/ns and crosses its mid level at 0.855 ns
RAMP_ON = 0.2e-9
RAMP_RISE = 20e-12
RAMP_CURRENT = 1e-4
RAMP_CAPACITANCE = 100e-15


def ramp_data(start=0.0):
    time = np.arange(start, 1.5e-9, 1e-12)
    drive = np.clip((time - RAMP_ON) / RAMP_RISE, 0, 1)
    charge = np.where(time < RAMP_ON + RAMP_RISE, np.clip(time - RAMP_ON, 0, None) ** 2 / (2 * RAMP_RISE),
                      time - RAMP_ON - RAMP_RISE / 2)
    ramp = RAMP_CURRENT / RAMP_CAPACITANCE * charge
    return {"time": time, "drive": drive, "a": ramp, "p": ramp, "n": ramp[-1] - ramp}


RAMP = "G1 0 a drive 0 1e-4\nC1 a 0 100f"
PAIR = "G1 0 p drive 0 1e-4\nC1 p 0 100f\nG2 n 0 drive 0 1e-4\nC2 n 0 100f"


@pytest.mark.parametrize("lines, output", [(RAMP, ("a",)), (PAIR, ("p", "n"))])
def test_a_ramp_moves_by_the_charge_of_the_step_over_its_current(corner, lines, output):
    data = ramp_data()
    crossing = 0.855e-9
    stage = noise.Stage("ramp", "x", output, ("drive",), crossing)
    found = noise.stage_sensitivity(corner, "ramp", lines, data, [stage], driven=("drive",))[0]

    # The step from the edge start adds its charge to the ramp's, so the crossing moves by the time
    # that the ramp's own current takes to bring that charge
    step = noise.STEP_CURRENT
    expected = -(crossing - found.start) * RAMP_CURRENT / (RAMP_CURRENT ** 2 - step ** 2)
    print(f"ramp {','.join(output)}: edge start {found.start * 1e9:.4f} ns, shifts {found.plus * 1e12:+.3f} and "
          f"{found.minus * 1e12:+.3f} ps, {found.value * 1e9:.1f} fs/uA against {expected * 1e9:.1f}")
    assert found.start == pytest.approx(RAMP_ON + noise.EDGE_START * RAMP_RISE, abs=1.5e-12)
    assert found.value == pytest.approx(expected, rel=0.01)
    assert abs(found.offset) < 0.05e-12


def test_a_restart_that_does_not_cross_fails(corner):
    stage = noise.Stage("ramp", "x", ("a",), ("drive",), 0.855e-9)
    with pytest.raises(spice.SimulationError, match="does not cross"):
        noise.stage_sensitivity(corner, "flat", "C1 a 0 100f", ramp_data(), [stage], driven=("drive",))


def test_a_restart_without_its_driven_node_or_its_lead_in_fails(corner):
    stage = noise.Stage("ramp", "x", ("a",), ("drive",), 0.855e-9)
    with pytest.raises(spice.SimulationError, match="does not hold"):
        noise.stage_sensitivity(corner, "ramp", RAMP, ramp_data(), [stage], driven=("source",))
    with pytest.raises(spice.SimulationError, match="needs the snapshot"):
        noise.stage_sensitivity(corner, "ramp", RAMP, ramp_data(start=0.18e-9), [stage], driven=("drive",))


def sensitivity(name, value):
    return noise.Sensitivity(noise.Stage(name, "fb", ("node",), (), 1e-9), 0.9e-9, value * noise.STEP_CURRENT,
                             -value * noise.STEP_CURRENT)


def test_the_step_check_passes_a_shift_within_its_tolerance():
    sensitivities = [sensitivity("tspc 3", -6e-7), sensitivity("dn gate", -1.3e-6)]
    shifts = {"tspc 3": (1, -2.8e-13), "dn gate": (-1, 0.7e-12)}
    rows = noise.step_check(shifts, sensitivities)
    assert rows == [("tspc 3", 1, pytest.approx(-3e-13), -2.8e-13), ("dn gate", -1, pytest.approx(6.5e-13), 0.7e-12)]


@pytest.mark.parametrize("shift", [-6e-13, 3e-13, 0.0, float("nan")])
def test_the_step_check_fails_a_doubled_swapped_missing_or_unread_shift(shift):
    with pytest.raises(spice.SimulationError, match="step check"):
        noise.step_check({"tspc 3": (1, shift)}, [sensitivity("tspc 3", -6e-7)])


def test_the_step_check_fails_without_a_sensitivity_or_a_shift():
    with pytest.raises(spice.SimulationError, match="no sensitivity"):
        noise.step_check({"tspc 3": (1, -3e-13)}, [sensitivity("tspc 2", -6e-7)])
    with pytest.raises(spice.SimulationError, match="no stage checked"):
        noise.step_check({}, [sensitivity("tspc 3", -6e-7)])


# Edge path

def edge(time, at, rising, width=10e-12):
    return VDD / 2 * (1 + (1 if rising else -1) * np.tanh((time - at) / width))


def detector_data(order):
    """One edge on each node of the fb side, at the times given by order."""
    time = np.arange(0, 2e-9, 1e-12)
    data = {"time": time, "fb": edge(time, 0.2e-9, True)}
    for (name, node, inputs), at in zip(noise.DETECTOR_PATH["fb"], order):
        data[node] = edge(time, at, True)
    return data


def test_detector_path_follows_each_stage_after_its_inputs():
    times = 0.2e-9 + 30e-12 * np.arange(1, 9)
    stages = noise.detector_path(detector_data(times), "fb", 0.2e-9)
    assert [stage.name for stage in stages][:4] == ["fb input inverter", "fb clock inverter", "dn flop", "dn gate"]
    assert [stage.time for stage in stages] == pytest.approx(times, abs=0.1e-12)
    assert stages[-1].inputs == ("xpfd.dn_p", "dn")


def test_detector_path_with_a_stage_ahead_of_its_input_fails():
    times = 0.2e-9 + 30e-12 * np.arange(1, 9)
    times[[3, 4]] = times[[4, 3]]
    with pytest.raises(spice.SimulationError, match="no crossing after"):
        noise.detector_path(detector_data(times), "fb", 0.2e-9)


def divider_data():
    """The divider's nodes each with one edge before the fb edge at 1 ns, and a later edge that
    must be passed over."""
    time = np.arange(0, 1.5e-9, 1e-12)
    nodes = ["outp", "divided_p", "xconvert.amplified", "xconvert.coupled", "xconvert.inverted", "div2_clk",
             "xdiv16.stage1_q", "xdiv16.stage2_q", "xdiv16.stage3_q", "xdiv16.stage4_q"]
    data = {"time": time, "fb": edge(time, 1e-9, True)}
    for k, node in enumerate(nodes):
        rising = node != "xdiv16.stage4_q"
        data[node] = edge(time, 0.2e-9 + 50e-12 * k, rising) + edge(time, 1.2e-9, not rising) - (VDD if rising else 0)
    data["outn"], data["divided_n"] = VDD - data["outp"], VDD - data["divided_p"]
    return data, {node: 0.2e-9 + 50e-12 * k for k, node in enumerate(nodes)}


def test_divider_path_walks_back_from_fb():
    data, times = divider_data()
    stages = noise.divider_path(data, 1e-9)
    names = [stage.name for stage in stages]
    print(f"divider path: {names}")
    assert names == ["divide-by-2", "converter pair", "converter coupling", "converter inverter", "converter driver",
                     "tspc 1", "tspc 2", "tspc 3", "tspc 4", "tspc buffer"]
    assert stages[0].output == ("divided_p", "divided_n") and stages[0].inputs == ("outp", "outn")
    assert [stage.time for stage in stages[1:-1]] == pytest.approx(
        [times[stage.output[0]] for stage in stages[1:-1]], abs=0.1e-12)
    assert stages[0].time == pytest.approx(times["divided_p"], abs=0.1e-12)
    assert stages[5].inputs == ("div2_clk",) and stages[8].inputs == ("xdiv16.stage3_q",)


def test_a_node_that_does_not_switch_fails():
    data, _ = divider_data()
    data["xconvert.coupled"] = np.full_like(data["time"], 0.6)
    with pytest.raises(spice.SimulationError, match="does not switch"):
        noise.divider_path(data, 1e-9)


# Supply

def tank(frequency):
    time = np.arange(0, 4.05e-9, 1 / (50 * 6.4e9))
    return time, np.sin(2 * np.pi * frequency * (time - 0.1e-9))


def test_pushing_of_two_known_tones():
    gain, (low, high) = noise.pushing(tank(6.413e9), tank(6.387e9), 0.06, 2.2e-9)
    print(f"pushing of 6.413 and 6.387 GHz at -60 and +60 mV: {gain / 1e6:.1f} MHz/V")
    assert (low, high) == (pytest.approx(6.413e9, rel=1e-6), pytest.approx(6.387e9, rel=1e-6))
    assert gain == pytest.approx(-26e6 / 0.12, rel=1e-3)
    swapped, _ = noise.pushing(tank(6.387e9), tank(6.413e9), 0.06, 2.2e-9)
    assert swapped == pytest.approx(26e6 / 0.12, rel=1e-3)


def test_pushing_of_a_short_or_flat_trace_fails():
    time, values = tank(6.4e9)
    with pytest.raises(ValueError):
        noise.pushing((time, values), (time, np.zeros_like(values)), 0.06, 2.2e-9)
    with pytest.raises(spice.SimulationError):
        noise.pushing((time, values), (time, values), 0.0, 2.2e-9)


def test_jitter_limit_is_the_jitter_row():
    assert noise.jitter_limit() == pytest.approx(1.5e-12, rel=1e-12)


@pytest.mark.parametrize("text", [None, "[[spec]]\nname = \"jitter\"\nmax = 1.5\nunit = \"ns\"\n",
                                  "[[spec]]\nname = \"lock_time\"\nmax = 1.5\nunit = \"ps\"\n", "[[spec]\nname ="])
def test_a_missing_or_garbled_jitter_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        noise.jitter_limit(path)
