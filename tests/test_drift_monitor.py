# ----------------------------------------------------------------------------
# test_drift_monitor.py  Known-answer tests of the drift monitor seed bench
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import drift_monitor_seeds as seeds  # noqa: E402
from drift_monitor_seeds import SeedError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3
VDD = 0.665


# ----------------------------------------------------------------------------
# synthetic runs
# ----------------------------------------------------------------------------
def level_of(value, vdd):
    if value == "0":
        return 0.0
    match = re.fullmatch(r"\{([\d.]+)\*vdd([+-][\d.]+)\}", value)
    assert match, value
    return float(match[1]) * vdd + float(match[2])


def synthetic(low=(-3 * MV, 2 * MV), high=(-2 * MV, 4 * MV), vdd=VDD, step=2e-9):
    """An ideal monitor on the seed schedule: each comparator switches at its level plus the given
    (falling, rising) offsets."""
    points, windows, stop = seeds.schedule()
    time = np.arange(0, stop, step)
    vctrl = np.interp(time, [when for when, _ in points], [level_of(value, vdd) for _, value in points])
    vqlow = np.full_like(time, seeds.LOW_SHARE * vdd)
    vqhigh = np.full_like(time, seeds.HIGH_SHARE * vdd)
    below, above = True, False
    drift_low, drift_high = np.zeros_like(time), np.zeros_like(time)
    for index, volts in enumerate(vctrl):
        if below and volts > vqlow[index] + low[1]:
            below = False
        elif not below and volts < vqlow[index] + low[0]:
            below = True
        if above and volts < vqhigh[index] + high[0]:
            above = False
        elif not above and volts > vqhigh[index] + high[1]:
            above = True
        drift_low[index], drift_high[index] = vdd * below, vdd * above
    waves = {"time": time, "vdd": np.full_like(time, vdd), "vctrl": vctrl, "vqlow": vqlow, "vqhigh": vqhigh,
             "drift_low": drift_low, "drift_high": drift_high}
    return waves, windows


# ----------------------------------------------------------------------------
# edges and switching levels
# ----------------------------------------------------------------------------
def test_crossings_of_a_known_sine():
    time = np.linspace(0, 2e-6, 20001)
    volts = np.sin(2 * np.pi * 1e6 * time + 0.1)
    found = seeds.crossings(time, volts, 0.0)
    expected = [((k * np.pi) - 0.1) / (2 * np.pi * 1e6) for k in (1, 2, 3, 4)]
    assert [when for when, _ in found] == pytest.approx(expected, abs=1e-11)
    assert [sense for _, sense in found] == [-1, 1, -1, 1]


def test_switching_levels_of_an_ideal_monitor():
    waves, windows = synthetic()
    levels = seeds.switching_levels(waves, windows)
    expected = {"low_fall": -3 * MV, "low_rise": 2 * MV, "high_fall": -2 * MV, "high_rise": 4 * MV}
    for name, value in expected.items():
        assert levels[name] == pytest.approx(value, abs=0.05 * MV), name


def test_offsets_below_the_level_come_out_negative():
    waves, windows = synthetic(low=(-9 * MV, -5 * MV), high=(-8 * MV, -6 * MV))
    figures = seeds.comparator_figures(seeds.switching_levels(waves, windows))
    assert figures["low"][0] == pytest.approx(-7 * MV, abs=0.05 * MV)
    assert figures["low"][1] == pytest.approx(4 * MV, abs=0.05 * MV)
    assert figures["high"][0] == pytest.approx(-7 * MV, abs=0.05 * MV)
    assert figures["high"][1] == pytest.approx(2 * MV, abs=0.05 * MV)


def test_offset_and_hysteresis_of_known_levels():
    figures = seeds.comparator_figures({"low_fall": -1 * MV, "low_rise": 5 * MV,
                                        "high_fall": -6 * MV, "high_rise": -2 * MV})
    assert figures["low"] == pytest.approx((2 * MV, 6 * MV))
    assert figures["high"] == pytest.approx((-4 * MV, 4 * MV))


