"""ngspice runner tests"""

import numpy as np
import pytest

from fintank import spice


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner("tt", "tt", 1.2, 27, header, netlist, tmp_path)


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_corner_reads_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    found = spice.corner()
    assert (found.name, found.vdd, found.temp) == ("slow", 1.14, 125)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = spice.table(path)
    assert columns["v(b)"] == pytest.approx([2, 4])
    assert columns["time"][1] == pytest.approx(1e-9)


def test_table_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n")
    columns = spice.table(path)
    assert list(columns["time"]) == pytest.approx([0, 1e-9])
    assert list(columns["v(a)"]) == pytest.approx([1, 3])


def test_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.table(path)


def test_measures_need_every_name():
    log = "tper                =  3.18e-10 targ=  1.37e-09\n"
    assert spice.measures(log, ["tper"]) == {"tper": pytest.approx(3.18e-10)}
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["tper", "duty"])


def test_report_refuses_non_finite(capsys):
    spice.report("f_low_ghz", 6.123456789)
    assert capsys.readouterr().out == "f_low_ghz = 6.12346\n"
    with pytest.raises(spice.SimulationError):
        spice.report("f_low_ghz", np.nan)
    with pytest.raises(spice.SimulationError):
        spice.report("f_low_ghz", None)


def test_run_returns_results_and_raises_on_error(corner):
    log = spice.run(corner, "divider", spice.deck(corner, "divider", """
v1 a 0 1.2
r1 a b 1k
r2 b 0 2k
.op
.control
run
print v(b)
.endc"""))
    assert float(log.split("v(b) = ")[1].split()[0]) == pytest.approx(0.8)
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "broken", spice.deck(corner, "broken", "x1 a b nosuchcell\n.op"))


def bias_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


def test_bias_cell_feeds_receivers_and_loads_the_rest():
    lines = bias_lines(spice.bias_cell("vdd_bias", {"ibias_vco": "ibias_core", "ibias_drv": "ibias"}))
    cell = lines["Xbias"]
    assert cell[0:2] == ["Xbias", "pd"]
    assert cell[2:8] == ["ibias_core", "ibias_div_load", "icp_ref_load", "ibias", "vbias_hi_load", "vbias_lo_load"]
    assert cell[-3:] == ["vdd_bias", "0", "bias"]
    assert lines["Vpd_source"][3] == "0"
    assert {name for name in lines if name.startswith("Xload_")} == {"Xload_ibias_div", "Xload_icp_ref"}
    assert lines["Xload_ibias_div"][1:3] == ["ibias_div_load", "ibias_div_load"]
    for pin, net in (("ibias_vco", "ibias_core"), ("ibias_div", "ibias_div_load"), ("icp_ref", "icp_ref_load"),
                     ("ibias_drv", "ibias"), ("vbias_hi", "vbias_hi_load"), ("vbias_lo", "vbias_lo_load")):
        assert lines[f"Cwire_{pin}"][1:4] == [net, "0", "40f"]


def test_bias_cell_varactor_biases_reach_the_core():
    lines = bias_lines(spice.bias_cell("vdd_bias", {"vbias_hi": "vbias_hi_core", "vbias_lo": "vbias_lo_core"}))
    assert lines["Xbias"][6:8] == ["vbias_hi_core", "vbias_lo_core"]
    assert "Xload_vbias_hi" not in lines and "Xload_vbias_lo" not in lines


def test_bias_cell_copies_keep_apart():
    first = bias_lines(spice.bias_cell("vdd_bias", {"ibias_vco": "ibias_core_a"}, "_a"))
    second = bias_lines(spice.bias_cell("vdd_bias", {"ibias_vco": "ibias_core_b"}, "_b"))
    assert not set(first) & set(second)
    assert first["Xbias_a"][1] == "pd_a"
    assert first["Xbias_a"][3] == "ibias_div_load_a"


def test_bias_cell_refuses_unknown_output():
    with pytest.raises(ValueError, match="ibias_pump"):
        spice.bias_cell("vdd_bias", {"ibias_pump": "icp"})


def test_mismatch_sample_from_the_header(corner):
    lines = ".lib /kit/models/cornerMOSlv.lib mos_tt{}\n.lib /kit/models/cornerRES.lib res_typ{}\n.temp 27\n"
    corner.header.write_text(lines.format("", ""))
    assert not spice.mismatch_sample(corner)
    corner.header.write_text(lines.format("_mismatch", "_mismatch"))
    assert spice.mismatch_sample(corner)


def test_mismatch_sample_needs_a_header_with_models(corner):
    with pytest.raises(spice.SimulationError):
        spice.mismatch_sample(corner)
    corner.header.unlink()
    with pytest.raises(spice.SimulationError):
        spice.mismatch_sample(corner)
