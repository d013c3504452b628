# ----------------------------------------------------------------------------
# noise.py  Random jitter estimate from kicks and device noise
# ----------------------------------------------------------------------------
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import random_jitter  # noqa: E402
from blocks import BlockError  # noqa: E402
from random_jitter import NoiseError  # noqa: E402

LINE_LEVELS = ["spice/delay_line.sp"]
TOP_LEVELS  = ["spice/delay_line.sp", "spice/edge_combiner.sp"]

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
REF_HZ         = 1.2e9
PERIOD         = 1 / REF_HZ
CARRIER_HZ     = 4 * REF_HZ
CODES          = {"tt": (3, 9)}   # the loop bench's code at 1.2 GHz
OFFSET_LOW     = 10e3
OFFSET_HIGH    = 400e6
SOURCE_START   = 20e-12
EDGE           = 25e-12
SAMPLER        = 20e-15
A_RANGE        = (0.04, 0.15)

# running line that finds the lock voltage, the line slope and the bias sensitivities
SEARCH_STEP    = 5e-12     # reads the line 0.4 ps slow, which the slope and the kick run do not see
SEARCH_PERIODS = (8, 5, 4)  # at vmid, after a vctrl step, after a current step into vbn
VCTRL_STEP     = 20e-3
VBN_CURRENT    = 3e-6
SETTLED        = 1e-12     # largest change of the line delay over the last two periods of a segment

# kick run
KICK_STEP      = 2e-12
FIRST_PERIOD   = 1         # first period read; the driver's enable has passed its synchroniser by then
SETTLE_PERIODS = 5
LINE_CHARGE    = 2e-15     # the repeated kick read 0.875 of linear at 0.5 fC, 0.89 at 1 fC and 0.98 at 2 fC: some 0.05 ps of
                           # each reading does not scale with the kick
OUTPUT_CHARGE  = 0.06e-15
KICK_RAMP      = 0.5e-12   # corners of a kick, which hold the step under 1 ps across it
FLOOR_SHARE    = 0.1       # largest measurement floor against the largest shift of a class
LINEAR_SHARE   = 0.1

# Kick windows (ps) against the predicted tap edge of the kicked cell or output edge, from the start of the
# node's ramp to the quiet part after the next stage has switched.
MID_PHASES     = np.linspace(-200, 2.5, 10)   # the mid edge lies some 65 ps after the predicted tap edge; ending at
                                             # -20 ps left 10 to 11% of the peak at the late end
OUT_PHASES     = np.linspace(-150, 15, 11)
CHECK_INDEX    = 5         # mid phase whose kick is repeated at twice and at minus the charge
CHECKS         = {4: 2.0, 9: -1.0}   # places of the repeats in the mid plan

# The latch and driver windows reach back over the hold before each edge, where a weak keeper restores
# the node slowly, and are packed around the edge itself. Six kicks a class end with the line kicks; a
# seventh, further back over the hold, read under 3% of the peak and took one more period.
OUTPUT_KICKS   = [("latch_rise", "q", 3, [-23, -4, 4, 11, 19, 33]),
                  ("latch_fall", "q", 4, [0, 8, 13, 18, 23, 29]),
                  ("driver_fall", "xdriver.out_n", 7, [8, 16, 21, 26, 31, 37]),
                  ("driver_rise", "xdriver.out_n", 8, [-15, 3, 12, 19, 26, 34])]

# Line kicks go into cells 1 and 2 (mid) and 5 and 6 (out) by turns, and output kicks onto edges that
# no line kick reaches, because a kicked tap edge also changes the combiner's delay through its slope.
MID_CELLS      = (1, 2)
OUT_CELLS      = (5, 6)
FLOOR_CELLS    = (8,)      # cell 4 drives cell 5, whose out kicks reach it (0.19 ps at 1 fC)

# noise analysis
NOISE_SWEEP    = "dec 10 1k 10g"


class BenchError(Exception):
    pass




def source_edge(k):
    return SOURCE_START + EDGE / 2 + k * PERIOD


def code_bits(code, count):
    return " ".join(blocks.bits(code, count))


