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
