# ----------------------------------------------------------------------------
# test_blocks.py  Known-answer tests of the block measurements
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import model_bench  # noqa: E402
from blocks import BlockError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9


# ----------------------------------------------------------------------------
# first-order fit
# ----------------------------------------------------------------------------
def step_response(tau, start=0.2 * NS, low=0.40, high=0.42, stop=8 * NS):
    time = np.linspace(0, stop, 801)
    values = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, values


def test_lag_of_a_rising_step():
    time, values = step_response(0.8 * NS)
    assert blocks.first_order_tau(time, values, 0.2 * NS) == pytest.approx(0.8 * NS, rel=0.02)


def test_lag_of_a_falling_step_is_positive_too():
    time, values = step_response(0.4 * NS, low=0.30, high=0.27)
    assert blocks.first_order_tau(time, values, 0.2 * NS) == pytest.approx(0.4 * NS, rel=0.02)


def test_lag_that_has_not_settled_is_an_error():
    time, values = step_response(3 * NS, stop=4 * NS)
    with pytest.raises(BlockError):
        blocks.first_order_tau(time, values, 0.2 * NS)


def test_response_still_before_its_step_passes():
    time, values = step_response(0.8 * NS, start=4 * NS, stop=10 * NS)
    blocks.settled_before(time, values, 4 * NS, 2 * NS)


def test_response_still_moving_before_its_step_is_an_error():
    time, values = step_response(0.8 * NS, start=4 * NS, stop=10 * NS)
    values = values + 0.01 * np.exp(-time / (1 * NS))
    with pytest.raises(BlockError):
        blocks.settled_before(time, values, 4 * NS, 2 * NS)


def test_lag_of_a_flat_response_is_an_error():
    time = np.linspace(0, 8 * NS, 801)
    with pytest.raises(BlockError):
        blocks.first_order_tau(time, np.full_like(time, 0.4), 0.2 * NS)


def test_lag_with_unequal_vectors_is_an_error():
    time, values = step_response(0.8 * NS)
    with pytest.raises(BlockError):
        blocks.first_order_tau(time, values[:-1], 0.2 * NS)


# ----------------------------------------------------------------------------
# thresholds and logic readings
# ----------------------------------------------------------------------------
def test_threshold_lies_between_the_flipping_readings():
    offsets = np.array([1, 4, 8, 12, 16, 20]) * PS
    assert blocks.threshold(offsets, [1, 1, 1, 0, 0, 0]) == pytest.approx(10 * PS)


def test_threshold_of_a_sweep_toward_negative_offsets():
    offsets = -np.array([1, 4, 8, 12, 16, 20]) * PS
    assert blocks.threshold(offsets, [1, 1, 1, 1, 0, 0]) == pytest.approx(-14 * PS)


def test_threshold_rising_or_falling_reading_gives_the_same_place():
    offsets = np.array([-3, -1, 1, 3]) * PS
    assert blocks.threshold(offsets, [0, 0, 1, 1]) == blocks.threshold(offsets, [1, 1, 0, 0]) == pytest.approx(0)


def test_threshold_that_never_flips_is_an_error():
    with pytest.raises(BlockError):
        blocks.threshold(np.array([1, 2, 3]) * PS, [1, 1, 1])


def test_threshold_that_flips_twice_is_an_error():
    with pytest.raises(BlockError):
        blocks.threshold(np.array([1, 2, 3, 4]) * PS, [1, 0, 1, 1])


def test_threshold_with_unequal_lists_is_an_error():
    with pytest.raises(BlockError):
        blocks.threshold(np.array([1, 2, 3]) * PS, [1, 0])


def test_logic_levels_read_as_flags():
    assert list(blocks.levels_to_flags([0.0, 0.69, 0.01, 0.7], 0.7)) == [0, 1, 0, 1]


def test_logic_level_between_rails_is_an_error():
    with pytest.raises(BlockError):
        blocks.levels_to_flags([0.0, 0.35], 0.7)


# ----------------------------------------------------------------------------
# grids, worsts and interpolation
# ----------------------------------------------------------------------------
def test_sweep_read_at_grid_points():
    sweep = np.linspace(0, 0.7, 71)
    values = 2 * sweep + 1
    assert blocks.at_grid(sweep, values, [0, 0.252, 0.7]) == pytest.approx([1, 1.504, 2.4])


def test_sweep_that_misses_the_grid_is_an_error():
    with pytest.raises(BlockError):
        blocks.at_grid(np.linspace(0.1, 0.7, 61), np.zeros(61), [0, 0.35, 0.7])


def test_decreasing_sweep_is_an_error():
    with pytest.raises(BlockError):
        blocks.at_grid(np.linspace(0.7, 0, 71), np.zeros(71), [0, 0.35, 0.7])


