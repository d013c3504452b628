# ----------------------------------------------------------------------------
# test_model_loss.py  Canceller edge counts and loss-case time-outs
# ----------------------------------------------------------------------------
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
VDD = 0.7
PERIOD = 1 * NS


# ----------------------------------------------------------------------------
# canceller waveforms
# ----------------------------------------------------------------------------
def pulses(time, rises, width=PERIOD / 2, edge=20 * PS):
    """Trapezoid pulses of the given width from each rise."""
    values = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        values = np.maximum(values, VDD * (up - down))
    return values


def canceller_waves(line_from=0, ref_pd_from=1, fb_pd_from=0, edges=6):
    """Reference edges every period from 1 ns, arm at 2.25 ns, tap 0 40 ps after each line_in edge and tap 8
    0.9 periods later; each gate passes its input from the given edge after arm on."""
    time = np.arange(0, 11 * NS, 2 * PS)
    reference = [1 * NS + k * PERIOD for k in range(10)]
    after = [edge for edge in reference if edge > 2.25 * NS]
    tap0 = [edge + 40 * PS for edge in after[:edges]]
    tap8 = [edge + 0.9 * PERIOD for edge in tap0]
    delay = 15 * PS
    waves = {"ref": pulses(time, reference),
             "arm": VDD * np.clip((time - 2.25 * NS) / (20 * PS), 0, 1),
             "line_in": pulses(time, [edge + delay for edge in after[line_from:]]),
             "tap0": pulses(time, tap0), "tap8": pulses(time, tap8),
             "ref_pd": pulses(time, [edge + delay for edge in tap0[ref_pd_from:]]),
             "fb_pd": pulses(time, [edge + delay for edge in tap8[fb_pd_from:]])}
    return time, waves


def test_rising_crossings_of_known_pulses():
    time = np.arange(0, 3 * NS, 1 * PS)
    found = blocks.rising_crossings(time, pulses(time, [0.5 * NS, 1.5 * NS]), VDD / 2)
    assert found == pytest.approx([0.51 * NS, 1.51 * NS], abs=0.5 * PS)


def test_canceller_that_drops_one_tap0_edge():
    time, waves = canceller_waves()
    assert blocks.canceller_counts(time, waves, VDD, PERIOD) == {"line": 0, "tap0": 1, "tap8": 0}


def test_canceller_that_passes_the_first_edge():
    time, waves = canceller_waves(ref_pd_from=0)
    assert blocks.canceller_counts(time, waves, VDD, PERIOD)["tap0"] == 0


def test_canceller_that_drops_two_edges():
    time, waves = canceller_waves(ref_pd_from=2, fb_pd_from=1)
    assert blocks.canceller_counts(time, waves, VDD, PERIOD) == {"line": 0, "tap0": 2, "tap8": 1}


def test_canceller_line_gate_that_drops_the_first_reference_edge():
    time, waves = canceller_waves(line_from=1)
    with pytest.raises(BlockError, match="stand-in"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


def test_canceller_with_ref_pd_and_fb_pd_swapped():
    time, waves = canceller_waves()
    waves["ref_pd"], waves["fb_pd"] = waves["fb_pd"], waves["ref_pd"]
    with pytest.raises(BlockError, match="follows no input edge"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


def test_canceller_whose_ref_pd_never_rises():
    time, waves = canceller_waves()
    waves["ref_pd"] = np.zeros_like(time)
    with pytest.raises(BlockError, match="no edge passes"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


def test_canceller_that_drops_an_edge_in_the_middle():
    time, waves = canceller_waves()
    tap0 = blocks.rising_crossings(time, waves["tap0"], VDD / 2)
    keep = [edge + 15 * PS for index, edge in enumerate(tap0) if index not in (0, 3)]
    waves["ref_pd"] = pulses(time, keep)
    with pytest.raises(BlockError, match="101"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


def test_canceller_with_a_missing_waveform():
    time, waves = canceller_waves()
    del waves["tap8"]
    with pytest.raises(BlockError, match="tap8"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


def test_canceller_whose_gate_passes_before_arm():
    time, waves = canceller_waves()
    waves["line_in"] = np.maximum(waves["line_in"], pulses(time, [1 * NS + 15 * PS]))
    with pytest.raises(BlockError, match="before arm"):
        blocks.canceller_counts(time, waves, VDD, PERIOD)


# ----------------------------------------------------------------------------
# loss-case time-outs
# ----------------------------------------------------------------------------
def test_timeouts_of_each_level_from_the_activity_log():
    high, low = model_bench.loss_timeouts((CASES / "model_activity.log").read_text())
    assert high == pytest.approx(5.44733, abs=1e-4)
    assert low == pytest.approx(6.43183, abs=1e-4)


def test_timeouts_keep_their_levels_apart():
    text = (CASES / "model_activity.log").read_text()
    swapped = text.replace("last_high", "last_tmp").replace("last_low", "last_high").replace("last_tmp", "last_low")
    swapped = swapped.replace("lost_high", "lost_tmp").replace("lost_low", "lost_high").replace("lost_tmp", "lost_low")
    high, low = model_bench.loss_timeouts(swapped)
    assert high == pytest.approx(6.43183, abs=1e-4)
    assert low == pytest.approx(5.44733, abs=1e-4)


def test_garbled_activity_log_is_an_error():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.loss_timeouts((CASES / "model_activity_garbled.log").read_text())


def test_activity_log_without_a_figure_is_an_error():
    text = (CASES / "model_activity.log").read_text().replace("lost_high", "lost_hi")
    with pytest.raises(model_bench.BenchError, match="lost_high"):
        model_bench.loss_timeouts(text)


def test_ref_lost_before_the_last_edge_is_an_error():
    text = (CASES / "model_activity.log").read_text().replace("1.63611e-08", "0.93611e-08")
    with pytest.raises(model_bench.BenchError, match="before the last"):
        model_bench.loss_timeouts(text)


def test_loss_options_of_each_corner(tmp_path):
    (tmp_path / "activity.log").write_text((CASES / "model_activity.log").read_text())
    options = model_bench.loss_options(tmp_path, "ss")
    assert options[:2] == ["--ref-ghz", "0.8"]
    assert model_bench.loss_options(tmp_path, "ff")[1] == "1.2"
    with pytest.raises(model_bench.BenchError, match="nokit"):
        model_bench.loss_options(tmp_path, "nokit")


def test_loss_options_without_an_activity_log(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no activity log"):
        model_bench.loss_options(tmp_path, "tt")
