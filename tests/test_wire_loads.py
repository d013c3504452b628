# ----------------------------------------------------------------------------
# test_wire_loads.py  Margins of the doubled-wire-load table
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import wire_loads  # noqa: E402
from wire_loads import WireLoadError  # noqa: E402



def limits():
    found = {}
    for single, double in wire_loads.PAIRS:
        bound = ("min", 4.8) if single == "range_high" else ("max", 10.0)
        found[single] = found[double] = bound
    return found


def values(**extra):
    found = {}
    for single, double in wire_loads.PAIRS:
        found[(single, "ss")] = 2.0
        found[(double, "ss")] = 2.0
    found.update(extra)
    return found


def test_margin_of_a_maximum_and_of_a_minimum():
    assert wire_loads.margin(2.0, ("max", 10.0)) == pytest.approx(8.0)
    assert wire_loads.margin(5.8, ("min", 4.8)) == pytest.approx(1.0)
    assert wire_loads.margin(12.0, ("max", 10.0)) == pytest.approx(-2.0)


def test_a_margin_that_halves_is_flagged():
    found = values()
    found[("static_phase_wire2", "ss")] = 6.0
    entry = [e for e in wire_loads.compare(found, limits()) if e["row"] == "static_phase"][0]
    assert entry["margin1"] == pytest.approx(8.0) and entry["margin2"] == pytest.approx(4.0)
    assert entry["moved_pct"] == pytest.approx(-50.0)
    assert entry["note"]


def test_a_margin_that_grows_is_not_flagged_and_the_same_pair_swapped_is():
    found = values()
    found[("range_high", "ss")] = 5.0
    found[("range_high_wire2", "ss")] = 6.0
    entry = [e for e in wire_loads.compare(found, limits()) if e["row"] == "range_high"][0]
    assert entry["moved_pct"] == pytest.approx(500.0)
    assert not entry["note"]
    found[("range_high", "ss")], found[("range_high_wire2", "ss")] = 6.0, 5.0
    entry = [e for e in wire_loads.compare(found, limits()) if e["row"] == "range_high"][0]
    assert entry["moved_pct"] == pytest.approx(-83.333, abs=1e-3)
    assert entry["note"]


def test_a_doubled_value_with_no_single_value_is_an_error():
    found = values()
    del found[("det_jitter", "ss")]
    with pytest.raises(WireLoadError):
        wire_loads.compare(found, limits())


def test_a_row_with_no_doubled_value_is_an_error():
    found = values()
    del found[("det_jitter_wire2", "ss")]
    with pytest.raises(WireLoadError):
        wire_loads.compare(found, limits())


def test_values_are_read_and_the_wire_note_is_dropped(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstatic_phase_wire2,ss wire_scale=2,1.03,ps,schematic\n")
    assert wire_loads.read_values([path]) == {("static_phase_wire2", "ss"): 1.03}


@pytest.mark.parametrize("text", ["row,where,value\nstatic_phase,ss,one\n", "row,place\nstatic_phase,ss\n",
                                  "row,where,value\nstatic_phase,ss,nan\n"])
def test_garbled_values_are_an_error(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(WireLoadError):
        wire_loads.read_values([path])


def test_two_runs_that_disagree_are_an_error(tmp_path):
    first, second = tmp_path / "a.csv", tmp_path / "b.csv"
    first.write_text("row,where,value\nstatic_phase,ss,0.9\n")
    second.write_text("row,where,value\nstatic_phase,ss,1.1\n")
    with pytest.raises(WireLoadError):
        wire_loads.read_values([first, second])


def test_rows_not_asked_for_are_passed_over_but_asked_ones_still_checked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\npump_match,tt,0.06\npump_match,tt,0.03\nstatic_phase,ss,0.9\n")
    assert wire_loads.read_values([path], {"static_phase"}) == {("static_phase", "ss"): 0.9}
    with pytest.raises(WireLoadError):
        wire_loads.read_values([path], {"static_phase", "pump_match"})
    with pytest.raises(WireLoadError):
        wire_loads.read_values([path])


def test_a_garbled_row_that_is_not_asked_for_is_passed_over(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\npump_match,tt,nan\nstatic_phase,ss,0.9\n")
    assert wire_loads.read_values([path], {"static_phase"}) == {("static_phase", "ss"): 0.9}


def test_a_missing_values_file_is_an_error(tmp_path):
    with pytest.raises(WireLoadError):
        wire_loads.read_values([tmp_path / "absent.csv"])


def test_limits_are_read_from_the_locked_file():
    found = wire_loads.read_limits(ROOT / "signoff" / "halm.limits.toml")
    assert found["range_high"] == ("min", 4.8)
    assert found["det_jitter_wire2"] == ("max", 10.0)
