# ----------------------------------------------------------------------------
# test_gate.py  Known-answer tests of the reference-loss measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "gate"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import gate  # noqa: E402
import loss  # noqa: E402
from loss import LossError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
T = 833.333 * PS
VDD = 0.7


def square(time, rises, falls, edge=20 * PS):
    """A clock with linear edges centred on the given times."""
    volts = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        volts += VDD * (up - down)
    return volts


def output(periods, high_share, start=0.0):
    """Rises and falls of an output at four edges a reference period with the given high share."""
    step = T / 4
    rises = start + step * np.arange(4 * periods)
    return rises, rises + high_share * step


# ----------------------------------------------------------------------------
# narrowest pulse
# ----------------------------------------------------------------------------
def test_narrowest_pulse_of_a_known_clock():
    rises, falls = output(6, 0.45, start=100 * PS)
    falls[9] = rises[9] + 0.30 * T / 4
    pct = loss.narrowest_pct(loss.phases(rises, falls), 0.0, 10 * T, T)
    assert pct == pytest.approx(30.0, abs=0.01)


def test_narrowest_low_phase_counts_too():
    rises, falls = output(6, 0.62, start=100 * PS)
    pct = loss.narrowest_pct(loss.phases(rises, falls), 0.0, 10 * T, T)
    assert pct == pytest.approx(38.0, abs=0.01)


def test_narrowest_from_sampled_waveform():
    time = np.arange(0, 3 * T, 0.5 * PS)
    rises, falls = output(2, 0.48, start=150 * PS)
    rises, falls = list(rises), list(falls)
    falls[3] = rises[3] + 0.42 * T / 4
    volts = square(time, rises, falls)
    found_rises = loss.crossings(time, volts, VDD / 2)
    found_falls = loss.crossings(time, volts, VDD / 2, rising=False)
    pct = loss.narrowest_pct(loss.phases(found_rises, found_falls), 0.0, 3 * T, T)
    assert pct == pytest.approx(42.0, abs=0.05)


def test_runt_outside_out_en_counts():
    time = np.arange(0, 8 * T, 0.5 * PS)
    rises, falls = output(6, 0.5, start=100 * PS)
    falls[2] = rises[2] + 0.1 * T / 4
    clock = square(time, rises, falls)
    enable = np.where(time > 3 * T, VDD, 0.0)
    found = loss.phases(loss.crossings(time, clock, VDD / 2), loss.crossings(time, clock, VDD / 2, rising=False))
    assert loss.enabled_spans(time, enable, VDD / 2)[0][0] > rises[3]
    assert loss.narrowest_pct(found, 0.0, 8 * T, T) == pytest.approx(10.0, abs=0.05)


def test_phases_of_another_window_do_not_count():
    rises, falls = output(6, 0.5, start=100 * PS)
    falls[2] = rises[2] + 0.1 * T / 4
    pct = loss.narrowest_pct(loss.phases(rises, falls), 2 * T, 10 * T, T)
    assert pct == pytest.approx(50.0, abs=0.01)


def test_a_gap_is_not_a_narrow_pulse():
    rises, falls = output(6, 0.5, start=100 * PS)
    keep = (rises < 2 * T) | (rises > 3 * T)
    pct = loss.narrowest_pct(loss.phases(rises[keep], falls[keep]), 0.0, 10 * T, T)
    assert pct == pytest.approx(50.0, abs=0.01)


def test_no_pulse_gives_none():
    rises, falls = output(2, 0.5)
    assert loss.narrowest_pct(loss.phases(rises, falls), 20 * T, 30 * T, T) is None


def test_swapped_edges_do_not_alternate():
    rises, falls = output(2, 0.5)
    with pytest.raises(LossError):
        loss.phases(np.sort(np.concatenate([rises, falls[:2]])), falls[2:])


# ----------------------------------------------------------------------------
# hold
# ----------------------------------------------------------------------------
def stopped_output(last_fall):
    """Reference edges every period up to 10 T, then an output that drains to a fall at last_fall."""
    reference = T * np.arange(11)
    rises, falls = output(10, 0.5, start=60 * PS)
    return reference, np.append(rises, 10 * T + 0.3 * T), np.append(falls, last_fall)