def test_swapped_output_edge_fails():
    waves, windows = synthetic()
    waves["drift_high"] = VDD - waves["drift_high"]
    with pytest.raises(SeedError, match="expected the opposite"):
        seeds.switching_levels(waves, windows)


def test_swapped_outputs_fail():
    waves, windows = synthetic()
    waves["drift_low"], waves["drift_high"] = waves["drift_high"], waves["drift_low"]
    with pytest.raises(SeedError):
        seeds.switching_levels(waves, windows)


def test_chatter_inside_a_window_fails():
    waves, windows = synthetic()
    start, end = windows["low_fall"]
    glitch = (waves["time"] > start + 0.1e-6) & (waves["time"] < start + 0.11e-6)
    waves["drift_low"] = np.where(glitch, VDD, waves["drift_low"])
    with pytest.raises(SeedError, match="toggled 5 times"):
        seeds.switching_levels(waves, windows)


def test_level_past_the_slow_sweep_fails():
    waves, windows = synthetic(high=(-40 * MV, 4 * MV))
    with pytest.raises(SeedError, match="beyond the slow sweep"):
        seeds.switching_levels(waves, windows)


def test_level_never_reached_fails():
    waves, windows = synthetic(low=(-3 * MV, 80 * MV))
    with pytest.raises(SeedError, match="drift_low"):
        seeds.switching_levels(waves, windows)


def test_power_up_edge_is_not_counted():
    waves, windows = synthetic()
    ramp = waves["time"] < 20e-9
    waves["drift_high"] = np.where(ramp, VDD * (waves["time"] > 10e-9), waves["drift_high"])
    assert len(seeds.switching_levels(waves, windows)) == 4
    with pytest.raises(SeedError):
        seeds.switching_levels(waves, windows, powered=0.0)


def test_missing_window_fails():
    waves, windows = synthetic()
    del windows["low_rise"]
    with pytest.raises(SeedError, match="no window"):
        seeds.switching_levels(waves, windows)


def test_each_window_sweeps_through_its_level():
    points, windows, _ = seeds.schedule()
    times = [when for when, _ in points]
    volts = [level_of(value, VDD) for _, value in points]
    shares = {"vqlow": seeds.LOW_SHARE, "vqhigh": seeds.HIGH_SHARE}
    for name, _, level, direction in seeds.SWEEPS:
        start, _ = windows[name]
        first = np.interp(start, times, volts) - shares[level] * VDD
        last = np.interp(start + 2 * seeds.WINDOW / seeds.RATE, times, volts) - shares[level] * VDD
        falling = name.endswith("fall")
        assert (first, last) == pytest.approx((seeds.WINDOW, -seeds.WINDOW) if falling
                                              else (-seeds.WINDOW, seeds.WINDOW)), name


# ----------------------------------------------------------------------------
# worst seed
# ----------------------------------------------------------------------------
def test_worst_picks_the_largest_magnitude_in_either_order():
    offsets = {("alder", "low"): 2 * MV, ("birch", "high"): -7 * MV, ("cedar", "low"): 5 * MV}
    assert seeds.worst(offsets) == (("birch", "high"), -7 * MV)
    assert seeds.worst(dict(reversed(list(offsets.items())))) == (("birch", "high"), -7 * MV)
    offsets[("cedar", "low")] = 8 * MV
    assert seeds.worst(offsets) == (("cedar", "low"), 8 * MV)


@pytest.mark.parametrize("bad", [math.nan, None, "3", True, math.inf])
def test_worst_fails_on_a_missing_offset(bad):
    with pytest.raises(SeedError):
        seeds.worst({("alder", "low"): 1 * MV, ("birch", "low"): bad})


def test_worst_of_nothing_fails():
    with pytest.raises(SeedError):
        seeds.worst({})


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------
def test_waves_of_a_known_file():
    waves = seeds.read_waves(CASES / "drift_monitor_waves.txt", seeds.NAMES, minimum=10)
    assert waves["time"][3] == pytest.approx(3e-9)
    assert waves["vctrl"][5] == pytest.approx(0.305)
    assert waves["vqhigh"][0] == pytest.approx(0.379)
    assert waves["drift_low"][5] == pytest.approx(VDD) and waves["drift_low"][6] == 0