# ----------------------------------------------------------------------------
# running line: lock voltage, slope, bias sensitivities
# ----------------------------------------------------------------------------
def search_deck(vdd, coarse, band, vmid):
    settle, stepped, injected = SEARCH_PERIODS
    # steps come once the last edge of a segment has left tap 8
    step_at = source_edge(settle) + 0.3 * PERIOD
    inject_at = source_edge(settle + stepped) + 0.3 * PERIOD
    stop = source_edge(settle + stepped + injected) + 0.5 * PERIOD
    high = PERIOD / 2 - EDGE
    body = [f"vsupply vdd 0 {vdd}",
            f"vcontrol vctrl 0 pwl(0 {vmid:.6f} {step_at:.6e} {vmid:.6f} {step_at + 20e-12:.6e} "
            f"{vmid + VCTRL_STEP:.6f})",
            f"iinject 0 vbn pwl(0 0 {inject_at:.6e} 0 {inject_at + 20e-12:.6e} {VBN_CURRENT:.3e})",
            f"xbias vctrl vdd {code_bits(coarse, 2)} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
            f"vsource source 0 pulse(0 {vdd} {SOURCE_START:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {PERIOD:.6g})",
            f"rsource source line_in {blocks.SOURCE_OHMS}",
            "cw_line_in line_in 0 {1.0f*cap_scale*wire_scale}",
            "cw_vbn vbn 0 {2.0f*cap_scale*wire_scale}", "cw_vbp vbp 0 {2.0f*cap_scale*wire_scale}",
            f"xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {code_bits(band, 4)} vdd 0 "
            "delay_line"]
    body += [blocks.tap_loads(f"tap{tap}").strip() for tap in range(9)]
    body += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop:.6e} 0 {SEARCH_STEP:.3g}",
             "wrdata search.txt v(tap0) v(tap8) v(vbn) v(vbp)", ".endc"]
    return "\n".join(body)


def search(runner, coarse, band, vmid):
    """Settled running-line delay at vmid, after the vctrl step and after the vbn current step."""
    vdd = runner.vdd
    path = runner.folder / "search.txt"
    path.unlink(missing_ok=True)
    _, cpu = runner.run("search", search_deck(vdd, coarse, band, vmid), LINE_LEVELS)
    time, tap0, tap8, vbn, vbp = blocks.read_columns(path, 4)
    count = sum(SEARCH_PERIODS)
    starts = np.array([source_edge(k) for k in range(count)])
    entry = random_jitter.edge_table(random_jitter.crossings(time, tap0, vdd / 2), starts, PERIOD, PERIOD / 4,
                                     "tap0")
    arrival = random_jitter.edge_table(random_jitter.crossings(time, tap8, vdd / 2), starts, PERIOD,
                                       PERIOD / 4 + PERIOD, "tap8")
    delays = arrival - entry

    segments = []
    end = 0
    for length in SEARCH_PERIODS:
        end += length
        last, before = delays[end - 1], delays[end - 2]
        if abs(last - before) > SETTLED:
            raise BenchError(f"the running line has not settled by period {end}: {before * 1e12:.2f} then "
                             f"{last * 1e12:.2f} ps")
        window = (time >= source_edge(end - 1)) & (time < source_edge(end))
        segments.append({"delay": 0.5 * (last + before), "vbn": float(np.mean(vbn[window])),
                         "vbp": float(np.mean(vbp[window]))})
    at_mid, stepped, injected = segments
    print(f"running line: coarse {coarse}, band {band}, {count} edges at {PERIOD * 1e12:.1f} ps, largest step "
          f"{SEARCH_STEP * 1e12:.0f} ps: tap 0 to tap 8 " + " ".join(f"{d * 1e12:.1f}" for d in delays) + " ps")
    for name, segment in zip(("vmid", f"vmid + {VCTRL_STEP * 1e3:.0f} mV", f"{VBN_CURRENT * 1e6:.0f} uA into vbn"),
                             segments):
        print(f"running line at {name}: {segment['delay'] * 1e12:.2f} ps, vbn {segment['vbn']:.5f} V, "
              f"vbp {segment['vbp']:.5f} V")

    slope = (stepped["delay"] - at_mid["delay"]) / VCTRL_STEP
    moved_n = injected["vbn"] - stepped["vbn"]
    if abs(moved_n) < 0.2e-3 or abs(injected["vbp"] - stepped["vbp"]) > 0.2 * abs(moved_n):
        raise BenchError(f"the vbn current step moved vbn {moved_n * 1e3:.3f} mV and vbp "
                         f"{(injected['vbp'] - stepped['vbp']) * 1e3:.3f} mV")
    gain_n = (injected["delay"] - stepped["delay"]) / moved_n
    moved_p = stepped["vbp"] - at_mid["vbp"]
    if abs(moved_p) < 0.2e-3:
        raise BenchError(f"the vctrl step moved vbp only {moved_p * 1e3:.3f} mV")
    gain_p = (stepped["delay"] - at_mid["delay"] - gain_n * (stepped["vbn"] - at_mid["vbn"])) / moved_p
    lock = vmid + (PERIOD - at_mid["delay"]) / slope

    # running bias at the lock voltage, between the two settled points
    share = (lock - vmid) / VCTRL_STEP
    bias = {net: at_mid[net] + share * (stepped[net] - at_mid[net]) for net in ("vbn", "vbp")}
    print(f"line slope {slope * 1e9:.3f} ps/mV, delay against vbn {gain_n * 1e9:.3f} ps/mV and vbp "
          f"{gain_p * 1e9:.3f} ps/mV, line delay T at vctrl {lock:.4f} V (vbn {bias['vbn']:.5f} V, vbp "
          f"{bias['vbp']:.5f} V), cpu {cpu:.1f} s")
    return {"slope": slope, "gain_n": gain_n, "gain_p": gain_p, "lock": lock, **bias,
            "entry": float(np.mean(entry[-4:] - starts[-4:]))}