def test_hold_of_a_known_waveform():
    time = np.arange(0, 60 * T, 1 * PS)
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    volts = square(time, rises, falls)
    found_rises = loss.crossings(time, volts, VDD / 2)
    found_falls = loss.crossings(time, volts, VDD / 2, rising=False)
    hold = loss.hold_periods(reference, found_rises, found_falls, 10 * T + 50 * PS, 16 * T, 50 * T, T)
    assert hold == pytest.approx(0.9, abs=1e-3)


def test_hold_ends_at_the_last_fall_before_ref_lost():
    reference, rises, falls = stopped_output(10 * T + 1.8 * T)
    hold = loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, 16 * T, 50 * T, T)
    assert hold == pytest.approx(1.8, abs=1e-6)


def test_edge_after_ref_lost_fails_the_hold():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    rises, falls = np.append(rises, 40 * T), np.append(falls, 40 * T + 0.12 * T)
    assert math.isinf(loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, 16 * T, 50 * T, T))
    assert list(loss.leaked_edges(rises, falls, 16 * T, 50 * T)) == pytest.approx([40 * T, 40.12 * T])


def test_edge_after_the_relock_is_not_a_leak():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    rises, falls = np.append(rises, 52 * T), np.append(falls, 52 * T + 0.12 * T)
    hold = loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, 16 * T, 50 * T, T)
    assert hold == pytest.approx(0.9, abs=1e-6)


def test_single_rise_after_ref_lost_fails_the_hold():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    rises = np.append(rises, 30 * T)
    assert math.isinf(loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, 16 * T, 50 * T, T))


def test_edge_without_ref_lost_counts_up_to_the_return():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    rises, falls = np.append(rises, 15 * T), np.append(falls, 15.5 * T)
    hold = loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, None, 20 * T, T)
    assert hold == pytest.approx(5.5, abs=1e-6)


def test_hold_of_an_output_high_at_the_end_is_infinite():
    reference = T * np.arange(11)
    rises, falls = output(10, 0.5, start=60 * PS)
    rises = np.append(rises, 10 * T + 0.3 * T)
    assert math.isinf(loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, None, 40 * T, T))


def test_hold_with_rise_and_fall_swapped_reads_high():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    assert math.isinf(loss.hold_periods(reference, falls, rises, 10 * T + 50 * PS, 16 * T, 40 * T, T))


def test_hold_needs_an_edge_before_the_stop():
    with pytest.raises(LossError):
        loss.hold_periods([5 * T], [], [], 2 * T, None, 40 * T, T)


def test_ref_lost_outside_the_stop_fails():
    reference, rises, falls = stopped_output(10 * T + 0.9 * T)
    with pytest.raises(LossError):
        loss.hold_periods(reference, rises, falls, 10 * T + 50 * PS, 60 * T, 50 * T, T)


# ----------------------------------------------------------------------------
# worst and enabled spans
# ----------------------------------------------------------------------------
def test_worst_hold_in_both_orders():
    holds = [("stop_5ns_high", 1.2), ("stop_1us_low", 3.4)]
    for order in (holds, holds[::-1]):
        assert loss.worst(order, key=lambda entry: entry[1]) == ("stop_1us_low", 3.4)


def test_narrowest_pulse_in_both_orders():
    pulses = [("missing_1", 41.5), ("stop_20ns_high", 47.0)]
    for order in (pulses, pulses[::-1]):
        assert loss.worst(order, key=lambda entry: -entry[1]) == ("missing_1", 41.5)


def test_enabled_span_open_at_the_end():
    time = np.arange(0, 100) * 10 * PS
    volts = np.where(time > 300 * PS, VDD, 0.0)
    spans = loss.enabled_spans(time, volts, VDD / 2)
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(305 * PS, abs=1 * PS)
    assert spans[0][1] == pytest.approx(time[-1])


# ----------------------------------------------------------------------------
# schedule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("duration", gate.STOPS)
@pytest.mark.parametrize("period", [1 / 1.2e9, 1 / 0.8e9])
def test_returning_rises_move_to_a_new_phase(duration, period):
    gap = gate.stop_length(duration, period)
    assert duration <= gap < duration + period
    assert ((gap + period / 2) / period) % 1.0 == pytest.approx(gate.RETURN_PHASE, abs=1e-6)


def test_missing_edges_only_at_ss_and_ff():
    assert not any(kind == "missing" for _, kind, _, _ in gate.case_list("tt"))
    assert sum(kind == "missing" for _, kind, _, _ in gate.case_list("ff")) == 3
    assert sum(kind == "stop" for _, kind, _, _ in gate.case_list("ss")) == 6


