# ----------------------------------------------------------------------------
# test_canceller_deck.py  Known-answer tests of the canceller deck's edge count
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stand_in import run  # noqa: E402

DECK = "benches/blocks/first_edge_canceller_tb.sp"
INCLUDES = ".include spice/first_edge_canceller.sp\n.include spice/phase_detector.sp\n"

# A digital stand-in canceller with the real ports. The line follows the
# reference from its first rise after arm, the detector gates open after a
# given number of falling tap-0 edges, and ref_lost or a low arm clears both.
HEAD = """\
.subckt first_edge_canceller_inv a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt l=20n nfin={nfin_p}
Nn y a vss vss nmos_lvt l=20n nfin={nfin_n}
.ends first_edge_canceller_inv

.subckt first_edge_canceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd vss
Ain    [ref tap0 tap8 arm ref_lost] [dref dtap0 dtap8 darm dlost] stand_adc
Aarmb  darm   darmb  stand_inv
Aclear [darmb dlost] dclear stand_or
Atap0b dtap0  dtap0b stand_inv
Aone   one stand_one
Agate  darm   dref   null dclear gate gate_n stand_dff
Aline  [dref gate]   dline  stand_and
"""
TAIL = """\
Aref   [dtap0 enable] dref_pd stand_and
Afb    [dtap8 enable] dfb_pd  stand_and
Aout   [dline dref_pd dfb_pd enable] [line_in ref_pd fb_pd pd_reset_n] stand_dac
.model stand_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model stand_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model stand_inv d_inverter(rise_delay=1p fall_delay=1p)
.model stand_and d_and(rise_delay=1p fall_delay=1p)
.model stand_or  d_or(rise_delay=1p fall_delay=1p)
.model stand_one d_pullup(load=1f)
.model stand_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends first_edge_canceller

.subckt phase_detector ref_pd fb_pd pd_reset_n a4 vdd a6 a7 a8 a9 up upb dn dnb late window b16 vss
Cref ref_pd     vss 0.5f
Cfb  fb_pd      vss 0.5f
Crst pd_reset_n vss 0.3f
Rup up vss 1meg
Rub upb vss 1meg
Rdn dn vss 1meg
Rdb dnb vss 1meg
Rla late vss 1meg
Rwi window vss 1meg
.ends phase_detector
"""


def stand_in(dropped):
    """A canceller that drops this many tap-0 edges after each start."""
    lines = [HEAD]
    if dropped == 0:
        lines.append("Aenable gate enable stand_buffer\n.model stand_buffer d_buffer(rise_delay=1p fall_delay=1p)\n")
    else:
        previous = "one"
        for stage in range(1, dropped + 1):
            name = "enable" if stage == dropped else f"count{stage}"
            lines.append(f"Acount{stage} {previous} dtap0b null dclear {name} {name}_n stand_dff\n")
            previous = name
    lines.append(TAIL)
    return "".join(lines)


def run_deck(name, body):
    """Every dropped_tap0_edges value and the log, as the deck prints them at tt around a stand-in."""
    code, log = run(DECK, INCLUDES, body, name)
    return code, re.findall(r"^dropped_tap0_edges = (.*)$", log, re.MULTILINE), log


@pytest.mark.parametrize("dropped", [0, 1, 2])
def test_count_of_dropped_edges_after_each_start(dropped):
    code, values, _ = run_deck(f"drops_{dropped}", stand_in(dropped))
    assert code == 0
    assert [float(value) for value in values] == [dropped, dropped]


def test_canceller_whose_ref_pd_never_follows_tap0_fails_the_run():
    body = stand_in(1).replace("Aout   [dline dref_pd dfb_pd enable]", "Aout   [dline dlost dfb_pd enable]")
    code, _, log = run_deck("no_ref_pd", body)
    assert code != 0
    assert "out of interval" in log
