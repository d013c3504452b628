# ----------------------------------------------------------------------------
# test_mismatch.py  Known-answer tests of the mismatch bench
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mismatch"))
import jitter  # noqa: E402
import mismatch  # noqa: E402
import offset  # noqa: E402
from blocks import BlockError  # noqa: E402
from draws import DrawError  # noqa: E402
from jitter import JitterError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
T = 1e-9 / 1.2
SLOT = T / 8
VDD = 0.665


# ----------------------------------------------------------------------------
# time-interval error
# ----------------------------------------------------------------------------
def grid_rises(periods=4, start=1e-9):
    return start + 2 * SLOT * np.arange(4 * periods)


def test_clean_grid_gives_zero():
    rises = grid_rises()
    assert jitter.peak_to_peak(jitter.time_interval_error(rises, T)) == pytest.approx(0, abs=1e-6 * PS)


def line_edges(delay, periods=4, start=1e-9):
    """Output edges of equal cells whose line delay is delay, tap 1 first, each period starting at a
    reference edge."""
    edges = [start + p * T + k * delay / 8 for p in range(periods) for k in range(8)]
    return np.array(edges + [start + periods * T])


def test_a_line_off_t_is_set_to_the_grid():
    for delay in (T + 2 * PS, T - 2 * PS):
        edges = line_edges(delay)
        raw = jitter.peak_to_peak(jitter.time_interval_error(jitter.rising_of(edges), T))
        assert raw > 1 * PS
        fixed = jitter.set_to_period(edges, T, delay)
        assert jitter.peak_to_peak(jitter.time_interval_error(jitter.rising_of(fixed), T)) == \
            pytest.approx(0, abs=1e-4 * PS)


def test_setting_with_the_sign_of_the_error_swapped_doubles_it():
    edges = line_edges(T + 2 * PS)
    right = jitter.set_to_period(edges, T, T + 2 * PS)
    wrong = jitter.set_to_period(edges, T, T - 2 * PS)
    assert right[7] - edges[7] == pytest.approx(-2 * PS, abs=1e-6 * PS)
    assert wrong[7] - edges[7] == pytest.approx(+2 * PS, abs=1e-6 * PS)
    assert jitter.peak_to_peak(jitter.time_interval_error(jitter.rising_of(wrong), T)) > 1.5 * PS


def test_setting_needs_a_period_of_edges_and_positive_times():
    with pytest.raises(JitterError):
        jitter.set_to_period(line_edges(T)[:5], T, T)
    with pytest.raises(JitterError):
        jitter.set_to_period(line_edges(T), T, 0)


def test_one_edge_moved_3ps_gives_3ps():
    for index in (0, 5, 15):
        rises = grid_rises()
        rises[index] += 3 * PS
        error = jitter.time_interval_error(rises, T)
        assert jitter.peak_to_peak(error) == pytest.approx(3 * PS, abs=1e-4 * PS)
        assert error.mean() == pytest.approx(0, abs=1e-6 * PS)


def test_spacing_off_by_two_is_caught():
    rises = grid_rises()
    with pytest.raises(JitterError):
        jitter.time_interval_error(rises, 2 * T)
    with pytest.raises(JitterError):
        jitter.time_interval_error(rises, T / 2)


def test_a_falling_edge_among_the_rises_is_caught():
    rises = np.sort(np.append(grid_rises(), grid_rises()[6] + SLOT))
    with pytest.raises(JitterError):
        jitter.time_interval_error(rises, T)


def test_edges_off_the_grid_are_caught():
    rises = grid_rises()
    rises[3] += 0.4 * SLOT
    with pytest.raises(JitterError):
        jitter.time_interval_error(rises, T)


# ----------------------------------------------------------------------------
# output edge pairing
# ----------------------------------------------------------------------------
def output_times(periods=5, start=1e-9, moved=None):
    edges = start + SLOT * np.arange(8 * periods + 2)
    if moved:
        edges[moved[0]] += moved[1]
    return edges[0::2], edges[1::2]