def test_ci_set_keeps_one_stop_held_low():
    names = [name for name, *_ in gate.case_list("ss", "ci")]
    assert names == ["power_up_q_high", "missing_3", "stop_20ns_low"]
    assert [name for name, *_ in gate.case_list("tt", "ci")] == ["power_up_q_high", "stop_20ns_low"]


def test_ci_cases_are_those_of_the_whole_set():
    for corner in ("tt", "ss", "ff"):
        assert set(gate.case_list(corner, "ci")) < set(gate.case_list(corner, "all"))


def test_ci_run_ends_without_the_last_relock():
    cases = gate.case_list("ss", "ci")
    awaited = gate.control_section(cases, 1.25e-9, 0.665)
    ended = gate.control_section(cases, 1.25e-9, 0.665, await_last=False)
    assert awaited.count("stop when v(out_en)") == ended.count("stop when v(out_en)") + 1
    assert "gate_ready stop_20ns_low" in ended


def test_case_set_from_option_then_environment():
    assert gate.chosen_set(None, {}) == ("ci", "default")
    assert gate.chosen_set(None, {"GATE_CASES": "all"}) == ("all", "GATE_CASES")
    assert gate.chosen_set("ci", {"GATE_CASES": "all"}) == ("ci", "--cases")


@pytest.mark.parametrize("value", ["", "every", "All"])
def test_unknown_case_set_fails(value):
    case_set, _ = gate.chosen_set(None, {"GATE_CASES": value})
    with pytest.raises(gate.BenchError):
        gate.case_list("tt", case_set)


def test_listed_cases_run_in_the_order_given_after_the_power_up():
    cases = gate.case_list("ss", "stop_1us_low, missing_2,stop_5ns_high")
    assert [name for name, *_ in cases] == ["power_up_q_high", "stop_1us_low", "missing_2", "stop_5ns_high"]
    whole = gate.case_list("ss", "all")
    assert all(case in whole for case in cases)
    assert cases[1] == ("stop_1us_low", "stop", 1e-6, "low")


def test_listed_power_up_is_not_run_twice():
    cases = gate.case_list("tt", "power_up_q_high,stop_20ns_high")
    assert [name for name, *_ in cases] == ["power_up_q_high", "stop_20ns_high"]
    assert [name for name, *_ in gate.case_list("ff", "stop_5ns_low")] == ["power_up_q_high", "stop_5ns_low"]


@pytest.mark.parametrize("value", ["missing_1", "stop_5ns_low,missing_3", "stop_2us_low", "stop_5ns_low,,stop_5ns_high",
                                   "stop_5ns_low,", ",stop_5ns_low", " , ", "stop_5ns_low,stop_5ns_low",
                                   "stop_1us_high,stop_5ns_low,stop_1us_high", "stop_5ns_low,power_up_q_high",
                                   "ci,stop_5ns_low", "all,stop_5ns_low", "STOP_5ns_low"])
def test_bad_case_list_fails(value):
    with pytest.raises(gate.BenchError):
        gate.case_list("tt", value)


def test_missing_edges_are_listed_at_ss_alone_of_tt_and_ss():
    assert [name for name, *_ in gate.case_list("ss", "missing_1")] == ["power_up_q_high", "missing_1"]
    with pytest.raises(gate.BenchError):
        gate.case_list("tt", "missing_1")


def test_listed_set_awaits_its_last_relock():
    cases = gate.case_list("tt", "stop_5ns_high,stop_20ns_low")
    listed = gate.control_section(cases, T, VDD)
    ended = gate.control_section(cases, T, VDD, await_last=False)
    assert listed.count("stop when v(out_en)") == 3
    assert listed.count("stop when v(out_en)") == ended.count("stop when v(out_en)") + 1


def test_set_labels():
    assert [gate.set_label(value) for value in ("ci", "all", "stop_5ns_low,stop_5ns_high")] == ["ci", "all", "listed"]


def test_largest_step_from_option_then_environment():
    assert gate.chosen_step(None, {}) == (gate.MAX_STEP, "default")
    assert gate.chosen_step(None, {"GATE_MAX_STEP": " 2e-12 "}) == (2e-12, "GATE_MAX_STEP")
    assert gate.chosen_step(3e-12, {"GATE_MAX_STEP": "2e-12"}) == (3e-12, "--max-step")