# ----------------------------------------------------------------------------
# phase detector pulse width
# ----------------------------------------------------------------------------
def pulse_width(runner, band, vbn, vbp):
    """Width of the up and dn pulses at zero offset, as in lock; the pump is on for this long each comparison."""
    vdd = runner.vdd
    first = 2e-9
    count = 3
    high = blocks.HIGH_TIME - blocks.DETECTOR_EDGE
    pulse = f"pulse(0 {vdd} {first - blocks.DETECTOR_EDGE / 2:.6e} {blocks.DETECTOR_EDGE:.3g} " \
            f"{blocks.DETECTOR_EDGE:.3g} {high:.4g} {PERIOD:.6g} {count})"
    body = [
        # supply ramp as in the detector block bench, whose operating point fails at ff
        f"vsupply vdd 0 pwl(0 0 0.5n {vdd})",
        f"vreset reset_n 0 pwl(0 0 {blocks.RESET_RELEASE:.4g} 0 {blocks.RESET_RELEASE + EDGE:.4g} {vdd})",
        f"vbias_n vbn 0 {vbn:.9f}", f"vbias_p vbp 0 {vbp:.9f}",
        f"vref sref 0 {pulse}", f"vfb sfb 0 {pulse}",
        f"rref sref ref_pd {blocks.GATE_OHMS}", f"rfb sfb fb_pd {blocks.GATE_OHMS}",
        "cw_ref ref_pd 0 {1.0f*cap_scale*wire_scale}", "cw_fb fb_pd 0 {1.0f*cap_scale*wire_scale}",
        f"xdetector ref_pd fb_pd reset_n vbn vbp {code_bits(band, 4)} up upb dn dnb late window vdd 0 "
        "phase_detector",
        *[f"cl_{net} {net} 0 {{1.15f*cap_scale}}" for net in ("up", "upb", "dn", "dnb")],
        *[f"cl_{net} {net} 0 {{2.0f*cap_scale}}" for net in ("late", "window")]]
    half = vdd / 2
    body += [f".meas tran up_width trig v(up) val={half} rise={count} targ v(up) val={half} fall={count}",
             f".meas tran dn_width trig v(dn) val={half} rise={count} targ v(dn) val={half} fall={count}",
             ".option method=trap", f".tran 1p {first + count * PERIOD:.6e} 0 {blocks.DETECTOR_STEP:.3g} uic"]
    text, cpu = runner.run("pulse_width", "\n".join(body))
    found = blocks.figures(text, ["up_width", "dn_width"])
    width = 0.5 * (found["up_width"] + found["dn_width"])
    if not 0 < width < PERIOD / 4:
        raise BenchError(f"pump pulses of {width * 1e12:.1f} ps at zero offset")
    print(f"phase detector: {count} comparisons at zero offset, up {found['up_width'] * 1e12:.1f} ps, "
          f"dn {found['dn_width'] * 1e12:.1f} ps, cpu {cpu:.1f} s")
    return width


