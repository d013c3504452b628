# ----------------------------------------------------------------------------
# test_loop_start.py  Start of the loop run and its block runs
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import loop  # noqa: E402
import pump_charge  # noqa: E402

NS = 1e-9
PERIOD = 1e-9 / loop.REF_GHZ


# ----------------------------------------------------------------------------
# logic timing against the predicted start
# ----------------------------------------------------------------------------
BENCH = """`timescale 1ps/1ps
module start_tb;
  logic clk = 0, rst_n = 1;
  logic [19:0] to_analog;
  loop_logic #(.COARSE(2), .BAND(13), .LOCK_COUNT(4)) dut (
    .from_analog({clk, rst_n, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0}), .to_analog);
  // clk_logic rises on reference edges 3, 7, 11 and so on, as the divider gives it after the reset
  initial begin
    #1 rst_n = 0;
    #1999 rst_n = 1;
    for (int k = 0; k < 12; k++) begin
      #(FIRST + k * 2.0 * HALF - $realtime) clk = 1;
      #(FIRST + (k + 0.5) * 2.0 * HALF - $realtime) clk = 0;
    end
  end
endmodule
"""


def logic_events(tmp_path):
    if not shutil.which("iverilog"):
        raise AssertionError("iverilog is needed to run the wrapper")
    half = f"{2 * PERIOD * 1e12:.3f}"
    first = f"{(loop.REF_START + 3 * PERIOD) * 1e12:.3f}"
    bench = tmp_path / "start_tb.sv"
    bench.write_text(BENCH.replace("FIRST", first).replace("HALF", half))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    binary = tmp_path / "start_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "start_tb", "-o", str(binary), str(bench),
                    str(ROOT / "benches" / "loop" / "loop_logic.sv"), *sources], check=True)
    text = subprocess.run(["vvp", str(binary)], capture_output=True, text=True, check=True).stdout
    codes = [(int(t) * 1e-12, int(c), int(b)) for t, c, b in
             re.findall(r"^loop_logic: (\d+) ps code coarse (\d+) band (\d+)$", text, re.M)]
    arm = [int(t) * 1e-12 for t in re.findall(r"^loop_logic: (\d+) ps arm 1 ", text, re.M)]
    writes = re.findall(r"^loop_logic: \d+ ps write (\d) = 0x([0-9a-f]{2})$", text, re.M)
    return codes, arm, writes


def test_the_logic_applies_the_code_and_arms_where_the_start_is_predicted(tmp_path):
    codes, arm, writes = logic_events(tmp_path)
    assert writes == [("1", "2d"), ("0", "0f"), ("2", "04")]
    assert codes[0][1:] == loop.RESET_CODE
    assert codes[-1][1:] == (2, 13)
    apply, entry, *reset = loop.predicted_start(PERIOD)
    assert tuple(reset) == loop.RESET_CODE
    edge = loop.REF_START + np.arange(40) * PERIOD
    assert codes[-1][0] == pytest.approx(edge[loop.APPLY_EDGE], abs=2e-12)
    assert apply - codes[-1][0] == pytest.approx(loop.LOGIC_DELAY, abs=2e-12)
    assert arm and arm[0] == pytest.approx(edge[loop.ENTRY_EDGE - 1], abs=2e-12)
    assert entry - edge[loop.ENTRY_EDGE] == pytest.approx(loop.ENTRY_DELAY)


# ----------------------------------------------------------------------------
# started line against the run's own start
# ----------------------------------------------------------------------------
PREDICTED = (16.413 * NS, 23.943 * NS, 3, 8)


def test_a_run_that_started_as_predicted_keeps_its_started_line():
    actual = (16.433 * NS, 23.905 * NS, 3, 8)
    assert loop.start_agrees(actual, PREDICTED, 3e-12, 3e-12)


@pytest.mark.parametrize("actual", [(16.613 * NS, 23.943 * NS, 3, 8), (16.213 * NS, 23.943 * NS, 3, 8),
                                    (16.413 * NS, 24.143 * NS, 3, 8), (16.413 * NS, 23.743 * NS, 3, 8),
                                    (16.413 * NS, 23.943 * NS, 3, 9), (16.413 * NS, 23.943 * NS, 2, 8),
                                    (23.080 * NS, 30.609 * NS, 3, 8)])
def test_a_run_that_started_otherwise_needs_its_line_again(actual):
    assert not loop.start_agrees(actual, PREDICTED, 3e-12, 3e-12)
    assert not loop.start_agrees(PREDICTED, actual, 3e-12, 3e-12)


def test_a_run_at_another_step_needs_its_line_again():
    assert not loop.start_agrees(PREDICTED, PREDICTED, 2e-12, 3e-12)
    assert not loop.start_agrees(PREDICTED, PREDICTED, 3e-12, 2e-12)


