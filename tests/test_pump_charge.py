# ----------------------------------------------------------------------------
# test_pump_charge.py  Charge per comparison of the detector and pump
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import pump_charge as charge  # noqa: E402
from blocks import BlockError  # noqa: E402

PS = 1e-12
FF = 1e-15
FC = 1e-15
C = 700 * FF
T = 833 * PS
LEAK = 0.5e-9


def capacitor(charges, leak=LEAK, start=0.35, tail=0.0):
    """vctrl of a capacitor that takes each charge 60 ps after its comparison, with a steady leak, and a part
    tail of each charge that comes in over the following 600 ps."""
    compared = 1e-9 + T * np.arange(1, len(charges) + 1)
    time = np.arange(0, compared[-1] + 2 * T, 1 * PS)
    volts = start + leak * time / C
    for edge, q in zip(compared, charges):
        volts += (1 - tail) * q / C * (time >= edge + 60 * PS)
        volts += tail * q / C * np.clip((time - edge - 60 * PS) / (600 * PS), 0, 1)
    return time, volts, compared


def known(charges):
    return np.array([0.0] + list(charges)) * FC


# ----------------------------------------------------------------------------
# reduction
# ----------------------------------------------------------------------------
def test_a_known_charge_gives_its_value():
    sent = known([0.7, -0.7, 2.1, -2.0, 0.05])
    time, volts, compared = capacitor(sent)
    got, at, leak = charge.comparison_charge(time, volts, compared, C)
    assert got == pytest.approx(sent, abs=1e-4 * FC)
    assert leak == pytest.approx(LEAK, rel=1e-6)
    assert at[0] == pytest.approx(0.35 + LEAK * (compared[0] - charge.BEFORE) / C)


def test_a_slow_tail_counts_to_its_own_comparison():
    sent = known([0.7, -0.7, 2.1, -2.0])
    time, volts, compared = capacitor(sent, tail=0.2)
    got, _, _ = charge.comparison_charge(time, volts, compared, C)
    assert got == pytest.approx(sent, abs=1e-4 * FC)


def test_the_leakage_is_taken_out():
    sent = known([0.7, -0.7])
    time, volts, compared = capacitor(sent, leak=5e-9)
    got, _, leak = charge.comparison_charge(time, volts, compared, C)
    assert leak == pytest.approx(5e-9, rel=1e-6)
    assert got == pytest.approx(sent, abs=1e-4 * FC)
    assert got[1] != pytest.approx(sent[1] + 5e-9 * T, abs=1e-3 * FC)


def test_a_capacitance_off_by_2_is_caught_against_the_pump():
    sent = known([-2.0, -0.6, -0.2, 0.0, 0.2, 0.6, 2.0])
    time, volts, compared = capacitor(sent)
    errors = np.array([0, -40, -12, -4, 0, 4, 12, 40]) * PS
    table = charge.charge_table(charge.comparison_charge(time, volts, compared, C)[0], errors)
    charge.check_sign(table, (50e-6, 50e-6))
    doubled = charge.charge_table(charge.comparison_charge(time, volts, compared, 2 * C)[0], errors)
    assert doubled[12] == pytest.approx(2 * table[12])
    with pytest.raises(BlockError, match="pump carries"):
        charge.check_sign(doubled, (50e-6, 50e-6))


@pytest.mark.parametrize("currents", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_a_side_off_by_2_is_caught_in_either_order(currents):
    table = {-40: -2.0 * FC, -12: -0.6 * FC, 0: 0.0, 12: 0.6 * FC, 40: 2.0 * FC}
    with pytest.raises(BlockError, match="up" if currents[0] > currents[1] else "dn"):
        charge.check_sign(table, currents)


def test_a_swapped_sign_is_caught():
    table = {-40: 2.0 * FC, -12: 0.6 * FC, 0: 0.0, 12: -0.6 * FC, 40: -2.0 * FC}
    with pytest.raises(BlockError):
        charge.check_sign(table, (50e-6, 50e-6))


def test_swapped_edges_in_the_deck_would_swap_the_errors():
    tap0, tap8, compared = charge.tap_edges()
    errors = charge.sweep_errors()
    assert tap8 == pytest.approx(compared + errors)
    assert tap0[1:] == pytest.approx(compared)
    assert errors[:charge.WARM_UP] == pytest.approx(0)
    assert sorted(errors[charge.WARM_UP:] / PS) == pytest.approx(sorted([0, -40, -12, -4, 4, 12, 40]))


def test_an_error_given_twice_is_refused():
    with pytest.raises(BlockError, match="twice"):
        charge.charge_table([0, 1, 2, 3], np.array([0, 0, 4, 4]) * PS)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "flat", "late_start"])