@pytest.mark.parametrize("value", ["", "2ps", "nan", "inf", "-2e-12", "0", "8e-12", "4.1e-12", "1e-13"])
def test_bad_largest_step_fails(value):
    with pytest.raises(gate.BenchError):
        gate.chosen_step(None, {"GATE_MAX_STEP": value})


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------
def test_crossings_of_unequal_vectors_fail():
    with pytest.raises(LossError):
        loss.crossings(np.arange(10.0), np.arange(9.0), 0.5)


def test_crossings_of_a_value_that_is_not_finite_fail():
    volts = np.linspace(0, VDD, 10)
    volts[4] = np.nan
    with pytest.raises(LossError):
        loss.crossings(np.arange(10.0), volts, VDD / 2)


def test_garbled_waveform_file_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(CASES / "gate_waves_garbled.txt", len(gate.NAMES))


def test_waveform_file_reads():
    columns = blocks.read_columns(CASES / "gate_waves.txt", len(gate.NAMES))
    assert len(columns) == len(gate.NAMES) + 1


def test_failed_case_in_the_log_stops_the_bench():
    with pytest.raises(gate.BenchError):
        gate.read_cases((CASES / "gate_log_failed.txt").read_text())


def test_case_lines_are_read():
    starts, ready, leak = gate.read_cases("gate_case stop_5ns_high 1.1e-07 1.157e-07\n"
                                          "gate_ready stop_5ns_high 1.6e-07\n")
    assert starts["stop_5ns_high"] == (1.1e-07, 1.157e-07)
    assert ready["stop_5ns_high"] == 1.6e-07
    assert leak is None


def test_split_ready_line_leaves_its_case_unfinished():
    text = ("gate_case stop_5ns_low 1.52892E-07 1.58617E-07\n"
            "gate_ready stop_5ns_low 2.037: condition met: stop  when time > 2.1205e-07\n8689E-07\n")
    starts, ready, _ = gate.read_cases(text)
    assert "stop_5ns_low" in starts
    assert "stop_5ns_low" not in ready
    with pytest.raises(gate.BenchError):
        gate.cases_run(gate.case_list("tt", "stop_5ns_low"), starts, ready, None)


def test_leak_ends_the_cases_run():
    cases = gate.case_list("ss", "ci")
    starts, ready, leak = gate.read_cases("gate_case power_up_q_high 0 0 6.9e-08\n"
                                          "gate_case missing_3 7.2e-08 7.6e-08\ngate_ready missing_3 8.6e-08\n"
                                          "gate_case stop_20ns_low 9e-08 1.1e-07\ngate_leak stop_20ns_low 1.3e-07\n")
    assert leak == ("stop_20ns_low", 1.3e-07)
    assert [name for name, *_ in gate.cases_run(cases, starts, ready, leak)] == [name for name, *_ in cases]
    power_up = gate.read_cases("gate_leak power_up_q_high 3.1e-08\ngate_case power_up_q_high 0 0 3.1e-08\n")
    assert [name for name, *_ in gate.cases_run(cases, *power_up)] == ["power_up_q_high"]


@pytest.mark.parametrize("text", ["gate_leak stop_20ns_low\n", "gate_leak stop_20ns_low 1e-7 x\n",
                                  "gate_leak missing_3 1e-7\ngate_leak stop_20ns_low 1.2e-7\n"])
def test_garbled_or_double_leak_fails(text):
    cases = gate.case_list("ss", "ci")
    try:
        starts, ready, leak = gate.read_cases(text)
    except gate.BenchError:
        return
    with pytest.raises(gate.BenchError):
        gate.cases_run(cases, starts, ready, leak)


def test_leak_in_a_case_not_run_fails():
    with pytest.raises(gate.BenchError):
        gate.cases_run(gate.case_list("tt", "ci"), {}, {}, ("missing_3", 1e-7))


def test_reported_figures_without_a_leak():
    results = [("power_up_q_high", None, 48.9, ""), ("stop_20ns_low", 0.80, 49.5, ""), ("stop_5ns_high", 1.32, 47.1, "")]
    for order in (results, results[::-1]):
        assert gate.reported(order, None) == [("hold_periods", 1.32, "stop_5ns_high"),
                                              ("min_pulse_pct", 47.1, "stop_5ns_high")]


