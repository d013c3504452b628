# ----------------------------------------------------------------------------
# test_cpu_table.py  Tests of the sign-off run's CPU table
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def write(root, where, text, name="command.log"):
    folder = root / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_known_runs(tmp_path):
    write(tmp_path, "spec/loop/tt", "loop run: 3 ps\ncpu_s = 600\n")
    write(tmp_path, "spec/canceller/ss", "dropped_tap0_edges = 1\n\ncpu_s = 30.5\n", "run.log")
    found = cpu_table.bench_cpu(tmp_path)
    assert found == {"spec/loop/tt": 600.0, "spec/canceller/ss": 30.5}
    text, total = cpu_table.table(found, 150)
    assert total == pytest.approx(630.5)
    assert "10.00" in text and "0.51" in text and "10.51 of a budget of 150" in text


def test_fault_reruns_counted_and_signoff_logs_left_out(tmp_path):
    write(tmp_path, "faults/driver_enable", "signoff 1.6c: halm\n", "run.log")
    write(tmp_path, "faults/driver_enable/run/spec/gate/tt", "cpu_s = 120\n")
    write(tmp_path, "spec/gate/tt", "cpu_s = 60\n")
    assert cpu_table.bench_cpu(tmp_path) == {"faults/driver_enable/run/spec/gate/tt": 120.0, "spec/gate/tt": 60.0}


def test_last_line_counts(tmp_path):
    write(tmp_path, "spec/gate/ff", "cpu_s = 5\nrun again\ncpu_s = 120\n")
    assert cpu_table.bench_cpu(tmp_path) == {"spec/gate/ff": 120.0}


def test_missing_line_listed(tmp_path):
    write(tmp_path, "spec/noise/tt", "noise bench stopped: no operating point\n")
    write(tmp_path, "spec/supply/tt", "cpu_s = 60\n")
    found = cpu_table.bench_cpu(tmp_path)
    assert found["spec/noise/tt"] is None
    text, total = cpu_table.table(found, 150)
    assert total == 60 and "not printed" in text and "1 run printed no cpu_s" in text


def test_garbled_and_empty(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu(tmp_path / "absent")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu(tmp_path)
    write(tmp_path, "spec/loop/ss", "cpu_s = 12x\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu(tmp_path)
    assert cpu_table.main([str(tmp_path), "150"]) == 1
    assert cpu_table.main([str(tmp_path)]) == 2