@pytest.mark.parametrize("name", ["drift_monitor_waves_garbled.txt", "drift_monitor_waves_header.txt",
                                  "drift_monitor_waves_short_row.txt", "drift_monitor_waves_absent.txt"])
def test_bad_waves_fail(name):
    with pytest.raises(SeedError):
        seeds.read_waves(CASES / name, seeds.NAMES, minimum=10)


def test_too_few_points_fail():
    with pytest.raises(SeedError, match="time points"):
        seeds.read_waves(CASES / "drift_monitor_waves.txt", seeds.NAMES)


def test_threshold_shifts_of_a_known_log():
    moved = seeds.threshold_shifts((CASES / "drift_monitor_model_check.log").read_text())
    assert moved == pytest.approx({"nmos_moved": -0.0500031, "pmos_moved": -0.0500001})
    seeds.check_shifts(moved, 0.05)


def test_garbled_or_missing_model_check_fails():
    with pytest.raises(SeedError):
        seeds.threshold_shifts((CASES / "drift_monitor_model_check_garbled.log").read_text())
    with pytest.raises(SeedError):
        seeds.threshold_shifts("nmos_moved = -0.05\n")


@pytest.mark.parametrize("moved", [{"nmos_moved": 0.05, "pmos_moved": -0.05},
                                   {"nmos_moved": -0.05, "pmos_moved": -0.025},
                                   {"nmos_moved": -0.05, "pmos_moved": math.nan}])
def test_void_or_reversed_draws_fail(moved):
    with pytest.raises(SeedError):
        seeds.check_shifts(moved, 0.05)


def test_failed_run_fails(tmp_path):
    deck = ROOT / "tests" / "cases" / "drift_monitor_deck_absent.sp"
    with pytest.raises(SeedError):
        seeds.ngrun("ss", deck, tmp_path)


# ----------------------------------------------------------------------------
# netlist and deck
# ----------------------------------------------------------------------------
def test_every_transistor_of_the_monitor_gets_a_draw():
    text = seeds.NETLIST.read_text()
    cells = seeds.draws.parse(text)
    devices = {name: sum(line[0] in "Nn" for line in cell.lines) for name, cell in cells.items()}
    comparators = sum(line.split()[-1] == "drift_monitor_comparator" for line in cells["drift_monitor"].lines)
    _, names, record = seeds.draws.write(text, [("xmonitor", "drift_monitor")], "alder")
    assert comparators == 2
    assert len(record) == devices["drift_monitor"] + 2 * devices["drift_monitor_comparator"]
    assert len({path for path, *_ in record}) == len(record)
    assert names == {"xmonitor": "drift_monitor__xmonitor"}
    again = seeds.draws.write(text, [("xmonitor", "drift_monitor")], "alder")[2]
    assert again == record
    other = seeds.draws.write(text, [("xmonitor", "drift_monitor")], "birch")[2]
    assert [shift for *_, shift in other] != [shift for *_, shift in record]


def test_deck_runs_the_named_copy_to_the_end_of_the_schedule():
    text = seeds.deck("drift_monitor__xmonitor", "build/monitor/seeds/cells_alder.spice", "waves_alder.txt")
    assert ".include build/monitor/seeds/cells_alder.spice" in text
    assert "xmonitor vctrl vqlow vqhigh drift_low drift_high vdd 0 drift_monitor__xmonitor" in text
    assert "wrdata waves_alder.txt v(vdd) v(vctrl) v(vqlow) v(vqhigh) v(drift_low) v(drift_high)" in text
    stop = float(re.search(r"^tran 1n ([\d.]+)n ", text, re.M)[1]) * 1e-9
    assert stop == pytest.approx(seeds.schedule()[2], rel=1e-5)
