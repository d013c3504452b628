# ----------------------------------------------------------------------------
# test_offset_window.py  Known-answer tests of the lock window measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import charge  # noqa: E402
import offset  # noqa: E402
from charge import ChargeError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
VDD = 0.735
PERIOD = 0.6e-9
FIRST = 2.0e-9
NAMES = ["ref_pd", "fb_pd", "window"]


# ----------------------------------------------------------------------------
# detector-input offsets
# ----------------------------------------------------------------------------
def detector_run(name):
    found = charge.read_run(CASES / name, NAMES)
    times = FIRST + PERIOD * np.arange(3)
    return found, times


def test_input_offsets_of_known_edges():
    found, times = detector_run("offset_detector_waves.txt")
    offsets = charge.input_offsets(found["time"], found["ref_pd"], found["fb_pd"], times - 0.3 * PERIOD, PERIOD, VDD)
    assert offsets == pytest.approx([6 * PS, -4 * PS, 15 * PS], abs=0.05 * PS)


def test_window_readings_of_known_flags():
    found, times = detector_run("offset_detector_waves.txt")
    flags = charge.logic_flags(found["time"], found["window"], times + 0.6 * PERIOD, VDD)
    assert list(flags) == [1, 1, 0]


def test_lost_input_edge_is_an_error():
    found, times = detector_run("offset_detector_waves_lost_edge.txt")
    with pytest.raises(ChargeError):
        charge.input_offsets(found["time"], found["ref_pd"], found["fb_pd"], times - 0.3 * PERIOD, PERIOD, VDD)


