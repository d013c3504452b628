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


# ----------------------------------------------------------------------------
# split runs
# ----------------------------------------------------------------------------
BIAS_LINE = ("xbias vctrl vdd vdd vdd 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 "
             "bias_generator_bias")
LINE_LINE = "xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp 0 vdd 0 vdd vdd 0 delay_line_line"


def test_split_moves_only_the_bias_generators_en_and_supply():
    lines = supply.split_bias_supply([LINE_LINE, BIAS_LINE])
    assert lines[0] == LINE_LINE
    words = lines[1].split()
    assert words[2] == "vdd_bias" and words[20] == "vdd_bias"
    assert words[12] == "vbp_bias" and words[11] == "vbn"
    # the cells' vbp keeps the generator's distance below its own supply
    assert lines[2].split()[:3] == ["bvbp", "vbp", "0"] and "v(vbp_bias)+v(vdd)-v(vdd_bias)" in lines[2]
    # coarse and fine bits stay on the logic supply
    assert words[3:5] == ["vdd", "vdd"] and words[10] == "vdd"
    assert words.count("vdd_bias") == 2


@pytest.mark.parametrize("lines", [[LINE_LINE], [BIAS_LINE, BIAS_LINE], [BIAS_LINE.replace(" vqhigh vdd 0 ", " vqhigh 0 ")],
                                   [BIAS_LINE.replace("xbias vctrl vdd", "xbias vctrl en")],
                                   [BIAS_LINE.replace(" vbn vbp ", " vbn vbq ")]])
def test_split_rejects_a_missing_doubled_or_garbled_bias_instance(lines):
    with pytest.raises(supply.BenchError):
        supply.split_bias_supply(lines)


@pytest.mark.parametrize("part, rippled, clean", [("bias", "vdd_bias", "vdd"), ("cells", "vdd", "vdd_bias")])
def test_split_sources_put_the_ripple_on_one_net(part, rippled, clean):
    lines = supply.split_sources(0.7, part).split("\n")
    assert len(lines) == 2
    moving = [line for line in lines if "sin(" in line]
    still = [line for line in lines if "sin(" not in line]
    assert len(moving) == 1 and moving[0].split()[1] == rippled
    assert still[0].split()[1:] == [clean, "0", "0.7"]


def test_split_sources_reject_an_unknown_part():
    with pytest.raises(supply.BenchError):
        supply.split_sources(0.7, "ladder")