def test_pairing_gives_eight_intervals_that_add_to_t():
    rises, falls = output_times(moved=(10, 2 * PS))
    edges = jitter.output_edges(rises, falls, 0.99e-9, 4, T)
    assert len(edges) == 33
    spans = jitter.intervals(edges)
    assert spans.sum() == pytest.approx(T, abs=1e-3 * PS)
    assert spans[1] - spans[2] == pytest.approx(2 * 2 * PS / 4, abs=1e-3 * PS)


def test_pairing_starts_at_the_first_rise_after_start():
    rises, falls = output_times()
    edges = jitter.output_edges(rises, falls, 1e-9 + SLOT / 2, 4, T)
    assert edges[0] == pytest.approx(rises[1])


def test_swapped_rise_and_fall_are_caught():
    rises, falls = output_times()
    rises, falls = rises.copy(), falls.copy()
    rises[3], falls[3] = falls[3], rises[3]
    with pytest.raises(JitterError):
        jitter.output_edges(rises, falls, 0.99e-9, 4, T)


def test_output_at_half_rate_is_caught():
    rises, falls = output_times()
    with pytest.raises(JitterError):
        jitter.output_edges(rises[0::2], falls[0::2], 0.99e-9, 2, T)


def test_too_few_output_edges_are_caught():
    rises, falls = output_times(periods=2)
    with pytest.raises(JitterError):
        jitter.output_edges(rises, falls, 0.99e-9, 4, T)


# ----------------------------------------------------------------------------
# worst seed
# ----------------------------------------------------------------------------
def test_worst_seed_in_both_orders():
    assert jitter.worst_seed({"alder": 4.1, "birch": 7.3, "cedar": 2.0}) == ("birch", 7.3)
    assert jitter.worst_seed({"cedar": 2.0, "birch": 7.3, "alder": 4.1}) == ("birch", 7.3)


def test_a_seed_without_a_figure_fails():
    with pytest.raises(JitterError):
        jitter.worst_seed({"alder": 4.1, "birch": None})
    with pytest.raises(JitterError):
        jitter.worst_seed({"alder": 4.1, "birch": math.nan})
    with pytest.raises(JitterError):
        jitter.worst_seed({})


# ----------------------------------------------------------------------------
# line set to T plus a settled error
# ----------------------------------------------------------------------------
def test_a_late_settled_error_tilts_the_rises_by_three_quarters():
    edges = line_edges(T)
    for error in (4 * PS, -4 * PS):
        run = {"edges": edges, "delay": T}
        found = mismatch.figures_of(run, T, T + error)
        assert found["dj"] == pytest.approx(0.75 * abs(error), abs=1e-3 * PS)
        assert found["intervals"][:7] == pytest.approx([SLOT + error / 8] * 7, abs=1e-3 * PS)
        assert found["intervals"][7] == pytest.approx(SLOT - 7 * error / 8, abs=1e-3 * PS)
    assert mismatch.figures_of({"edges": edges, "delay": T}, T)["dj"] == pytest.approx(0, abs=1e-3 * PS)


def test_the_target_is_taken_from_the_measured_delay_not_from_t():
    edges = line_edges(T + 3 * PS)
    found = mismatch.figures_of({"edges": edges, "delay": T + 3 * PS}, T, T + 3 * PS)
    assert found["dj"] == pytest.approx(0.75 * 3 * PS, abs=1e-3 * PS)
    wrong = mismatch.figures_of({"edges": edges, "delay": T - 3 * PS}, T, T + 3 * PS)
    assert wrong["dj"] > 1.5 * 0.75 * 3 * PS


# ----------------------------------------------------------------------------
# seed guess from the nominal single-edge curve
# ----------------------------------------------------------------------------
def nominal_curve(volts):
    """A falling single-edge delay against vctrl, quadratic, about -1 ps/mV near 0.39 V."""
    volts = np.asarray(volts, float)
    return 833 * PS - 1.0e-9 * (volts - 0.39) + 4e-9 * (volts - 0.39) ** 2


