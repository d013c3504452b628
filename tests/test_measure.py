# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the loop bench measurements
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
T = 833.333 * PS


def square(time, rises, falls, vdd=0.7, edge=20 * PS):
    """A clock with linear edges centred on the given times."""
    volts = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        volts += vdd * (up - down)
    return volts


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def test_crossings_find_each_edge_at_its_time():
    time = np.arange(0, 5000) * 1 * PS
    volts = square(time, [1000 * PS, 3000 * PS], [2000 * PS, 4000 * PS])
    assert measure.crossings(time, volts, 0.35) == pytest.approx([1000 * PS, 3000 * PS], abs=0.01 * PS)
    assert measure.crossings(time, volts, 0.35, rising=False) == pytest.approx([2000 * PS, 4000 * PS], abs=0.01 * PS)


def test_crossings_interpolate_between_points():
    time = np.array([0, 10, 20]) * PS
    volts = np.array([0, 0.2, 0.7])
    assert measure.crossings(time, volts, 0.35)[0] == pytest.approx(13 * PS, abs=1e-3 * PS)


def test_crossings_reject_unequal_vectors():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# ----------------------------------------------------------------------------
# phase error and dropped edges
# ----------------------------------------------------------------------------
def test_line_error_pairs_tap8_with_the_next_tap0_edge():
    tap0 = 100 * PS + np.arange(10) * T
    tap8 = tap0 + T + 7 * PS
    errors, partners = measure.line_errors(tap0, tap8)
    assert len(errors) == 9
    assert errors == pytest.approx(np.full(9, 7 * PS), abs=1e-3 * PS)
    assert list(partners) == list(range(1, 10))


def test_line_error_is_negative_for_a_fast_line():
    tap0 = np.arange(5) * T
    tap8 = tap0[:4] + T - 12 * PS
    errors, partners = measure.line_errors(tap0, tap8)
    assert errors == pytest.approx(np.full(4, -12 * PS), abs=1e-3 * PS)
    assert list(partners) == [1, 2, 3, 4]


def test_line_error_survives_a_pulse_lost_in_the_line():
    tap0 = np.arange(12) * T
    tap8 = np.delete(tap0[:11] + T + 3 * PS, 1)
    errors, partners = measure.line_errors(tap0, tap8)
    assert errors == pytest.approx(np.full(10, 3 * PS), abs=1e-3 * PS)
    assert list(partners) == [1] + list(range(3, 12))


def test_two_tap8_edges_near_one_tap0_edge_keep_the_nearer():
    tap0 = np.arange(8) * T
    tap8 = np.array([2 * T - 300 * PS, 2 * T + 200 * PS, 3 * T + 5 * PS, 4 * T + 4 * PS])
    errors, partners = measure.line_errors(tap0, tap8)
    assert list(partners) == [2, 3, 4]
    assert errors == pytest.approx([200 * PS, 5 * PS, 4 * PS], abs=1e-3 * PS)


def test_two_tap8_edges_near_one_tap0_edge_in_the_other_order():
    tap0 = np.arange(8) * T
    tap8 = np.array([2 * T - 100 * PS, 2 * T + 350 * PS, 3 * T + 5 * PS])
    errors, partners = measure.line_errors(tap0, tap8)
    assert list(partners) == [2, 3]
    assert errors == pytest.approx([-100 * PS, 5 * PS], abs=1e-3 * PS)


def test_line_error_needs_two_tap0_edges():
    with pytest.raises(MeasureError):
        measure.line_errors([1e-9], [1.8e-9])


def test_one_dropped_edge_for_a_working_canceller():
    tap0 = 3e-9 + np.arange(6) * T
    ref_pd = tap0[1:] + 15 * PS
    assert measure.dropped_edges(tap0, 2.5e-9, ref_pd) == 1


def test_two_dropped_edges_are_counted():
    tap0 = 3e-9 + np.arange(6) * T
    ref_pd = tap0[2:] + 15 * PS
    assert measure.dropped_edges(tap0, 2.5e-9, ref_pd) == 2


def test_no_detector_edge_is_an_error():
    with pytest.raises(MeasureError):
        measure.dropped_edges([3e-9, 4e-9], 2.5e-9, [])


def test_detector_edge_before_arm_is_an_error():
    with pytest.raises(MeasureError):
        measure.dropped_edges([3e-9, 4e-9], 2.5e-9, [2e-9, 3e-9])


# ----------------------------------------------------------------------------
# lock verdict
# ----------------------------------------------------------------------------
def clock_rises(tap0, offset=60 * PS):
    """Four output rises in every reference period."""
    return np.sort(np.concatenate([tap0[:-1] + offset + index * T / 4 for index in range(4)]))


def settling(count, start=30 * PS, factor=0.85):
    return start * factor ** np.arange(count)


def test_settled_loop_is_locked():
    errors = settling(60)
    tap0 = np.arange(62) * T
    locked, step, worst, odd = measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, clock_rises(tap0))
    assert locked
    assert worst == pytest.approx(errors[-20], rel=1e-9)
    assert step < 0.5 * PS
    assert odd == 4


def test_large_step_late_in_the_run_is_not_locked():
    errors = settling(60)
    errors[-3] += 2 * PS
    tap0 = np.arange(62) * T
    assert not measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, clock_rises(tap0))[0]