def test_a_garbled_start_fails():
    with pytest.raises(loop.BenchError):
        loop.start_agrees(PREDICTED[:3], PREDICTED, 3e-12, 3e-12)


# ----------------------------------------------------------------------------
# runs known to need a power-up
# ----------------------------------------------------------------------------
class Stop(Exception):
    pass


class Decks:
    """Stands in for blocks.Runner: keeps every deck, fails those that match fail and stops at the others."""

    def __init__(self, folder, fail=()):
        self.folder = Path(folder)
        self.vdd = 0.735
        self.corner = "tt"
        self.cpu_s = 0.0
        self.decks = []
        self.fail = fail

    def run(self, name, body, levels=()):
        self.decks.append(body)
        if any(word in body for word in self.fail):
            raise blocks.BlockError(f"{name} failed: Error: Transient op failed, timestep too small")
        raise Stop


def first_deck(call):
    try:
        call()
    except Stop:
        pass


def test_the_bias_lag_known_to_need_a_power_up_starts_there(tmp_path):
    runner = Decks(tmp_path)
    first_deck(lambda: blocks.bias_lag(runner, {"vmid": 0.3675}, powered=True))
    assert len(runner.decks) == 1
    assert "pwl(0 0 0.5n" in runner.decks[0] and "vbn_still" in runner.decks[0]
    assert re.search(r"^tran 5e-12 1\.6e-08 0 5e-12 uic$", runner.decks[0], re.M)


def test_the_bias_lag_tries_its_operating_point_first(tmp_path):
    runner = Decks(tmp_path)
    first_deck(lambda: blocks.bias_lag(runner, {"vmid": 0.35}))
    assert len(runner.decks) == 1 and "vbn_still" not in runner.decks[0]

    runner = Decks(tmp_path, fail=("tran 10p",))
    first_deck(lambda: blocks.bias_lag(runner, {"vmid": 0.35}))
    assert len(runner.decks) == 2 and "vbn_still" in runner.decks[1]
    assert re.search(r"^tran 5e-12 1\.6e-08 0 5e-12 uic$", runner.decks[1], re.M)


def test_the_charge_sweep_known_to_need_a_power_up_starts_there():
    held = pump_charge.charge_deck(0.735, 2, 8, [0.3675])
    powered = pump_charge.charge_deck(0.735, 2, 8, [0.3675], True)
    assert " uic" not in held and re.search(r"^tran 1p \S+ 0 2e-12$", held, re.M)
    assert re.search(r"^tran 1p \S+ 0 1e-12 uic$", powered, re.M)
    assert f"pwl(0 0 {pump_charge.POWER_RAMP * 1e12:.0f}p" in powered


@pytest.mark.parametrize("powered, count, uic", [(False, 1, False), (True, 1, True)])
def test_the_charge_sweep_runs_one_deck_first(tmp_path, powered, count, uic):
    runner = Decks(tmp_path)
    levels = {"vmid": 0.3675}
    first_deck(lambda: pump_charge.measure(runner, levels, {8: 600e-15}, {}, np.array([0.3, 0.4]), {}, [2],
                                           powered=powered))
    assert len(runner.decks) == count
    assert (" uic" in runner.decks[0]) == uic


def test_a_failed_charge_sweep_from_its_operating_point_runs_again_powered(tmp_path):
    runner = Decks(tmp_path, fail=("0 2e-12\n",))
    first_deck(lambda: pump_charge.measure(runner, {"vmid": 0.3675}, {8: 600e-15}, {}, np.array([0.3, 0.4]), {},
                                           [2]))
    assert len(runner.decks) == 2 and " uic" in runner.decks[1]


def test_a_failed_charge_sweep_from_a_power_up_is_an_error(tmp_path):
    runner = Decks(tmp_path, fail=(" uic",))
    with pytest.raises(blocks.BlockError):
        pump_charge.measure(runner, {"vmid": 0.3675}, {8: 600e-15}, {}, np.array([0.3, 0.4]), {}, [2], powered=True)
    assert len(runner.decks) == 1


# ----------------------------------------------------------------------------
# line grid of the loop bench
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_the_pump_sweep_spans_the_loop_grid_at_every_corner_supply(vdd):
    grid = np.array([vdd * fraction for fraction in blocks.LOOP_FRACTIONS])
    step = vdd / 35
    start, stop, step = (float(f"{x:.6f}") for x in (grid[0], grid[-1] + step / 2, step))
    sweep = start + step * np.arange(int((stop - start) / step + 1e-6) + 1)
    blocks.at_grid(sweep, sweep, grid)
    assert grid[0] < 0.36 * vdd and 0.64 * vdd < grid[-1]


def test_a_sweep_that_starts_above_the_grid_is_refused():
    with pytest.raises(blocks.BlockError):
        blocks.at_grid(np.array([0.227763, 0.3, 0.44]), np.zeros(3), np.array([0.2277625, 0.3, 0.43]))
