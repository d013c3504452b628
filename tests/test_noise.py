# ----------------------------------------------------------------------------
# test_noise.py  Known-answer tests of the random jitter estimate
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "noise"))
import random_jitter  # noqa: E402
from random_jitter import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
FC = 1e-15
PERIOD = 1 / 1.2e9


def triangle(phases, peak, half_width):
    return peak * np.clip(1 - np.abs(phases) / half_width, 0, None)


# ----------------------------------------------------------------------------
# integration and phase noise
# ----------------------------------------------------------------------------
def test_white_phase_noise_integrates_to_its_rms():
    grid = random_jitter.offset_grid(10e3, 400e6)
    level = (1 * PS) ** 2 / 400e6
    expected = 1 * PS * math.sqrt((400e6 - 10e3) / 400e6)
    assert random_jitter.integrated_rms(grid, np.full(len(grid), level)) == pytest.approx(expected, rel=1e-9)


def test_flicker_phase_noise_integrates_to_its_rms():
    grid = random_jitter.offset_grid(10e3, 400e6, per_decade=40)
    constant = 1e-30
    expected = math.sqrt(constant * math.log(400e6 / 10e3))
    assert random_jitter.integrated_rms(grid, constant / grid) == pytest.approx(expected, rel=0.005)


def test_phase_noise_of_a_timing_density():
    # 1e-30 s^2/Hz at 4.8 GHz is (2 pi 4.8e9)^2 1e-30 rad^2/Hz, half of it in one sideband
    expected = 10 * math.log10((2 * math.pi * 4.8e9) ** 2 * 1e-30 / 2)
    assert random_jitter.phase_noise_dbc([1e-30], 4.8e9)[0] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-93.42, abs=0.01)


def test_integration_rejects_a_negative_density():
    with pytest.raises(NoiseError):
        random_jitter.integrated_rms([1e4, 1e5, 1e6], [1e-30, -1e-30, 1e-30])


# ----------------------------------------------------------------------------
# impulse sensitivity
# ----------------------------------------------------------------------------
def triangle_kicks(sign=1.0, told=1.0):
    """Kicks of 1 fC on a triangular ISF of 0.5 ps/fC and 40 ps half-width; told scales the charge that
    the reduction is given."""
    phases = np.linspace(-60, 60, 121) * PS
    shifts = sign * triangle(phases, 0.5 * PS / FC, 40 * PS) * 1 * FC
    return phases, shifts, np.full(len(phases), told * FC)


def triangle_moments():
    peak, half = 0.5 * PS / FC, 40 * PS
    return math.sqrt(2 * peak ** 2 * half / 3 / PERIOD), peak * half / PERIOD


def test_isf_of_known_kicks():
    phases, values = random_jitter.sensitivity(*triangle_kicks(), falling=True, name="test")
    rms, mean = random_jitter.isf_moments(phases, values, PERIOD, "test")
    known_rms, known_mean = triangle_moments()
    assert rms == pytest.approx(known_rms, rel=0.01)
    assert mean == pytest.approx(known_mean, rel=0.01)


def test_isf_catches_a_charge_off_by_two():
    phases, values = random_jitter.sensitivity(*triangle_kicks(told=2.0), falling=True, name="test")
    rms, mean = random_jitter.isf_moments(phases, values, PERIOD, "test")
    known_rms, known_mean = triangle_moments()
    assert rms == pytest.approx(known_rms / 2, rel=0.01)
    assert rms != pytest.approx(known_rms, rel=0.2)
    assert mean != pytest.approx(known_mean, rel=0.2)


def test_isf_catches_a_swapped_kick():
    with pytest.raises(NoiseError):
        random_jitter.sensitivity(*triangle_kicks(sign=-1.0), falling=True, name="test")
    with pytest.raises(NoiseError):
        random_jitter.sensitivity(*triangle_kicks(), falling=False, name="test")
    phases, values = random_jitter.sensitivity(*triangle_kicks(sign=-1.0), falling=False, name="test")
    assert random_jitter.isf_moments(phases, values, PERIOD, "test")[1] < 0


def test_isf_sorts_kicks_given_out_of_order():
    phases, shifts, charges = triangle_kicks()
    order = np.random.default_rng(7).permutation(len(phases))
    sorted_phases, values = random_jitter.sensitivity(phases[order], shifts[order], charges[order], True, "test")
    assert np.all(np.diff(sorted_phases) > 0)
    assert random_jitter.isf_moments(sorted_phases, values, PERIOD, "test")[0] == pytest.approx(triangle_moments()[0],
                                                                                         rel=0.01)