@pytest.mark.parametrize("values", [[0.3, -2.0, 1.0], [1.0, -2.0, 0.3], [-2.0, 1.0, 0.3]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert blocks.worst(values) == -2.0


def test_worst_of_two_time_outs_in_both_orders():
    assert blocks.worst([5.4e-9, 6.1e-9]) == blocks.worst([6.1e-9, 5.4e-9]) == 6.1e-9


def test_worst_of_nothing_is_an_error():
    with pytest.raises(BlockError):
        blocks.worst([])


def test_detector_figure_follows_the_cell_delay():
    measured = {100 * PS: 1.6, 200 * PS: 1.2}
    assert blocks.along_delay(measured, 150 * PS) == pytest.approx(1.4)
    assert blocks.along_delay(dict(reversed(measured.items())), 150 * PS) == pytest.approx(1.4)


def test_detector_figure_is_held_beyond_the_measured_delays():
    measured = {100 * PS: 1.6, 200 * PS: 1.2}
    assert blocks.along_delay(measured, 50 * PS) == pytest.approx(1.6)
    assert blocks.along_delay(measured, 400 * PS) == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# pump currents
# ----------------------------------------------------------------------------
def pump_columns(up_ua, down_ua, leak_na):
    """Forcing-source currents as ngspice gives them: negative where a pump drives current into vctrl."""
    sweep = np.linspace(0, 0.7, 36)
    return {coarse: [sweep, np.full_like(sweep, -up_ua * (coarse + 1) * 1e-6),
                     np.full_like(sweep, down_ua * (coarse + 1) * 1e-6), np.full_like(sweep, -leak_na * 1e-9),
                     np.zeros_like(sweep)] for coarse in range(4)}


def test_pump_currents_are_positive_and_scaled_per_coarse_step():
    pump, leak_on, _ = blocks.pump_sweep(pump_columns(20, 21, 0.5), [0, 0.35, 0.7])
    assert pump[0][0] == pytest.approx(np.full(3, 20e-6))
    assert pump[3][0] == pytest.approx(np.full(3, 80e-6))
    assert pump[3][1] == pytest.approx(np.full(3, 84e-6))
    assert leak_on[2] == pytest.approx(np.full(3, 0.5e-9))


def test_pump_currents_of_the_wrong_sign_are_an_error():
    with pytest.raises(BlockError):
        blocks.pump_sweep(pump_columns(-20, 21, 0.0), [0, 0.35, 0.7])


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------
def test_figures_read_from_meas_and_echo_lines():
    text = "d3                  =  4.570865e-11 targ=  1.52e-10 trig=  1.06e-10\nvbn_c0_p1 = 0.4168\n"
    assert blocks.figures(text, ["d3", "vbn_c0_p1"]) == {"d3": pytest.approx(45.70865 * PS), "vbn_c0_p1": 0.4168}


def test_missing_figure_is_an_error():
    with pytest.raises(BlockError):
        blocks.figures("d3 = 1e-11\n", ["d4"])


@pytest.mark.parametrize("value", ["nan", "4.5e-11x", "inf"])
def test_garbled_figure_is_an_error(value):
    with pytest.raises(BlockError):
        blocks.figures(f"d3 = {value}\n", ["d3"])


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 2.06e-09",
                                  " .meas tran tx when v(a)=5 rise=1 failed!",
                                  "Error: measure  tx  when(WHEN) : out of interval",
                                  "Warning : IC on non-existent node - xcell0.mid, ignored"])
def test_log_with_a_failure_and_exit_code_zero_is_an_error(line):
    with pytest.raises(BlockError):
        blocks.check_log(f"Circuit: cells\n{line}\nd3 = 1e-11\n", 0)


def test_clean_log_passes_and_a_nonzero_exit_does_not():
    blocks.check_log("Circuit: cells\nd3 = 1e-11\n", 0)
    with pytest.raises(BlockError):
        blocks.check_log("Circuit: cells\nd3 = 1e-11\n", 1)


def test_largest_step_is_halved_in_either_transient_form():
    deck = "vsupply vdd 0 0.7\n.tran 1e-11 1.9e-09 uic\n.meas tran d0 when v(a)=0.35\n"
    smaller = blocks.halve_step(deck)
    assert ".tran 5e-12 1.9e-09 0 5e-12 uic\n" in smaller
    assert blocks.tran_step(smaller) == pytest.approx(5 * PS)
    control = ".control\ntran 10p 6e-09 0 100p\n.endc\n"
    assert blocks.tran_step(blocks.halve_step(control)) == pytest.approx(50 * PS)


def test_largest_step_is_not_halved_below_one_picosecond():
    assert blocks.halve_step(".tran 1p 5e-09 0 1.5p uic\n") is None


def test_deck_without_a_transient_has_no_step():
    with pytest.raises(BlockError):
        blocks.tran_step("op\n")


def test_waveform_columns_are_read(tmp_path):
    path = tmp_path / "lag.txt"
    rows = [f"{index * 1e-11:.6e} {0.41 + index * 1e-4:.6f} {0.27 - index * 1e-4:.6f}" for index in range(20)]
    path.write_text("time v(vbn) v(vbp)\n" + "\n".join(rows) + "\n")
    time, vbn, vbp = blocks.read_columns(path, 2)
    assert time[5] == pytest.approx(5e-11)
    assert vbn[5] == pytest.approx(0.4105)
    assert vbp[5] == pytest.approx(0.2695)


@pytest.mark.parametrize("name", ["blocks_waves_garbled.txt", "blocks_waves_columns.txt"])
def test_damaged_waveform_file_is_an_error(name):
    with pytest.raises(BlockError):
        blocks.read_columns(CASES / name, 2)