def test_a_seed_reads_as_a_control_voltage_shift():
    volts = np.linspace(0.30, 0.48, 19)
    for shift in (-0.04, 0.0, 0.025):
        single = float(nominal_curve(0.39 + shift))
        assert mismatch.shifted_guess(volts, nominal_curve(volts), single, 0.39) == pytest.approx(shift, abs=3e-4)


def test_a_seed_beyond_the_curve_is_read_along_its_end_segments():
    volts = [0.33, 0.35, 0.39, 0.43]
    singles = [900 * PS, 880 * PS, 840 * PS, 820 * PS]
    assert mismatch.shifted_guess(volts, singles, 800 * PS, 0.39) == pytest.approx(0.08, abs=1e-6)
    assert mismatch.shifted_guess(volts, singles, 920 * PS, 0.39) == pytest.approx(-0.08, abs=1e-6)
    assert mismatch.shifted_guess(volts[::-1], singles[::-1], 860 * PS, 0.39) == pytest.approx(-0.02, abs=1e-6)


def test_the_shift_needs_three_points_a_falling_curve_and_a_reading_inside_it():
    volts = [0.3325, 0.3475, 0.39, 0.43]
    with pytest.raises(JitterError):
        mismatch.shifted_guess(volts[:2], nominal_curve(volts[:2]), 833 * PS, 0.39)
    with pytest.raises(JitterError):
        mismatch.shifted_guess(volts, 2 * 833 * PS - nominal_curve(volts), 833 * PS, 0.39)
    with pytest.raises(JitterError):
        mismatch.shifted_guess([0.33, 0.33, 0.39], nominal_curve([0.33, 0.33, 0.39]), 833 * PS, 0.39)


# ----------------------------------------------------------------------------
# case netlists
# ----------------------------------------------------------------------------
TEST_BLOCKS = [("xone", "test_buffer", "a b vdd 0"), ("xtwo", "test_buffer", "b c vdd 0")]


def test_every_block_gets_its_own_copy_and_every_device_a_draw(tmp_path):
    text = (CASES / "mismatch_cells.sp").read_text()
    path, lines, record = mismatch.case_netlist(tmp_path, text, (3, 3), "alder", block_list=TEST_BLOCKS, wires={})
    netlist = path.read_text()
    assert len(re.findall(r"(?m)^N\S+ .*delvtrand=", netlist)) == len(record) == 2 * (1 + 2 * 2)
    assert [line.split()[:3] for line in lines] == [["xone", "a", "b"], ["xtwo", "b", "c"]]
    assert lines[0].split()[-1] != lines[1].split()[-1]
    for line in lines:
        assert re.search(rf"(?m)^\.subckt {re.escape(line.split()[-1])} ", netlist)


def test_a_block_keeps_its_draws_whatever_else_is_in_the_case(tmp_path):
    text = (CASES / "mismatch_cells.sp").read_text()
    _, _, both = mismatch.case_netlist(tmp_path, text, (3, 3), "alder", block_list=TEST_BLOCKS, wires={})
    _, _, alone = mismatch.case_netlist(tmp_path, text, (3, 3), "alder", block_list=TEST_BLOCKS[1:], wires={})
    _, _, other = mismatch.case_netlist(tmp_path, text, (3, 3), "birch", block_list=TEST_BLOCKS[1:], wires={})
    shared = {path: shift for path, _, _, shift in both if path.startswith("xtwo.")}
    assert shared == {path: shift for path, _, _, shift in alone}
    assert shared != {path: shift for path, _, _, shift in other}


def test_the_bias_generator_and_canceller_share_their_names_with_the_offset_bench():
    names = {name for name, _, _ in mismatch.BLOCKS}
    for name, cell in offset.INSTANCES:
        if cell in {cell for _, cell, _ in mismatch.BLOCKS}:
            assert name in names


def test_nominal_case_carries_no_draw_and_an_unknown_block_fails(tmp_path):
    text = (CASES / "mismatch_cells.sp").read_text()
    path, _, record = mismatch.case_netlist(tmp_path, text, (3, 3), None, block_list=TEST_BLOCKS, wires={})
    assert "delvtrand" not in path.read_text() and record == []
    with pytest.raises(DrawError):
        mismatch.case_netlist(tmp_path, text, (3, 3), "alder", block_list=[("xone", "nokit_buffer", "a b vdd 0")])


