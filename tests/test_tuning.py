# ----------------------------------------------------------------------------
# test_tuning.py  Known-answer tests of the tuning bench measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tuning"))
import curves  # noqa: E402
from curves import TuningError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
VOLTS = [0.0, 0.252, 0.35, 0.448, 0.7]


def ramp(time, centre, vdd=0.7, edge=20 * PS, rising=True):
    share = np.clip((time - centre) / edge + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


def table(base=lambda coarse: 400 * PS * 1.25 ** (3 - coarse), step=0.1,
          shape=(1.36, 1.30, 1.15, 1.02, 1.0)):
    """Delays of every code: a coarse scale, a band slope and one curve shape."""
    return {(coarse, band): [base(coarse) * (1 + step * band) * factor for factor in shape]
            for coarse in range(4) for band in range(16)}


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------
def test_crossing_finds_the_centre_of_a_ramp():
    time = np.arange(0, 500 * PS, 1 * PS)
    assert curves.crossing(time, ramp(time, 123 * PS), 0.35) == pytest.approx(123 * PS, abs=0.01 * PS)


def test_crossing_tells_rising_from_falling():
    time = np.arange(0, 500 * PS, 1 * PS)
    volts = ramp(time, 100 * PS) - ramp(time, 300 * PS)
    assert curves.crossing(time, volts, 0.35, rising=True) == pytest.approx(100 * PS, abs=0.01 * PS)
    assert curves.crossing(time, volts, 0.35, rising=False) == pytest.approx(300 * PS, abs=0.01 * PS)
    with pytest.raises(TuningError):
        curves.crossing(time, ramp(time, 200 * PS, rising=False), 0.35, rising=True)


def test_edge_delay_known_answer_and_order():
    time = np.arange(0, 600 * PS, 2 * PS)
    first, second = ramp(time, 150 * PS), ramp(time, 310 * PS)
    assert curves.edge_delay(time, first, second, 0.35) == pytest.approx(160 * PS, abs=0.05 * PS)
    # the later node given as the start has no later edge to reach
    with pytest.raises(TuningError):
        curves.edge_delay(time, second, first, 0.35)


def test_read_waves_case_file():
    waves = curves.read_waves(CASES / "tuning_waves.txt")
    delay = curves.edge_delay(waves["time"], waves["v(tap1)"], waves["v(tap2)"], 0.35)
    assert delay == pytest.approx(160 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("name", ["tuning_waves_garbled.txt", "tuning_waves_no_header.txt", "tuning_waves_absent.txt"])
def test_read_waves_rejects_bad_files(name):
    with pytest.raises(TuningError):
        curves.read_waves(CASES / name)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def test_figures_known_answer():
    result = curves.figures(table())
    slowest = 400 * PS * 1.25 ** 3 * 2.5 * 1.30
    fastest = 400 * PS * 1.02
    assert result["fout_low_ghz"] == pytest.approx(4 / slowest / 1e9)
    assert result["fout_high_ghz"] == pytest.approx(4 / fastest / 1e9)
    assert result["window_ratio_max"] == pytest.approx(1.36)
    # least band overlap is at band 0, where one band step is the largest share
    assert result["overlap_min_pct"] == pytest.approx(100 * (1.30 / (1.02 * 1.1) - 1))
    assert result["coarse_overlap_min_pct"] == pytest.approx(100 * (2.5 * 1.30 / (1.25 * 1.02) - 1))
    assert result["coarse_span_min"] == pytest.approx(2.5 * 1.30 / 1.02)


@pytest.mark.parametrize("where", [(0, 0), (3, 15), (2, 7)])
def test_window_ratio_picks_the_worst_anywhere(where):
    codes = table()
    codes[where] = [value * factor for value, factor in zip(codes[where], (1.1, 1, 1, 1, 1))]
    assert curves.figures(codes)["window_ratio_max"] == pytest.approx(1.36 * 1.1)


@pytest.mark.parametrize("band", [0, 14])
def test_overlap_picks_the_worst_pair_in_either_position(band):
    codes = table(step=0.0)
    codes[(1, band + 1)] = [value * 1.2 for value in codes[(1, band + 1)]]
    expected = 100 * (1.30 / (1.02 * 1.2) - 1)
    assert curves.figures(codes)["overlap_min_pct"] == pytest.approx(expected)


def test_band_overlap_does_not_depend_on_argument_order():
    fast = [500 * PS * factor for factor in (1.36, 1.30, 1.15, 1.02, 1.0)]
    slow = [value * 1.1 for value in fast]
    assert curves.band_overlap_pct(fast, slow) == pytest.approx(curves.band_overlap_pct(slow, fast))
    assert curves.band_overlap_pct(fast, slow) == pytest.approx(100 * (1.30 / (1.02 * 1.1) - 1))


def test_fout_catches_a_factor_of_two():
    one = curves.figures(table())
    two = curves.figures(table(base=lambda coarse: 800 * PS * 1.25 ** (3 - coarse)))
    assert two["fout_low_ghz"] == pytest.approx(one["fout_low_ghz"] / 2)
    assert two["fout_high_ghz"] == pytest.approx(one["fout_high_ghz"] / 2)


def test_figures_reject_missing_or_bad_codes():
    codes = table()
    del codes[(2, 9)]
    with pytest.raises(TuningError):
        curves.figures(codes)
    codes = table()
    codes[(0, 3)] = codes[(0, 3)][:4]
    with pytest.raises(TuningError):
        curves.figures(codes)
    codes = table()
    codes[(3, 3)][2] = -1e-12
    with pytest.raises(TuningError):
        curves.figures(codes)


def test_disagreement_and_gain():
    assert curves.disagreement_pct(1010 * PS, 1000 * PS) == pytest.approx(1.0)
    assert curves.disagreement_pct(990 * PS, 1000 * PS) == pytest.approx(1.0)
    with pytest.raises(TuningError):
        curves.disagreement_pct(990 * PS, 0.0)
    delays = [1300 * PS, 1200 * PS, 1100 * PS, 1000 * PS, 950 * PS]
    assert curves.gain_ps_per_v(delays, VOLTS) == pytest.approx(-200 / 0.196)


# ----------------------------------------------------------------------------
# curve files
# ----------------------------------------------------------------------------
def test_curve_file_round_trip(tmp_path):
    codes = table()
    path = tmp_path / "curves.txt"
    curves.write_curves(path, "tt", 1, VOLTS, codes)
    volts, back = curves.read_curves(path)
    assert volts == pytest.approx(VOLTS)
    assert back[(2, 5)] == pytest.approx(codes[(2, 5)], abs=0.01 * PS)


@pytest.mark.parametrize("name", ["tuning_curves_garbled.txt", "tuning_curves_short.txt", "tuning_curves_absent.txt"])
def test_read_curves_rejects_bad_files(name):
    with pytest.raises(TuningError):
        curves.read_curves(CASES / name)


# ----------------------------------------------------------------------------
# drift, supply and fine code
# ----------------------------------------------------------------------------
def test_drift_is_half_the_spread_over_the_middle():
    delays = [1000 * PS, 1100 * PS, 900 * PS, 1050 * PS, 980 * PS]
    assert curves.drift_pct(delays) == pytest.approx(10.0)
    assert curves.drift_pct(delays[::-1]) == pytest.approx(10.0)
    assert curves.drift_pct([1000 * PS, 1000 * PS]) == 0.0


@pytest.mark.parametrize("delays", [[1000 * PS], [1000 * PS, -5 * PS], [1000 * PS, float("nan")], []])
def test_drift_rejects_missing_or_bad_delays(delays):
    with pytest.raises(TuningError):
        curves.drift_pct(delays)


def test_supply_sensitivity_known_answer_in_both_directions():
    faster = curves.supply_pct_per_mv(1010 * PS, 990 * PS, 10)
    slower = curves.supply_pct_per_mv(990 * PS, 1010 * PS, 10)
    assert faster == pytest.approx(100 * 20 / 1000 / 20)
    assert slower == pytest.approx(faster)
    # the step is counted on both sides of the supply
    assert curves.supply_pct_per_mv(1010 * PS, 990 * PS, 5) == pytest.approx(2 * faster)


@pytest.mark.parametrize("low, high, step", [(1000 * PS, 0.0, 10), (-1 * PS, 1000 * PS, 10), (1000 * PS, 990 * PS, 0)])
def test_supply_sensitivity_rejects_bad_input(low, high, step):
    with pytest.raises(TuningError):
        curves.supply_pct_per_mv(low, high, step)


def fine_line(step=0.0035, exponent=0.7, codes=64):
    """Currents rising by a fixed ratio a code, and delays that follow them to a power."""
    currents = [1e-3 * (1 + step / exponent) ** code for code in range(codes)]
    delays = [500 * PS * (current / 1e-3) ** -exponent for current in currents]
    return currents, delays


def test_fine_steps_of_a_geometric_line():
    _, delays = fine_line()
    steps = curves.fine_steps_pct(delays)
    assert len(steps) == 63
    assert min(steps) == pytest.approx(max(steps), rel=1e-9)
    assert steps[0] == pytest.approx(100 * (1 - (1 + 0.005) ** -0.7), rel=1e-9)


def test_fine_step_sign_and_a_non_monotonic_code():
    _, delays = fine_line()
    delays[40] = delays[38]
    steps = curves.fine_steps_pct(delays)
    assert steps[39] < 0 and steps[40] > 2 * steps[38]
    rising = curves.fine_steps_pct(delays[::-1])
    assert rising[0] < 0


@pytest.mark.parametrize("codes", [63, 65])
def test_fine_steps_need_every_code(codes):
    _, delays = fine_line(codes=codes)
    with pytest.raises(TuningError):
        curves.fine_steps_pct(delays)


def test_geometric_current():
    assert curves.geometric_current(1e-3, 4e-3) == pytest.approx(2e-3)
    with pytest.raises(TuningError):
        curves.geometric_current(-1e-3, 1e-3)


def test_fine_delays_from_currents_reproduce_a_power_law():
    currents, delays = fine_line(exponent=0.6)
    points = (0, 32, 63)
    found = curves.fine_code_delays(currents, points, [delays[code] for code in points])
    assert found == pytest.approx(delays, rel=1e-9)
    assert curves.delay_exponent(currents, points, [delays[code] for code in points]) == pytest.approx(0.6)


def test_fine_delays_follow_a_current_that_falls_back():
    currents, delays = fine_line()
    currents[20] = currents[18]
    points = (0, 32, 63)
    found = curves.fine_code_delays(currents, points, [delays[code] for code in points])
    steps = curves.fine_steps_pct(found)
    assert steps[19] < 0


@pytest.mark.parametrize("codes, count", [((0, 32, 63), 63), ((0, 64), 64), ((5, 5), 64), ((0, 32, 63), 64)])
def test_fine_delays_reject_bad_codes(codes, count):
    currents, delays = fine_line(codes=count)
    picked = [delays[min(code, count - 1)] for code in codes][:2]
    with pytest.raises(TuningError):
        curves.fine_code_delays(currents, codes, picked)


# ----------------------------------------------------------------------------
# chain copies
# ----------------------------------------------------------------------------
import tuning  # noqa: E402


def test_copy_renames_every_top_level_net_and_keeps_ground_and_parameters():
    text = "vsupply vdd 0 0.7\nxcell n0 n1 tap1 vbn vbp 0 vdd 0 delay_cell\ncw_n0 n0 0 {0.15f*cap_scale}\n.option method=trap"
    lines = tuning.suffixed(text, "_low").split("\n")
    assert lines[0] == "vsupply_low vdd_low 0 0.7"
    assert lines[1] == "xcell_low n0_low n1_low tap1_low vbn_low vbp_low 0 vdd_low 0 delay_cell"
    assert lines[2] == "cw_n0_low n0_low 0 {0.15f*cap_scale}"
    assert lines[3] == ".option method=trap"
    card = tuning.renamed_card({"vbn": 0.4, "xcell.mid": 0.7}, 0, "_low")
    assert "+ v(vbn_low)=0.40000" in card and "+ v(xcell_low.mid)=0.70000" in card


def test_copy_rejects_an_element_it_cannot_rename():
    with pytest.raises(TuningError):
        tuning.suffixed("nstarve d g 0 0 nmos_lvt l=40n nfin=4", "_low")


# ----------------------------------------------------------------------------
# ramped start
# ----------------------------------------------------------------------------
RAMPED_LOG = """\
Note: Starting dynamic gmin stepping
Note: Starting true gmin stepping
Note: Starting source stepping
Note: Transient op started
Note: Ramptime enabled
Note: Transient op finished successfully
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


def test_ramped_start_opens_the_control_section():
    body = "vsupply vdd 0 0.665\n.control\nop\n.endc"
    assert tuning.with_ramped_start(body).split("\n") == [
        "vsupply vdd 0 0.665", ".control", tuning.RAMPED_START, "op", ".endc"]
    assert tuning.RAMPED_START.split()[:4] == ["optran", "1", "1", "1"]


def test_deck_without_control_section_fails():
    with pytest.raises(TuningError):
        tuning.with_ramped_start("vsupply vdd 0 0.665\n.controls\nop\n.endc")


def test_ramped_starts_are_counted_from_the_log():
    assert tuning.ramped_starts(RAMPED_LOG) == 1
    assert tuning.ramped_starts(RAMPED_LOG + RAMPED_LOG) == 2
    assert tuning.ramped_starts("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n") == 0


def test_an_unfinished_ramped_start_fails():
    with pytest.raises(TuningError):
        tuning.ramped_starts(RAMPED_LOG.replace("Note: Transient op finished successfully\n", ""))


# ----------------------------------------------------------------------------
# stop times of the faster levels
# ----------------------------------------------------------------------------
def test_arrival_shares_are_taken_against_vss():
    arrivals = {"vss": 500e-12, "vlow": 480e-12, "vmid": 400e-12, "vhigh": 360e-12, "vdd": 350e-12}
    shares = curves.arrival_shares(arrivals)
    assert shares == pytest.approx({"vss": 1.0, "vlow": 0.96, "vmid": 0.8, "vhigh": 0.72, "vdd": 0.7})


@pytest.mark.parametrize("arrivals", [{"vss": 500e-12, "vlow": 480e-12},
                                      {"vss": 500e-12, "vlow": 480e-12, "vmid": -1.0, "vhigh": 3e-10, "vdd": 3e-10},
                                      {"vss": float("nan"), "vlow": 4e-10, "vmid": 4e-10, "vhigh": 3e-10, "vdd": 3e-10}])
def test_missing_or_bad_arrivals_fail(arrivals):
    with pytest.raises(TuningError):
        curves.arrival_shares(arrivals)


def test_each_faster_level_stops_at_its_share_of_the_vss_arrival():
    shares = {"vss": 1.0, "vlow": 0.96, "vmid": 0.8, "vhigh": 0.72, "vdd": 0.7}
    deck = tuning.cell_deck(0.7, 1, 5, "", 0.35, 600e-12, 5e-12, shares)
    assert "tran 1e-12 6e-10 0 5e-12" in deck
    for level in ("vlow", "vmid", "vhigh", "vdd"):
        assert f"let value = arrival*{1.02 * min(1.0, 1.05 * shares[level]):.4f} + 20p" in deck
        assert f"tran 1e-12 $end_{level} 0 5e-12" in deck
    first = tuning.cell_deck(0.7, 1, 0, "", 0.35, 600e-12, 5e-12)
    assert first.count("let value = arrival*1.0200 + 20p") == 4


# ----------------------------------------------------------------------------
# transients that end at their edge
# ----------------------------------------------------------------------------
def test_arrival_stop_names_every_node_at_half_its_supply():
    assert tuning.arrival_stop([("tap1", 0.7)]) == "stop when v(tap1) > 0.35"
    assert tuning.arrival_stop([("tap1_low", 0.69), ("tap1_high", 0.71)]) == \
        "stop when v(tap1_low) > 0.345 when v(tap1_high) > 0.355"
    with pytest.raises(TuningError):
        tuning.arrival_stop([])


def test_every_transient_of_a_cell_deck_ends_at_the_measured_tap():
    deck = tuning.cell_deck(0.7, 1, 5, "", 0.35, 600e-12, 5e-12)
    control = deck[deck.index(".control"):]
    assert control.count("stop when") == 1
    assert control.index("stop when v(tap1) > 0.35") < control.index("tran ")
    copies = tuning.copies_deck([("_low", 0.69, 32), ("_high", 0.71, 32)], 0.35, 8, [0, 3], [1e-9, 6e-10],
                                {"vbn": 0.4}, 1.0)
    assert "stop when v(tap1_low) > 0.345 when v(tap1_high) > 0.355" in copies
    assert tuning.line_deck(0.7, 0, 0, 1.2e-9).count("stop when v(tap8) > 0.35") == 1


# ----------------------------------------------------------------------------
# fine-code operating points
# ----------------------------------------------------------------------------
BIAS_VALUES = {"vbn": 0.43, "xbias.kref": 0.349, **{f"xbias.up{bit}": 0.69 for bit in range(5)},
               "xbias.up5": 0.349, **{f"xbias.dn{bit}": 0.348 for bit in range(5)}, "xbias.dn5": 0.0}


def test_switch_nodes_follow_each_bit_of_the_code():
    values = tuning.switch_values(BIAS_VALUES, 0.7, 0b100001)
    assert values["xbias.up0"] == values["xbias.up5"] == 0.349
    assert values["xbias.dn0"] == values["xbias.dn5"] == 0.0
    for bit in range(1, 5):
        assert values[f"xbias.up{bit}"] == 0.7 and values[f"xbias.dn{bit}"] == 0.349
    assert values["vbn"] == 0.43
    low = tuning.switch_values(BIAS_VALUES, 0.7, 0)
    assert low["xbias.up5"] == 0.7 and low["xbias.dn5"] == 0.349
    assert BIAS_VALUES["xbias.up5"] == 0.349


@pytest.mark.parametrize("missing", ["xbias.kref", "xbias.up3", "xbias.dn0"])
def test_switch_nodes_need_every_node(missing):
    with pytest.raises(TuningError):
        tuning.switch_values({name: value for name, value in BIAS_VALUES.items() if name != missing}, 0.7, 5)


def test_fine_deck_gives_each_code_its_own_copy_and_switch_nodes():
    deck = tuning.fine_deck(0.7, 0.35, 2, BIAS_VALUES, range(4, 6))
    assert deck.count("bias_generator") == 2
    assert "vfine2_f04 fine2_f04 0 0.7" in deck and "vfine2_f05 fine2_f05 0 0.7" in deck
    assert "vfine0_f04 fine0_f04 0 0" in deck and "vfine0_f05 fine0_f05 0 0.7" in deck
    assert "+ v(xbias_f04.up2)=0.34900" in deck and "+ v(xbias_f04.dn2)=0.00000" in deck
    assert "+ v(xbias_f05.up1)=0.70000" in deck and "+ v(xbias_f05.dn1)=0.34900" in deck
    control = deck[deck.index(".control"):]
    assert control.count("\nop\n") == 1 and "option reltol=1e-5" in control
    assert 'echo "current_f04 = $&sink $&source" >> currents_c2.txt' in control
    assert "let sink = i(vdrain_n_f05)" in control