def test_isf_window_must_reach_the_quiet_part():
    phases, shifts, charges = triangle_kicks()
    inner = np.abs(phases) <= 20 * PS
    phases, values = random_jitter.sensitivity(phases[inner], shifts[inner], charges[inner], True, "test")
    with pytest.raises(NoiseError):
        random_jitter.isf_moments(phases, values, PERIOD, "test")


def test_kick_shift_removes_a_linear_drift():
    values = 100 * PS + 0.1 * PS * np.arange(9)
    values[4] += 0.5 * PS
    assert random_jitter.kick_shift(values, 4, "test") == pytest.approx(0.5 * PS, abs=1e-6 * PS)
    assert random_jitter.floor_shift(values, [1, 2, 6, 7]) == pytest.approx(0, abs=1e-6 * PS)
    with pytest.raises(NoiseError):
        random_jitter.kick_shift(values, 8, "test")


def test_linearity_check():
    assert random_jitter.linearity(0.5 * PS, 1.02 * PS, 2.0, 0.05, "test") == pytest.approx(1.02)
    assert random_jitter.linearity(0.5 * PS, -0.49 * PS, -1.0, 0.05, "test") == pytest.approx(0.98)
    with pytest.raises(NoiseError):
        random_jitter.linearity(0.5 * PS, 1.2 * PS, 2.0, 0.05, "test")
    with pytest.raises(NoiseError):
        random_jitter.linearity(0.5 * PS, 0.5 * PS, -1.0, 0.05, "test")


def test_edge_table_rejects_a_missing_or_doubled_edge():
    starts = [0.0, PERIOD, 2 * PERIOD]
    edges = [100 * PS, PERIOD + 101 * PS, 2 * PERIOD + 99 * PS]
    assert random_jitter.edge_table(edges, starts, PERIOD, 100 * PS, "test") == pytest.approx(edges)
    with pytest.raises(NoiseError):
        random_jitter.edge_table(edges[:2], starts, PERIOD, 100 * PS, "test")
    with pytest.raises(NoiseError):
        random_jitter.edge_table(edges + [PERIOD + 150 * PS], starts, PERIOD, 100 * PS, "test")


def test_following_pairs_each_tap_edge_with_its_output_edge():
    taps = np.array([100, 300, 500]) * PS
    clock = np.array([20, 152, 353, 551, 700]) * PS
    assert random_jitter.following(clock, taps, 104 * PS, "test") == pytest.approx(np.array([152, 353, 551]) * PS)
    with pytest.raises(NoiseError):
        random_jitter.following(clock[:3], taps, 104 * PS, "test")


# ----------------------------------------------------------------------------
# device noise
# ----------------------------------------------------------------------------
def test_read_and_split_spectrum_case():
    frequency, density = random_jitter.read_spectrum(CASES / "noise_spectrum.txt")
    white, flicker = random_jitter.split_spectrum(frequency, density, "test")
    assert white == pytest.approx(1e-22, rel=0.01)
    at_10k = random_jitter.at_frequencies(frequency, flicker, [1e4])[0]
    assert at_10k == pytest.approx(1e-17 / 1e4, rel=0.01)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt",
                                  "noise_spectrum_absent.txt"])
def test_read_spectrum_rejects_bad_files(name):
    with pytest.raises(NoiseError):
        random_jitter.read_spectrum(CASES / name)


def test_split_spectrum_needs_a_flat_band():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(NoiseError):
        random_jitter.split_spectrum(frequency, np.sqrt(1e-22 * (1 + frequency / 1e8)), "test")


def test_window_psd_white_and_flicker():
    white, flicker = random_jitter.window_psd(1e-22, np.array([1e-20]), (2.0, 0.5), PERIOD)
    assert white == pytest.approx(1e-22 * (PERIOD * 2.0) ** 2)
    assert flicker[0] == pytest.approx(1e-20 * (PERIOD * 0.5) ** 2)


def test_pump_delay_density():
    width, current = PERIOD / 10, 40e-6
    white, flicker = 1e-22, np.array([1e-20])
    expected = (1e-22 * 0.1 + 1e-20 * 0.01) * (PERIOD / current) ** 2
    assert random_jitter.pump_delay_psd(white, flicker, width, PERIOD, current)[0] == pytest.approx(expected)


