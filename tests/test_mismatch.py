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
from blocks import BlockError  # noqa: E402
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
# mismatch netlist
# ----------------------------------------------------------------------------
def case_library():
    return jitter.read_library([(CASES / "mismatch_cells.sp").read_text()])


def test_every_instance_gets_its_own_subcircuit_and_every_device_a_draw():
    library = case_library()
    instances = ["xone a b vdd 0 test_buffer", "xtwo b c vdd 0 test_buffer"]
    text, lines, devices = jitter.mismatch_netlist(library, instances, "alder")
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert len(names) == len(set(names)) == 2 * (1 + 1 + 2)
    assert lines[0].split()[-1] != lines[1].split()[-1]
    device_lines = [line for line in text.split("\n") if line.startswith("N")]
    assert len(device_lines) == len(devices) == 2 * (1 + 2 * 2)
    for line in device_lines:
        assert len(re.findall(r"delvtrand=", line)) == 1
    assert sorted({fins for _, fins, _ in devices}) == [1, 4, 16]


def test_draws_follow_the_seed():
    library = case_library()
    first = jitter.mismatch_netlist(library, ["xone a b vdd 0 test_buffer"], "alder")[2]
    again = jitter.mismatch_netlist(library, ["xone a b vdd 0 test_buffer"], "alder")[2]
    other = jitter.mismatch_netlist(library, ["xone a b vdd 0 test_buffer"], "birch")[2]
    assert [d[2] for d in first] == [d[2] for d in again]
    assert [d[2] for d in first] != [d[2] for d in other]


def test_sigma_is_20mv_over_root_fins():
    library = case_library()
    instances = [f"x{index} a{index} b{index} vdd 0 test_buffer" for index in range(400)]
    _, _, devices = jitter.mismatch_netlist(library, instances, "alder")
    for fins in (1, 4, 16):
        values = np.array([value for _, count, value in devices if count == fins])
        assert values.std() == pytest.approx(20e-3 / math.sqrt(fins), rel=0.1)
        assert abs(values.mean()) < 0.2 * 20e-3 / math.sqrt(fins)


def test_nominal_copies_carry_no_draw():
    text, _, devices = jitter.mismatch_netlist(case_library(), ["xone a b vdd 0 test_buffer"], None)
    assert "delvtrand" not in text
    assert all(value is None for _, _, value in devices)


def test_unknown_subcircuit_device_without_fins_and_second_draw_fail():
    library = case_library()
    with pytest.raises(JitterError):
        jitter.mismatch_netlist(library, ["xone a b vdd 0 nokit_buffer"], "alder")
    no_fins = jitter.read_library([".subckt bare a vss\nNn a a vss vss nmos_lvt l=20n\n.ends bare\n"])
    with pytest.raises(JitterError):
        jitter.mismatch_netlist(no_fins, ["xone a 0 bare"], "alder")
    drawn = jitter.read_library([".subckt drawn a vss\nNn a a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\n"
                                 ".ends drawn\n"])
    with pytest.raises(JitterError):
        jitter.mismatch_netlist(drawn, ["xone a 0 drawn"], "alder")


def test_unclosed_subcircuit_fails():
    with pytest.raises(JitterError):
        jitter.read_library([".subckt open a vss\nNn a a vss vss nmos_lvt l=20n nfin=2\n"])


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
    stop = mismatch.LINE_START + edges * T + 0.45e-9
    time = np.arange(0, stop, 1 * PS)
    starts = mismatch.LINE_START + 100 * PS + T * np.arange(edges + 1)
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
