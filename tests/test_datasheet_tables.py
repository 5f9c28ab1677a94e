"""Datasheet tables"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "scripts" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

VOLTAGES = (0.3, 0.6, 0.9)
JITTER_LOG = """noise: oscillator L(1 MHz) -111.0 dBc/Hz (estimate)
noise: divider and PFD jitter 1000.5 fs rms a reference edge, input phase noise 1.7e-14 rad^2/Hz at 100 MHz
noise: jitter by source, reference 113 fs, oscillator 68 fs, pump 581 fs, resistor 105 fs, bias 21 fs, dividers 779 fs rms from 10 kHz to 100 MHz (fintank.model.noise)
jitter_ps = 0.986434
supply_pushing_mhz_per_v = -404.018
vdda_noise_limit_nv = 163.001
"""
TIMING_LOG = """startup: 155.0 ns, fb free-runs at 80.3 MHz before the tank (benches.startup)
logic: band 3, code 6, locked 4.415 us after power-up, trim took 11.375 us (logic run power_up, power_up.json)
lock_time_us = 4.415
trim_time_us = 11.375
logic: band 3, code 6, locked 3.775 us after power-up, trim took 12.015 us (logic run below, below.json)
"""


def tuning_csv(path, middles, shuffle=False):
    """Bands whose curve rises 0.1 GHz from the low end to the middle and 0.2 GHz above it."""
    lines = []
    for band, middle in enumerate(middles):
        for voltage, step in zip(VOLTAGES, (-0.1, 0.0, 0.2)):
            lines.append(f"{band},{voltage:.4f},{middle + step:.5f},0.9")
    if shuffle:
        lines.reverse()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("band,vctrl_v,frequency_ghz,amplitude_v\n" + "\n".join(lines) + "\n")
    return path


def test_tuning_reads_middle_and_range_in_any_order(tmp_path):
    middles = [6.0 + 0.12 * band for band in range(8)]
    for shuffle in (False, True):
        bands, voltages = tables.tuning(tuning_csv(tmp_path / f"{shuffle}.csv", middles, shuffle))
        assert voltages == list(VOLTAGES)
        assert bands[2] == pytest.approx((6.24, 6.14, 6.44))
        assert bands[7] == pytest.approx((6.84, 6.74, 7.04))


def test_nearest_and_reaching_bands_in_both_orders():
    bands = [(6.2, 6.1, 6.41), (6.45, 6.3, 6.6), (6.7, 6.55, 6.9)]
    assert tables.nearest(bands) == 1
    assert tables.reaching(bands) == [0, 1]
    flipped = bands[::-1]
    assert tables.nearest(flipped) == 1
    assert tables.reaching(flipped) == [1, 2]
    assert tables.nearest([(6.35, 6.2, 6.5), (6.43, 6.3, 6.6)]) == 1
    assert tables.nearest([(6.43, 6.3, 6.6), (6.35, 6.2, 6.5)]) == 0


def test_band_map_names_the_band_of_the_target(tmp_path):
    for corner, first in (("tt", 6.03), ("slow", 5.96), ("fast", 6.12)):
        tuning_csv(tmp_path / "fintank" / "spec" / "vco" / corner / "tuning.csv",
                   [first + 0.1 * band for band in range(8)])
    text = tables.band_map(tmp_path)
    assert text.endswith("   * - 6.4 GHz\n     - nearest: band 4\n     - within bands 2, 3, 4\n"
                         "     - nearest: band 4\n     - within bands 3, 4, 5\n"
                         "     - nearest: band 3\n     - within bands 1, 2, 3")
    assert "   * - 2\n     - 6.230\n     - 6.130 to 6.430\n" in text


def test_tuning_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(tables.TableError):
        tables.tuning(tmp_path / "none.csv")
    short = tuning_csv(tmp_path / "short.csv", [6.0 + 0.12 * band for band in range(7)])
    with pytest.raises(tables.TableError):
        tables.tuning(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(tuning_csv(tmp_path / "good.csv", [6.0] * 8).read_text().replace("0.6000", "vdd/2", 1))
    with pytest.raises(tables.TableError):
        tables.tuning(garbled)
    uneven = tmp_path / "uneven.csv"
    uneven.write_text("band,vctrl_v,frequency_ghz\n" + "".join(f"{band},0.3,6.0\n{band},0.9,6.3\n" for band in range(8)))
    with pytest.raises(tables.TableError):
        tables.tuning(uneven)


def test_jitter_by_source_from_the_log():
    found = tables.jitter(JITTER_LOG, "slow")
    assert (found["reference"], found["oscillator"], found["pump"], found["resistor"], found["bias"],
            found["dividers"]) == (113, 68, 581, 105, 21, 779)
    assert found["total"] == pytest.approx(986.434)
    assert found["edge"] == pytest.approx(1000.5)
    assert found["phase_noise"] == pytest.approx(-111.0)
    assert found["pushing"] == pytest.approx(-404.018)
    assert found["vdda_limit"] == pytest.approx(163.001)


def test_jitter_refuses_a_missing_or_doubled_line():
    with pytest.raises(tables.TableError):
        tables.jitter(JITTER_LOG.replace("jitter by source", "jitter of each source"), "slow")
    with pytest.raises(tables.TableError):
        tables.jitter(JITTER_LOG + "jitter_ps = 0.9\n", "slow")


def test_timing_from_the_power_up_run():
    found = tables.timing(TIMING_LOG, "slow")
    assert (found["startup"], found["free_running"], found["band"], found["code"]) == (155.0, 80.3, 3, 6)
    assert (found["lock"], found["trim"]) == (4.415, 11.375)
    assert tables.span(found["trims"], 3) == "11.375 to 12.015"
    assert tables.span(found["trims"][::-1], 3) == "11.375 to 12.015"
    with pytest.raises(tables.TableError):
        tables.timing(TIMING_LOG.replace("trim_time_us = 11.375", "trim_time_us = 12.015"), "slow")
    with pytest.raises(tables.TableError):
        tables.timing(TIMING_LOG.replace("logic run power_up", "logic run above"), "slow")


def test_cell_keeps_the_worst_and_a_cold_end():
    row = {"name": "tspc_phase", "min": 100}
    assert tables.cell(row, {"slow": [110.0, 109.7]}, "slow") == "109.7"
    assert tables.cell(row, {"slow temp=-40": [105.8]}, "slow") == "105.8 at −40 °C"
    assert tables.cell(row, {"slow temp=-40": [105.8]}, "tt") == ""
    assert tables.cell({"name": "spur", "max": -40}, {"tt": [-80.4, -76.0]}, "tt") == "−76"
    with pytest.raises(tables.TableError):
        tables.cell(row, {"slow vdd=1.1": [105.8]}, "slow")


def test_limits_in_words():
    assert tables.limit_text({"min": 3, "max": 6, "unit": "MHz"}) == "3 to 6 MHz"
    assert tables.limit_text({"max": -40, "unit": "dBc"}) == "at most −40 dBc"
    assert tables.limit_text({"min": 55, "unit": "deg"}) == "at least 55°"
    assert tables.limit_text({"max": 6, "unit": "us"}) == "at most 6 µs"
    assert tables.limit_text({"unit": "us"}) == "reported"


def test_pending_rows_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fintank:spec:ramp_headroom  the hot_to_cold case at slow\nflow   not built yet\n\n"
                    "vco_core:spec:core_amplitude  a reason\nfintank:faults:fault_pump_up_unit  listed miss\n")
    assert tables.pending_rows(path) == {"ramp_headroom", "core_amplitude"}


def test_replace_between_markers_only():
    text = "Head\n\n.. begin generated power\n\nold\n\n.. end generated power\n\nTail\n"
    assert tables.replace(text, "power", "new") == (
        "Head\n\n.. begin generated power\n\nnew\n\n.. end generated power\n\nTail\n")
    with pytest.raises(tables.TableError):
        tables.replace(text, "jitter", "new")
    with pytest.raises(tables.TableError):
        tables.replace(text + ".. begin generated power\n", "power", "new")
    swapped = ".. end generated power\n.. begin generated power\n"
    with pytest.raises(tables.TableError):
        tables.replace(swapped, "power", "new")


def test_list_table_refuses_a_short_line():
    assert tables.list_table("T", ["a", "b"], [["1", "2"]], [50, 50]).endswith("   * - 1\n     - 2")
    with pytest.raises(tables.TableError):
        tables.list_table("T", ["a", "b"], [["1"]], [50, 50])


def test_description_escapes_pipes_and_drops_the_source_word():
    row = {"name": "supply_pushing", "about": "schematic: |df/dvdda| at the lock point"}
    assert tables.description(row) == "\\|df/dvdda\\| at the lock point"
