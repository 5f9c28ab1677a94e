"""Logic bench inputs and case results"""

import numpy as np
import pytest

from benches import logic


def test_typical_corner_parameters():
    parameters = logic.corner_parameters("tt")
    middle = np.array(parameters.tuning.middle_hz)
    assert middle[0] == pytest.approx(5.945e9) and middle[-1] == pytest.approx(7.109e9)
    assert np.diff(middle) == pytest.approx(np.full(7, 166.3e6), rel=1e-3)
    assert int(np.argmin(abs(middle - 6.4e9))) == 3
    assert parameters.tuning.gain(3, 0.6) == pytest.approx(550e6, rel=1e-3)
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
    assert moved.startup_s == 1.2e-6 and base.startup_s == 300e-9


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        logic.corner_parameters("nokit")


def test_last_bit_cases_place_band_2_on_both_sides():
    cases = {name: parameters for name, _, parameters, *_ in logic.cases()}
    below = cases["last_bit_rejected_lock_below_middle"].tuning.middle_hz
    above = cases["last_bit_rejected_lock_above_middle"].tuning.middle_hz
    assert below[2] - 6.4e9 == pytest.approx(37.5e6) and below[3] > 6.4e9 + 2 * 25e6
    assert above[2] - 6.4e9 == pytest.approx(-50e6) and above[3] > 6.4e9 + 2 * 25e6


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