def test_large_step_early_in_the_run_still_locks():
    errors = settling(60)
    errors[2] += 5 * PS
    tap0 = np.arange(62) * T
    locked, step, _, _ = measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, clock_rises(tap0))
    assert locked
    assert step < 0.5 * PS


def test_worst_step_found_in_either_order():
    tap0 = np.arange(62) * T
    up_late = np.full(60, 1 * PS)
    up_late[55:] += 2 * PS
    down_early = np.full(60, 1 * PS)
    down_early[:45] += 2 * PS
    first = measure.lock_verdict(up_late, np.arange(1, 61), tap0, clock_rises(tap0))[1]
    second = measure.lock_verdict(down_early, np.arange(1, 61), tap0, clock_rises(tap0))[1]
    assert first == pytest.approx(2 * PS, rel=1e-9)
    assert second == pytest.approx(2 * PS, rel=1e-9)


def test_gap_in_the_last_comparisons_is_an_error():
    tap0 = np.arange(62) * T
    partners = np.arange(1, 61)
    partners[-5:] += 1
    with pytest.raises(MeasureError):
        measure.lock_verdict(settling(60), partners, tap0, clock_rises(tap0))


def test_detector_edge_with_no_tap0_edge_before_it_is_an_error():
    with pytest.raises(MeasureError):
        measure.dropped_edges([3e-9, 4e-9], 2.5e-9, [2.7e-9])


def test_steady_error_beyond_24_ps_is_not_locked():
    errors = np.full(60, 25 * PS)
    tap0 = np.arange(62) * T
    locked, _, worst, _ = measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, clock_rises(tap0))
    assert not locked
    assert worst == pytest.approx(25 * PS)


def test_steady_error_beyond_24_ps_of_either_sign_is_not_locked():
    errors = np.full(60, -25 * PS)
    tap0 = np.arange(62) * T
    assert not measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, clock_rises(tap0))[0]


def test_missing_output_edge_is_not_locked():
    errors = settling(60)
    tap0 = np.arange(62) * T
    rises = np.delete(clock_rises(tap0), -10)
    locked, _, _, odd = measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, rises)
    assert not locked
    assert odd == 3


def test_extra_output_edge_is_not_locked():
    errors = settling(60)
    tap0 = np.arange(62) * T
    rises = np.sort(np.append(clock_rises(tap0), tap0[55] + 10 * PS))
    locked, _, _, odd = measure.lock_verdict(errors, np.arange(1, len(errors) + 1), tap0, rises)
    assert not locked
    assert odd == 5


def test_too_few_comparisons_is_an_error():
    tap0 = np.arange(12) * T
    with pytest.raises(MeasureError):
        measure.lock_verdict(settling(10), np.arange(1, 11), tap0, clock_rises(tap0))


def test_control_voltage_inside_the_compliance_limits():
    assert measure.inside_compliance(0.35, 0.2, 0.5)


def test_control_voltage_below_vlow_or_above_vhigh_is_stuck():
    assert not measure.inside_compliance(0.15, 0.2, 0.5)
    assert not measure.inside_compliance(0.55, 0.2, 0.5)


def test_swapped_compliance_limits_are_an_error():
    with pytest.raises(MeasureError):
        measure.inside_compliance(0.35, 0.5, 0.2)


# ----------------------------------------------------------------------------
# output intervals and duty
# ----------------------------------------------------------------------------
def output_edges(periods, high=0.4, late=0.0):
    """Rises every T/4 and falls after high of T/4; the last interval of each period is longer by late."""
    rises, falls = [], []
    for period in range(periods):
        for index in range(4):
            start = period * (T + late) + index * T / 4
            rises.append(start)
            falls.append(start + high * T / 4)
    return np.array(rises), np.array(falls)


def test_intervals_of_a_clean_clock():
    rises, falls = output_edges(12)
    intervals = measure.output_intervals(0, 10 * T - PS, rises, falls)
    expected = np.tile([0.4 * T / 4, 0.6 * T / 4], 4)
    assert intervals == pytest.approx(expected, abs=1e-3 * PS)


def test_a_late_line_lengthens_the_eighth_interval():
    rises, falls = output_edges(12, high=0.5, late=9 * PS)
    intervals = measure.output_intervals(0, 10 * (T + 9 * PS) - PS, rises, falls)
    assert intervals[7] - intervals[5] == pytest.approx(9 * PS, abs=1e-3 * PS)
    assert intervals[:7] == pytest.approx(np.full(7, T / 8), abs=1e-3 * PS)


def test_intervals_reject_two_rises_in_a_row():
    rises, falls = output_edges(12)
    with pytest.raises(MeasureError):
        measure.output_intervals(0, 10 * T - PS, rises, np.delete(falls, 5))


def test_duty_of_forty_percent():
    rises, falls = output_edges(12, high=0.4)
    assert measure.duty(0, 10 * T, rises, falls) == pytest.approx(40, abs=1e-6)


def test_duty_with_swapped_edges_reads_sixty_percent():
    rises, falls = output_edges(12, high=0.4)
    falls_as_rises = falls
    rises_as_falls = rises[1:]
    assert measure.duty(0, 10 * T, falls_as_rises, rises_as_falls) == pytest.approx(60, abs=1e-6)


def test_duty_rejects_a_missing_fall():
    rises, falls = output_edges(12)
    with pytest.raises(MeasureError):
        measure.duty(0, 10 * T, rises, np.delete(falls, 3))


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------
def test_power_of_a_steady_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.mean_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_averages_a_pulsed_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 1e-9) < 0.25e-9, -4e-3, 0.0)
    assert measure.mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3, rel=2e-3)