# ----------------------------------------------------------------------------
# kick run
# ----------------------------------------------------------------------------
def mid_plan():
    """(phase, charge scale) of the mid kicks in plan order, with the checks of linearity put in."""
    plan = [(phase, 1.0) for phase in MID_PHASES]
    for index, scale in sorted(CHECKS.items()):
        plan.insert(index, (MID_PHASES[CHECK_INDEX], scale))
    return plan


def kick_plan(entry):
    """Kicks as (class, node, period, time, charge, place), place being the kicked cell or output edge. No
    quantity is kicked in two neighbouring periods, so each is read against its clean neighbours."""
    def tap(k, place):
        return source_edge(k) + entry + place * PERIOD / blocks.CELLS_IN_LINE

    kicks = []
    for index, (phase, scale) in enumerate(mid_plan()):
        k = SETTLE_PERIODS + index
        cell = MID_CELLS[index % 2]
        kicks.append(("mid", f"xline.xcell{cell}.mid", k, tap(k, cell) + phase * 1e-12, LINE_CHARGE * scale, cell))
    for index, phase in enumerate(OUT_PHASES):
        k = SETTLE_PERIODS + index
        cell = OUT_CELLS[index % 2]
        kicks.append(("out", f"xline.n{cell}", k, tap(k, cell) + phase * 1e-12, LINE_CHARGE, cell))
    for name, node, edge, phases in OUTPUT_KICKS:
        for index, phase in enumerate(phases):
            k = SETTLE_PERIODS + 2 * index
            kicks.append((name, node, k, tap(k, edge) + phase * 1e-12, OUTPUT_CHARGE, edge))
    return kicks


def kick_source(name, node, kicks):
    points = ["0 0"]
    for _, _, _, start, charge, _ in sorted(kicks, key=lambda kick: kick[3]):
        current = charge / (2 * KICK_RAMP)
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {current:.6e}",
                   f"{start + 2 * KICK_RAMP:.6e} {current:.6e}", f"{start + 3 * KICK_RAMP:.6e} 0"]
    return f"ikick_{name} 0 {node} pwl({' '.join(points)})"


KICK_NODES = [f"xline.xcell{cell}.mid" for cell in MID_CELLS] + [f"xline.n{cell}" for cell in OUT_CELLS] + \
             ["q", "xdriver.out_n"]


def kick_deck(vdd, coarse, band, vctrl, kicks, periods):
    high = PERIOD / 2 - EDGE
    body = [f"vsupply vdd 0 {vdd}", f"vcontrol vctrl 0 {vctrl:.6f}",
            f"xbias vctrl vdd {code_bits(coarse, 2)} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
            f"vsource source 0 pulse(0 {vdd} {SOURCE_START:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {PERIOD:.6g})",
            f"rsource source line_in {blocks.SOURCE_OHMS}",
            f"xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {code_bits(band, 4)} vdd 0 "
            "delay_line",
            "xtap0load tap0 tap0_pulse vdd 0 pulse_generator",
            "xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd q qb vdd 0 edge_combiner",
            "xdriver q vdd 0 clk_out vdd 0 output_driver",
            f"csampler clk_out 0 {SAMPLER:.3g}"]

    # wire loads of the top level
    body += [f"cw_{net} {net} 0 {{{load}f*cap_scale*wire_scale}}" for net, load in
             [("line_in", 1.0), ("vbn", 2.0), ("vbp", 2.0), ("q", 1.0), ("clk_out", 2.0), ("qb", 0.15),
              ("tap0_pulse", 0.15), ("vcp_n", 0.15), ("vcp_p", 0.15), ("vmid", 0.15), ("vlow", 0.15),
              ("vhigh", 0.15)] + [(f"tap{tap}", 1.0) for tap in range(9)]]

    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick[1], []).append(kick)
    body += [kick_source(f"k{index}", node, group) for index, (node, group) in enumerate(sorted(by_node.items()))]
    stop = source_edge(periods) + 0.3 * PERIOD
    probes = " ".join([f"v(tap{tap})" for tap in range(9)] + ["v(clk_out)"] + [f"v({node})" for node in KICK_NODES])
    body += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop:.6e} 0 {KICK_STEP:.3g}", f"wrdata kicks.txt {probes}", ".endc"]
    return "\n".join(body)