# ----------------------------------------------------------------------------
# flip points
# ----------------------------------------------------------------------------
def test_late_flip_midway_between_readings():
    offsets = np.arange(8, 17) * PS
    flags = [1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert charge.flip_point(offsets, flags) == pytest.approx(12.5 * PS)


def test_early_flip_on_a_falling_sweep():
    offsets = -np.arange(8, 17) * PS
    flags = [1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert charge.flip_point(offsets, flags) == pytest.approx(-10.5 * PS)


def test_flip_of_uneven_steps():
    assert charge.flip_point([9 * PS, 11 * PS, 15 * PS], [1, 1, 0]) == pytest.approx(13 * PS)


@pytest.mark.parametrize("offsets, flags", [
    ([8 * PS, 9 * PS, 10 * PS], [0, 0, 0]),          # starts outside
    ([8 * PS, 9 * PS, 10 * PS], [1, 1, 1]),          # never flips
    ([8 * PS, 9 * PS, 10 * PS, 11 * PS], [1, 0, 1, 0]),
    ([8 * PS, 10 * PS, 9 * PS], [1, 1, 0]),          # steps both ways
    ([8 * PS, 9 * PS, 10 * PS], [1, 2, 0]),          # not a logic reading
    ([8 * PS, 9 * PS], [1, 1, 0]),                   # one reading too many
    ([8 * PS, float("nan"), 10 * PS], [1, 1, 0]),
])
def test_garbled_sweeps_are_errors(offsets, flags):
    with pytest.raises(ChargeError):
        charge.flip_point(offsets, flags)


# ----------------------------------------------------------------------------
# seed counts and spread
# ----------------------------------------------------------------------------
def test_seeds_inside_at_both_sides_are_counted():
    reads = {"alder": (1, 1), "birch": (0, 1), "cedar": (1, 0), "hazel": (1, 1)}
    assert charge.inside_count(reads) == 2
    assert charge.inside_count(dict(reversed(list(reads.items())))) == 2


@pytest.mark.parametrize("reads", [
    {},
    {"alder": (1,)},
    {"alder": (1, 2)},
    {"alder": (True, 1)},
    {"alder": None},
])
def test_garbled_reads_fail_the_count(reads):
    with pytest.raises(ChargeError):
        charge.inside_count(reads)


def test_spread_of_known_values_in_either_order():
    values = [12 * PS, 13 * PS, 14 * PS, 15 * PS]
    assert charge.spread(values) == pytest.approx(1.2910 * PS, rel=1e-4)
    assert charge.spread(values[::-1]) == pytest.approx(charge.spread(values))


def test_spread_doubles_with_the_distances():
    narrow = charge.spread([13 * PS, 14 * PS, 15 * PS])
    assert charge.spread([12 * PS, 14 * PS, 16 * PS]) == pytest.approx(2 * narrow)


@pytest.mark.parametrize("values", [[], [13 * PS], [13 * PS, float("nan")], [13 * PS, None], [13 * PS, True]])
def test_garbled_spreads_are_errors(values):
    with pytest.raises(ChargeError):
        charge.spread(values)


# ----------------------------------------------------------------------------
# two window edges of the model bench
# ----------------------------------------------------------------------------
def test_window_edges_from_the_two_sweeps():
    assert blocks.window_edges((12 * PS, -9 * PS)) == pytest.approx((12 * PS, 9 * PS))
    assert blocks.window_edges((9 * PS, -12 * PS)) == pytest.approx((9 * PS, 12 * PS))


@pytest.mark.parametrize("sides", [(-9 * PS, 12 * PS), (5 * PS, 3 * PS), ("x", -3 * PS), (5 * PS,),
                                   (float("inf"), -3 * PS)])
def test_swapped_or_garbled_window_sides_are_errors(sides):
    with pytest.raises(blocks.BlockError):
        blocks.window_edges(sides)


def test_parameter_file_carries_both_edges(tmp_path):
    grid = [0.0, 0.35, 0.7]
    curves = [("window_early_ps", None, None, [9.0] * 3), ("window_late_ps", None, None, [12.0] * 3)]
    path = blocks.write_file(tmp_path / "params.txt", [], "tt", grid, [("vdd", None, None, 0.7)], curves)
    records = blocks.read_params(path)
    assert list(records["curve"][("window_early_ps", "*", "*")]) == [9.0] * 3
    assert list(records["curve"][("window_late_ps", "*", "*")]) == [12.0] * 3


# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
def test_each_corner_has_its_own_loop_code():
    assert (offset.Setting("ss").coarse, offset.Setting("ss").band) == (3, 3)
    assert (offset.Setting("ff").coarse, offset.Setting("ff").band) == (2, 13)
    assert offset.Setting("ff").tap_edge < offset.Setting("ss").tap_edge


def test_unknown_corner_is_an_error():
    with pytest.raises(offset.BenchError):
        offset.Setting("nokit")


def test_each_corner_has_a_code_for_the_slowest_reference():
    assert offset.Setting("ss").slow_code == (3, 8)
    assert offset.Setting("ff").slow_code == (1, 13)
    assert all(offset.Setting(corner).slow_code != (offset.Setting(corner).coarse, offset.Setting(corner).band)
               for corner in offset.CORNERS)


# ----------------------------------------------------------------------------
# window budget
# ----------------------------------------------------------------------------
def test_budget_of_a_known_window():
    found = offset.window_budget(14.5 * PS, 15.5 * PS, 833.33 * PS, 1.0 * PS, -2.5 * PS)
    assert found["floor"] == pytest.approx(7.5 * PS)
    assert found["cap"] == pytest.approx(16.6666 * PS)
    assert found["share_pct"] == pytest.approx(1.86, abs=0.001)
    assert found["floor_margin"] == pytest.approx(7.0 * PS)
    assert found["cap_margin"] == pytest.approx(1.1666 * PS)


@pytest.mark.parametrize("late, early", [(12 * PS, 18 * PS), (18 * PS, 12 * PS)])
def test_the_nearer_edge_meets_the_floor_and_the_farther_the_cap(late, early):
    found = offset.window_budget(late, early, 833.33 * PS, 1.0 * PS, 1.0 * PS)
    assert found["floor_margin"] == pytest.approx(6.0 * PS)
    assert found["cap_margin"] == pytest.approx(-1.3333 * PS)


def test_sigma_counts_three_times_and_e0_by_its_magnitude():
    once = offset.window_budget(15 * PS, 15 * PS, 1250 * PS, 1.0 * PS, 2.0 * PS)
    twice = offset.window_budget(15 * PS, 15 * PS, 1250 * PS, 2.0 * PS, -2.0 * PS)
    assert twice["floor"] - once["floor"] == pytest.approx(3.0 * PS)
    assert once["cap"] == pytest.approx(25 * PS)


@pytest.mark.parametrize("late, early, period, sigma, e0", [
    (float("nan"), 15 * PS, 833 * PS, 1 * PS, 0.0), (-15 * PS, 15 * PS, 833 * PS, 1 * PS, 0.0),
    (15 * PS, 15 * PS, 0.0, 1 * PS, 0.0), (15 * PS, 15 * PS, 833 * PS, -1 * PS, 0.0),
    (15 * PS, 15 * PS, 833 * PS, True, 0.0), (15 * PS, "15", 833 * PS, 1 * PS, 0.0)])
def test_garbled_budget_terms_are_errors(late, early, period, sigma, e0):
    with pytest.raises(offset.BenchError):
        offset.window_budget(late, early, period, sigma, e0)


def test_window_sweeps_follow_t_on_whole_picoseconds():
    fast = offset.sweep_offsets(1e-9 / 1.2)
    slow = offset.sweep_offsets(1e-9 / 0.8)
    assert fast / PS == pytest.approx(np.arange(9, 22))
    assert slow / PS == pytest.approx(np.arange(13, 33))


def test_a_garbled_sweep_span_is_an_error():
    with pytest.raises(offset.BenchError):
        offset.sweep_offsets(833 * PS, 0.02, 0.01)
    with pytest.raises(offset.BenchError):
        offset.sweep_offsets(-833 * PS)


# ----------------------------------------------------------------------------
# settled control voltage
# ----------------------------------------------------------------------------
def line(volts):
    """A line of 900 ps at 0.35 V that speeds up by 1 ps/mV."""
    return 900 * PS - (volts - 0.35) * 1e3 * PS


def test_the_search_moves_toward_t_after_one_point():
    assert offset.next_control([(0.35, line(0.35))], 833 * PS, 0.03) == pytest.approx(0.38)
    assert offset.next_control([(0.35, line(0.35))], 950 * PS, 0.03) == pytest.approx(0.32)


def test_the_search_lands_on_t_of_a_straight_line_in_either_order():
    points = [(0.35, line(0.35)), (0.38, line(0.38)), (0.30, line(0.30))]
    assert offset.next_control(points, 833 * PS, 0.03) == pytest.approx(0.417)
    assert offset.next_control(points[::-1], 833 * PS, 0.03) == pytest.approx(0.417)


def test_the_search_takes_the_pair_either_side_of_t():
    bent = [(0.30, 950 * PS), (0.38, 840 * PS), (0.42, 820 * PS)]
    assert offset.next_control(bent, 833 * PS, 0.03) == pytest.approx(0.38 + 7 / 20 * 0.04)


@pytest.mark.parametrize("points", [[], [(0.35, 900 * PS), (0.38, 910 * PS)], [(0.35, 900 * PS), (0.35, 880 * PS)],
                                    [(0.35, float("nan"))]])
def test_a_garbled_search_is_an_error(points):
    with pytest.raises(offset.BenchError):
        offset.next_control(points, 833 * PS, 0.03)


# ----------------------------------------------------------------------------
# window reads in the check run
# ----------------------------------------------------------------------------
def fake_case(monkeypatch, e0, late, early):
    """run_case on a pump whose charge is 0.05 fC/ps times (e - e0) and a window open from -early to +late."""
    seen = []

    def measure(runner, label, names, netlists, offsets, setting):
        kept = np.asarray(offsets[offset.LEAD_CYCLES:], float)
        seen.append(list(kept))
        charges = 0.05e-15 / PS * (kept - e0)
        window = ((kept > -early) & (kept < late)).astype(int)
        return charges, window, 1.0, kept

    monkeypatch.setattr(offset, "measure_run", measure)
    monkeypatch.setattr(offset, "case_netlist", lambda runner, text, case: (None, None))
    return seen


def test_check_run_reads_the_window_either_side_of_e0(monkeypatch):
    seen = fake_case(monkeypatch, 1.3 * PS, 14 * PS, 14 * PS)
    found = offset.run_case(None, "", "alder", None, None, reads=True)
    assert found["e0"] == pytest.approx(1.3 * PS, abs=0.01 * PS)
    assert found["reads"] == (1, 1)
    check = seen[-1][0]
    assert seen[-1][1:] == pytest.approx([check - offset.READ_MARGIN, check + offset.READ_MARGIN])


@pytest.mark.parametrize("late, early, reads", [(3.5 * PS, 14 * PS, (1, 0)), (14 * PS, 0.5 * PS, (0, 1))])
def test_a_window_edge_near_e0_reads_outside_on_its_own_side(monkeypatch, late, early, reads):
    fake_case(monkeypatch, 1.3 * PS, late, early)
    assert offset.run_case(None, "", "alder", None, None, reads=True)["reads"] == reads


def test_a_case_without_reads_runs_no_extra_comparison(monkeypatch):
    seen = fake_case(monkeypatch, -2.0 * PS, 14 * PS, 14 * PS)
    found = offset.run_case(None, "", None, None, None)
    assert "reads" not in found
    assert all(len(offsets) == offset.HOLD_CYCLES for offsets in seen[1:])



# ----------------------------------------------------------------------------
# window sweep in two steps
# ----------------------------------------------------------------------------
REF = 1e-9 / offset.REF_GHZ


def test_the_coarse_sweep_keeps_every_fourth_step_and_the_last():
    steps = offset.sweep_offsets(REF)
    coarse = offset.coarse_offsets(steps)
    assert coarse * 1e12 == pytest.approx([9, 13, 17, 21])
    assert offset.coarse_offsets(np.arange(13, 33) * PS) * 1e12 == pytest.approx([13, 17, 21, 25, 29, 32])
    with pytest.raises(offset.BenchError):
        offset.coarse_offsets([9 * PS])


def test_the_fine_sweep_spans_the_coarse_pair_around_the_flip():
    steps = np.arange(9, 22) * PS
    assert offset.fine_offsets(steps, (13 * PS, 17 * PS)) * 1e12 == pytest.approx([13, 14, 15, 16, 17])
    assert offset.fine_offsets(steps, (17 * PS, 21 * PS)) * 1e12 == pytest.approx([17, 18, 19, 20, 21])
    for pair in ((17 * PS, 13 * PS), (13.5 * PS, 17 * PS), (21 * PS, 25 * PS)):
        with pytest.raises(offset.BenchError):
            offset.fine_offsets(steps, pair)


def test_the_flip_pair_is_read_from_the_set_offsets():
    offsets = np.array([9, 13, 17, 21]) * PS
    assert offset.flip_pair(offsets, [1, 1, 0, 0]) == pytest.approx((13 * PS, 17 * PS))
    assert offset.flip_pair(offsets, [1, 1, 1, 0]) == pytest.approx((17 * PS, 21 * PS))
    for flags in ([0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 1, 0]):
        with pytest.raises(offset.BenchError):
            offset.flip_pair(offsets, flags)


def sampler(late_edge, early_edge):
    """detector_sweep on a window open from -early_edge to +late_edge, read as the bench reads it."""
    calls = []

    def sweep(runner, label, netlist, names, band, bias, late_side, early_side):
        calls.append((label, list(late_side), list(early_side)))
        late_side, early_side = np.asarray(late_side), np.asarray(early_side)
        late_flags, early_flags = (late_side < late_edge).astype(int), (early_side < early_edge).astype(int)

        # the detector inputs read a little off the set offsets
        late = charge.flip_point(late_side + 0.013 * PS, late_flags)
        early = charge.flip_point(-early_side - 0.011 * PS, early_flags)
        return {"late": late, "early": -early, "cpu": 1.0, "late_pair": offset.flip_pair(late_side, late_flags),
                "early_pair": offset.flip_pair(early_side, early_flags)}

    return sweep, calls


@pytest.mark.parametrize("late_edge, early_edge", [(14.2 * PS, 14.7 * PS), (16.9 * PS, 9.4 * PS),
                                                   (12.6 * PS, 20.3 * PS)])
def test_two_sweeps_give_the_edges_of_one_sweep_in_1ps_steps(monkeypatch, late_edge, early_edge):
    sweep, calls = sampler(late_edge, early_edge)
    monkeypatch.setattr(offset, "detector_sweep", sweep)
    monkeypatch.setattr(offset, "case_netlist", lambda runner, text, case: (None, None))
    found = offset.window_at(None, "", "nominal_window", 3, (0.4, 0.2), REF)
    steps = offset.sweep_offsets(REF)
    whole = sweep(None, "whole", None, None, 3, None, steps, steps)
    assert found["late"] == pytest.approx(whole["late"], abs=1e-6 * PS)
    assert found["early"] == pytest.approx(whole["early"], abs=1e-6 * PS)
    assert found["late"] == pytest.approx(np.ceil(late_edge / PS) * PS - 0.5 * PS + 0.013 * PS, abs=1e-6 * PS)
    assert found["cpu"] == pytest.approx(2.0)
    assert len(calls) == 3 and all(len(late) <= 5 and len(early) <= 5 for _, late, early in calls[1:2])


def test_a_window_beyond_the_sweep_fails(monkeypatch):
    sweep, _ = sampler(30 * PS, 14 * PS)
    monkeypatch.setattr(offset, "detector_sweep", sweep)
    monkeypatch.setattr(offset, "case_netlist", lambda runner, text, case: (None, None))
    with pytest.raises((ChargeError, offset.BenchError)):
        offset.window_at(None, "", "nominal_window", 3, (0.4, 0.2), REF)


# ----------------------------------------------------------------------------
# operating point
# ----------------------------------------------------------------------------
class RampStandIn:
    """Takes the place of blocks.Runner on the operating point: the given errors first, then a dump."""

    def __init__(self, folder, errors):
        self.folder, self.vdd, self.corner, self.errors, self.bodies = Path(folder), 0.665, "ss", list(errors), []

    def run(self, name, body, levels=()):
        self.bodies.append(body)
        if self.errors:
            raise blocks.BlockError(self.errors.pop(0))
        (self.folder / "operating_point.txt").write_text((CASES / "offset_operating_point.txt").read_text())
        return "", 1.0


NAMES_OF = {name: cell for name, cell in offset.INSTANCES}


def test_the_ramp_runs_at_its_step_and_again_at_2ps_after_a_stall(tmp_path):
    setting = offset.Setting("ss", vctrl=0.39)
    runner = RampStandIn(tmp_path, [])
    path = offset.operating_point(runner, NAMES_OF, tmp_path / "cells.spice", setting)
    assert len(runner.bodies) == 1 and f"optran 0 0 0 {offset.RAMP_STEP:.3g} " in runner.bodies[0]
    assert path.read_text().startswith(".nodeset v(")
    stalled = RampStandIn(tmp_path, ["ngspice failed: Error: Transient op failed, timestep too small"])
    offset.operating_point(stalled, NAMES_OF, tmp_path / "cells.spice", setting)
    assert len(stalled.bodies) == 2 and "optran 0 0 0 2e-12 " in stalled.bodies[1]


@pytest.mark.parametrize("errors", [["ngspice failed: Error: no such vector"],
                                    ["ngspice failed: Error: Transient op failed"] * 2])
def test_a_ramp_that_fails_otherwise_or_twice_is_an_error(tmp_path, errors):
    with pytest.raises(blocks.BlockError):
        offset.operating_point(RampStandIn(tmp_path, errors), NAMES_OF, tmp_path / "cells.spice",
                               offset.Setting("ss", vctrl=0.39))
