"""CPU table of a sign-off run"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def line(runs, own, children):
    return (f"CPU: {runs:.2f} min in 3 ngspice runs; {own:.2f} min in the bench's own Python and "
            f"{children:.2f} min in all its children\n")


def write(root, relative, text):
    path = root / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("figure = 1\n" + text)


def test_bench_cpu_adds_own_and_children():
    assert cpu_table.bench_cpu(line(9.0, 0.25, 10.5)) == pytest.approx(10.75)


def test_bench_cpu_missing_or_doubled_line_raises():
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu("figure = 1\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu(line(1, 0, 1) + line(1, 0, 1))
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu("CPU: lots of min in 3 ngspice runs\n")


def test_collect_sums_samples_under_their_corner_and_keeps_faults_apart(tmp_path):
    root = tmp_path / "fintank"
    write(root, "spec/pfdcp/slow", line(4, 0.5, 4))
    write(root, "spec/pfdcp/slow_sample_1", line(1, 0, 1.5))
    write(root, "spec/pfdcp/slow_sample_2", line(1, 0, 2.5))
    write(root, "spec/loop/tt", line(30, 0, 31))
    write(root, "faults/fault_pump/spec/pfdcp/fast", line(3, 0, 3.25))
    table = cpu_table.collect([root])
    assert table[("fintank", "pfdcp")]["slow"] == [pytest.approx(8.5), 2]
    assert table[("fintank", "loop")] == {"tt": [31.0, 0]}
    assert table[("fintank fault_pump", "pfdcp")] == {"fast": [3.25, 0]}
    text = cpu_table.markdown(table)
    assert "| fintank | `pfdcp` |  | 8.5 (2 samples) |  | 8.5 |" in text
    assert text.splitlines()[-1].endswith("42.8 |")


def test_collect_fails_on_a_log_without_its_line(tmp_path):
    root = tmp_path / "fintank"
    write(root, "spec/vco/tt", "stopped\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect([root])
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect([tmp_path / "empty"])