def kick_run(runner, coarse, band, vctrl, entry):
    vdd = runner.vdd
    kicks = kick_plan(entry)
    periods = max(kick[2] for kick in kicks) + 2
    path = runner.folder / "kicks.txt"
    path.unlink(missing_ok=True)
    _, cpu = runner.run("kicks", kick_deck(vdd, coarse, band, vctrl, kicks, periods), TOP_LEVELS)
    moments, line_delay = kick_analysis(path, vdd, entry, kicks, periods)
    print(f"kick run: {len(kicks)} kicks in {periods} periods at vctrl {vctrl:.4f} V, largest step "
          f"{KICK_STEP * 1e12:.0f} ps and {KICK_RAMP * 1e12:.1f} ps across each kick, cpu {cpu:.1f} s")
    if abs(line_delay - PERIOD) > 0.01 * PERIOD:
        raise BenchError(f"the kicked line runs at {line_delay * 1e12:.1f} ps, not T")
    return moments


def kick_analysis(path, vdd, entry, kicks, periods):
    """ISF moments of every kicked class and the line delay of the clean periods."""
    columns = blocks.read_columns(path, 10 + len(KICK_NODES))
    time = columns[0]
    waves = dict(zip([f"tap{tap}" for tap in range(9)] + ["clk_out"] + KICK_NODES, columns[1:]))

    first = FIRST_PERIOD
    starts = [source_edge(k) for k in range(first, periods)]
    taps = {}
    for tap in range(9):
        edges = random_jitter.crossings(time, waves[f"tap{tap}"], vdd / 2)
        taps[tap] = random_jitter.edge_table(edges, starts, PERIOD, entry + tap * PERIOD / blocks.CELLS_IN_LINE,
                                             f"tap{tap}")
    outputs = {}
    for edge in range(1, 9):
        clock = random_jitter.crossings(time, waves["clk_out"], vdd / 2, rising=edge % 2 == 1)
        outputs[edge] = random_jitter.following(clock, taps[edge], PERIOD / 8, f"clk_out edge {edge}")
    line_delay = float(np.mean((taps[8] - taps[0])[:SETTLE_PERIODS - first]))

    def quantity(kind, cell_or_edge):
        if kind in ("mid", "out"):
            return taps[cell_or_edge] - taps[cell_or_edge - 1]
        return outputs[cell_or_edge] - taps[cell_or_edge]

    def phase(node, start, falling):
        crossing = random_jitter.crossings(time, waves[node], vdd / 2, rising=not falling)
        centre = start + 1.5 * KICK_RAMP
        before = crossing[np.argmin(np.abs(crossing - (centre - PERIOD)))] + PERIOD
        after = crossing[np.argmin(np.abs(crossing - (centre + PERIOD)))] - PERIOD
        return centre - 0.5 * (before + after)

    falling = {"mid": True, "out": False, "latch_rise": False, "latch_fall": True, "driver_fall": True,
               "driver_rise": False}
    readings = {name: [] for name in falling}
    for kind, node, k, start, charge, place in kicks:
        shift = random_jitter.kick_shift(quantity(kind, place), k - first, f"{kind} kick in period {k}")
        readings[kind].append((phase(node, start, falling[kind]), shift, charge))

    # Floor: the same reduction on quantities that no kick reaches, or in periods with clean neighbours,
    # from two periods before the first kick, as the line is still settling before that.
    kicked = {(kind in ("mid", "out"), place, k) for kind, _, k, _, _, place in kicks}
    floors = {}
    for line, places in ((True, FLOOR_CELLS), (False, [kick[2] for kick in OUTPUT_KICKS])):
        found = []
        for place in places:
            clean = [k - first for k in range(max(first + 1, SETTLE_PERIODS - 2), periods - 1)
                     if not any((line, place, j) in kicked for j in (k - 1, k, k + 1))]
            if clean:
                found.append(random_jitter.floor_shift(quantity("mid" if line else "output", place), clean))
        if not found:
            raise BenchError(f"no clean {'line' if line else 'output'} quantity to read the floor from")
        floors["line" if line else "output"] = max(found)

    # linearity on the repeated mid kick
    mid_readings = readings["mid"]
    reference = mid_readings[mid_plan().index((MID_PHASES[CHECK_INDEX], 1.0))][1]
    ratios = [random_jitter.linearity(reference, mid_readings[index][1], scale, LINEAR_SHARE,
                                      f"mid kick at {MID_PHASES[CHECK_INDEX]:.0f} ps")
              for index, scale in CHECKS.items()]
    readings["mid"] = [reading for index, reading in enumerate(mid_readings) if index not in CHECKS]

    moments = {}
    for kind, values in readings.items():
        phases, shifts, charges = (np.array(column) for column in zip(*values))
        phases, isf = random_jitter.sensitivity(phases, shifts, charges, falling[kind], kind)
        print(f"ISF {kind:<12} phase " + " ".join(f"{p * 1e12:6.1f}" for p in phases) + " ps")
        print(f"ISF {kind:<12} value " + " ".join(f"{v * 1e-3:6.3f}" for v in isf) + " ps/fC")
        group = "line" if kind in ("mid", "out") else "output"
        peak = np.max(np.abs(shifts))
        if floors[group] > FLOOR_SHARE * peak:
            raise BenchError(f"{kind}: measurement floor {floors[group] * 1e12:.4f} ps against a largest shift of "
                             f"{peak * 1e12:.3f} ps")
        moments[kind] = random_jitter.isf_moments(phases, isf, PERIOD, kind)
        print(f"ISF {kind:<12} rms {moments[kind][0] * 1e-3:.4f}, mean {moments[kind][1] * 1e-3:+.4f} ps/fC over "
              f"the period, largest shift {peak * 1e12:.3f} ps")
    print(f"kicks: line delay {line_delay * 1e12:.2f} ps against T {PERIOD * 1e12:.2f} ps in the clean periods, "
          f"floor {floors['line'] * 1e12:.4f} ps on the line and {floors['output'] * 1e12:.4f} ps on the combiner "
          f"and driver, kick at {MID_PHASES[CHECK_INDEX]:.0f} ps scaled by 2 and -1 read {ratios[0]:.3f} and "
          f"{ratios[1]:.3f} of linear")
    return moments, line_delay