def test_leak_in_a_stop_fails_both_figures():
    results = [("power_up_q_high", None, 48.9, ""), ("stop_20ns_low", math.inf, 49.5, "")]
    assert gate.reported(results, ("stop_20ns_low", 1.3e-7)) == [("hold_periods", 1e9, "stop_20ns_low"),
                                                                 ("min_pulse_pct", 0.0, "stop_20ns_low")]


def test_leak_at_power_up_fails_both_figures():
    results = [("power_up_q_high", None, 0.0, "")]
    assert gate.reported(results, ("power_up_q_high", 3.1e-8)) == [("hold_periods", 1e9, "power_up_q_high"),
                                                                   ("min_pulse_pct", 0.0, "power_up_q_high")]


def test_leak_that_no_figure_shows_fails():
    with pytest.raises(gate.BenchError):
        gate.reported([("power_up_q_high", None, 48.9, ""), ("stop_20ns_low", 0.8, 49.5, "")],
                      ("stop_20ns_low", 1.3e-7))
    with pytest.raises(gate.BenchError):
        gate.reported([("power_up_q_high", None, 48.9, "")], ("power_up_q_high", 3.1e-8))
    with pytest.raises(gate.BenchError):
        gate.reported([("power_up_q_high", None, 0.0, "")], ("stop_20ns_low", 1.3e-7))


def test_figures_need_a_stop_and_a_pulse():
    with pytest.raises(gate.BenchError):
        gate.reported([("power_up_q_high", None, 48.9, "")], None)
    with pytest.raises(gate.BenchError):
        gate.reported([("power_up_q_high", None, None, ""), ("stop_20ns_low", 0.8, None, "")], None)


def resume_targets(text):
    """Targets of the t_recovered waypoints, in case order."""
    return [float(line.split("+")[1]) for line in text.split("\n") if line.strip().startswith("let t_recovered")]


def test_waits_after_a_return():
    ended = gate.control_section(gate.case_list("ff", "ci"), T, VDD, await_last=False)
    awaited = gate.control_section(gate.case_list("ff", "ci"), T, VDD)
    assert resume_targets(ended) == pytest.approx([gate.AFTER_MISSING * T, gate.OPEN_TAIL * T], rel=1e-5)
    assert resume_targets(awaited) == pytest.approx([gate.AFTER_MISSING * T, gate.RECOVER * T], rel=1e-5)
    assert gate.OPEN_TAIL < gate.AFTER_MISSING < gate.RECOVER


def test_open_run_ends_at_its_tail():
    cases = gate.case_list("tt", "ci")
    ended = gate.control_section(cases, T, VDD, await_last=False)
    awaited = gate.control_section(cases, T, VDD)
    assert "let t_end" not in ended
    assert "let t_end" in awaited
    lines = [line.strip() for line in ended.split("\n")]
    assert lines.index("echo \"gate_ready stop_20ns_low $&now\"") < lines.index("wrdata waves.txt " + " ".join(gate.SAVED))
    power_up = gate.control_section(cases[:1], T, VDD, await_last=False)
    assert "let t_end" in power_up


def test_output_is_watched_from_ref_lost_to_the_relock():
    text = gate.control_section(gate.case_list("tt", "ci"), T, VDD)
    lines = [line.strip() for line in text.split("\n")]
    lost = lines.index("let watch = 1")
    ready = next(index for index, line in enumerate(lines) if line.startswith("echo \"gate_ready"))
    watches = [index for index, line in enumerate(lines) if line == f"stop when v(clk_out) > {VDD / 2:.6g}"]
    assert watches[0] < lost
    assert sum(lost < index < ready for index in watches) == 3


def test_garbled_cpu_marks_fail(tmp_path):
    path = tmp_path / "cpu_marks.txt"
    path.write_text("start 0.1\npower_up_q_high\n")
    with pytest.raises(gate.BenchError):
        gate.read_marks(path)


def test_missing_cpu_marks_fail(tmp_path):
    with pytest.raises(gate.BenchError):
        gate.read_marks(tmp_path / "none.txt")


def test_every_resume_is_checked_before_the_next():
    text = gate.control_section(gate.case_list("ff", "all"), T, VDD)
    lines = [line.strip() for line in text.split("\n")]
    resumes = [index for index, line in enumerate(lines) if line in ("run", "resume")]
    assert len(resumes) > 20
    for index in resumes[:-1]:
        following = lines[index + 1:index + 4]
        assert any(line.startswith("if ") for line in following), lines[index - 2:index + 4]
