"""Logic bench inputs and case results"""

import json

import numpy as np
import pytest

from benches import logic


def test_typical_corner_parameters():
    parameters = logic.corner_parameters("tt")
    middle = np.array(parameters.tuning.middle_hz)
    assert middle[0] == pytest.approx(6.2203e9) and middle[-1] == pytest.approx(6.9951e9)
    assert np.all(np.diff(middle) > 80e6) and np.all(np.diff(middle) < 130e6)
    assert int(np.argmin(abs(middle - 6.4e9))) == 2
    assert parameters.tuning.gain(2, 0.6) == pytest.approx(530e6, rel=1e-3)
    assert parameters.taps_v == pytest.approx([0.3, 0.6, 0.9])


def test_pump_codes_and_mismatch():
    parameters = logic.corner_parameters("fast")
    assert parameters.pump.current(0) == pytest.approx(160e-6)
    assert parameters.pump.current(15) == pytest.approx(460e-6)
    assert parameters.pump.up_a[7] / parameters.pump.down_a[7] == pytest.approx(1.01, rel=1e-3)


def test_shift_and_start_up():
    base = logic.corner_parameters("slow")
    moved = logic.corner_parameters("slow", shift_hz=-400e6, startup_s=1.2e-6)
    assert np.array(moved.tuning.middle_hz) - np.array(base.tuning.middle_hz) == pytest.approx(np.full(8, -400e6))
    assert moved.startup_s == 1.2e-6 and base.startup_s == 155e-9


def test_free_running_rate_of_each_corner():
    rates = {corner: logic.corner_parameters(corner).divider.free_running_fb_hz for corner in ("tt", "slow", "fast")}
    assert rates == pytest.approx({"tt": 108.0e6, "slow": 80.3e6, "fast": 175.4e6})
    assert logic.corner_parameters("fast", free_running_fb_hz=200e6).divider.free_running_fb_hz == 200e6


def test_corner_without_free_running_rate_raises(tmp_path, monkeypatch):
    data = json.loads(logic.CORNERS.read_text())
    del data["corners"]["slow"]["free_running_fb_hz"]
    garbled = tmp_path / "corners.json"
    garbled.write_text(json.dumps(data))
    monkeypatch.setattr(logic, "CORNERS", garbled)
    logic.corner_parameters("tt")
    with pytest.raises(KeyError):
        logic.corner_parameters("slow")


def count_128(fb_hz):
    """Both edges of fb over 128 reference cycles."""
    return 2 * fb_hz * 128 / 200e6


def test_start_up_cases_run_at_each_corner_rate():
    cases = {name: (testcase, parameters) for name, testcase, parameters, *_ in logic.cases()}
    # Reset, start-up wait, band settling, the gate and the two cycles in which the count and its
    # judgements are registered
    first_count_end_s = (1 + 80 + 8 + 128 + 2) * 5e-9
    for corner in ("tt", "slow", "fast"):
        reference = logic.corner_parameters(corner)
        for name in (f"late_startup_{corner}", f"no_fb_{corner}"):
            testcase, parameters = cases[name]
            assert testcase == name[:-len(corner) - 1] and parameters.corner == corner
            assert parameters.divider == reference.divider
            assert parameters.tuning.middle_hz == reference.tuning.middle_hz
        assert cases[f"late_startup_{corner}"][1].startup_s > first_count_end_s
    assert "late_startup" not in cases and "no_fb" not in cases


def test_free_running_counts_against_the_limits():
    # The fast corner's rate reads 224.5, which the limit of 32 below the target passed
    fast = logic.corner_parameters("fast").divider.free_running_fb_hz
    assert count_128(fast) == pytest.approx(224.5, abs=0.05)
    assert 256 - 32 <= count_128(fast) < 256 - 24

    cases = {name: parameters for name, _, parameters, *_ in logic.cases()}
    assert count_128(cases["free_running_old_limit"].divider.free_running_fb_hz) == pytest.approx(224)
    assert count_128(cases["free_running_at_target"].divider.free_running_fb_hz) == pytest.approx(256)

    # Band 4's count comes after the band-0 count, so the whole of it sees the divider
    band_4_end_s = (1 + 80 + 8 + 128 + 2 + 8 + 128 + 2) * 5e-9
    assert cases["free_running_at_target"].startup_s > band_4_end_s


def test_band_0_passes_the_low_limit_at_every_corner():
    for corner in ("tt", "slow", "fast"):
        band_0 = logic.corner_parameters(corner).tuning.middle_hz[0]
        assert band_0 / 25e6 >= 256 - 24 + 1


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        logic.corner_parameters("nokit")


def test_last_bit_cases_place_band_2_on_both_sides():
    cases = {name: parameters for name, _, parameters, *_ in logic.cases()}
    below = cases["last_bit_rejected_lock_below_middle"].tuning.middle_hz
    above = cases["last_bit_rejected_lock_above_middle"].tuning.middle_hz
    assert below[2] - 6.4e9 == pytest.approx(37.5e6) and below[3] > 6.4e9 + 2 * 25e6
    assert above[2] - 6.4e9 == pytest.approx(-25e6) and above[3] > 6.4e9 + 3 * 25e6


class SilentRunner:
    """Stands in for a simulator that crashes before it writes results."""

    def test(self, **options):
        raise SystemExit(3)


def test_case_without_results_fails(tmp_path):
    passed, values = logic.run_case(SilentRunner(), tmp_path, "crash", "power_up_corner", logic.corner_parameters("tt"))
    assert passed is False and values is None


class FailingRunner:
    """Writes a results file with one failed test."""

    def test(self, results_xml, **options):
        with open(results_xml, "w") as file:
            file.write('<testsuites><testsuite name="s"><testcase name="t" classname="c">'
                       '<failure message="m"/></testcase></testsuite></testsuites>')


def test_failed_case_is_counted(tmp_path):
    passed, values = logic.run_case(FailingRunner(), tmp_path, "failed", "power_up_corner", logic.corner_parameters("tt"))
    assert passed is False and values is None
