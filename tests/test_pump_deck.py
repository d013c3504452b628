# ----------------------------------------------------------------------------
# test_pump_deck.py  Known-answer tests of the pump deck's current match
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stand_in import run  # noqa: E402

DECK = "benches/blocks/charge_pump_tb.sp"

# A stand-in pump with the real ports: up and down currents of 100 uA, the
# up current raised by a share of excess while vctrl lies inside a band of
# the supply.
STAND_IN = """\
.subckt charge_pump up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid
+ preset_fast preset_slow vmid vlow vhigh vdd vss
Bup vss   vctrl I = 100u*v(up,vss)/{{vdd}}*(1 + {up}*u(v(vctrl,vss) - {start}*{{vdd}})*u({stop}*{{vdd}} - v(vctrl,vss)))
Bdn vctrl vss   I = 100u*v(dn,vss)/{{vdd}}*(1 + {down}*u(v(vctrl,vss) - {start}*{{vdd}})*u({stop}*{{vdd}} - v(vctrl,vss)))
.ends charge_pump
"""


def run_deck(name, up=0.0, down=0.0, start=0.0, stop=1.0, stand_in=None):
    """match_pct and compliance_failures as the deck prints them at tt, around a stand-in pump."""
    body = STAND_IN.format(up=up, down=down, start=start, stop=stop) if stand_in is None else stand_in
    code, log = run(DECK, ".include spice/charge_pump.sp\n", body, name)
    matches = re.findall(r"^match_pct = (\S+)$", log, re.MULTILINE)
    failures = re.findall(r"^compliance_failures = (\S+)$", log, re.MULTILINE)
    return code, [float(value) for value in matches], [float(value) for value in failures], log


def expected(excess):
    return abs(200 * excess / (2 + excess))


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_matched_stand_in_reads_zero_at_every_current():
    code, matches, failures, _ = run_deck("matched")
    assert code == 0
    assert len(matches) == 4
    assert max(matches) < 1e-6
    assert failures == [0.0]


@pytest.mark.parametrize("up, down", [(0.03, 0.0), (0.0, 0.03)])
def test_up_or_down_excess_reads_its_share_either_way(up, down):
    code, matches, failures, _ = run_deck(f"excess_{up}_{down}", up=up, down=down)
    assert code == 0
    assert matches == pytest.approx([expected(0.03)] * 4, rel=0.01)
    assert failures == [4.0]


def test_mismatch_below_vlow_is_not_counted():
    code, matches, failures, _ = run_deck("below_vlow", up=0.05, start=0.30, stop=0.34)
    assert code == 0
    assert max(matches) < 1e-6
    assert failures == [4.0]


def test_mismatch_just_below_vhigh_is_counted():
    code, matches, _, _ = run_deck("below_vhigh", up=0.05, start=0.60, stop=0.63)
    assert code == 0
    assert matches == pytest.approx([expected(0.05)] * 4, rel=0.01)


def test_pump_that_delivers_no_current_gives_no_number():
    silent = STAND_IN.split("\n")[0:2] + ["Rhold vctrl vss 1e12", ".ends charge_pump", ""]
    _, _, _, log = run_deck("silent", stand_in="\n".join(silent))
    printed = re.findall(r"^match_pct =(.*)$", log, re.MULTILINE)
    assert len(printed) == 4
    for text in printed:
        try:
            value = float(text)
        except ValueError:
            continue
        assert not math.isfinite(value) or value >= 2