def test_a_leaf_missing_from_the_run_netlist_is_read_and_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "pulse_generator.sp").read_text())
    text, added = mismatch.cell_text({"SIGNOFF_NETLIST": str(netlist)}, ["pulse_generator", "output_driver"])
    assert added == ["output_driver"]
    assert ".subckt output_driver " in text and ".subckt delay_line " in text


def test_every_leaf_below_the_blocks_is_listed():
    cells = mismatch.leaf_cells()
    for cell in ("delay_cell", "pulse_generator", "set_reset_latch", "first_edge_canceller", "bias_generator"):
        assert cell in cells
    assert "delay_line" not in cells and "edge_combiner" not in cells


def test_delvtrand_lowers_the_threshold_magnitude_by_its_value(tmp_path):
    """Runs the bench's threshold deck in ngspice at tt: +20 mV must move the gate voltage at fixed current by
    -20 mV on both device types. A missing simulator or kit fails the test."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert Path(pdk, "asap7/models/osdi/bsimcmg.osdi").exists(), "the ASAP7 kit is missing"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                         f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    (tmp_path / "threshold.sp").write_text(f"* threshold check\n.include {pdk}/asap7/models/ngspice/7nm_TT.pm\n"
                                           f".temp 25\n{mismatch.threshold_deck(0.7)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "threshold.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-500:]
    shifts = mismatch.threshold_shifts(tmp_path / "threshold.txt")
    for kind in ("nmos", "pmos"):
        assert shifts[kind] == pytest.approx([-mismatch.CHECK_SHIFT] * len(mismatch.CHECK_CURRENTS), abs=0.5e-3)


# ----------------------------------------------------------------------------
# bench runs on a stand-in simulator
# ----------------------------------------------------------------------------
def clock(time, rises, falls, edge=20 * PS):
    volts = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        volts += VDD * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1))
    return volts


def waves_text(moved=None, line=T):
    """tap 0, tap 1, tap 8 and clk_out of a line running at T, the output 50 ps after each tap."""
    edges = mismatch.SETTLE_EDGES + mismatch.MEASURED_PERIODS
    stop = mismatch.first_edge(T) + edges * T + mismatch.OUTPUT_LATENCY
    time = np.arange(0, stop, 1 * PS)
    starts = mismatch.first_edge(T) + 100 * PS + T * np.arange(edges + 1)
    taps = {tap: starts + tap * line / 8 for tap in range(9)}
    output = np.sort(np.concatenate([taps[tap] for tap in range(1, 9)])) + 50 * PS
    if moved is not None:
        output[moved[0]] += moved[1]
    columns = {"tap0": clock(time, taps[0], taps[0] + T / 2), "tap1": clock(time, taps[1], taps[1] + T / 2),
               "tap8": clock(time, taps[8], taps[8] + T / 2), "clk_out": clock(time, output[0::2], output[1::2])}
    rows = np.column_stack([time] + [columns[name] for name in mismatch.VECTORS])
    header = "time " + " ".join(f"v({name})" for name in mismatch.VECTORS)
    return header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def log_text(line=T):
    edges = mismatch.SETTLE_EDGES + mismatch.MEASURED_PERIODS
    return "\n".join([f"line{k} = {line:.6e}" for k in range(1, edges + 1)]
                     + ["vlow_level = 2.394e-01", "vhigh_level = 4.256e-01"]) + "\n"


class StandIn:
    """Takes the place of blocks.Runner: writes a given waveform file and returns a given log."""

    def __init__(self, folder, waves=None, log=None, delay=None):
        self.folder, self.vdd, self.corner = Path(folder), VDD, "ss"
        self.waves, self.log, self.delay, self.runs = waves, log, delay, []

    def run(self, name, body, levels=()):
        self.runs.append(name)
        if self.waves is not None:
            (self.folder / f"{name}.txt").write_text(self.waves)
        log = self.log
        if self.delay is not None:
            vctrl = float(re.search(r"(?m)^vcontrol vctrl 0 (\S+)", body)[1])
            log = log_text(self.delay(vctrl))
        return log, 1.0


@pytest.fixture(scope="module")
def clean_waves():
    return waves_text()


def test_line_run_reads_a_known_output(tmp_path, clean_waves):
    run = mismatch.line_run(StandIn(tmp_path, clean_waves, log_text()), "case", "cells.sp", [], 0.33, T)
    assert run["delay"] == pytest.approx(T)
    assert mismatch.figures_of(run, T)["dj"] == pytest.approx(0, abs=0.05 * PS)
    assert mismatch.figures_of(run, T)["intervals"] == pytest.approx([SLOT] * 8, abs=0.05 * PS)


def test_line_run_sees_one_rise_moved_3ps(tmp_path):
    first = 8 * mismatch.SETTLE_EDGES + 4
    waves = waves_text(moved=(first, 3 * PS))
    run = mismatch.line_run(StandIn(tmp_path, waves, log_text()), "case", "cells.sp", [], 0.33, T)
    assert mismatch.figures_of(run, T)["dj"] == pytest.approx(3 * PS, abs=0.05 * PS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.line_run(StandIn(tmp_path, None, log_text()), "case", "cells.sp", [], 0.33, T)


def test_garbled_waveform_fails(tmp_path):
    garbled = (CASES / "mismatch_waves_garbled.txt").read_text()
    with pytest.raises(MeasureError):
        mismatch.line_run(StandIn(tmp_path, garbled, log_text()), "case", "cells.sp", [], 0.33, T)


def test_missing_meas_fails(tmp_path, clean_waves):
    log = (CASES / "mismatch_log_no_meas.txt").read_text()
    with pytest.raises(BlockError):
        mismatch.line_run(StandIn(tmp_path, clean_waves, log), "case", "cells.sp", [], 0.33, T)


def test_search_lands_within_its_tolerance(tmp_path, clean_waves):
    runner = StandIn(tmp_path, clean_waves, delay=lambda vctrl: T + (0.35 - vctrl) * 1.3e-9)
    run = mismatch.set_line(runner, "case", "cells.sp", [], T, 0.33, -1.0e-9)
    assert abs(run["delay"] - T) <= mismatch.LINE_TOLERANCE
    assert run["vctrl"] == pytest.approx(0.35, abs=0.5 * PS / 1.3e-9)
    assert len(runner.runs) <= mismatch.FULL_TRIES


def test_a_seed_that_never_reaches_t_fails(tmp_path, clean_waves):
    runner = StandIn(tmp_path, clean_waves, delay=lambda vctrl: T + 5 * PS)
    with pytest.raises(JitterError):
        mismatch.set_line(runner, "case", "cells.sp", [], T, 0.33, -1.0e-9)
    assert len(runner.runs) == 2


class StallsOnce(StandIn):
    """A runner whose first run stops on a failed operating point, or on another error."""

    def __init__(self, folder, waves, log, message):
        super().__init__(folder, waves, log)
        self.message, self.failed = message, False

    def run(self, name, body, levels=()):
        if not self.failed:
            self.failed = True
            self.vctrl = float(re.search(r"(?m)^vcontrol vctrl 0 (\S+)", body)[1])
            raise BlockError(self.message)
        self.again = float(re.search(r"(?m)^vcontrol vctrl 0 (\S+)", body)[1])
        return super().run(name, body, levels)


def test_a_failed_operating_point_runs_again_a_little_away(tmp_path, clean_waves):
    runner = StallsOnce(tmp_path, clean_waves, log_text(), "ngspice failed: Error: Transient op failed")
    run = mismatch.line_run(runner, "case", "cells.sp", [], 0.33, T)
    assert runner.again - runner.vctrl == pytest.approx(mismatch.OP_NUDGE, abs=1e-7)
    assert run["vctrl"] == pytest.approx(runner.again)


def test_another_ngspice_failure_is_not_run_again(tmp_path, clean_waves):
    runner = StallsOnce(tmp_path, clean_waves, log_text(), "ngspice failed: Error: Timestep too small")
    with pytest.raises(BlockError):
        mismatch.line_run(runner, "case", "cells.sp", [], 0.33, T)


def test_search_lands_on_t_plus_the_settled_error(tmp_path, clean_waves):
    runner = StandIn(tmp_path, clean_waves, delay=lambda vctrl: T + (0.35 - vctrl) * 1.3e-9)
    run = mismatch.set_line(runner, "case", "cells.sp", [], T, 0.33, -1.0e-9, target=T + 4 * PS)
    assert abs(run["delay"] - T - 4 * PS) <= mismatch.LINE_TOLERANCE
    assert run["vctrl"] == pytest.approx(0.35 - 4 * PS / 1.3e-9, abs=0.5 * PS / 1.3e-9)
    assert run["target"] == pytest.approx(T + 4 * PS)


def test_the_curve_slope_is_read_at_the_given_voltage():
    volts = [0.3325, 0.3475, 0.39, 0.43]
    assert mismatch.curve_slope(volts, nominal_curve(volts), 0.39) == pytest.approx(-1.0e-9, rel=1e-6)
    assert mismatch.curve_slope(volts, nominal_curve(volts), 0.34) == pytest.approx(-1.4e-9, rel=1e-6)
    with pytest.raises(JitterError):
        mismatch.curve_slope(volts, 2 * 833 * PS - nominal_curve(volts), 0.39)
    with pytest.raises(JitterError):
        mismatch.curve_slope(volts[:2], nominal_curve(volts[:2]), 0.39)


# ----------------------------------------------------------------------------
# detector and pump carried as a slot pattern
# ----------------------------------------------------------------------------
def test_a_slot_moved_in_the_loaded_run_gives_its_pattern():
    light = line_edges(T)
    loaded = light + 0.7 * PS
    loaded[3::8] += 1.6 * PS
    slots = jitter.slot_shift(light, loaded, T)
    expected = np.full(8, -0.2 * PS)
    expected[3] = 1.4 * PS
    assert slots == pytest.approx(expected, abs=1e-4 * PS)
    moved = jitter.add_slot_shift(light, slots)
    assert moved[3] - light[3] == pytest.approx(1.4 * PS, abs=1e-4 * PS)
    assert moved[32] - light[32] == pytest.approx(-0.2 * PS, abs=1e-4 * PS)


def test_the_pattern_is_loaded_minus_light_not_the_reverse():
    light = line_edges(T)
    loaded = light.copy()
    loaded[7::8] -= 2 * PS
    run = {"edges": light, "delay": T}
    slots = mismatch.loop_pattern(run, {"edges": loaded, "delay": T}, T, T)
    assert slots[7] == pytest.approx(-1.75 * PS, abs=1e-4 * PS)
    assert mismatch.figures_of(run, T, T, jitter.slot_shift(light, loaded, T))["intervals"][7] == \
        pytest.approx(SLOT + 2 * PS, abs=1e-3 * PS)


def test_a_loaded_run_that_measures_later_periods_is_paired_period_by_period():
    light = line_edges(T)
    loaded = line_edges(T, start=1e-9 + 10 * T)
    loaded[2::8] += 0.8 * PS
    slots = mismatch.loop_pattern({"edges": light, "delay": T}, {"edges": loaded, "delay": T}, T, T)
    assert slots[2] == pytest.approx(0.7 * PS, abs=1e-4 * PS)
    with pytest.raises(JitterError):
        mismatch.loop_pattern({"edges": light, "delay": T}, {"edges": light + T / 2, "delay": T}, T, T)


def test_unpaired_runs_and_a_short_pattern_fail():
    light = line_edges(T)
    with pytest.raises(JitterError):
        jitter.slot_shift(light, light[:-1], T)
    with pytest.raises(JitterError):
        jitter.slot_shift(light, light + SLOT, T)
    with pytest.raises(JitterError):
        jitter.add_slot_shift(light, np.zeros(7))
    with pytest.raises(JitterError):
        jitter.add_slot_shift(light, np.full(8, np.nan))


def test_a_line_that_saturates_near_its_target_gives_its_nearest_run(tmp_path, clean_waves):
    def flattening(floor):
        return lambda vctrl: T + floor + 20 * PS * math.exp(-(vctrl - 0.38) / 0.02)

    runner = StandIn(tmp_path, clean_waves, delay=flattening(3 * PS))
    run = mismatch.set_line(runner, "case", "cells.sp", [], T, 0.38, -1.0e-9)
    assert 3 * PS < run["delay"] - T < mismatch.REACH_TOLERANCE
    assert len(runner.runs) == mismatch.FULL_TRIES
    far = StandIn(tmp_path, clean_waves, delay=flattening(5 * PS))
    with pytest.raises(JitterError):
        mismatch.set_line(far, "case", "cells.sp", [], T, 0.38, -1.0e-9)


# ----------------------------------------------------------------------------
# idle plate preset
# ----------------------------------------------------------------------------
def test_the_idle_plates_are_those_of_the_bits_the_band_leaves_off():
    plates, mids = mismatch.idle_plates(3)
    assert len(plates) == 2 * 2 * mismatch.CELLS and len(mids) == mismatch.CELLS
    assert "xline.xcell0.bot12" in plates and "xline.xcell9.bot23" in plates
    assert not any(plate.endswith(("bot10", "bot11", "bot20", "bot21")) for plate in plates)
    assert sorted(plate[-1] for plate in mismatch.idle_plates(13)[0]) == ["1"] * 2 * mismatch.CELLS
    with pytest.raises(JitterError):
        mismatch.idle_plates(15)


def plate_waves(falls, levels, cells=mismatch.CELLS, stop=3e-9):
    """mid of each cell falling at falls[cell] (one list of times a cell) and rising T/2 later, and each plate
    a ramp levels[plate] (value at 0, slope per second)."""
    time = np.arange(0, stop, 1 * PS)
    data = {"time": time}
    for cell in range(cells):
        volts = np.full_like(time, VDD)
        for fall in falls[cell]:
            volts = volts - VDD * (np.clip((time - fall) / (20 * PS) + 0.5, 0, 1)
                                   - np.clip((time - fall - T / 2) / (20 * PS) + 0.5, 0, 1))
        data[f"xline.xcell{cell}.mid"] = volts
    for plate, (start, slope) in levels.items():
        data[plate] = start + slope * time
    return data


def test_a_plate_is_read_just_before_its_own_cell_falls():
    plates = ["xline.xcell0.bot12", "xline.xcell4.bot23"]
    falls = {cell: [0.6e-9 + 0.1e-9 * cell, 0.6e-9 + 0.1e-9 * cell + T] for cell in range(mismatch.CELLS)}
    data = plate_waves(falls, {plates[0]: (0.7, 1e8), plates[1]: (0.0, -1e7)})
    first = mismatch.plate_levels(data, plates, 0, VDD)
    assert first[plates[0]] == pytest.approx(0.7 + 1e8 * (0.6e-9 - mismatch.PRESET_LEAD), abs=1e-5)
    assert first[plates[1]] == pytest.approx(-1e7 * (1.0e-9 - mismatch.PRESET_LEAD), abs=1e-5)
    second = mismatch.plate_levels(data, plates, 1, VDD)
    assert second[plates[0]] - first[plates[0]] == pytest.approx(1e8 * T, abs=1e-5)
    with pytest.raises(JitterError):
        mismatch.plate_levels(data, plates, 2, VDD)


def test_a_plate_whose_cell_falls_at_the_start_fails():
    plates = ["xline.xcell0.bot12"]
    falls = {cell: [10 * PS] for cell in range(mismatch.CELLS)}
    with pytest.raises(JitterError):
        mismatch.plate_levels(plate_waves(falls, {plates[0]: (0.7, 0.0)}), plates, 0, VDD)


def test_the_preset_steps_by_its_gain_then_by_secant():
    targets = {"a": 0.75, "b": 0.70}
    history = {"a": [(0.80, 0.65)], "b": [(0.70, 0.80)]}
    first = mismatch.next_preset(history, targets)
    assert first["a"] == pytest.approx(0.80 + 0.10 / mismatch.PRESET_GAIN)
    assert first["b"] == pytest.approx(0.70 - 0.10 / mismatch.PRESET_GAIN)

    def response(start):
        return 0.3 * start + 0.41

    history = {"a": [(0.80, response(0.80)), (1.00, response(1.00))]}
    assert response(mismatch.next_preset(history, {"a": 0.75})["a"]) == pytest.approx(0.75, abs=1e-9)
    with pytest.raises(JitterError):
        mismatch.next_preset({}, {"a": 0.75})


class PlateStandIn:
    """Takes the place of blocks.Runner on the preset runs: each plate reaches 0.3 times its .ic level plus
    0.41 V at its cell's first fall, or stays at 0.6 V when stuck."""

    def __init__(self, folder, stuck=False):
        self.folder, self.vdd, self.corner, self.stuck, self.runs = Path(folder), VDD, "ss", stuck, []

    def run(self, name, body, levels=()):
        self.runs.append(name)
        include = re.search(r"(?m)^\.include (preset_plates\.spice)$", body)[1]
        preset = dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", (self.folder / include).read_text()))
        names = re.search(r"(?m)^wrdata (\S+_probes\.txt) (.+)$", body)
        vectors = [word[2:-1] for word in names[2].split()]
        falls = {cell: [0.6e-9 + 0.1e-9 * cell] for cell in range(mismatch.CELLS)}
        ramps = {plate: (0.6 if self.stuck else 0.3 * float(preset[plate]) + 0.41, 0.0) for plate in preset}
        data = plate_waves(falls, ramps, stop=2e-9)
        rows = np.column_stack([data["time"]] + [data[vector] for vector in vectors])
        (self.folder / names[1]).write_text(
            "time " + " ".join(f"v({vector})" for vector in vectors) + "\n"
            + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
        return "", 1.0


def test_the_preset_brings_every_plate_to_its_running_level(tmp_path):
    plates, _ = mismatch.idle_plates(3)
    targets = {plate: 0.70 + 0.002 * number for number, plate in enumerate(plates)}
    runner = PlateStandIn(tmp_path)
    path, miss, runs, cpu = mismatch.find_preset(runner, "cells.sp", [], 0.39, T, 3, targets)
    assert miss <= mismatch.PRESET_TOLERANCE and runs == len(runner.runs) <= mismatch.PRESET_RUNS
    preset = dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", path.read_text()))
    for plate in plates:
        assert 0.3 * float(preset[plate]) + 0.41 == pytest.approx(targets[plate], abs=mismatch.PRESET_TOLERANCE)


def test_a_preset_that_does_not_reach_its_level_fails(tmp_path):
    plates, _ = mismatch.idle_plates(3)
    with pytest.raises(JitterError):
        mismatch.find_preset(PlateStandIn(tmp_path, stuck=True), "cells.sp", [], 0.39, T, 3,
                             {plate: 0.75 for plate in plates})
    with pytest.raises(JitterError):
        mismatch.find_preset(PlateStandIn(tmp_path), "cells.sp", [], 0.39, T, 3, {plates[0]: 0.75})


def test_a_missing_probe_file_fails(tmp_path):
    class Silent(PlateStandIn):
        def run(self, name, body, levels=()):
            return "", 1.0

    plates, _ = mismatch.idle_plates(3)
    with pytest.raises(MeasureError):
        mismatch.find_preset(Silent(tmp_path), "cells.sp", [], 0.39, T, 3, {plate: 0.75 for plate in plates})


def test_the_names_the_supply_bench_takes_from_this_bench_are_there():
    supply = (ROOT / "benches" / "supply" / "supply.py").read_text()
    for name in set(re.findall(r"mismatch\.([A-Za-z_]+)", supply)):
        assert hasattr(mismatch, name), name
