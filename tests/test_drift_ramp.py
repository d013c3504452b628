# ----------------------------------------------------------------------------
# test_drift_ramp.py  Deck edit, code choice and tracker readout of the ramp
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "drift"))
import drift_ramp  # noqa: E402

GRID = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])


def params(vlow, vmid, vhigh, curves):
    values = {("vlow", "*", "*"): vlow, ("vmid", "*", "*"): vmid, ("vhigh", "*", "*"): vhigh}
    return {"grid": GRID, "values": values,
            "curves": {("delay_ps", str(c), str(b)): np.array(points) for (c, b), points in curves.items()}}


def falling(volts, slope=1000.0, period_ps=833.33):
    """A delay curve that falls through period_ps at volts, slope in ps/V."""
    return [period_ps + slope * (volts - v) for v in GRID]


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def test_real_loop_deck_gets_ramp_and_vectors():
    text = (ROOT / "benches" / "loop" / "loop.sp").read_text()
    deck = drift_ramp.ramp_deck(text)
    assert "pwl(0 {vdd} {ramp_start} {vdd} {ramp_start + ramp_time} {vdd_end})" in deck
    assert drift_ramp.SUPPLY_LINE not in deck
    assert deck.count("v(drift_high) v(xtop.vqlow) v(xtop.vqhigh) v(vdd)") == 2


@pytest.mark.parametrize("change", [lambda t: t.replace(drift_ramp.SUPPLY_LINE, ""),
                                    lambda t: t + drift_ramp.SUPPLY_LINE + "\n",
                                    lambda t: t.replace("wrdata waves.txt", "print")])
def test_garbled_deck_fails(change):
    text = change((ROOT / "benches" / "loop" / "loop.sp").read_text())
    with pytest.raises(drift_ramp.RampError):
        drift_ramp.ramp_deck(text)


# ----------------------------------------------------------------------------
# code choice
# ----------------------------------------------------------------------------
def test_code_furthest_beyond_its_quarter_level_inside_the_band():
    # Span 0.2 V, quarter levels 0.30 and 0.40 V, every lock point 40 mV higher at the second supply.
    # (3, 4) ends beyond vhigh, (2, 9) stays in the middle half, and (1, 2) ends further past vqhigh than (3, 5).
    start = params(0.25, 0.35, 0.45, {(3, 4): falling(0.392), (3, 5): falling(0.365), (2, 9): falling(0.31),
                                      (1, 2): falling(0.38)})
    end = params(0.25, 0.35, 0.45, {(3, 4): falling(0.452), (3, 5): falling(0.405), (2, 9): falling(0.35),
                                    (1, 2): falling(0.42)})
    coarse, band, first, share, second = drift_ramp.choose_ramp_code(start, end, 833.33e-12)
    assert (coarse, band) == (1, 2)
    assert first == pytest.approx(0.38, abs=1e-6) and second == pytest.approx(0.42, abs=1e-6)
    assert share == pytest.approx(0.85, abs=1e-6)


def test_code_choice_does_not_depend_on_the_order_of_the_curves():
    start = params(0.25, 0.35, 0.45, {(1, 2): falling(0.38), (3, 5): falling(0.365)})
    end = params(0.25, 0.35, 0.45, {(1, 2): falling(0.42), (3, 5): falling(0.405)})
    assert drift_ramp.choose_ramp_code(start, end, 833.33e-12)[:2] == (1, 2)
    start = params(0.25, 0.35, 0.45, {(3, 5): falling(0.365), (1, 2): falling(0.38)})
    end = params(0.25, 0.35, 0.45, {(3, 5): falling(0.405), (1, 2): falling(0.42)})
    assert drift_ramp.choose_ramp_code(start, end, 833.33e-12)[:2] == (1, 2)


def test_falling_drift_picks_the_code_that_passes_vqlow():
    start = params(0.25, 0.35, 0.45, {(3, 4): falling(0.392), (2, 9): falling(0.32), (2, 8): falling(0.34)})
    end = params(0.25, 0.35, 0.45, {(3, 4): falling(0.372), (2, 9): falling(0.28), (2, 8): falling(0.29)})
    coarse, band, *_ = drift_ramp.choose_ramp_code(start, end, 833.33e-12)
    assert (coarse, band) == (2, 9)