# ----------------------------------------------------------------------------
# device noise
# ----------------------------------------------------------------------------
def noise_decks(vdd, coarse, band, vctrl, vbn, vbp, gain_n, gain_p):
    """Decks of .noise at the bias points, each with the outputs it analyses; small decks find their operating
    points in a fraction of the time that one deck of every part takes."""
    half = vdd / 2
    bands = code_bits(band, 4)
    supply = [f"vsupply vdd 0 {vdd}", f"vcontrol vctrl 0 dc {vctrl:.6f} ac 1"]
    bias = f"xbias vctrl vdd {code_bits(coarse, 2)} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator"
    held = [f"vbias_n nbias 0 {vbn:.6f}", f"vbias_p pbias 0 {vbp:.6f}"]
    decks = {
        # bias generator at the lock point, loaded by a resting line, read as line delay
        "bias": (supply + [bias, "cw_vbn vbn 0 {2.0f*cap_scale*wire_scale}",
                           "cw_vbp vbp 0 {2.0f*cap_scale*wire_scale}",
                           f"xline 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp {bands} vdd 0 delay_line",
                           f"bdelay delay 0 v = {gain_n:.6e}*v(vbn) + {gain_p:.6e}*v(vbp)"], ["delay"]),

        # starved stages at their conducting phase, on the bias point held still
        "cells": (supply + held + [
            f"xfall vdd fall_out fall_tap nbias pbias {bands} vdd 0 delay_cell",
            f"vforce_mid xfall.mid 0 {half}", "hsense_mid sense_mid 0 vforce_mid 1",
            f"xrise vdd rise_out rise_tap nbias pbias {bands} vdd 0 delay_cell",
            f"vforce_out rise_out 0 {half}", "hsense_out sense_out 0 vforce_out 1"], ["sense_mid", "sense_out"]),

        # q rising on the latch pull-up, q falling on a reset pull-down against it
        "latch": (supply + [
            "xlatch_rise 0 0 0 0 0 0 0 0 vdd latch_rise_q latch_rise_qb vdd 0 set_reset_latch",
            f"vforce_latch_rise latch_rise_q 0 {half}", "vhold_latch_rise latch_rise_qb 0 0",
            "hsense_latch_rise sense_latch_rise 0 vforce_latch_rise 1",
            "xlatch_fall 0 0 0 0 vdd 0 0 0 vdd latch_fall_q latch_fall_qb vdd 0 set_reset_latch",
            f"vforce_latch_fall latch_fall_q 0 {half}", "vhold_latch_fall latch_fall_qb 0 0",
            "hsense_latch_fall sense_latch_fall 0 vforce_latch_fall 1"], ["sense_latch_rise", "sense_latch_fall"]),

        # driver gate with the enable passed
        "driver": (supply + [
            "xdriver_fall vdd vdd 0 driver_fall_out vdd 0 output_driver",
            f"vforce_driver_fall xdriver_fall.out_n 0 {half}", f"vhold_driver_fall xdriver_fall.enable_sync 0 {vdd}",
            "hsense_driver_fall sense_driver_fall 0 vforce_driver_fall 1",
            "xdriver_rise 0 vdd 0 driver_rise_out vdd 0 output_driver",
            f"vforce_driver_rise xdriver_rise.out_n 0 {half}", f"vhold_driver_rise xdriver_rise.enable_sync 0 {vdd}",
            "hsense_driver_rise sense_driver_rise 0 vforce_driver_rise 1",
            f"cl_driver_fall driver_fall_out 0 {SAMPLER:.3g}", f"cl_driver_rise driver_rise_out 0 {SAMPLER:.3g}"],
            ["sense_driver_fall", "sense_driver_rise"]),

        # pump with up and dn on, into vctrl held at the lock point
        "pump": (supply + [bias, "xpump vdd 0 vdd 0 pump_out vcp_n vcp_p vdd 0 0 0 vmid vlow vhigh vdd 0 charge_pump",
                           f"vforce_pump pump_out 0 {vctrl:.6f}", "hsense_pump sense_pump 0 vforce_pump 1"],
                 ["sense_pump"]),
    }
    result = {}
    for name, (body, outputs) in decks.items():
        lines = body + [".option sparse itl1=500 gminsteps=20", ".control", "set wr_singlescale"]
        for index, output in enumerate(outputs):
            lines += [f"noise v({output}) vcontrol {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                      f"wrdata noise_{output}.txt onoise_spectrum"]
        result[name] = ("\n".join(lines + [".endc"]), outputs)
    return result


def device_noise(runner, coarse, band, vctrl, vbn, vbp, gain_n, gain_p):
    decks = noise_decks(runner.vdd, coarse, band, vctrl, vbn, vbp, gain_n, gain_p)
    for _, outputs in decks.values():
        for output in outputs:
            (runner.folder / f"noise_{output}.txt").unlink(missing_ok=True)

    def one(name):
        text, cpu = runner.run(f"noise_{name}", decks[name][0], LINE_LEVELS if name == "bias" else ())
        if "Using SPARSE" not in text or "KLU" in text:
            raise BenchError(f"noise_{name} did not run on the default sparse solver")
        return cpu

    with ThreadPoolExecutor(2) as pool:
        cpu = sum(pool.map(one, decks))
    spectra = {}
    for _, outputs in decks.values():
        for output in outputs:
            spectra[output.removeprefix("sense_")] = random_jitter.read_spectrum(runner.folder / f"noise_{output}.txt")
    print(f"noise: {len(decks)} decks of .noise at the lock point ({NOISE_SWEEP}), line stages at vdd/2 on the "
          f"bias generator's vbn and vbp, sparse solver, cpu {cpu:.1f} s")
    return spectra


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def main():
    env = blocks.environment("noise")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise BenchError(f"no loop code is known at {corner}; the noise row runs at {', '.join(CODES)}")
    coarse, band = CODES[corner]
    runner = blocks.Runner(env, folder)
    vdd = runner.vdd
    print(f"noise bench at {corner}: random jitter of clk_out at {CARRIER_HZ / 1e9:g} GHz ({REF_HZ / 1e9:g} GHz "
          f"reference), coarse {coarse} band {band}, integrated from {OFFSET_LOW / 1e3:g} kHz to "
          f"{OFFSET_HIGH / 1e6:g} MHz")
    print("ngspice devices are silent in transient and ngspice has no periodic noise analysis, so this figure is "
          "an estimate: impulse sensitivities from charge kicks in a noiseless transient, times device noise "
          "densities from .noise at the bias points of the cycle, shaped by a first-order loop model")

    grid = np.array([vdd * fraction for fraction in blocks.GRID_FRACTIONS])
    levels, _ = blocks.bias_table(runner, grid, (coarse,))
    found = search(runner, coarse, band, levels["vmid"])
    lock = found["lock"]
    if not levels["vlow"] < lock < levels["vhigh"]:
        raise BenchError(f"coarse {coarse} band {band} reaches T at {lock:.4f} V, outside vlow to vhigh")
    vbn, vbp = found["vbn"], found["vbp"]

    # loop gain on the chosen code
    pump, _, _ = blocks.pump_curves(runner, grid, (coarse,))
    current = 0.5 * float(np.interp(lock, grid, pump[coarse][0]) + np.interp(lock, grid, pump[coarse][1]))
    capacitance = blocks.loop_capacitance(runner, levels)[band]
    gain = current * abs(found["slope"]) / capacitance
    print(f"loop gain: Icp {current * 1e6:.2f} uA at {lock:.4f} V, line slope {found['slope'] * 1e9:.3f} ps/mV, "
          f"C {capacitance * 1e15:.1f} fF, a = {gain:.4f} per comparison, bandwidth "
          f"{gain * REF_HZ / (2 * np.pi) / 1e6:.1f} MHz, expected {A_RANGE[0]} to {A_RANGE[1]}")
    if not A_RANGE[0] <= gain <= A_RANGE[1]:
        raise BenchError(f"loop gain {gain:.4f} lies outside {A_RANGE[0]} to {A_RANGE[1]}")

    width = pulse_width(runner, band, vbn, vbp)
    spectra = device_noise(runner, coarse, band, lock, vbn, vbp, found["gain_n"], found["gain_p"])
    moments = kick_run(runner, coarse, band, lock, found["entry"])

    # timing densities of the period-mean output edge
    grid_hz = random_jitter.offset_grid(OFFSET_LOW, OFFSET_HIGH)
    parts = {}
    for name in [name for name in spectra if name not in ("delay", "pump")]:
        frequency, density = spectra[name]
        white, flicker = random_jitter.split_spectrum(frequency, density, name)
        parts[name] = (white, random_jitter.at_frequencies(frequency, flicker, grid_hz))
        print(f"noise {name:<12} white {np.sqrt(white):.3e} A/rtHz, at 10 kHz "
              f"{float(np.interp(np.log(1e4), np.log(frequency), density)):.3e} A/rtHz")
    line = random_jitter.line_weight(grid_hz, gain, REF_HZ)
    thermal = np.zeros(len(grid_hz))
    flicker = np.zeros(len(grid_hz))
    for kind in ("mid", "out"):
        white_part, flicker_part = random_jitter.window_psd(parts[kind][0], parts[kind][1], moments[kind], PERIOD)
        thermal += line * white_part
        flicker += line * flicker_part
    classes = {"line_thermal": thermal, "line_flicker": flicker}

    white_weight, flicker_weight = random_jitter.edge_weights(4)
    for group in ("latch", "driver"):
        total = np.zeros(len(grid_hz))
        for kind in (f"{group}_rise", f"{group}_fall"):
            white_part, flicker_part = random_jitter.window_psd(parts[kind][0], parts[kind][1], moments[kind], PERIOD)
            total += white_weight * white_part + flicker_weight * flicker_part
        classes["combiner" if group == "latch" else "driver"] = total

    # The pump's replica loop peaks near 300 MHz, so its density has no flat band to split off. All of it is
    # weighted as white noise sampled for the pulse width, which overstates its flicker part.
    frequency, density = spectra["pump"]
    pump_density = random_jitter.at_frequencies(frequency, density ** 2, grid_hz)
    pump_delay = random_jitter.pump_delay_psd(pump_density, 0.0, width, PERIOD, current)
    classes["pump"] = random_jitter.pump_weight(grid_hz, gain, REF_HZ) * pump_delay

    frequency, density = spectra["delay"]
    bias_delay = random_jitter.at_frequencies(frequency, density ** 2, grid_hz)
    classes["bias"] = random_jitter.bias_weight(grid_hz, gain, REF_HZ) * bias_delay
    order = ["line_thermal", "line_flicker", "pump", "bias", "combiner", "driver"]
    classes = {name: classes[name] for name in order}
    random_jitter.write_results(folder / "phase_noise.txt", grid_hz, classes, CARRIER_HZ)

    figures = {f"rj_{name}_ps": random_jitter.integrated_rms(grid_hz, psd) * 1e12 for name, psd in classes.items()}
    figures["rj_rms_ps"] = random_jitter.integrated_rms(grid_hz, sum(classes.values())) * 1e12
    figures["loop_gain_a"] = gain
    figures["pump_width_ps"] = width * 1e12
    figures["cpu_s"] = runner.cpu_s + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"phase noise by source written to {folder / 'phase_noise.txt'}; the rms figures below are estimates, "
          "not the jitter of a noisy simulation")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, NoiseError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