def test_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_columns(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------------
# detector reduction
# ----------------------------------------------------------------------------
def detector_log(limit, overlap, late_at, window_at, pulse_delay=30 * PS):
    """A log as the detector deck prints it, for a detector with the given limit, overlap, late threshold and
    symmetric window."""
    times, offsets, kinds = blocks.detector_sequence()
    lines = []
    for index, (edge, offset, kind) in enumerate(zip(times, offsets, kinds)):
        if kind == "limit":
            early = min(abs(offset) + overlap, limit)
            late = min(overlap, limit)
            up, down = (early, late) if offset > 0 else (late, early) if offset < 0 else (overlap, overlap)
            lines += [f"up{index} = {up:.6e} targ= 1 trig= 0", f"dn{index} = {down:.6e} targ= 1 trig= 0",
                      f"up{index}_at = {edge + pulse_delay:.6e}", f"dn{index}_at = {edge + offset + pulse_delay:.6e}"]
        else:
            lines += [f"late{index} = {0.7 if offset > late_at else 0.0}",
                      f"window{index} = {0.7 if abs(offset) < window_at else 0.0}"]
    return "\n".join(lines) + "\n"


def test_detector_figures_of_a_known_detector():
    found = blocks.detector_reduce(detector_log(120 * PS, 35 * PS, -2 * PS, 14 * PS), 0.7)
    assert found["limit"] == pytest.approx(120 * PS)
    assert found["overlap"] == pytest.approx(35 * PS)
    assert found["late"] == pytest.approx(-2.5 * PS)
    assert found["window"] == pytest.approx(14 * PS)
    assert found["sides"] == pytest.approx((14 * PS, -14 * PS))


def test_detector_late_offset_keeps_its_sign():
    found = blocks.detector_reduce(detector_log(120 * PS, 35 * PS, 2 * PS, 14 * PS), 0.7)
    assert found["late"] == pytest.approx(2.5 * PS)


def test_detector_pulse_far_from_its_edge_is_an_error():
    with pytest.raises(BlockError):
        blocks.detector_reduce(detector_log(120 * PS, 35 * PS, 0, 14 * PS, pulse_delay=500 * PS), 0.7)


def test_detector_whose_limit_exceeds_the_offset_is_an_error():
    with pytest.raises(BlockError):
        blocks.detector_reduce(detector_log(600 * PS, 35 * PS, 0, 14 * PS), 0.7)


def test_detector_whose_window_never_closes_is_an_error():
    with pytest.raises(BlockError):
        blocks.detector_reduce(detector_log(120 * PS, 35 * PS, 0, 80 * PS), 0.7)


def test_detector_with_a_missing_reading_is_an_error():
    text = detector_log(120 * PS, 35 * PS, 0, 14 * PS).replace("window10 =", "windowX =")
    with pytest.raises(BlockError):
        blocks.detector_reduce(text, 0.7)


def line_delays():
    """Cell delays of four coarse steps 1.4 apart, bands 0 to 15, at three control voltages (vlow, vmid, vhigh)."""
    return {coarse: np.outer(50 + 8 * np.arange(16), [1.2, 1.0, 0.85]) * PS / 1.4 ** coarse for coarse in range(4)}


def test_search_code_keeps_the_fastest_coarse_step_that_reaches_the_period():
    # band 14 at vlow gives 793 ps at coarse 2 and 1111 ps at coarse 1
    assert blocks.search_code(line_delays(), 0, 1, 833 * PS) == (1, 12)


def test_search_code_for_a_long_period_takes_a_slower_coarse_step():
    assert blocks.search_code(line_delays(), 0, 1, 1250 * PS) == (0, 13)


def test_search_code_for_an_unreachable_period_is_an_error():
    with pytest.raises(BlockError):
        blocks.search_code(line_delays(), 0, 1, 5000 * PS)


def test_detector_sequence_sweeps_outward_from_zero_on_each_side():
    _, offsets, kinds = blocks.detector_sequence()
    fine = [offset for offset, kind in zip(offsets, kinds) if kind != "limit"]
    half = len(fine) // 2
    assert fine[0] == 0 and fine[half] == 0
    assert np.all(np.diff(fine[:half]) > 0) and np.all(np.diff(fine[half:]) < 0)


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------
def sample_file(path):
    grid = [0.0, 0.252, 0.35, 0.448, 0.7]
    values = [("vdd", None, None, 0.7), ("c_loop_ff", None, 15, 1203.5)]
    curves = [("delay_ps", 3, 15, [1500, 1450, 1300, 1150, 1100]), ("leak_na", None, None, [99, 0.1, 0, -0.2, -130])]
    return blocks.write_file(path, ["generated by benches/loop/blocks.py at tt"], "tt", grid, values, curves)


def test_parameter_file_reads_back(tmp_path):
    records = blocks.read_params(sample_file(tmp_path / "params.txt"))
    assert records["corner"] == "tt"
    assert records["grid"] == pytest.approx([0.0, 0.252, 0.35, 0.448, 0.7])
    assert records["value"][("vdd", "*", "*")] == 0.7
    assert records["value"][("c_loop_ff", "*", 15)] == 1203.5
    assert records["curve"][("delay_ps", 3, 15)] == pytest.approx([1500, 1450, 1300, 1150, 1100])
    assert records["curve"][("leak_na", "*", "*")][0] == 99


def test_parameter_file_begins_with_its_comments(tmp_path):
    lines = sample_file(tmp_path / "params.txt").read_text().split("\n")
    assert lines[0].startswith("# generated by")
    assert lines[1] == "corner tt"


def test_writer_refuses_a_grid_out_of_order(tmp_path):
    with pytest.raises(BlockError):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.4, 0.3], [], [])


def test_writer_refuses_a_curve_of_the_wrong_length(tmp_path):
    with pytest.raises(BlockError):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.35, 0.7], [], [("leak_na", None, None, [1, 2])])


def test_writer_refuses_a_value_that_is_not_a_number(tmp_path):
    with pytest.raises(BlockError):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.35, 0.7], [("tau_b_ps", None, None, float("nan"))],
                          [])


@pytest.mark.parametrize("name", ["blocks_params_grid.txt", "blocks_params_length.txt", "blocks_params_number.txt",
                                  "blocks_params_code.txt"])
def test_damaged_parameter_file_is_an_error(name):
    with pytest.raises(BlockError):
        blocks.read_params(CASES / name)


