# ----------------------------------------------------------------------------
# test_supply.py  Known-answer tests of the supply bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "supply"))
sys.path.insert(0, str(ROOT / "benches" / "mismatch"))
import jitter  # noqa: E402
import supply  # noqa: E402
from jitter import JitterError  # noqa: E402

PS = 1e-12
T = 1e-9 / 1.2


def rises(count=48, start=9e-9):
    return start + 2 * T / 8 * np.arange(count)


def test_ripple_shift_gives_its_peak_to_peak():
    reference = rises()
    moved = reference + 2 * PS * np.sin(2 * np.pi * 100e6 * reference) + 7 * PS
    shift = jitter.paired_shift(reference, moved, T)
    assert jitter.peak_to_peak(shift) == pytest.approx(4 * PS, rel=0.01)


def test_sign_of_the_shift_is_moved_minus_reference():
    reference = rises()
    moved = reference.copy()
    moved[5] += 3 * PS
    shift = jitter.paired_shift(reference, moved, T)
    assert shift[5] == pytest.approx(3 * PS)
    assert jitter.peak_to_peak(shift) == pytest.approx(3 * PS)


def test_unequal_edge_lists_fail():
    with pytest.raises(JitterError):
        jitter.paired_shift(rises(48), rises(47), T)


def test_an_edge_paired_with_its_neighbour_fails():
    reference = rises()
    with pytest.raises(JitterError):
        jitter.paired_shift(reference, reference + 2 * T / 8, T)


def test_measured_periods_make_one_ripple_period():
    assert supply.RIPPLE_PERIODS * T == pytest.approx(1 / supply.RIPPLE_HZ, rel=1e-9)


def test_ripple_source_is_the_supply_with_7mv_peak_to_peak():
    words = supply.ripple_source(0.7).replace("(", " ").replace(")", " ").split()
    assert words[:5] == ["vsupply", "vdd", "0", "dc", "0.7"]
    assert float(words[6]) == pytest.approx(0.7)
    assert 2 * float(words[7]) == pytest.approx(7e-3)
    assert float(words[8]) == pytest.approx(100e6)
