# ----------------------------------------------------------------------------
# test_offset.py  Known-answer tests of the offset bench
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import charge  # noqa: E402
import draws  # noqa: E402
from charge import ChargeError  # noqa: E402
from draws import DrawError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
FC = 1e-15
PERIOD = 833.33 * PS


# ----------------------------------------------------------------------------
# charge a cycle
# ----------------------------------------------------------------------------
def pulse_current(cycles, up, down, amps=50e-6, step=0.5 * PS):
    """Up pulse then a dn pulse each cycle from 100 ps on, with the tap-0 edge at 100 ps."""
    time = np.arange(0, cycles * PERIOD + 50 * PS, step)
    phase = np.mod(time, PERIOD) - 100 * PS
    current = np.where((phase >= 0) & (phase < up), amps, 0.0)
    current -= np.where((phase >= up) & (phase < up + down), amps, 0.0)
    edges = 100 * PS + PERIOD * np.arange(1, cycles - 1)
    return time, current, edges


def test_charge_of_a_known_pulse_pair():
    time, current, edges = pulse_current(5, up=60 * PS, down=40 * PS)
    found = charge.cycle_charges(time, current, edges - 0.7 * PERIOD, PERIOD)
    assert found == pytest.approx(np.full(len(edges), 50e-6 * 20 * PS), rel=0.02)


def test_charge_takes_the_sign_of_the_longer_pulse():
    time, current, edges = pulse_current(5, up=40 * PS, down=60 * PS)
    found = charge.cycle_charges(time, current, edges - 0.7 * PERIOD, PERIOD)
    assert np.all(found < 0)


def test_cycle_outside_the_run_is_an_error():
    time, current, edges = pulse_current(3, up=60 * PS, down=40 * PS)
    with pytest.raises(ChargeError):
        charge.cycle_charges(time, current, [time[-1] - 0.5 * PERIOD], PERIOD)


def test_lost_detector_edge_is_an_error():
    time = np.linspace(0, 3 * PERIOD, 3001)
    rising = np.where(np.mod(time, PERIOD) < PERIOD / 2, 0.7, 0.0)
    lost = rising * (time < 1.5 * PERIOD)
    starts = PERIOD * np.arange(1, 3) - 0.25 * PERIOD
    charge.check_comparisons(time, rising, rising, starts, PERIOD, 0.7)
    with pytest.raises(ChargeError):
        charge.check_comparisons(time, rising, lost, starts, PERIOD, 0.7)


def test_window_between_levels_is_an_error():
    time = np.linspace(0, 1e-9, 11)
    assert list(charge.logic_flags(time, np.full(11, 0.66), [0.5e-9], 0.7)) == [1]
    with pytest.raises(ChargeError):
        charge.logic_flags(time, np.full(11, 0.35), [0.5e-9], 0.7)


def test_charges_grouped_by_offset():
    offsets, means, spreads = charge.offset_charges([-6 * PS, -6 * PS, 6 * PS], [-0.2 * FC, -0.3 * FC, 0.2 * FC])
    assert list(offsets) == [-6 * PS, 6 * PS]
    assert means == pytest.approx([-0.25 * FC, 0.2 * FC])
    assert spreads == pytest.approx([0.1 * FC, 0.0])


# ----------------------------------------------------------------------------
# zero crossing
# ----------------------------------------------------------------------------
def line(offsets, zero=1.3 * PS, gain=0.035 * FC / PS):
    return [gain * (offset - zero) for offset in offsets]


def test_zero_of_a_linear_curve():
    offsets = [-6 * PS, 6 * PS, 1.0 * PS]
    assert charge.zero(offsets, line(offsets)) == pytest.approx(1.3 * PS, abs=0.01 * PS)
    assert charge.fitted_zero(offsets, line(offsets)) == pytest.approx(1.3 * PS, abs=0.01 * PS)
    assert charge.slope(offsets, line(offsets)) == pytest.approx(0.035 * FC / PS, rel=0.01)


def test_zero_of_a_negative_offset():
    offsets = [-6 * PS, 6 * PS]
    assert charge.zero(offsets, line(offsets, zero=-4.2 * PS)) == pytest.approx(-4.2 * PS, abs=0.01 * PS)


def test_sign_error_in_the_charge_is_caught():
    offsets = [-6 * PS, 6 * PS, 1.0 * PS]
    with pytest.raises(ChargeError):
        charge.zero(offsets, [-value for value in line(offsets)])
    with pytest.raises(ChargeError):
        charge.fitted_zero(offsets, [-value for value in line(offsets)])


def test_sign_error_in_the_offset_is_caught():
    offsets = [-6 * PS, 6 * PS, 1.0 * PS]
    with pytest.raises(ChargeError):
        charge.zero([-offset for offset in offsets], line(offsets))


def test_curve_without_a_zero_crossing_is_an_error():
    offsets = [-6 * PS, 6 * PS]
    with pytest.raises(ChargeError):
        charge.zero(offsets, line(offsets, zero=-9 * PS))


def test_curve_with_a_missing_or_repeated_point_is_an_error():
    with pytest.raises(ChargeError):
        charge.zero([1 * PS], [0.1 * FC])
    with pytest.raises(ChargeError):
        charge.zero([1 * PS, 1 * PS], [-0.1 * FC, 0.1 * FC])
    with pytest.raises(ChargeError):
        charge.zero([-6 * PS, 6 * PS], [-0.1 * FC, math.nan])