def test_power_window_outside_the_run_is_an_error():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.zeros_like(time), 0.7, 5e-9, 11e-9)


# ----------------------------------------------------------------------------
# waveform files
# ----------------------------------------------------------------------------
def test_waveform_file_is_read_by_column(tmp_path):
    path = tmp_path / "waves.txt"
    time = np.arange(200) * PS
    lines = ["time v(a) v(b)"] + [f"{t:.12e} {0.001 * i:.6f} {-0.002 * i:.6f}" for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    waves = measure.read_waves(path, ["a", "b"])
    assert waves["time"] == pytest.approx(time)
    assert waves["a"][10] == pytest.approx(0.010)
    assert waves["b"][10] == pytest.approx(-0.020)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_columns.txt", "waves_no_header.txt"])
def test_damaged_waveform_file_is_an_error(name):
    with pytest.raises(MeasureError):
        measure.read_waves(CASES / name, ["tap0", "tap8"])


def test_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_waves(tmp_path / "absent.txt", ["tap0"])


def test_short_waveform_file_is_an_error(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)))
    with pytest.raises(MeasureError):
        measure.read_waves(path, ["a"])


# ----------------------------------------------------------------------------
# logic timing
# ----------------------------------------------------------------------------
def test_logic_cycles_count_rises_after_start_up_to_end():
    clock = 1e-9 + np.arange(20) * 4 * T
    assert measure.logic_cycles_between(clock, clock[3] + PS, clock[9]) == 6
    assert measure.logic_cycles_between(clock, clock[3] - PS, clock[9] - PS) == 6


def test_logic_cycles_double_with_a_clock_twice_as_fast():
    slow = np.arange(40) * 4 * T
    fast = np.arange(80) * 2 * T
    assert measure.logic_cycles_between(fast, 0.5 * T, 40 * T) == 2 * measure.logic_cycles_between(slow, 0.5 * T, 40 * T)


def test_logic_cycles_with_swapped_ends_are_an_error():
    with pytest.raises(MeasureError):
        measure.logic_cycles_between(np.arange(10) * 4 * T, 20 * T, 8 * T)


def test_first_rise_of_a_signal_that_never_rises_is_an_error():
    time = np.arange(0, 1000) * PS
    with pytest.raises(MeasureError):
        measure.first_rise(time, np.zeros_like(time), 0.35, "out_en")


def test_first_rise_is_found():
    time = np.arange(0, 5000) * PS
    volts = square(time, [1200 * PS, 3000 * PS], [2000 * PS, 4000 * PS])
    assert measure.first_rise(time, volts, 0.35, "pump_en") == pytest.approx(1200 * PS, abs=0.01 * PS)


def test_only_comparisons_after_pump_en_are_pumped():
    tap0 = np.arange(10) * T
    tap8 = tap0[:9] + T + 5 * PS
    errors, partners = measure.line_errors(tap0, tap8)
    mask = measure.pumped(errors, partners, tap8, tap0, 3.5 * T)
    assert list(mask) == [False] * 3 + [True] * 6


# ----------------------------------------------------------------------------
# model agreement
# ----------------------------------------------------------------------------
def test_identical_sequences_agree():
    errors = settling(40)
    assert measure.step_error_pct(errors, errors)[0] == pytest.approx(0, abs=1e-9)


def test_a_model_twice_as_slow_is_far_off():
    transistor = 30 * PS * 0.8 ** np.arange(40)
    model = 30 * PS * 0.9 ** np.arange(40)
    percent, compared = measure.step_error_pct(transistor, model)
    expected = np.max(np.abs(transistor - model)[:compared]) / (30 * PS) * 100
    assert percent == pytest.approx(expected, rel=1e-9)
    assert percent > 15


def test_a_model_of_the_wrong_sign_is_off_by_twice_the_step():
    transistor = settling(40)
    percent, _ = measure.step_error_pct(transistor, -transistor)
    assert percent == pytest.approx(200, rel=1e-9)


def test_agreement_stops_where_the_transistor_error_stays_within_2_ps():
    transistor = np.array([30, 20, 10, 1.5, 1.0, 0.5, 0.2, 0.1]) * PS
    model = transistor.copy()
    model[6] += 5 * PS
    percent, compared = measure.step_error_pct(transistor, model)
    assert compared == 4
    assert percent == pytest.approx(0, abs=1e-9)


def test_largest_difference_found_early_or_late():
    transistor = np.array([30, 20, 12, 7, 4, 3, 1, 0.5]) * PS
    early = transistor.copy()
    early[1] += 3 * PS
    late = transistor.copy()
    late[5] -= 3 * PS
    assert measure.step_error_pct(transistor, early)[0] == pytest.approx(10, rel=1e-9)
    assert measure.step_error_pct(transistor, late)[0] == pytest.approx(10, rel=1e-9)


def test_a_negative_step_is_judged_on_its_size():
    transistor = -settling(40)
    model = transistor * 1.1
    assert measure.step_error_pct(transistor, model)[0] == pytest.approx(10, rel=1e-6)


def test_a_short_model_sequence_is_an_error():
    with pytest.raises(MeasureError):
        measure.step_error_pct(settling(40), settling(5))


def test_a_step_within_the_bound_is_an_error():
    with pytest.raises(MeasureError):
        measure.step_error_pct(np.full(10, 1 * PS), np.full(10, 1 * PS))


