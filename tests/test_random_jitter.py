# ----------------------------------------------------------------------------
# test_random_jitter.py  Crossing search of the noise bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "noise"))
import random_jitter  # noqa: E402
from random_jitter import NoiseError  # noqa: E402

PS = 1e-12


def clock(rises, falls, step=1 * PS, stop=1e-9, edge=20 * PS, vdd=0.7):
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        volts += vdd * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1))
    return time, volts


def test_crossings_find_rises_and_falls_at_their_known_times():
    time, volts = clock([100.3 * PS, 600.7 * PS], [350.2 * PS, 850.9 * PS])
    assert random_jitter.crossings(time, volts, 0.35) == pytest.approx([100.3 * PS, 600.7 * PS], abs=0.01 * PS)
    assert random_jitter.crossings(time, volts, 0.35, rising=False) == \
        pytest.approx([350.2 * PS, 850.9 * PS], abs=0.01 * PS)


def test_a_level_off_the_middle_moves_rises_and_falls_apart():
    time, volts = clock([100 * PS], [400 * PS])
    rise = random_jitter.crossings(time, volts, 0.525)[0]
    fall = random_jitter.crossings(time, volts, 0.525, rising=False)[0]
    assert rise - 100 * PS == pytest.approx(+5 * PS, abs=0.01 * PS)
    assert fall - 400 * PS == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_unequal_or_empty_vectors_fail_as_noise_errors():
    time, volts = clock([100 * PS], [400 * PS])
    with pytest.raises(NoiseError):
        random_jitter.crossings(time, volts[:-1], 0.35)
    with pytest.raises(NoiseError):
        random_jitter.crossings(time[:1], volts[:1], 0.35)