def test_levels_that_follow_the_supply_count():
    # The same absolute lock point is past vqhigh once the levels fall with the supply.
    start = params(0.25, 0.35, 0.45, {(3, 5): falling(0.39)})
    end = params(0.2375, 0.3325, 0.4275, {(3, 5): falling(0.39)})
    coarse, band, first, share, second = drift_ramp.choose_ramp_code(start, end, 833.33e-12)
    assert share == pytest.approx((0.39 - 0.2375) / 0.19, abs=1e-6)


def test_no_code_past_a_quarter_level_fails():
    start = params(0.25, 0.35, 0.45, {(3, 5): falling(0.35), (3, 6): falling(0.39)})
    end = params(0.25, 0.35, 0.45, {(3, 5): falling(0.36), (3, 6): falling(0.445)})
    with pytest.raises(drift_ramp.RampError):
        drift_ramp.choose_ramp_code(start, end, 833.33e-12)


# ----------------------------------------------------------------------------
# tracker and waves
# ----------------------------------------------------------------------------
LOG = """loop_logic: 0 ps fine 32 drift_low 0 drift_high 0 track_limit 0
loop_logic: 120500 ps fine 32 drift_low 0 drift_high 1 track_limit 0
loop_logic: 160000 ps fine 33 drift_low 0 drift_high 1 track_limit 0
loop_logic: 300000 ps fine 34 drift_low 0 drift_high 0 track_limit 0
"""


def test_fine_steps_with_times():
    events = drift_ramp.tracker_events(LOG)
    assert len(events) == 4 and events[1] == (120.5e-9, 32, 0, 1, 0)
    assert drift_ramp.fine_steps(events) == [(160e-9, 32, 33), (300e-9, 33, 34)]


def test_log_without_fine_code_fails():
    with pytest.raises(drift_ramp.RampError):
        drift_ramp.tracker_events("loop_logic: 100 ps arm 1\n")


def test_out_en_held_and_dropped():
    time = np.linspace(0, 100e-9, 1001)
    rises = np.where(time > 20e-9, 0.7, 0.0)
    assert drift_ramp.held_high(time, rises, 0.35, 50e-9)
    dropped = np.where((time > 20e-9) & (time < 70e-9), 0.7, 0.0)
    assert not drift_ramp.held_high(time, dropped, 0.35, 50e-9)
    late = np.where(time > 60e-9, 0.7, 0.0)
    assert not drift_ramp.held_high(time, late, 0.35, 50e-9)


def test_quarter_and_band_margins():
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time, "vlow": np.full(11, 0.25), "vhigh": np.full(11, 0.45),
             "xtop.vqlow": np.full(11, 0.30), "xtop.vqhigh": np.full(11, 0.40),
             "vctrl": np.linspace(0.35, 0.41, 11)}
    quarter, band = drift_ramp.quarter_distance(waves, 0, 10e-9)
    assert quarter == pytest.approx(-0.05) and band == pytest.approx(0.2)
    waves["vctrl"] = np.linspace(0.35, 0.29, 11)
    quarter, band = drift_ramp.quarter_distance(waves, 0, 10e-9)
    assert quarter == pytest.approx(-0.05) and band == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# model on the same ramp
# ----------------------------------------------------------------------------
MODEL_LOG = """ramp from v735_tp25 to v665_tp25 at 1.2 GHz on coarse 1 band 1 by bypass, tracking on
ramp fine step at 0.2650 us: 32 to 33
ramp fine step at 0.3983 us: 33 to 34
ramp_locked = 1
ramp_lock_us = 0.0512
ramp_out_en_held = 1
ramp_fine_steps = 2
ramp_fine_end = 34
ramp_quarter_margin_pct = -6.20
ramp_band_margin_pct = 11.40
ramp_vctrl_end_v = 0.40100
ramp_cpu_s = 0.02
"""


def test_model_ramp_read():
    figures, steps = drift_ramp.read_model_ramp(MODEL_LOG)
    assert steps == [(pytest.approx(0.265e-6), 32, 33), (pytest.approx(0.3983e-6), 33, 34)]
    assert figures["ramp_quarter_margin_pct"] == pytest.approx(-6.2) and figures["ramp_fine_end"] == 34


@pytest.mark.parametrize("text", [MODEL_LOG.replace("ramp_fine_steps = 2", "ramp_fine_steps = 3"),
                                  MODEL_LOG.replace("ramp_band_margin_pct = 11.40\n", ""),
                                  "ramp stopped: delay of coarse 1 band 1 was not measured at v665_tp25\n"])
def test_model_ramp_garbled_or_stopped_fails(text):
    with pytest.raises(drift_ramp.RampError):
        drift_ramp.read_model_ramp(text)
