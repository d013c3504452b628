# ----------------------------------------------------------------------------
# test_ref_lost_gap.py  Known-answer tests of the reference gap sweep
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stand_in import run  # noqa: E402

DECK = "benches/blocks/ref_lost_gap_tb.sp"
INCLUDES = (".include spice/activity_detector.sp\n.include spice/first_edge_canceller.sp\n"
            ".include spice/output_driver.sp\n")

# Stand-ins with the real ports. Every edge empties a ramp that 0.7 uA
# charges into 10 fF, and ref_lost is that ramp about vdd/2 with a gain of
# 20, so ref_lost climbs 1.4 mV/ps through its middle. The canceller's
# enable and the driver's enable_sync fall for good once ref_lost passes
# their own thresholds, so a threshold 0.05 vdd above another flips 25 ps
# of gap later.
STAND_INS = """\
.subckt activity_detector ref ref_lost vdd vss
Ain    [ref] [dref] stand_adc
Adelay dref dref_late stand_delay
Axor   [dref dref_late] dedge stand_xor
Adac   [dedge] [edge] stand_dac
Iramp  vdd ramp 0.7u
Cramp  ramp vss 10f
Sreset ramp vss edge vss stand_switch
Blost  ref_lost vss V = min(max(20*(v(ramp, vss) - {{vdd/2}}) + {{vdd/2}}, 0), {{vdd}})
.model stand_switch sw vt={{vdd/2}} vh=0 ron=10 roff=1e12
.ends activity_detector

.subckt first_edge_canceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd vss
Rline  line_in vss 1k
Asense [ref_lost] [dlost] stand_canceller_sense
Azero  zero stand_zero
Aflop  zero zero dlost null cleared cleared_n stand_flop
Aout   [cleared_n] [enable] stand_dac
.model stand_canceller_sense adc_bridge(in_low={{{canceller}*vdd}} in_high={{{canceller}*vdd}} rise_delay=1p fall_delay=1p)
.ends first_edge_canceller

.subckt output_driver q enable ref_lost clk_out vdd vss
Rout   clk_out vss 1k
Asense [ref_lost] [dlost] stand_driver_sense
Azero  zero stand_zero
Aflop  zero zero dlost null cleared cleared_n stand_flop
Aout   [cleared_n] [enable_sync] stand_dac
.model stand_driver_sense adc_bridge(in_low={{{driver}*vdd}} in_high={{{driver}*vdd}} rise_delay=1p fall_delay=1p)
.ends output_driver

.model stand_adc    adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model stand_dac    dac_bridge(out_low=0 out_high={{vdd}} t_rise=5p t_fall=5p)
.model stand_delay  d_buffer(rise_delay=50p fall_delay=50p)
.model stand_xor    d_xor(rise_delay=1p fall_delay=1p)
.model stand_zero   d_pulldown(load=1f)
.model stand_flop   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
"""


def run_deck(name, canceller, driver):
    """The figures that the deck prints at tt around the stand-ins, keyed by rest level and name."""
    code, log = run(DECK, INCLUDES, STAND_INS.format(canceller=canceller, driver=driver), name)
    figures = {}
    for rest, figure, value in re.findall(r"^rest (\d) (\w+) = (\S+)$", log, re.MULTILINE):
        figures[(int(rest), figure)] = float(value)
    failures = re.findall(r"^sweep_failures = (\S+)$", log, re.MULTILINE)
    return code, figures, [float(value) for value in failures]


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_time_out_of_the_stand_in_ramp():
    code, figures, failures = run_deck("timeout", 0.55, 0.60)
    assert code == 0
    assert failures == [0.0]
    for rest in (0, 1):
        # 0.7 uA into 10 fF reaches vdd/2 = 0.35 V in 5 ns
        assert figures[(rest, "timeout_ps")] == pytest.approx(5000, abs=60)


@pytest.mark.parametrize("canceller, driver", [(0.55, 0.60), (0.60, 0.55)])
def test_receivers_flip_in_threshold_order_either_way(canceller, driver):
    code, figures, failures = run_deck(f"order_{canceller}_{driver}", canceller, driver)
    assert code == 0
    assert failures == [0.0]
    for rest in (0, 1):
        logic = figures[(rest, "logic_flip_ps")]
        assert figures[(rest, "canceller_flip_ps")] - logic == pytest.approx((canceller - 0.5) * 500, abs=1.5)
        assert figures[(rest, "driver_flip_ps")] - logic == pytest.approx((driver - 0.5) * 500, abs=1.5)
        assert figures[(rest, "disagreement_ps")] == pytest.approx(50, abs=1.5)


def test_receiver_that_flips_before_the_logic_widens_the_disagreement():
    code, figures, failures = run_deck("early_canceller", 0.45, 0.55)
    assert code == 0
    assert failures == [0.0]
    for rest in (0, 1):
        logic = figures[(rest, "logic_flip_ps")]
        assert figures[(rest, "canceller_flip_ps")] - logic == pytest.approx(-25, abs=1.5)
        assert figures[(rest, "disagreement_ps")] == pytest.approx(50, abs=1.5)


def test_receiver_that_never_clears_is_a_failure():
    code, _, failures = run_deck("never", 1.5, 0.55)
    assert failures and failures[0] >= 2