def test_model_step_output_is_read():
    errors, volts = measure.read_model_step((CASES / "loop_model_step.txt").read_text())
    assert errors == pytest.approx(np.array([30.0, 27.0, 24.3, -1.5]) * PS)
    assert volts[1] == pytest.approx(0.351)


def test_model_step_output_counted_from_one_is_read():
    text = "comparison 1 error_ps 30.0 vctrl_v 0.35\ncomparison 2 error_ps 27.0 vctrl_v 0.351\n"
    errors, _ = measure.read_model_step(text)
    assert errors == pytest.approx(np.array([30.0, 27.0]) * PS)


def test_model_step_output_counted_from_two_is_an_error():
    with pytest.raises(MeasureError):
        measure.read_model_step("comparison 2 error_ps 30.0 vctrl_v 0.35\ncomparison 3 error_ps 27.0 vctrl_v 0.351\n")


@pytest.mark.parametrize("name", ["loop_model_step_garbled.txt", "loop_model_step_order.txt"])
def test_damaged_model_step_output_is_an_error(name):
    with pytest.raises(MeasureError):
        measure.read_model_step((CASES / name).read_text())


def test_model_output_without_comparisons_is_an_error():
    with pytest.raises(MeasureError):
        measure.read_model_step("halm_model step: no such band\n")


# ----------------------------------------------------------------------------
# reference period steps
# ----------------------------------------------------------------------------
def decay(a, first=-12 * PS, offset=0.0, count=30):
    return first * (1 - a) ** np.arange(count) + offset


def stepped(acquisition, first_step, second_step, settled=0.5 * PS):
    """An acquisition of 40 comparisons, then two steps of 30 comparisons each, all about one settled error."""
    return np.concatenate([acquisition, first_step, second_step]) + settled


@pytest.mark.parametrize("a", [0.05, 0.12])
def test_decay_fit_recovers_a_known_loop_gain(a):
    fitted, first, offset = measure.decay_fit(decay(a, offset=0.7 * PS))
    assert fitted == pytest.approx(a, rel=0.02)
    assert first == pytest.approx(-12 * PS, rel=0.02)
    assert offset == pytest.approx(0.7 * PS, abs=0.05 * PS)


def test_decay_fit_keeps_the_sign_of_a_positive_step():
    fitted, first, _ = measure.decay_fit(decay(0.08, first=12 * PS))
    assert fitted == pytest.approx(0.08, rel=0.02)
    assert first > 0


def test_one_and_a_half_times_the_loop_gain_fails_the_gain_row():
    a_transistor = measure.decay_fit(decay(0.08))[0]
    a_model = measure.decay_fit(decay(0.12))[0]
    assert measure.gain_error_pct(a_model, a_transistor) == pytest.approx(50, rel=0.02)
    assert measure.gain_error_pct(a_model, a_transistor) > 20


def test_gain_error_is_judged_either_way():
    assert measure.gain_error_pct(0.08, 0.10) == pytest.approx(20, rel=1e-9)
    assert measure.gain_error_pct(0.12, 0.10) == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), None])
def test_a_loop_gain_that_is_not_positive_is_an_error(value):
    with pytest.raises(MeasureError):
        measure.gain_error_pct(value, 0.1)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(0.1, value)


def test_decay_fit_of_too_few_comparisons_is_an_error():
    with pytest.raises(MeasureError):
        measure.decay_fit(decay(0.1, count=20), count=25)


def test_decay_fit_of_a_step_within_2_ps_is_an_error():
    with pytest.raises(MeasureError):
        measure.decay_fit(decay(0.1, first=1.5 * PS, offset=0.4 * PS))


def test_decay_fit_of_a_response_that_does_not_decay_is_an_error():
    noise = np.random.default_rng(5).normal(0, 6 * PS, 30)
    with pytest.raises(MeasureError):
        measure.decay_fit(-12 * PS + noise)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_decay_fit_of_a_garbled_response_is_an_error(bad):
    errors = decay(0.1)
    errors[4] = bad
    with pytest.raises(MeasureError):
        measure.decay_fit(errors)


def test_parts_of_a_matching_model_agree():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS))
    parts = measure.step_parts(transistor, transistor, [40, 70])
    assert [part["name"] for part in parts] == ["acquisition", "step1", "step2"]
    assert all(part["pct"] == pytest.approx(0, abs=1e-9) for part in parts)
    assert parts[1]["a_transistor"] == pytest.approx(0.1, rel=0.02)
    assert parts[1]["first_ps"] == pytest.approx(-12, rel=1e-3)
    assert parts[2]["first_ps"] == pytest.approx(12 + 12 * 0.9 ** 28, rel=1e-2)
    assert parts[2]["offset_transistor_ps"] == pytest.approx(0.5, abs=0.05)


def test_a_step_is_judged_from_its_own_settled_error():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS), 2.5 * PS)
    model = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS), 0.0)
    parts = measure.step_parts(transistor, model, [40, 70])
    assert parts[1]["pct"] == pytest.approx(0, abs=1e-6)
    assert parts[2]["pct"] == pytest.approx(0, abs=1e-6)


def test_a_model_with_one_and_a_half_times_the_gain_fails_on_the_steps():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.08), decay(0.08, first=12 * PS))
    model = stepped(decay(0.2, first=30 * PS, count=40), decay(0.12), decay(0.12, first=12 * PS))
    parts = measure.step_parts(transistor, model, [40, 70])
    assert measure.worst_part(parts, "gain_pct")["gain_pct"] > 20