def test_garbled_or_missing_input_fails(change):
    time, volts, compared = capacitor(known([0.7, -0.7]))
    if change == "nan":
        volts[500] = np.nan
    elif change == "short":
        time, volts = time[: len(time) // 2], volts[: len(volts) // 2]
    elif change == "backwards":
        time = time[::-1]
    elif change == "flat":
        compared = np.array([compared[0], compared[0]])
    elif change == "late_start":
        time, volts = time[1800:], volts[1800:]
    with pytest.raises(BlockError):
        charge.comparison_charge(time, volts, compared, C)


def test_a_capacitance_that_is_not_positive_fails():
    time, volts, compared = capacitor(known([0.7]))
    for bad in (0.0, -C, float("nan")):
        with pytest.raises(BlockError):
            charge.comparison_charge(time, volts, compared, bad)


def test_the_dc_estimate_follows_the_model_pulses():
    estimate = charge.dc_estimate([-200, -10, 0, 10, 200], 50e-6, 40e-6, 20 * PS, 100 * PS)
    assert estimate == pytest.approx([50e-6 * 20 * PS - 40e-6 * 100 * PS, 50e-6 * 20 * PS - 40e-6 * 30 * PS,
                                      10e-6 * 20 * PS, 50e-6 * 30 * PS - 40e-6 * 20 * PS,
                                      50e-6 * 100 * PS - 40e-6 * 20 * PS])


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
GRID = np.array([0.0, 0.35, 0.7])
PUMP = {coarse: (np.full(3, 10e-6 * (coarse + 1)), np.full(3, 10e-6 * (coarse + 1))) for coarse in range(4)}


def test_records_carry_the_swept_row_to_the_other_coarse_steps():
    table = {-40: -2 * FC, 0: 0.0, 40: 2 * FC}
    records, carried = charge.records({3: (0.35, table)}, PUMP, GRID)
    assert records["errors"] == [-40, 0, 40]
    rows = {coarse: numbers for coarse, _, numbers in records["rows"]}
    assert rows[3] == pytest.approx([-2, 0, 2])
    assert rows[1] == pytest.approx([-1, 0, 1])
    assert len(carried) == 3


def test_records_need_one_error_axis():
    with pytest.raises(BlockError):
        charge.records({2: (0.35, {0: 0.0, 4: 1e-16}), 3: (0.35, {0: 0.0, 12: 1e-16})}, PUMP, GRID)
    with pytest.raises(BlockError):
        charge.records({}, PUMP, GRID)


def test_charge_records_round_trip_through_the_parameter_file(tmp_path):
    table = {-40: -2 * FC, 0: 0.01 * FC, 40: 2 * FC}
    records, _ = charge.records({3: (0.35, table)}, PUMP, GRID)
    path = blocks.write_file(tmp_path / "params.txt", ["test"], "tt", GRID, [("vdd", None, None, 0.7)],
                             [("iup_ua", None, None, [1, 2, 3])], charge=records)
    read = blocks.read_params(path)
    assert list(read["charge"]["errors"]) == [-40, 0, 40]
    assert read["charge"]["rows"][3][2] == pytest.approx([-2, 0.01, 2])
    text = path.read_text()
    path.write_text(text.replace("0.01 2", "0.01 2 3"))
    with pytest.raises(BlockError):
        blocks.read_params(path)
    path.write_text(text.replace("0.01", "O.01"))
    with pytest.raises(BlockError):
        blocks.read_params(path)


def test_a_charge_row_with_a_bad_axis_is_not_written(tmp_path):
    for bad in ({"errors": [0, 0], "rows": [(3, 0.35, [0, 0])]}, {"errors": [0, 4], "rows": []},
                {"errors": [0, 4], "rows": [(3, 0.35, [0, float("nan")])]}):
        with pytest.raises(BlockError):
            blocks.write_file(tmp_path / "params.txt", [], "tt", GRID, [], [], charge=bad)


# ----------------------------------------------------------------------------
# power-up when the operating point fails
# ----------------------------------------------------------------------------
class ChargeRunner:
    """Runs no ngspice: a sweep from its DC point fails with the given error, and one from a power-up leaves a
    capacitor that takes 40 uA times each error."""

    def __init__(self, folder, failure, corner="tt"):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = 0.7
        self.cpu_s = 0.0
        self.failure = failure
        self.runs = []

    def run(self, name, body, levels=()):
        powered = " uic" in body
        self.runs.append((name, powered, blocks.tran_step(body)))
        self.cpu_s += 1.0
        if not powered and self.failure:
            raise BlockError(f"ngspice failed in {name}.log: {self.failure}")
        _, _, compared = charge.tap_edges(charge.POWER_SETTLE if powered else 0.0)
        time = np.arange(0, compared[-1] + 2 * T, 1 * PS)
        volts = np.full(time.size, 0.35)
        for edge, error in zip(compared, charge.sweep_errors()):
            volts += 40e-6 * error / C * (time >= edge + 60 * PS)
        rows = "\n".join(f"{t:.6e} {v:.9f}" for t, v in zip(time, volts))
        (self.folder / f"{name}.txt").write_text("time v(vctrl0)\n" + rows + "\n")
        return "", 1.0


def sweep(runner, monkeypatch):
    monkeypatch.setattr(blocks, "PARALLEL", 1)
    grid = np.array([0.25, 0.35, 0.45])
    pump = {coarse: (np.full(3, 40e-6), np.full(3, 40e-6)) for coarse in range(4)}
    found = {"limit": {(coarse, 8): np.full(3, 100 * PS) for coarse in range(4)}, "overlap": 20 * PS}
    return charge.measure(runner, {"vmid": 0.35}, {8: C}, pump, grid, found, [1, 2, 3])


def test_after_one_step_without_an_operating_point_the_others_power_up(tmp_path, monkeypatch):
    runner = ChargeRunner(tmp_path, "Error: Transient op failed, timestep too small")
    curves = sweep(runner, monkeypatch)
    assert [(name, powered) for name, powered, _ in runner.runs] == [
        ("charge_c1", False), ("charge_c1", True), ("charge_c2", True), ("charge_c3", True)]
    assert all(step == pytest.approx(1 * PS) for _, powered, step in runner.runs if powered)
    assert curves[2][1][40] == pytest.approx(40e-6 * 40 * PS, rel=0.01)
    assert curves[2][1][-12] == pytest.approx(-40e-6 * 12 * PS, rel=0.01)


def test_a_sweep_from_its_operating_point_keeps_the_two_picosecond_step(tmp_path, monkeypatch):
    runner = ChargeRunner(tmp_path, None)
    sweep(runner, monkeypatch)
    assert [(name, powered) for name, powered, _ in runner.runs] == [
        ("charge_c1", False), ("charge_c2", False), ("charge_c3", False)]
    assert all(step == pytest.approx(2 * PS) for _, _, step in runner.runs)


def test_another_failure_powers_up_that_step_alone(tmp_path, monkeypatch):
    runner = ChargeRunner(tmp_path, "Error: measure  tx  when(WHEN) : out of interval")
    sweep(runner, monkeypatch)
    assert [powered for _, powered, _ in runner.runs] == [False, True] * 3


def test_at_ff_every_step_powers_up_without_seeking_an_operating_point(tmp_path, monkeypatch):
    runner = ChargeRunner(tmp_path, "Error: Transient op failed, timestep too small", "ff")
    curves = sweep(runner, monkeypatch)
    assert [(name, powered) for name, powered, _ in runner.runs] == [
        ("charge_c1", True), ("charge_c2", True), ("charge_c3", True)]
    assert curves[3][1][4] == pytest.approx(40e-6 * 4 * PS, rel=0.01)