def test_missing_parameter_file_is_an_error(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_params(tmp_path / "absent.txt")


def test_unknown_needs_is_an_error(tmp_path):
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(BlockError):
        blocks.write_params(env, tmp_path, "everything")


# ----------------------------------------------------------------------------
# model bench
# ----------------------------------------------------------------------------
def test_model_figures_are_passed_on_as_printed():
    text = "point 3 lock 0.41 us\nfalse_locks = 0\ngrid_points = 64\nlock_time_us = 0.5144\n"
    found, missing = model_bench.model_figures(text, ["false_locks", "lock_time_us"])
    assert found == {"false_locks": "0", "lock_time_us": "0.5144"}
    assert missing == {}


def test_model_figure_left_out_is_not_passed_on():
    text = "false_locks = 0\ngrid_points = 16\nlock_time_us unmeasured: 144 points ended otherwise than expected\n"
    found, missing = model_bench.model_figures(text, ["false_locks", "lock_time_us", "bandwidth_mhz"])
    assert found == {"false_locks": "0"}
    assert missing == {"lock_time_us": "lock_time_us unmeasured: 144 points ended otherwise than expected",
                       "bandwidth_mhz": "nothing"}


def test_model_figure_printed_twice_is_an_error():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures("false_locks = 0\nfalse_locks = 1\n", ["false_locks"])


def test_model_figure_that_is_not_a_number_is_an_error():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures("bandwidth_mhz = n/a\n", ["bandwidth_mhz"])


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().out


def test_running_code_scales_its_own_curve_and_adds_its_start(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    blocks.put_running_code(path, 3, 15, 0.98, [0.5, -0.25], [1.5, 0.25], "running line note")
    records = blocks.read_params(path)
    assert records["curve"][("delay_ps", 3, 15)] == pytest.approx([1470, 1421, 1274, 1127, 1078])
    assert records["curve"][("leak_na", "*", "*")][0] == 99
    assert records["start"][("line_start_pct", 3, 15)] == pytest.approx([0.5, -0.25])
    assert records["start"][("tap0_start_ps", 3, 15)] == pytest.approx([1.5, 0.25])
    assert records["comments"][-1] == "running line note"
    assert records["comments"][0].startswith("generated by")


def test_running_code_of_a_code_with_no_curve_is_an_error(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    with pytest.raises(BlockError):
        blocks.put_running_code(path, 2, 15, 0.98, [0.5], [0.1], "note")


def test_running_code_with_a_ratio_far_from_one_is_an_error(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    with pytest.raises(BlockError):
        blocks.put_running_code(path, 3, 15, 2.5, [0.5], [0.1], "note")


def test_running_points_replace_the_curve_and_scale_the_points_further_out(tmp_path):
    # curve 1500 1450 1300 1150 1100 ps; the running line reads 1140 ps at grid point 3
    path = sample_file(tmp_path / "params.txt")
    blocks.put_running_points(path, 3, 15, {3: 1140e-12}, 1, "points note")
    records = blocks.read_params(path)
    assert records["curve"][("delay_ps", 3, 15)] == pytest.approx([1500, 1450, 1300, 1140, 1100 * 1140 / 1150], abs=0.01)
    assert records["comments"][-1] == "points note"
    assert records["curve"][("leak_na", "*", "*")][0] == 99


def test_running_points_below_vmid_scale_the_lower_points(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    blocks.put_running_points(path, 3, 15, {1: 1470e-12}, -1, "note")
    assert blocks.read_params(path)["curve"][("delay_ps", 3, 15)] == pytest.approx(
        [1500 * 1470 / 1450, 1470, 1300, 1150, 1100], abs=0.01)


def test_running_points_on_two_points_scale_with_the_outermost(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    blocks.put_running_points(path, 3, 15, {3: 1140e-12, 2: 1310e-12}, 1, "note")
    assert blocks.read_params(path)["curve"][("delay_ps", 3, 15)] == pytest.approx(
        [1500, 1450, 1310, 1140, 1100 * 1140 / 1150], abs=0.01)


@pytest.mark.parametrize("points, side", [
    ({3: 1310e-12}, 1),             # above grid point 2, so the curve rises
    ({3: float("nan")}, 1),
    ({3: 2 * 1150e-12 * 1.01}, 1),  # twice the curve's
    ({7: 1140e-12}, 1),             # no such grid point
    ({}, 1),
    ({3: 1140e-12}, 0),
])
def test_running_points_that_cannot_stand_are_errors(tmp_path, points, side):
    path = sample_file(tmp_path / "params.txt")
    with pytest.raises(BlockError):
        blocks.put_running_points(path, 3, 15, points, side, "note")


def test_running_points_of_a_code_with_no_curve_are_an_error(tmp_path):
    path = sample_file(tmp_path / "params.txt")
    with pytest.raises(BlockError):
        blocks.put_running_points(path, 2, 15, {3: 1140e-12}, 1, "note")


# ----------------------------------------------------------------------------
# ladder levels
# ----------------------------------------------------------------------------
LADDER = {"vlow": 0.252, "vqlow": 0.301, "vmid": 0.35, "vqhigh": 0.399, "vhigh": 0.448}


def test_ladder_levels_are_the_mean_of_their_readings():
    readings = {level: [volts - 0.2e-3, volts + 0.2e-3] for level, volts in LADDER.items()}
    assert blocks.ladder_levels(readings) == pytest.approx(LADDER)


def test_ladder_level_that_moves_is_an_error():
    readings = {level: [volts, volts] for level, volts in LADDER.items()}
    readings["vqhigh"] = [0.399, 0.4005]
    with pytest.raises(BlockError, match="vqhigh moves"):
        blocks.ladder_levels(readings)


@pytest.mark.parametrize("swap", [("vqlow", "vlow"), ("vqhigh", "vmid"), ("vhigh", "vqhigh")])
def test_ladder_levels_out_of_order_are_an_error(swap):
    readings = {level: [volts] for level, volts in LADDER.items()}
    readings[swap[0]], readings[swap[1]] = readings[swap[1]], readings[swap[0]]
    with pytest.raises(BlockError, match="out of order"):
        blocks.ladder_levels(readings)


def test_missing_ladder_level_is_an_error():
    readings = {level: [volts] for level, volts in LADDER.items() if level != "vqlow"}
    with pytest.raises(BlockError, match="vqlow"):
        blocks.ladder_levels(readings)


# ----------------------------------------------------------------------------
# fine step
# ----------------------------------------------------------------------------
FINE = np.array(blocks.FINE_CODES, float)


def fine_delays(step_pct, middle=1000 * PS):
    return middle / (1 + step_pct / 100 * (FINE - 32))


@pytest.mark.parametrize("step", [0.3, 0.6])
def test_fine_step_of_a_line_whose_speed_follows_the_code(step):
    found, departure = blocks.fine_slope(FINE, fine_delays(step))
    assert found == pytest.approx(step, rel=1e-6)
    assert departure == pytest.approx(0, abs=1e-9)


def test_fine_step_is_the_same_in_either_order():
    delays = fine_delays(0.35)
    assert blocks.fine_slope(FINE[::-1], delays[::-1])[0] == pytest.approx(blocks.fine_slope(FINE, delays)[0])


def bowed_delays(bow, step_pct=0.3):
    """Codes 16 and 48 both faster by the bow, which leaves the fitted step alone: their departure is
    bow / (1 -+ 16 step)."""
    speed = 1 + step_pct / 100 * (FINE - 32) + bow * (np.abs(FINE - 32) == 16)
    return 1000 * PS / speed


def test_fine_step_departure_from_one_step_a_code():
    step, departure = blocks.fine_slope(FINE, bowed_delays(0.01))
    assert step == pytest.approx(0.3, rel=1e-6)
    assert departure == pytest.approx(100 * 0.01 / (1 - 16 * 0.003), rel=1e-6)


def test_fine_code_that_does_not_move_the_line_is_an_error():
    with pytest.raises(BlockError, match="does not fall"):
        blocks.fine_slope(FINE, np.full(FINE.size, 1000 * PS))


def test_fine_code_that_slows_the_line_is_an_error():
    with pytest.raises(BlockError, match="does not fall"):
        blocks.fine_slope(FINE, fine_delays(-0.3))


def test_fine_code_far_from_one_step_a_code_is_an_error():
    offset = FINE - 32
    speed = 1 + np.where(offset > 0, 0.01, 0.001) * offset
    with pytest.raises(BlockError, match="departs"):
        blocks.fine_slope(FINE, 1000 * PS / speed)


def test_fine_step_without_the_middle_code_is_an_error():
    with pytest.raises(BlockError, match="middle code"):
        blocks.fine_slope([0, 16, 48], [1.1 * NS, 1.05 * NS, 0.95 * NS])


def test_fine_codes_cover_every_coarse_step_once_at_least():
    reached = [(3, 11), (3, 14), (2, 8), (2, 14), (1, 14)]
    assert blocks.fine_codes([(3, 11)], reached) == [(1, 14), (2, 8), (3, 11)]
    assert blocks.fine_codes([(3, 11), (3, 14)], reached[:2]) == [(3, 11), (3, 14)]


def test_fine_ramp_time_constant_of_a_code_step():
    time, values = step_response(210 * NS, start=20 * NS, low=40e-6, high=46e-6, stop=1.5e-6)
    assert blocks.first_order_tau(time, values, 20 * NS) == pytest.approx(210 * NS, rel=0.02)


# ----------------------------------------------------------------------------
# drift monitor
# ----------------------------------------------------------------------------
def monitor_sweeps(low_on=0.2989, low_off=0.3031, high_on=0.4011, high_off=0.3969, vdd=0.7, step=0.2e-3):
    """DC sweeps up and down from 0.286 to 0.414 V of a monitor with the given levels."""
    up = np.arange(0.286, 0.414 + step / 2, step)
    down = up[::-1]
    sweeps = []
    for volts, low_at, high_at in ((up, low_off, high_on), (down, low_on, high_off)):
        low = np.where(volts < low_at, vdd, 0.0)
        high = np.where(volts > high_at, vdd, 0.0)
        sweeps.append((volts, low, high))
    return sweeps


def test_monitor_levels_of_a_known_monitor():
    up, down = monitor_sweeps()
    found = blocks.monitor_reduce(up, down, 0.7)
    assert found["low_on"] == pytest.approx(0.2989, abs=0.15e-3)
    assert found["low_off"] == pytest.approx(0.3031, abs=0.15e-3)
    assert found["high_on"] == pytest.approx(0.4011, abs=0.15e-3)
    assert found["high_off"] == pytest.approx(0.3969, abs=0.15e-3)


def test_monitor_with_its_hysteresis_inside_out_is_an_error():
    up, down = monitor_sweeps(high_on=0.3969, high_off=0.4011)
    with pytest.raises(BlockError, match="inner side"):
        blocks.monitor_reduce(up, down, 0.7)


def test_monitor_sweeps_given_in_the_wrong_order_are_an_error():
    up, down = monitor_sweeps()
    with pytest.raises(BlockError, match="does not run"):
        blocks.monitor_reduce(down, up, 0.7)


def test_monitor_flag_that_never_switches_is_an_error():
    up, down = monitor_sweeps()
    volts, low, high = up
    with pytest.raises(BlockError, match="drift_high"):
        blocks.monitor_reduce((volts, low, np.zeros_like(high)), down, 0.7)


def test_monitor_flag_between_the_logic_levels_is_an_error():
    up, down = monitor_sweeps()
    volts, low, high = down
    low = low.copy()
    low[10] = 0.35
    with pytest.raises(BlockError):
        blocks.monitor_reduce(up, (volts, low, high), 0.7)


def test_monitor_sweep_read_downward(tmp_path):
    path = tmp_path / "down.txt"
    path.write_text("v-sweep v(drift_low) v(drift_high)\n" + "".join(f"{0.4 - 0.01 * k:.3f} 0 0.7\n" for k in range(12)))
    volts, _, high = blocks.read_columns(path, 2, falling=True)
    assert volts[0] == pytest.approx(0.4) and high[0] == pytest.approx(0.7)
    with pytest.raises(BlockError, match="rising"):
        blocks.read_columns(path, 2)


# ----------------------------------------------------------------------------
# codes at the extremes
# ----------------------------------------------------------------------------
def line(span=0.07, base={3: 1000 * PS, 2: 1400 * PS, 1: 1900 * PS, 0: 2500 * PS}):
    """A line whose delay grows 3% of band 10's a band and moves by the span either way from vmid to vlow and
    vhigh; every comparison is measured, so ties are narrow."""
    factor = {"vlow": 1 + span, "vmid": 1.0, "vhigh": 1 - span}
    return lambda coarse, band, level: (base[coarse] * (0.7 + 0.03 * band) * factor[level], blocks.SEARCH_TIE)


def test_search_visits_the_trial_the_binary_search_and_the_window_check():
    visited, kept = blocks.search_visits(line(), 985 * PS)
    assert kept == {(3, 9)}
    assert visited == {(3, 14), (3, 8), (3, 12), (3, 10), (3, 9)}


def test_search_at_a_tie_follows_both_ways():
    visited, kept = blocks.search_visits(line(), 1000 * PS)
    assert kept == {(3, 9), (3, 10)}
    assert (3, 11) in visited


def test_search_of_a_slow_period_tries_the_next_coarse_step():
    visited, kept = blocks.search_visits(line(), 1300 * PS)
    assert {(3, 14), (2, 14)} <= visited
    assert len(kept) == 1 and next(iter(kept))[0] == 2


def test_search_whose_window_check_fails_keeps_nothing():
    visited, kept = blocks.search_visits(line(span=0.01), 985 * PS)
    assert kept == set()
    assert {(3, 9), (3, 10)} <= visited


def test_search_of_an_unreachable_period_keeps_nothing():
    visited, kept = blocks.search_visits(line(), 10 * NS)
    assert kept == set() and visited == {(coarse, 14) for coarse in blocks.COARSE_STEPS}


def test_band_text_groups_runs_of_bands():
    assert blocks.band_text([(3, 15), (3, 4), (3, 6), (3, 7), (3, 8), (1, 2)]) == "coarse 1 band 2; coarse 3 bands 4, 6-8, 15"


def test_extreme_runner_rewrites_the_corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.pm\n.temp 105\n.param vdd=0.665\n.param res_scale=1.2\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "ss"}
    runner = blocks.extreme_runner(env, tmp_path, 0.735, -40)
    assert runner.vdd == pytest.approx(0.735)
    assert runner.folder == tmp_path / "v735_tm40"
    text = Path(runner.env["SIGNOFF_HEADER"]).read_text()
    assert ".temp -40" in text and ".param vdd=0.735" in text and ".param res_scale=1.2" in text


def test_extreme_runner_of_a_header_without_a_temperature_is_an_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(BlockError):
        blocks.extreme_runner(env, tmp_path, 0.665, 105)


# ----------------------------------------------------------------------------
# conditions in the parameter file
# ----------------------------------------------------------------------------
def section(name="v665_tm40", vdd=0.665, temp=-40):
    grid = [0.0, 0.24, 0.3325, 0.4256, 0.665]
    return {"name": name, "vdd": vdd, "temp": temp, "grid": grid, "comments": [f"{name} measured at {vdd} V"],
            "values": [("vmid", None, None, 0.3325), ("fine_step_pct", None, None, 0.31)],
            "curves": [("delay_ps", 3, 15, [1520, 1470, 1320, 1170, 1120]), ("iup_ua", 3, None, [9, 8, 7, 6, 5])]}


def test_conditions_read_back_after_the_corner(tmp_path):
    path = tmp_path / "params.txt"
    grid = [0.0, 0.252, 0.35, 0.448, 0.7]
    blocks.write_file(path, ["corner comment"], "tt", grid, [("vdd", None, None, 0.7)],
                      [("delay_ps", 3, 15, [1500, 1450, 1300, 1150, 1100])], sections=[section(), section("v735_tp105", 0.735, 105)])
    records = blocks.read_params(path)
    assert records["value"] == {("vdd", "*", "*"): 0.7}
    assert [part["name"] for part in records["conditions"]] == ["v665_tm40", "v735_tp105"]
    cold = records["conditions"][0]
    assert cold["vdd"] == pytest.approx(0.665) and cold["temp"] == pytest.approx(-40)
    assert cold["grid"] == pytest.approx([0.0, 0.24, 0.3325, 0.4256, 0.665])
    assert cold["value"][("fine_step_pct", "*", "*")] == pytest.approx(0.31)
    assert cold["curve"][("delay_ps", 3, 15)] == pytest.approx([1520, 1470, 1320, 1170, 1120])
    assert cold["comments"] == ["v665_tm40 measured at 0.665 V"]
    assert records["comments"] == ["corner comment"]
    text = path.read_text()
    assert text.index("condition v665_tm40 0.665 -40") > text.index("curve delay_ps")


def test_condition_named_twice_is_an_error(tmp_path):
    with pytest.raises(BlockError, match="twice"):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.35, 0.7], [], [], sections=[section(), section()])


def test_condition_curve_against_its_own_grid(tmp_path):
    bad = section()
    bad["curves"] = [("delay_ps", 3, 15, [1500, 1450, 1300])]
    with pytest.raises(BlockError, match="condition v665_tm40"):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.35, 0.7], [], [], sections=[bad])


def test_condition_without_a_supply_is_an_error(tmp_path):
    bad = section()
    bad["vdd"] = float("nan")
    with pytest.raises(BlockError, match="supply"):
        blocks.write_file(tmp_path / "params.txt", [], "tt", [0, 0.35, 0.7], [], [], sections=[bad])


def test_damaged_condition_is_an_error(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_file(path, [], "tt", [0, 0.35, 0.7], [], [], sections=[section()])
    path.write_text(path.read_text().replace("1520 1470 1320 1170 1120", "1520 1470 1320 1170"))
    with pytest.raises(BlockError, match="condition v665_tm40"):
        blocks.read_params(path)
    path.write_text(path.read_text().replace("condition v665_tm40 0.665 -40", "condition v665_tm40 0.66x -40"))
    with pytest.raises(BlockError):
        blocks.read_params(path)


def test_start_record_in_a_condition_is_an_error(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_file(path, [], "tt", [0, 0.35, 0.7], [], [], sections=[section()])
    path.write_text(path.read_text() + "start line_start_pct 3 15 0.5\n")
    with pytest.raises(BlockError, match="unreadable"):
        blocks.read_params(path)


def test_running_code_keeps_the_conditions(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_file(path, [], "tt", [0.0, 0.252, 0.35, 0.448, 0.7], [],
                      [("delay_ps", 3, 15, [1500, 1450, 1300, 1150, 1100])], sections=[section()])
    blocks.put_running_code(path, 3, 15, 0.98, [0.5], [0.1], "note")
    records = blocks.read_params(path)
    assert records["curve"][("delay_ps", 3, 15)][0] == pytest.approx(1470)
    assert records["conditions"][0]["curve"][("delay_ps", 3, 15)][0] == pytest.approx(1520)


def test_drift_figures_are_passed_on_and_a_stopped_run_leaves_them_out():
    names = model_bench.FIGURES["drift"]
    text = (CASES / "model_drift.log").read_text()
    found, missing = model_bench.model_figures(text, names)
    assert found == {"drift_restarts": "0", "drift_margin_pct": "18.15", "drift_fine_steps_max": "22"}
    stopped = (CASES / "model_drift_stopped.log").read_text()
    found, missing = model_bench.model_figures(stopped, names)
    assert found == {}
    assert missing["drift_restarts"].startswith("drift_restarts unmeasured")


# ----------------------------------------------------------------------------
# loop bench parameter file
# ----------------------------------------------------------------------------
def stand_in_blocks(monkeypatch, vdd=0.7):
    """Every block measurement of the loop bench replaced by a known answer, so that the writer runs without
    ngspice; line delays fall with vctrl and rise with the band."""
    levels = {"vlow": 0.36 * vdd, "vqlow": 0.43 * vdd, "vmid": 0.50 * vdd, "vqhigh": 0.57 * vdd, "vhigh": 0.64 * vdd}

    def bias_table(runner, grid, coarse_steps=blocks.COARSE_STEPS, name="bias_levels"):
        return dict(levels), {c: [(0.3, 0.4)] * len(grid) for c in coarse_steps}

    def line_cells(runner, grid, bias, coarse_steps=blocks.COARSE_STEPS):
        speed = 1 + 0.8 * (np.asarray(grid) - grid[0]) / vdd
        return {c: np.array([(140 - 25 * c + 6 * b) * PS / speed for b in blocks.BANDS]) for c in coarse_steps}

    def detector(runner, grid, bias, delays, levels, codes=None):
        assert len(codes) == 1
        limit = {(c, b): np.full(len(grid), 110 * PS) for c in blocks.COARSE_STEPS for b in blocks.BANDS}
        edge = {(c, b): 14.5 * PS for c in blocks.COARSE_STEPS for b in blocks.BANDS}
        return {"limit": limit, "window_late": edge, "window_early": dict(edge), "overlap": 21 * PS, "late": 2.5 * PS}

    points = len(blocks.LOOP_FRACTIONS)
    current = {c: (np.full(points, 40e-6), np.full(points, 41e-6)) for c in blocks.COARSE_STEPS}
    answers = {
        "bias_table": bias_table, "line_cells": line_cells, "detector": detector,
        "pump_curves": lambda runner, grid: (current, {c: np.full(len(grid), -1e-12) for c in blocks.COARSE_STEPS},
                                             {c: np.zeros(len(grid)) for c in blocks.COARSE_STEPS}),
        "loop_capacitance": lambda runner, levels: {b: (380 + 40 * b) * 1e-15 for b in blocks.BANDS},
        "bias_lag": lambda runner, levels, powered=False: 650e-12,
        "activity_timeout": lambda runner: 5.45e-9,
        "canceller_edges": lambda runner: 1,
        "fine_step": lambda runner, levels, codes, cells: {c: 0.39 for c, _ in codes},
        "fine_ramp": lambda runner, levels, coarse: 375e-9,
        "monitor_levels": lambda runner, levels: {"high_on": 0.401, "high_off": 0.397, "low_on": 0.299, "low_off": 0.303},
    }
    for name, answer in answers.items():
        monkeypatch.setattr(blocks, name, answer)

    # charge per comparison: 2 fC for 40 ps either way, in proportion to the error
    import pump_charge

    def charge(runner, levels, capacitance, pump, grid, found, coarse_steps, band=8, powered=False):
        errors = sorted({round(e * 1e12, 3) for e in pump_charge.sweep_errors()})
        return {c: (levels["vmid"], {e: 0.05e-15 * e for e in errors}) for c in coarse_steps}
    monkeypatch.setattr(pump_charge, "measure", charge)


def test_loop_parameter_writer_reads_nothing_under_build(tmp_path, monkeypatch):
    stand_in_blocks(monkeypatch)
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    opened = []
    watching = [True]

    def audit(event, arguments):
        if watching[0] and event == "open" and isinstance(arguments[0], (str, Path)):
            opened.append(Path(arguments[0]).resolve())

    sys.addaudithook(audit)
    try:
        path, measured = blocks.line_file(env, tmp_path, blocks.LOOP_FRACTIONS, ["stand-in"])
        blocks.loop_params(path, measured, 3, 9)
    finally:
        watching[0] = False
    assert opened, "the writer opened no file at all"
    build = (ROOT / "build").resolve()
    foreign = [path for path in opened if build in path.parents and tmp_path.resolve() not in path.parents]
    assert foreign == []
    assert all(tmp_path.resolve() in path.parents for path in opened)

    records = blocks.read_params(path)
    assert records["value"][("c_loop_ff", "*", 9)] == pytest.approx(740)
    assert records["value"][("fine_step_pct", 2, "*")] == pytest.approx(0.39)
    middle = blocks.LOOP_FRACTIONS.index(0.50)
    speed = 1 + 0.8 * (0.50 - blocks.LOOP_FRACTIONS[0])
    assert records["curve"][("delay_ps", 3, 9)][middle] == pytest.approx(8 * (65 + 54) / speed, rel=1e-4)
    assert ("iup_ua", 0, "*") in records["curve"] and ("window_late_ps", 1, 15) in records["curve"]
    assert len(records["grid"]) == len(blocks.LOOP_FRACTIONS)
    rows = {coarse: charges for coarse, _, charges in records["charge"]["rows"]}
    assert sorted(rows) == list(blocks.COARSE_STEPS)
    assert rows[3][list(records["charge"]["errors"]).index(40)] == pytest.approx(2.0)


def test_loop_parameter_writer_keeps_the_chosen_code_s_running_line(tmp_path, monkeypatch):
    stand_in_blocks(monkeypatch)
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    path, measured = blocks.line_file(env, tmp_path, blocks.LOOP_FRACTIONS, ["stand-in"])
    before = blocks.read_params(path)["curve"][("delay_ps", 3, 9)]
    blocks.put_running_code(path, 3, 9, 1.02, [3.0, 1.0], [2.0, 0.5], "running line")
    blocks.loop_params(path, measured, 3, 9)
    records = blocks.read_params(path)
    assert records["curve"][("delay_ps", 3, 9)] == pytest.approx(1.02 * before)
    assert records["start"][("line_start_pct", 3, 9)] == pytest.approx([3.0, 1.0])
    middle = blocks.LOOP_FRACTIONS.index(0.50)
    speed = 1 + 0.8 * (0.50 - blocks.LOOP_FRACTIONS[0])
    assert records["curve"][("delay_ps", 3, 8)][middle] == pytest.approx(8 * (65 + 48) / speed, rel=1e-4)


def test_loop_parameter_writer_refuses_a_grid_without_vlow_and_vhigh(tmp_path, monkeypatch):
    stand_in_blocks(monkeypatch)
    with pytest.raises(BlockError):
        blocks.line_file({"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}, tmp_path, (0.40, 0.50, 0.60), ["stand-in"])


# ----------------------------------------------------------------------------
# chain runs that halt once every measured cell has switched
# ----------------------------------------------------------------------------
def chain_lines(deck):
    control = deck[deck.index(".control"):deck.index(".endc")]
    return [line for line in control.split("\n") if line]


def test_a_chain_run_halts_only_when_every_measured_cell_has_switched():
    chains = [("c3b15", "_c3", 15), ("c1b2", "_c1", 2), ("c2b9", "_c2", 9)]
    deck = blocks.chains_deck(0.7, {"_c1": (0.42, 0.29), "_c2": (0.41, 0.3), "_c3": (0.4, 0.31)}, chains, 6.5e-10)
    lines = chain_lines(deck)
    halt = [line for line in lines if line.startswith("stop ")]
    assert len(halt) == 1
    assert sorted(re.findall(r"when v\(tapc(\w+)\) > 0\.35(?= |$)", halt[0])) == sorted(label for label, _, _ in chains)
    assert halt[0].count("when") == len(chains)
    assert lines.index(halt[0]) < lines.index("tran 5e-12 6.5e-10 uic")


def test_every_chain_delay_runs_from_its_driving_cell_to_its_measured_cell():
    deck = blocks.chains_deck(0.7, {"": (0.4, 0.3)}, [("a", "", 3), ("b", "", 12)], 6.5e-10)
    lines = chain_lines(deck)
    tran = lines.index("tran 5e-12 6.5e-10 uic")
    for label in ("a", "b"):
        measure = f"meas tran d{label} trig v(tapd{label}) val=0.35 rise=1 targ v(tapc{label}) val=0.35 rise=1"
        assert lines.index(measure) > tran
    assert ".meas" not in deck and ".tran" not in deck


def test_a_chain_run_at_a_given_step_matches_a_halved_run():
    deck = blocks.chain_deck(0.735, 0.44, 0.28, 3.333e-10)
    stepped = blocks.chain_deck(0.735, 0.44, 0.28, 3.333e-10, step=2.5e-12)
    assert blocks.tran_step(deck) == pytest.approx(5 * PS)
    assert blocks.tran_step(stepped) == pytest.approx(2.5 * PS)
    assert blocks.halve_step(deck) == stepped
    assert [line for line in chain_lines(blocks.halve_step(deck)) if line.startswith("stop ")] == \
        [line for line in chain_lines(deck) if line.startswith("stop ")]


# ----------------------------------------------------------------------------
# bias lag from a power-up
# ----------------------------------------------------------------------------
class LagRunner:
    """Fails the operating point, and from a power-up leaves vbn and vbp differences that follow the vctrl
    step with the given lags."""

    def __init__(self, folder, lags, corner="tt"):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = 0.735
        self.cpu_s = 0.0
        self.runs = []
        self.lags = lags

    def run(self, name, body, levels=()):
        self.runs.append((" uic" in body, blocks.tran_step(body), "vbn_still" in body))
        self.cpu_s += 1.0
        if " uic" not in body:
            raise blocks.BlockError(f"ngspice failed in {name}.log: Error: Transient op failed, timestep too small")
        time = np.arange(0, blocks.BIAS_RUN, 10 * PS)
        after = np.clip(time - blocks.BIAS_SETTLE - blocks.EDGE / 2, 0, None)
        vbn = 0.02 * (1 - np.exp(-after / self.lags[0]))
        vbp = -0.02 * (1 - np.exp(-after / self.lags[1]))
        rows = "\n".join(f"{t:.6e} {n:.9f} {p:.9f}" for t, n, p in zip(time, vbn, vbp))
        (self.folder / f"{name}.txt").write_text("time vbn vbp\n" + rows + "\n")
        return "", 1.0


@pytest.mark.parametrize("lags", [(500 * PS, 900 * PS), (900 * PS, 500 * PS)])
def test_a_bias_lag_without_an_operating_point_powers_up_at_five_picoseconds(tmp_path, monkeypatch, lags):
    monkeypatch.setattr(blocks, "PARALLEL", 1)
    runner = LagRunner(tmp_path, lags)
    tau = blocks.bias_lag(runner, {"vmid": 0.3675})
    assert tau == pytest.approx(900 * PS, rel=0.02)
    assert runner.runs == [(False, pytest.approx(100 * PS), False), (True, pytest.approx(5 * PS), True)]


def test_at_ff_the_bias_lag_powers_up_without_seeking_an_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "PARALLEL", 1)
    runner = LagRunner(tmp_path, (500 * PS, 900 * PS), "ff")
    assert blocks.bias_lag(runner, {"vmid": 0.3675}) == pytest.approx(900 * PS, rel=0.02)
    assert runner.runs == [(True, pytest.approx(5 * PS), True)]