@pytest.mark.parametrize("worse", [1, 2])
def test_the_worse_step_is_taken_in_either_order(worse):
    steps = {1: decay(0.10), 2: decay(0.10, first=12 * PS)}
    model_steps = dict(steps)
    model_steps[worse] = decay(0.13, first=steps[worse][0])
    other = 3 - worse
    model_steps[other] = decay(0.11, first=steps[other][0])
    acquisition = decay(0.2, first=30 * PS, count=40)
    parts = measure.step_parts(stepped(acquisition, steps[1], steps[2]),
                               stepped(acquisition, model_steps[1], model_steps[2]), [40, 70])
    assert measure.worst_part(parts, "gain_pct")["name"] == f"step{worse}"
    assert measure.worst_part(parts, "gain_pct")["gain_pct"] == pytest.approx(30, rel=0.02)
    assert measure.worst_part(parts, "pct")["name"] == f"step{worse}"


def test_the_acquisition_can_be_the_worst_part():
    acquisition = decay(0.2, first=30 * PS, count=40)
    model_acquisition = acquisition.copy()
    model_acquisition[0] -= 9 * PS
    transistor = stepped(acquisition, decay(0.1), decay(0.1, first=12 * PS))
    model = stepped(model_acquisition, decay(0.1), decay(0.1, first=12 * PS))
    worst = measure.worst_part(measure.step_parts(transistor, model, [40, 70]), "pct")
    assert worst["name"] == "acquisition"
    assert worst["pct"] == pytest.approx(100 * 9 / 30.5, rel=1e-6)


def test_parts_with_a_short_last_step_are_an_error():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS, count=20))
    with pytest.raises(MeasureError):
        measure.step_parts(transistor, transistor, [40, 70])


def test_parts_with_a_step_within_2_ps_are_an_error():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1, first=-1.5 * PS), decay(0.1, first=12 * PS))
    with pytest.raises(MeasureError):
        measure.step_parts(transistor, transistor, [40, 70])


@pytest.mark.parametrize("starts", [[], [70, 40], [40, 40], [2, 70], [40, 100]])
def test_parts_with_misplaced_steps_are_an_error(starts):
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS))
    with pytest.raises(MeasureError):
        measure.step_parts(transistor, transistor, starts)


def test_parts_with_a_garbled_or_short_model_are_an_error():
    transistor = stepped(decay(0.2, first=30 * PS, count=40), decay(0.1), decay(0.1, first=12 * PS))
    garbled = transistor.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        measure.step_parts(transistor, garbled, [40, 70])
    with pytest.raises(MeasureError):
        measure.step_parts(transistor, transistor[:90], [40, 70])


def test_part_starts_find_the_first_comparison_of_each_period():
    long = T + 12 * PS
    step = 10 * T
    rises = np.concatenate([np.arange(11) * T, step + np.arange(1, 31) * long, step + 30 * long + np.arange(1, 20) * T])
    compared = rises[1:] + 120 * PS
    starts = measure.part_starts(compared, [(step, long), (step + 30 * long, T)])
    assert starts == [10, 40]
    assert compared[starts[0]] - compared[starts[0] - 1] == pytest.approx(long)


def test_part_starts_with_a_lost_edge_is_an_error():
    compared = np.concatenate([np.arange(1, 11), np.arange(12, 30)]) * T + 120 * PS
    with pytest.raises(MeasureError):
        measure.part_starts(compared, [(10 * T, T)])


@pytest.mark.parametrize("changes", [[(40 * T, T)], [(-2 * T, T)], [(12 * T, T), (5 * T, T)], [(5 * T, 0.0)]])
def test_part_starts_outside_or_out_of_order_are_an_error(changes):
    compared = np.arange(1, 30) * T + 120 * PS
    with pytest.raises(MeasureError):
        measure.part_starts(compared, changes)


# ----------------------------------------------------------------------------
# the model's own period steps
# ----------------------------------------------------------------------------
MODEL = ROOT / "build" / "model" / "halm_model"
STEP_PARAMS = CASES / "loop_step_params_tt.txt"


