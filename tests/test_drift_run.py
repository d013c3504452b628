# ----------------------------------------------------------------------------
# test_drift_run.py  Reader of the model's drift trace for its plot
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import drift_run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_trace_reads_its_run_and_columns():
    name, trace = drift_run.read_trace(CASES / "drift_trace.txt")
    assert name == "v735_tm40_to_v665_tp105_1g0"
    assert set(trace) == set(drift_run.COLUMNS)
    assert trace["fine"][0] == 32 and trace["fine"][-1] == 63
    assert trace["vhigh_v"][0] == pytest.approx(0.4704) and trace["vhigh_v"][-1] == pytest.approx(0.4256)


DAMAGES = {
    "no run line": lambda lines: lines[1:],
    "renamed column": lambda lines: [lines[0], lines[1].replace("fine", "code")] + lines[2:],
    "garbled number": lambda lines: lines[:5] + [lines[5].replace(" ", " x", 1)] + lines[6:],
    "short row": lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:],
    "too short": lambda lines: lines[:4],
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_trace_is_an_error(tmp_path, damage):
    lines = (CASES / "drift_trace.txt").read_text().split("\n")
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(DAMAGES[damage](lines)))
    with pytest.raises(drift_run.TraceError):
        drift_run.read_trace(path)


def test_missing_trace_is_an_error(tmp_path):
    with pytest.raises(drift_run.TraceError):
        drift_run.read_trace(tmp_path / "absent.txt")