# ----------------------------------------------------------------------------
# loop shaping
# ----------------------------------------------------------------------------
def test_loop_corner_and_shares():
    corner = 0.1 * 1.2e9 / (2 * math.pi)
    assert abs(random_jitter.loop_response([corner], 0.1, 1.2e9)[0]) == pytest.approx(1 / math.sqrt(2))
    assert random_jitter.tap_share() == pytest.approx(44 / 64)
    assert random_jitter.edge_weights(4) == pytest.approx((4 / 64, 1 / 4))


def test_bias_is_high_passed_and_pump_low_passed():
    low, high = [10e3], [10e9]
    share = (44 / 64) ** 2
    assert random_jitter.bias_weight(low, 0.1, 1.2e9)[0] < 1e-6
    assert random_jitter.bias_weight(high, 0.1, 1.2e9)[0] == pytest.approx(share, rel=1e-3)
    assert random_jitter.pump_weight(low, 0.1, 1.2e9)[0] == pytest.approx(share, rel=1e-6)
    assert random_jitter.pump_weight(high, 0.1, 1.2e9)[0] < 1e-3 * share


def test_line_weight_at_both_ends():
    # below the loop corner the detector's cells lose the share the loop takes out; above it no cell does
    direct = [1.0] + [(9 - cell) / 8 for cell in range(1, 9)]
    low = 1.0 + sum((value - 44 / 64) ** 2 for value in direct[1:])
    high = sum(value ** 2 for value in direct)
    assert random_jitter.line_weight([10e3], 0.1, 1.2e9)[0] == pytest.approx(low, rel=1e-6)
    assert random_jitter.line_weight([100e9], 0.1, 1.2e9)[0] == pytest.approx(high, rel=1e-4)
    assert high == pytest.approx(268 / 64)


def test_loop_gain_must_be_a_fraction():
    with pytest.raises(NoiseError):
        random_jitter.loop_response([1e6], 1.5, 1.2e9)


# ----------------------------------------------------------------------------
# results file
# ----------------------------------------------------------------------------
def test_results_round_trip(tmp_path):
    grid = random_jitter.offset_grid(10e3, 400e6, per_decade=5)
    classes = {"line_thermal": np.full(len(grid), 1e-34), "pump": np.full(len(grid), 3e-34)}
    random_jitter.write_results(tmp_path / "phase_noise.txt", grid, classes, 4.8e9)
    frequency, read = random_jitter.read_results(tmp_path / "phase_noise.txt")
    assert frequency == pytest.approx(grid, rel=1e-6)
    assert read["total"][0] == pytest.approx(random_jitter.phase_noise_dbc([4e-34], 4.8e9)[0], abs=1e-3)
    assert read["pump"][0] - read["line_thermal"][0] == pytest.approx(10 * math.log10(3), abs=1e-3)


@pytest.mark.parametrize("name", ["noise_results_garbled.txt", "noise_results_absent.txt"])
def test_read_results_rejects_bad_files(name):
    with pytest.raises(NoiseError):
        random_jitter.read_results(CASES / name)


# ----------------------------------------------------------------------------
# kick plan
# ----------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import noise  # noqa: E402


def kicked_periods(kicks):
    found = {}
    for kind, _, period, _, _, place in kicks:
        found.setdefault((kind in ("mid", "out"), place), []).append(period)
    return found


def test_kick_plan_stays_in_the_method_range_and_reads_clean_neighbours():
    kicks = noise.kick_plan(100 * PS)
    assert 20 <= len(kicks) <= 50
    for quantity, periods in kicked_periods(kicks).items():
        periods = sorted(periods)
        assert all(later - earlier >= 2 for earlier, later in zip(periods, periods[1:])), quantity
        assert periods[0] >= noise.SETTLE_PERIODS
    assert max(kick[2] for kick in kicks) + 2 == 18


def test_output_floor_has_a_clean_period_before_the_first_output_kick():
    kicks = noise.kick_plan(100 * PS)
    for edge in (kick[2] for kick in noise.OUTPUT_KICKS):
        periods = kicked_periods(kicks)[(False, edge)]
        floor = noise.SETTLE_PERIODS - 2
        assert floor + 1 < min(periods)


def test_first_cell_of_each_line_pair_is_kicked_in_the_output_kick_periods():
    kicks = noise.kick_plan(100 * PS)
    output_periods = {kick[2] for kick in kicks if kick[0] not in ("mid", "out")}
    for kind, cells in (("mid", noise.MID_CELLS), ("out", noise.OUT_CELLS)):
        for kick in kicks:
            if kick[0] == kind:
                assert (kick[5] == cells[0]) == (kick[2] in output_periods)