def model_steps(pump_scale):
    if not MODEL.exists():
        done = subprocess.run(["make", "-s", "-C", str(ROOT), "build/model/halm_model"], capture_output=True, text=True)
        assert done.returncode == 0 and MODEL.exists(), done.stdout + done.stderr
    command = [str(MODEL), "step", str(STEP_PARAMS), "--coarse", "3", "--band", "9", "--ref-ghz", "1.2",
               "--vctrl", "0.35", "--comparisons", "100", "--period-changes", "41:12,71:-12",
               "--pump-scale", str(pump_scale)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return measure.read_model_step(done.stdout)[0]


def test_the_model_with_its_pump_scaled_by_1_5_fails_the_gain_row():
    plain, scaled = model_steps(1.0), model_steps(1.5)
    parts = measure.step_parts(plain, scaled, [40, 70])
    assert parts[1]["first_ps"] == pytest.approx(-12, abs=1)
    assert parts[2]["first_ps"] == pytest.approx(12, abs=1)
    assert all(part["a_model"] > part["a_transistor"] for part in parts[1:])
    assert measure.worst_part(parts, "gain_pct")["gain_pct"] > 20


def test_the_model_against_itself_has_no_gain_error():
    plain = model_steps(1.0)
    parts = measure.step_parts(plain, plain, [40, 70])
    assert measure.worst_part(parts, "gain_pct")["gain_pct"] == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# model parameters and the code of the step
# ----------------------------------------------------------------------------
def test_parameter_file_is_read():
    params = measure.read_params(CASES / "loop_params.txt")
    assert params["corner"] == "tt"
    assert list(params["grid"]) == [0.0, 0.25, 0.35, 0.45, 0.7]
    assert measure.param_value(params, "vmid") == pytest.approx(0.35)
    assert measure.line_delay(params, 1, 5, 0.3) == pytest.approx(930 * PS)


def test_a_specific_record_overrides_the_general_one():
    params = measure.read_params(CASES / "loop_params.txt")
    assert measure.param_value(params, "c_loop_ff", band=4) == pytest.approx(310.5)
    assert measure.param_value(params, "c_loop_ff", band=7) == pytest.approx(300)
    assert measure.line_delay(params, 3, 2, 0.35) == pytest.approx(2000 * PS)
    assert measure.param_curve(params, "iup_ua", 1, 9)[2] == pytest.approx(42)


def test_a_missing_name_is_an_error():
    params = measure.read_params(CASES / "loop_params.txt")
    with pytest.raises(MeasureError):
        measure.param_value(params, "tau_b_ps")
    with pytest.raises(MeasureError):
        measure.param_curve(params, "idn_ua", 1)


@pytest.mark.parametrize("name", ["loop_params_garbled.txt", "loop_params_short_curve.txt", "loop_params_grid_order.txt",
                                  "loop_params_no_grid.txt", "loop_params_unknown_record.txt", "absent.txt"])
def test_damaged_parameter_file_is_an_error(name):
    with pytest.raises(MeasureError):
        measure.read_params(CASES / name)


def test_the_code_nearest_30_ps_late_that_passes_the_window_is_chosen():
    params = measure.read_params(CASES / "loop_params.txt")
    coarse, band, error = measure.choose_code(params, T)
    assert (coarse, band) == (1, 5)
    assert error == pytest.approx(860 * PS - T, abs=1e-3 * PS)


def code_params(delays):
    """Parameters with the given (coarse, band): (vhigh, vmid, vlow) delays in ps and every other code far too slow."""
    params = {"corner": "tt", "grid": np.array([0.25, 0.35, 0.45]), "curves": {("delay_ps", "*", "*"): np.array([3000.0, 2500, 2000])},
              "values": {("vlow", "*", "*"): 0.25, ("vmid", "*", "*"): 0.35, ("vhigh", "*", "*"): 0.45}}
    for (coarse, band), (fast, middle, slow) in delays.items():
        params["curves"][("delay_ps", str(coarse), str(band))] = np.array([slow, middle, fast])
    return params


def test_the_nearer_code_wins_in_either_order():
    first = code_params({(0, 2): (700, 863, 1000), (3, 14): (700, 875, 1000)})
    second = code_params({(0, 2): (700, 875, 1000), (3, 14): (700, 863, 1000)})
    assert measure.choose_code(first, T)[:2] == (0, 2)
    assert measure.choose_code(second, T)[:2] == (3, 14)


def test_an_early_code_is_not_taken_for_a_late_one():
    params = code_params({(1, 1): (700, T / PS - 29, 1000), (2, 2): (700, T / PS + 50, 1000)})
    assert measure.choose_code(params, T)[:2] == (2, 2)


def test_no_code_through_the_window_check_is_an_error():
    params = code_params({(1, 1): (840, 860, 1000), (2, 2): (700, 760, 820)})
    with pytest.raises(MeasureError):
        measure.choose_code(params, T)


# ----------------------------------------------------------------------------
# whole-run verdict
# ----------------------------------------------------------------------------
def test_a_settled_run_with_four_rises_inside_compliance_is_locked():
    assert measure.loop_locked(True, True, [4] * 20, 0.35, 0.25, 0.45)


@pytest.mark.parametrize("out_en, settled, counts, vctrl", [
    (False, True, [4] * 20, 0.35),
    (True, False, [4] * 20, 0.35),
    (True, True, [4] * 19 + [3], 0.35),
    (True, True, [5] + [4] * 19, 0.35),
    (True, True, [4] * 20, 0.24),
    (True, True, [4] * 20, 0.46),
])
def test_any_missing_condition_is_not_locked(out_en, settled, counts, vctrl):
    assert not measure.loop_locked(out_en, settled, counts, vctrl, 0.25, 0.45)


def test_a_verdict_without_periods_is_an_error():
    with pytest.raises(MeasureError):
        measure.loop_locked(True, True, [], 0.35, 0.25, 0.45)


def test_vctrl_for_a_delay_inverts_the_curve():
    params = measure.read_params(CASES / "loop_params.txt")
    assert measure.vctrl_for_delay(params, 1, 5, 930 * PS, 0.35) == pytest.approx(0.30, abs=1e-9)
    assert measure.vctrl_for_delay(params, 1, 5, 780 * PS, 0.35) == pytest.approx(0.40, abs=1e-9)


def test_vctrl_for_a_delay_beyond_the_curve_is_an_error():
    params = measure.read_params(CASES / "loop_params.txt")
    with pytest.raises(MeasureError):
        measure.vctrl_for_delay(params, 1, 5, 1500 * PS, 0.35)


def test_vctrl_for_a_delay_on_a_rising_curve_is_an_error():
    params = code_params({(1, 1): (1000, 860, 700)})
    with pytest.raises(MeasureError):
        measure.vctrl_for_delay(params, 1, 1, 860 * PS, 0.35)


def test_vctrl_for_a_delay_skips_a_rising_end_of_the_curve():
    params = {"grid": np.array([0.0, 0.2, 0.4, 0.6, 0.7]), "curves": {("delay_ps", "0", "6"): np.array([990, 950, 800, 760, 780.0])},
              "values": {}}
    assert measure.vctrl_for_delay(params, 0, 6, 770 * PS, 0.35) == pytest.approx(0.55, abs=1e-9)


def test_vctrl_for_a_delay_takes_the_segment_nearest_the_start():
    params = {"grid": np.array([0.0, 0.2, 0.4, 0.6, 0.7]), "curves": {("delay_ps", "0", "6"): np.array([900, 800, 900, 800, 700.0])},
              "values": {}}
    assert measure.vctrl_for_delay(params, 0, 6, 850 * PS, 0.1) == pytest.approx(0.1, abs=1e-9)
    assert measure.vctrl_for_delay(params, 0, 6, 850 * PS, 0.5) == pytest.approx(0.5, abs=1e-9)


# ----------------------------------------------------------------------------
# running line
# ----------------------------------------------------------------------------
def started_line(settled, excess, count=12):
    delays = np.full(count, settled)
    delays[:len(excess)] *= 1 + np.asarray(excess) / 100
    return delays


def test_line_start_gives_the_running_delay_and_each_start_excess():
    settled, excess = measure.line_start(started_line(840 * PS, [0.6, 0.2, 0.4, 0.3]))
    assert settled == pytest.approx(840 * PS, rel=1e-9)
    assert excess[:5] == pytest.approx([0.6, 0.2, 0.4, 0.3, 0.0], abs=1e-9)
    assert len(excess) == 10


def test_line_start_keeps_the_sign_of_a_fast_first_edge():
    settled, excess = measure.line_start(started_line(1300 * PS, [-1.2, -0.3]))
    assert excess[:2] == pytest.approx([-1.2, -0.3], abs=1e-9)
    assert settled == pytest.approx(1300 * PS, rel=1e-9)


def test_line_start_of_a_line_still_moving_is_an_error():
    delays = started_line(840 * PS, [])
    delays[-3:] = [842 * PS, 841 * PS, 840 * PS]
    with pytest.raises(MeasureError):
        measure.line_start(delays)


@pytest.mark.parametrize("delays", [[840e-12] * 5, [840e-12] * 5 + [float("nan")], [840e-12] * 5 + [-1e-12], [[840e-12] * 6]])
def test_line_start_rejects_short_or_damaged_delays(delays):
    with pytest.raises(MeasureError):
        measure.line_start(delays)


def test_start_records_are_read(tmp_path):
    text = (CASES / "loop_params.txt").read_text() + "start line_start_pct 1 5 0.5 -0.25\n"
    (tmp_path / "params.txt").write_text(text)
    params = measure.read_params(tmp_path / "params.txt")
    assert params["starts"][("line_start_pct", "1", "5")] == pytest.approx([0.5, -0.25])


def test_a_garbled_start_record_is_an_error(tmp_path):
    text = (CASES / "loop_params.txt").read_text() + "start line_start_pct 1 5 0.5 -O.25\n"
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_params(tmp_path / "params.txt")


def test_a_condition_section_is_left_out_of_the_corner_records(tmp_path):
    # the condition's own vmid and curve must not replace the corner's
    text = ((CASES / "loop_params.txt").read_text()
            + "condition v665_tm40 0.665 -40\nvalue vmid * * 0.3325\ngrid 0.0 0.2 0.3325 0.4 0.665\n"
            + "curve delay_ps 1 5 1 2 3 4 5\n")
    (tmp_path / "params.txt").write_text(text)
    params = measure.read_params(tmp_path / "params.txt")
    assert measure.param_value(params, "vmid") == pytest.approx(0.35)
    assert params["grid"] == pytest.approx([0.0, 0.25, 0.35, 0.45, 0.7])
    assert params["curves"][("delay_ps", "1", "5")] == pytest.approx([1400, 1000, 860, 700, 500])


def test_a_garbled_record_before_a_condition_is_an_error(tmp_path):
    text = ((CASES / "loop_params.txt").read_text() + "valeu vmid * * 0.3\n"
            + "condition v665_tm40 0.665 -40\nvalue vmid * * 0.3325\n")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_params(tmp_path / "params.txt")


# ----------------------------------------------------------------------------
# settled error
# ----------------------------------------------------------------------------
def loop_decay(first, a, offset, count):
    return first * (1 - a) ** np.arange(count) + offset


def test_slow_decay_cut_short_is_read_at_its_asymptote_and_not_settled():
    fit = measure.settled_error(loop_decay(47 * PS, 0.035, 1.2 * PS, 54))
    assert fit["offset"] == pytest.approx(1.2 * PS, abs=0.2 * PS)
    assert fit["a"] == pytest.approx(0.035, rel=0.02)
    assert not fit["settled"]
    assert fit["remaining"] == pytest.approx(47 * PS * 0.965 ** 53, rel=0.05)


def test_last_reading_of_a_slow_decay_cut_short_lies_far_from_its_asymptote():
    errors = loop_decay(47 * PS, 0.035, 1.2 * PS, 54)
    assert errors[-1] - 1.2 * PS > 5 * PS


def test_clean_decay_gives_its_offset_and_settles():
    fit = measure.settled_error(loop_decay(12 * PS, 0.1, 1.5 * PS, 80))
    assert fit["offset"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert fit["settled"]


def test_decay_of_the_other_sign_gives_the_other_offset():
    fit = measure.settled_error(loop_decay(-12 * PS, 0.1, -1.5 * PS, 80))
    assert fit["offset"] == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert fit["first"] < 0


def test_offset_twice_as_large_is_read_twice_as_large():
    assert measure.settled_error(loop_decay(12 * PS, 0.1, 3.0 * PS, 80))["offset"] == pytest.approx(3.0 * PS, abs=0.01 * PS)


def test_settled_test_judges_the_remainder_against_0_2_ps():
    assert measure.settled_error(loop_decay(12 * PS, 0.05, 1 * PS, 90))["settled"]        # 0.12 ps left
    assert not measure.settled_error(loop_decay(12 * PS, 0.05, 1 * PS, 70))["settled"]    # 0.33 ps left


def test_flat_part_is_settled_at_its_mean():
    rng = np.random.default_rng(3)
    fit = measure.settled_error(0.9 * PS + rng.normal(0, 0.03 * PS, 40))
    assert fit["offset"] == pytest.approx(0.9 * PS, abs=0.05 * PS)
    assert fit["a"] is None and fit["settled"]


def test_error_that_still_drifts_is_refused():
    with pytest.raises(MeasureError):
        measure.settled_error(np.linspace(20, 10, 50) * PS)


def test_part_that_is_not_a_decay_is_refused():
    with pytest.raises(MeasureError):
        measure.settled_error(np.tile([10 * PS, -10 * PS], 25))


def test_part_too_short_is_refused():
    with pytest.raises(MeasureError):
        measure.settled_error(loop_decay(12 * PS, 0.1, 1 * PS, 9))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_part_is_refused(bad):
    errors = loop_decay(12 * PS, 0.1, 1 * PS, 40)
    errors[7] = bad
    with pytest.raises(MeasureError):
        measure.settled_error(errors)


def test_part_of_two_columns_is_refused():
    with pytest.raises(MeasureError):
        measure.settled_error(np.ones((20, 2)) * PS)


def fits_of(*offsets):
    return [{"offset": offset * PS} for offset in offsets]


@pytest.mark.parametrize("offsets", [(4.56, -1.70, 1.21), (1.21, -1.70, 4.56), (-4.56, 1.70, 1.21)])
def test_static_phase_error_takes_the_largest_asymptote_in_any_place(offsets):
    assert measure.static_phase_error(fits_of(*offsets), 0.5 * PS) == pytest.approx(4.56 * PS)


@pytest.mark.parametrize("last", [3.0, -3.0])
def test_static_phase_error_takes_a_larger_last_reading(last):
    assert measure.static_phase_error(fits_of(1.0, -2.0, 0.5), last * PS) == pytest.approx(3.0 * PS)


def test_static_phase_error_without_parts_or_a_last_reading_is_an_error():
    with pytest.raises(MeasureError):
        measure.static_phase_error([], 1 * PS)
    with pytest.raises(MeasureError):
        measure.static_phase_error(fits_of(1.0), float("nan"))


def test_comparisons_to_settle_follow_the_loop_gain():
    slow = measure.comparisons_to_settle(12 * PS, 0.047)
    fast = measure.comparisons_to_settle(12 * PS, 0.094)
    assert 12 * PS * (1 - 0.047) ** (slow - 1) < 0.2 * PS <= 12 * PS * (1 - 0.047) ** (slow - 2)
    assert fast < slow / 1.8
    assert measure.comparisons_to_settle(-12 * PS, 0.047) == slow


@pytest.mark.parametrize("a", [0.0, 1.0, -0.1, float("nan"), None])
def test_comparisons_to_settle_need_a_loop_gain_between_0_and_1(a):
    with pytest.raises(MeasureError):
        measure.comparisons_to_settle(12 * PS, a)


def wire2_errors(corner):
    return np.loadtxt(CASES / f"loop_wire2_errors_{corner}.txt", comments="#") * PS


def test_doubled_load_run_at_tt_settles_from_its_largest_error():
    errors = wire2_errors("tt")
    start = measure.decay_start(errors)
    assert start == 1
    fit = measure.settled_error(errors[start:])
    assert fit["settled"]
    assert fit["offset"] == pytest.approx(-1.37 * PS, abs=0.05 * PS)


def test_doubled_load_run_at_ss_swings_first_and_is_not_settled():
    errors = wire2_errors("ss")
    with pytest.raises(MeasureError):
        measure.settled_error(errors)
    start = measure.decay_start(errors)
    assert start == 12
    assert not measure.settled_error(errors[start:])["settled"]


@pytest.mark.parametrize("errors", [[1.0, -3.0, 2.0], [-3.0, 1.0, 2.0], [1.0, 2.0, -3.0]])
def test_decay_starts_at_the_largest_error_of_either_sign_in_any_place(errors):
    assert measure.decay_start(np.array(errors) * PS) == errors.index(-3.0)


@pytest.mark.parametrize("errors", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_decay_start_of_garbled_errors_is_an_error(errors):
    with pytest.raises(MeasureError):
        measure.decay_start(np.array(errors) * PS)