def test_next_offset_interpolates_a_bracketed_zero():
    offsets = [-6 * PS, 6 * PS]
    assert charge.next_offset(offsets, line(offsets), 0.25 * PS) == pytest.approx(1.3 * PS, abs=0.01 * PS)


def test_next_offset_passes_a_zero_outside_the_points():
    offsets = [-6 * PS, 6 * PS, -9.0 * PS]
    below = charge.next_offset(offsets, line(offsets, zero=-9.4 * PS), 0.25 * PS)
    assert below == pytest.approx(-9.65 * PS, abs=0.01 * PS)
    offsets = [-6 * PS, 6 * PS, 6.9 * PS]
    above = charge.next_offset(offsets, line(offsets, zero=7.0 * PS), 0.25 * PS)
    assert above == pytest.approx(7.25 * PS, abs=0.01 * PS)


# ----------------------------------------------------------------------------
# worst case
# ----------------------------------------------------------------------------
def test_worst_case_in_either_order():
    results = [("alder", 2.5 * PS), ("birch", -3.1 * PS), ("cedar", 0.4 * PS)]
    assert charge.worst_case(results) == ("birch", -3.1 * PS)
    assert charge.worst_case(list(reversed(results))) == ("birch", -3.1 * PS)


def test_failed_case_fails_the_pick():
    with pytest.raises(ChargeError):
        charge.worst_case([("alder", 2.5 * PS), ("birch", None)])
    with pytest.raises(ChargeError):
        charge.worst_case([("alder", math.nan), ("birch", 1.0 * PS)])
    with pytest.raises(ChargeError):
        charge.worst_case([])


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def test_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(ChargeError):
        charge.read_run(tmp_path / "absent.txt", ["hold", "ref_pd", "fb_pd", "window"])


def test_garbled_waveform_file_is_an_error():
    with pytest.raises(ChargeError):
        charge.read_run(CASES / "offset_waves_garbled.txt", ["hold", "ref_pd", "fb_pd", "window"])


def test_operating_point_keeps_settable_nodes():
    nodes = charge.node_voltages(CASES / "offset_operating_point.txt")
    assert nodes == {"arm": 0.0, "vctrl": 0.335, "xdetector.xflopu.arm": 0.665}


def test_garbled_or_missing_operating_point_is_an_error(tmp_path):
    with pytest.raises(ChargeError):
        charge.node_voltages(CASES / "offset_operating_point_garbled.txt")
    with pytest.raises(ChargeError):
        charge.node_voltages(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# netlist writer
# ----------------------------------------------------------------------------
def written(seed):
    text = (CASES / "offset_cells.spice").read_text()
    return draws.write(text, [("xone", "pair_buffer"), ("xtwo", "pair_buffer")], seed)


def test_every_transistor_gets_its_own_copy_and_draw():
    text, names, record = written("alder")
    assert names == {"xone": "pair_buffer__xone", "xtwo": "pair_buffer__xtwo"}
    assert len(record) == 10
    assert len({path for path, _, _, _ in record}) == 10
    assert len({shift for _, _, _, shift in record}) == 10
    cells = draws.parse(text)
    assert "pair_inv__xone__xsecond" in cells and "pair_inv__xtwo__xfirst" in cells
    devices = [line for cell in cells.values() for line in cell.lines if line.lower().startswith("n")]
    assert len(devices) == 10 and all("delvtrand=" in line for line in devices)


def test_fin_counts_follow_the_instance_parameters():
    _, _, record = written("alder")
    fins = {path: count for path, _, count, _ in record}
    assert fins["xone.xfirst.np"] == 2 and fins["xone.xfirst.nn"] == 1
    assert fins["xone.xsecond.np"] == 4 and fins["xone.nload"] == 16


def test_draws_are_fixed_by_seed_and_device():
    _, _, first = written("alder")
    _, _, again = written("alder")
    _, _, other = written("birch")
    assert first == again
    assert [shift for *_, shift in first] != [shift for *_, shift in other]
    assert draws.draw("alder", "xone.nload", 16) == pytest.approx(dict(
        (path, shift) for path, _, _, shift in first)["xone.nload"])


def test_sigma_falls_with_the_root_of_the_fin_count():
    for fins, sigma in ((1, 0.020), (4, 0.010)):
        shifts = [draws.draw("alder", f"device{index}", fins) for index in range(4000)]
        assert np.std(shifts) == pytest.approx(sigma, rel=0.05)
        assert abs(np.mean(shifts)) < 0.1 * sigma


def test_no_seed_writes_copies_without_draws():
    text, _, record = written(None)
    assert record == [] and "delvtrand" not in text


def test_garbled_netlists_are_errors():
    with pytest.raises(DrawError):
        draws.write((CASES / "offset_cells_garbled.spice").read_text(), [("xone", "pair_inv")], "alder")
    with pytest.raises(DrawError):
        draws.write((CASES / "offset_cells_unknown.spice").read_text(), [("xone", "pair_inv")], "alder")
    with pytest.raises(DrawError):
        draws.write((CASES / "offset_cells.spice").read_text(), [("xone", "nokit_cell")], "alder")
    with pytest.raises(DrawError):
        draws.write("", [("xone", "pair_inv")], "alder")
