# ----------------------------------------------------------------------------
# offset.py  Static phase error and lock window under mismatch, ten seeds
# ----------------------------------------------------------------------------
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "loop"))
import blocks  # noqa: E402
import charge  # noqa: E402
import draws  # noqa: E402

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
SEEDS            = draws.SEEDS
REF_GHZ          = 1.2
SOURCE_OHMS      = 50
REF_EDGE         = 30e-12
ARM_TIME         = 20e-12
REF_FALL         = 100e-12    # first falling ref edge, which opens the line gate
ENABLE_EDGE      = 60e-12     # a short tap-0 pulse whose fall sets the canceller's enable
ENABLE_HIGH      = 100e-12
FIRST_EDGE       = 400e-12    # tap-0 edge of the first comparison
CYCLE_BEFORE     = 0.7        # a cycle is read from this share of a period before its tap-0 edge
WINDOW_READ      = 0.25       # share of a period after the tap-0 edge at which window is read
MAX_STEP         = 2e-12
SWEEP_OFFSETS    = (-6e-12, 6e-12)
LEAD_CYCLES      = 1          # the first comparison after the detector reset reads 0.2 ps apart and is dropped
HOLD_CYCLES      = 1          # comparisons read at each offset
CHECK_TOLERANCE  = 0.5e-12    # a check run this near the interpolated zero ends the search
CHECK_RUNS       = 3
SEARCH_LIMIT     = 60e-12
PARALLEL         = 2
TEST_SHIFT       = 0.05       # delvtrand of the model check

# operating point from a transient with the supplies ramped; it only seeds
# each run's own operating point, which came out the same from a 2 ps step
RAMP_STEP        = 4e-12      # 5 and 10 ps stall at ff
RAMP_FALLBACK    = 2e-12
RAMP_STOP        = 10e-9
RAMP_TIME        = 3e-9

# settled control voltage: single edges through the nominal line on its bias generator
LINE_START       = 20e-12
LINE_EDGE        = 25e-12
LINE_STEP        = 4e-12
LINE_TOLERANCE   = 2e-12      # tap 0 to tap 8 against T
LINE_FIRST_MOVE  = 30e-3      # second control voltage, from vmid toward T
LINE_RUNS        = 5
LINE_LEVELS      = ["spice/delay_line.sp"]

# lock window
WINDOW_MARGIN    = 2e-12      # each seed must read inside this far either side of its own e0
READ_MARGIN      = WINDOW_MARGIN + CHECK_TOLERANCE   # read either side of the check, which lies this near e0
WINDOW_SIGMAS    = 3
WINDOW_CAP       = 0.02       # share of T
SWEEP_FROM       = 0.010      # the nominal window edges are swept over this span of T
SWEEP_TO         = 0.026
DETECTOR_FIRST   = 2.0e-9     # detector alone: first comparison, after the power-up and the reset release
DETECTOR_RESET   = 1.0e-9
DETECTOR_PERIOD  = 0.6e-9
DETECTOR_HIGH    = 250e-12
DETECTOR_EDGE    = 20e-12
DETECTOR_LEAD    = 0.3        # a comparison is read from this share of a period before its ref_pd edge
DETECTOR_READ    = 0.6        # and its window this share after
NOMINAL_STEP     = 1e-12
COARSE_STEPS     = 4          # nominal steps between the readings of the first window sweep
SEED_BELOW       = 3e-12      # each seed's edges, swept across the nominal edge in 1 ps steps
SEED_ABOVE       = 3e-12
SEED_STEP        = 1e-12
EDGES_VARIABLE   = "HALM_WINDOW_EDGES"   # set to 1 for the detector edges of every seed

# The loop bench's codes at 1.2 GHz, with the tap edges (0 to 100%, 1.25
# times the 10 to 90% time) and high time of its runs, and the codes that the
# band search rule picks at 0.8 GHz on the tuning bench's curves.
SLOW_GHZ = 0.8
CORNERS = {
    #       coarse band  slow code  tap edge  tap high
    "tt": (3,     9,    (3, 15),   13e-12,   398e-12),
    "ss": (3,     3,    (3, 8),    19e-12,   382e-12),
    "ff": (2,     13,   (1, 13),   9.4e-12,  407e-12),
}

# Flip-point sigma over the seeds from the seeds' detector edges, which CI
# leaves out; a run with HALM_WINDOW_EDGES=1 uses its own.
WINDOW_SIGMA = {
    "ss": (0.955e-12, "make window-sigma of commit dc5905a"),
    "ff": (0.702e-12, "make window-sigma of commit dc5905a"),
}

# the slow corner's code, which the mismatch bench compares with its own
COARSE, BAND = CORNERS["ss"][:2]

INSTANCES = [("xcanceller", "first_edge_canceller"), ("xdetector", "phase_detector"), ("xpump", "charge_pump"),
             ("xbias", "bias_generator"), ("xloopcap", "loop_capacitor")]
NAMES = ["hold", "ref_pd", "fb_pd", "window"]


# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------
class BenchError(Exception):
    pass


class Setting:
    def __init__(self, corner, vctrl=None):
        if corner not in CORNERS:
            raise BenchError(f"no loop code for corner {corner} (known: {', '.join(CORNERS)})")
        self.coarse, self.band, self.slow_code, self.tap_edge, self.tap_high = CORNERS[corner]
        self.vctrl = vctrl


# ----------------------------------------------------------------------------
# model check
# ----------------------------------------------------------------------------
def model_check(runner):
    """delvtrand must lower the threshold magnitude of both device types by its own value, or the draws
    would be silently void."""
    vdd = runner.vdd
    body = [f"vgate_n gate_n 0 0", f"vgate_p gate_p 0 {vdd}", f"vsupply vdd 0 {vdd}"]
    for name, shift in (("zero", 0.0), ("plus", TEST_SHIFT)):
        body += [f"vdrain_n_{name} drain_n_{name} 0 {vdd}",
                 f"Nn_{name} drain_n_{name} gate_n 0 0 nmos_lvt l=20n nfin=2 delvtrand={shift}",
                 f"vdrain_p_{name} drain_p_{name} 0 0",
                 f"Np_{name} drain_p_{name} gate_p vdd vdd pmos_lvt l=20n nfin=2 delvtrand={shift}"]
    body += [".control", "set numdgt=10", f"dc vgate_n 0 {vdd} 0.5m",
             "meas dc nmos_zero find v(gate_n) when i(vdrain_n_zero)=-1u",
             "meas dc nmos_plus find v(gate_n) when i(vdrain_n_plus)=-1u",
             f"dc vgate_p {vdd} 0 -0.5m",
             "meas dc pmos_zero find v(gate_p) when i(vdrain_p_zero)=1u",
             "meas dc pmos_plus find v(gate_p) when i(vdrain_p_plus)=1u", ".endc"]
    text, _ = runner.run("model_check", "\n".join(body))
    found = blocks.figures(text, ["nmos_zero", "nmos_plus", "pmos_zero", "pmos_plus"])
    nmos = found["nmos_plus"] - found["nmos_zero"]
    pmos = found["pmos_zero"] - found["pmos_plus"]
    print(f"model check: delvtrand = +{TEST_SHIFT * 1e3:.0f} mV moves the gate voltage at 1 uA by "
          f"{nmos * 1e3:+.2f} mV (nmos) and |vgs| by {pmos * 1e3:+.2f} mV (pmos); a positive draw lowers "
          "the threshold magnitude of both")
    for kind, moved in (("nmos", nmos), ("pmos", pmos)):
        if abs(moved + TEST_SHIFT) > 0.02 * TEST_SHIFT:
            raise BenchError(f"delvtrand of {TEST_SHIFT} V moves the {kind} threshold by {moved * 1e3:+.2f} mV")


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def schedule(offsets):
    """Tap-0 edge times of the comparisons, tap 8 following each by its offset."""
    period = 1e-9 / REF_GHZ
    return FIRST_EDGE + period * np.arange(len(offsets)), np.asarray(offsets, float)


def ramp(edges, highs, vdd, edge_time):
    points = ["0 0"]
    for edge, high in zip(edges, highs):
        points += [f"{(edge - edge_time / 2) * 1e12:.4f}p 0", f"{(edge + edge_time / 2) * 1e12:.4f}p {vdd}",
                   f"{(edge + high - edge_time / 2) * 1e12:.4f}p {vdd}", f"{(edge + high + edge_time / 2) * 1e12:.4f}p 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(names, offsets, vdd, analysis, setting):
    if setting.vctrl is None:
        raise BenchError("no control voltage to hold vctrl at")
    period = 1e-9 / REF_GHZ
    edges, offsets = schedule(offsets)
    tap0 = np.concatenate([[ENABLE_EDGE], edges])
    highs = np.concatenate([[ENABLE_HIGH], np.full(len(edges), setting.tap_high)])
    band, coarse = setting.band, setting.coarse
    ones = ["en", "pump_en"] + [f"coarse{bit}" for bit in range(2) if coarse >> bit & 1] + \
           [f"band{bit}" for bit in range(4) if band >> bit & 1]
    zeros = ["ref_lost", "preset_mid", "preset_fast", "preset_slow"] + \
            [f"coarse{bit}" for bit in range(2) if not coarse >> bit & 1] + \
            [f"band{bit}" for bit in range(4) if not band >> bit & 1]
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vhold vctrl 0 {setting.vctrl:.6f}",
        f"varm arm 0 pwl(0 0 {ARM_TIME * 1e12:.0f}p 0 {(ARM_TIME + REF_EDGE) * 1e12:.0f}p {vdd})",
        f"vref source 0 pulse({vdd} 0 {REF_FALL - REF_EDGE / 2:.4g} {REF_EDGE:.3g} {REF_EDGE:.3g} "
        f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
        f"rref source ref {SOURCE_OHMS}",
        f"vtap0 tap0 0 {ramp(tap0, highs, vdd, setting.tap_edge)}",
        f"vtap8 tap8 0 {ramp(edges + offsets, np.full(len(edges), setting.tap_high), vdd, setting.tap_edge)}",
        *[f"v{net} {net} 0 {vdd}" for net in ones],
        *[f"v{net} {net} 0 0" for net in zeros],
        "",
        f"xcanceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd 0 {names['xcanceller']}",
        f"xbias vctrl en coarse0 coarse1 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 {names['xbias']}",
        f"xdetector ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3 up upb dn dnb late window vdd 0 "
        f"{names['xdetector']}",
        f"xpump up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid preset_fast preset_slow vmid vlow vhigh vdd 0 "
        f"{names['xpump']}",
        f"xloopcap vctrl band0 band1 band2 band3 0 {names['xloopcap']}",
        "",
        # The taps also drive a pulse generator each in the top level.
        blocks.tap_loads("tap0").strip(), blocks.tap_loads("tap8").strip(),
        *[f"cw_{net} {net} 0 {{2.0f*cap_scale*wire_scale}}" for net in ("ref", "vctrl", "vbn", "vbp")],
        *[f"cw_{net} {net} 0 {{1.0f*cap_scale*wire_scale}}"
          for net in ("line_in", "ref_pd", "fb_pd", "late", "window", "arm", "pump_en", "ref_lost")],
        *[f"cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}"
          for net in ("pd_reset_n", "up", "upb", "dn", "dnb", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh")],
        "",
        # At ff the seeds' operating points reach their nodeset only with a
        # shunt on every node, because gate-load and keeper nodes leave the
        # matrix singular. It draws 70 pA at most.
        ".option rshunt=1e10",
        *analysis,
    ]
    return "\n".join(lines), edges


def operating_point(runner, names, netlist, setting):
    """Node voltages of the nominal circuit at the start of a run, as .nodeset lines. Every run starts from
    them because the operating point from scratch takes about 3000 iterations, and from them under ten."""
    dump = runner.folder / "operating_point.txt"
    if dump.exists():
        dump.unlink()

    # Gmin and source stepping fail at ff (-40 C), and so does ngspice's own
    # transient fallback, so the point is taken from a supply ramp.
    for step in (RAMP_STEP, RAMP_FALLBACK):
        start = f"optran 0 0 0 {step:.3g} {RAMP_STOP:.3g} {RAMP_TIME:.3g}"
        body, _ = deck(names, [], runner.vdd, [".control", "set numdgt=12", start, "op", f"print all > {dump.name}",
                                               ".endc"], setting)
        try:
            runner.run("operating_point", body, levels=[str(netlist)])
            break
        except blocks.BlockError as error:
            if step == RAMP_FALLBACK or "op failed" not in str(error).lower():
                raise
            print(f"operating point: the supply ramp at a {step * 1e12:g} ps step failed, run again at "
                  f"{RAMP_FALLBACK * 1e12:g} ps")
    nodes = charge.node_voltages(dump)
    path = runner.folder / "nodeset.spice"
    path.write_text("".join(f".nodeset v({name})={value:.9g}\n" for name, value in nodes.items()))
    print(f"operating point: {len(nodes)} node voltages of the nominal circuit from a {RAMP_TIME * 1e9:.0f} ns "
          f"supply ramp at a {step * 1e12:g} ps step, kept as .nodeset for every run")
    return path


def measure_run(runner, label, names, netlists, offsets, setting):
    """Charge into vctrl of every comparison after the lead ones, the window reading after each, and the edge
    offset at the detector inputs."""
    vdd = runner.vdd
    period = 1e-9 / REF_GHZ
    waves = runner.folder / f"{label}.txt"
    if waves.exists():
        waves.unlink()
    edges, _ = schedule(offsets)
    stop = edges[-1] + (1 - CYCLE_BEFORE) * period + 20e-12
    analysis = [".option method=trap", f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
                ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
                f"wrdata {waves.name} i(vhold) v(ref_pd) v(fb_pd) v(window)", ".endc"]
    body, edges = deck(names, offsets, vdd, analysis, setting)
    _, cpu = runner.run(label, body, levels=[str(path) for path in netlists])
    found = charge.read_run(waves, NAMES)
    time = found["time"]
    edges = edges[LEAD_CYCLES:]
    starts = edges - CYCLE_BEFORE * period
    charge.check_comparisons(time, found["ref_pd"], found["fb_pd"], starts, period, vdd)

    # A source's current is positive into its positive node, which is vctrl.
    charges = charge.cycle_charges(time, found["hold"], starts, period)
    window = charge.logic_flags(time, found["window"], edges + WINDOW_READ * period, vdd)
    inputs = charge.input_offsets(time, found["ref_pd"], found["fb_pd"], starts, period, vdd)
    return charges, window, cpu, inputs


def case_netlist(runner, text, case):
    label = case or "nominal"
    netlist_text, names, record = draws.write(text, INSTANCES, case)
    netlist = runner.folder / f"cells_{label}.spice"
    netlist.write_text(netlist_text)
    if case is not None:
        (runner.folder / f"draws_{label}.txt").write_text(
            "".join(f"{path} {model} {fins:g} {shift:.6g}\n" for path, model, fins, shift in record))
    return netlist, names


# ----------------------------------------------------------------------------
# one case
# ----------------------------------------------------------------------------
def run_case(runner, text, case, nodeset, setting, reads=False):
    """Zero of the pump charge against tap-8 offset for one seed (None for no mismatch): e0 in seconds, the
    charge slope, the window reading at e0, and the canceller's skew (detector-input offset minus tap offset).
    With reads, each check run goes on to read the window READ_MARGIN either side of its check offset, so that
    the accepted check also gives the seed's window either side of its e0."""
    label = case or "nominal"
    netlist, names = case_netlist(runner, text, case)

    offsets = [SWEEP_OFFSETS[0]] * LEAD_CYCLES + [x for x in SWEEP_OFFSETS for _ in range(HOLD_CYCLES)]
    charges, _, cpu, inputs = measure_run(runner, f"{label}_sweep", names, [netlist, nodeset], offsets, setting)
    swept, means, _ = charge.offset_charges(offsets[LEAD_CYCLES:], charges)
    skews = list(inputs - np.asarray(offsets[LEAD_CYCLES:]))
    points = list(zip(swept, means))
    gain = charge.slope(swept, means)
    guess = charge.fitted_zero(swept, means)
    notes = ["sweep " + ", ".join(f"{x * 1e12:+.1f} ps {q * 1e15:+.4f} fC" for x, q in points)]

    for attempt in range(CHECK_RUNS):
        if abs(guess) > SEARCH_LIMIT:
            raise BenchError(f"{label}: zero guessed at {guess * 1e12:+.1f} ps, beyond {SEARCH_LIMIT * 1e12:.0f} ps")
        check = round(guess * 1e15) / 1e15
        offsets = [check] * (LEAD_CYCLES + HOLD_CYCLES)
        if reads:
            offsets += [check - READ_MARGIN, check + READ_MARGIN]
        charges, window, spent, inputs = measure_run(runner, f"{label}_check{attempt + 1}", names,
                                                     [netlist, nodeset], offsets, setting)
        cpu += spent
        skews += list(inputs[:HOLD_CYCLES] - check)
        residual = float(np.mean(charges[:HOLD_CYCLES]))
        held = window[:HOLD_CYCLES]
        points.append((check, residual))
        notes.append(f"check at {check * 1e12:+.2f} ps {residual * 1e15:+.4f} fC, window " + "".join(map(str, held)))
        if np.any([q <= 0 for _, q in points]) and np.any([q >= 0 for _, q in points]):
            found = charge.zero(*zip(*points))
            if abs(found - check) <= CHECK_TOLERANCE:
                inside = int(np.all(held == 1))
                skew = float(np.mean(skews))
                result = {"e0": found, "slope": gain, "window": inside, "skew": skew}
                if reads:
                    result["reads"] = (int(window[HOLD_CYCLES]), int(window[HOLD_CYCLES + 1]))
                    notes.append(f"window at {(check - READ_MARGIN) * 1e12:+.2f} and {(check + READ_MARGIN) * 1e12:+.2f}"
                                 f" ps reads {result['reads'][0]}/{result['reads'][1]}")
                print(f"{label}: {'; '.join(notes)}; e0 {found * 1e12:+.2f} ps, slope {gain * 1e3:.4f} fC/ps, "
                      f"window {'inside' if inside else 'OUTSIDE'}, canceller skew {skew * 1e12:+.2f} ps, "
                      f"cpu {cpu:.1f} s", flush=True)
                return result
        guess = charge.next_offset(*zip(*points), CHECK_TOLERANCE / 2)
    raise BenchError(f"{label}: no check run within {CHECK_TOLERANCE * 1e12:.1f} ps of a bracketed zero "
                     f"({'; '.join(notes)})")


# ----------------------------------------------------------------------------
# settled control voltage
# ----------------------------------------------------------------------------
def line_cells(text):
    """Schematic files of the line's leaf cells that the run's netlist lacks, so that the bench can run the line
    whatever cells its configuration lists."""
    known = draws.parse(text)
    return [f"spice/{cell}.sp" for cell in ("delay_cell",) if cell not in known]


def line_deck(vdd, coarse, band, vctrl, period):
    """One rising edge into the resting nominal line on the bias generator at fine code 32, every tap loaded as
    in halm_top."""
    taps = " ".join(f"tap{tap}" for tap in range(9))
    stop = LINE_START + LINE_EDGE + 1.3 * period + 100e-12
    half = vdd / 2
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        f"xbias vctrl vdd {' '.join(blocks.bits(coarse, 2))} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh "
        "vqlow vqhigh vdd 0 bias_generator",
        f"vsource source 0 pwl(0 0 {LINE_START:.4g} 0 {LINE_START + LINE_EDGE:.4g} {vdd})",
        f"rsource source line_in {SOURCE_OHMS}",
        f"xline line_in {taps} vbn vbp {' '.join(blocks.bits(band))} vdd 0 delay_line",
        *[blocks.tap_loads(f"tap{tap}").strip() for tap in range(9)],
        *[f"cw_{net} {net} 0 {{2.0f*cap_scale*wire_scale}}" for net in ("vctrl", "vbn", "vbp")],
        *[f"cw_{net} {net} 0 {{1.0f*cap_scale*wire_scale}}" for net in ("line_in",)],
        *[f"cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}"
          for net in ("vcp_n", "vcp_p", "vmid", "vlow", "vhigh", "vqlow", "vqhigh")],
        f".meas tran delay trig v(tap0) val={half} rise=1 targ v(tap8) val={half} rise=1",
        *[f".meas tran {net}_rest find v({net}) at=1p" for net in ("vbn", "vbp", "vlow", "vhigh")],
        ".option method=trap klu",
        f".tran 1p {stop:.6g} 0 {LINE_STEP:.3g}",
    ]
    return "\n".join(lines)


def next_control(points, target, move):
    """Next control voltage of the search for a line delay of target: move toward it after one point, then the
    secant through the two points nearest the target, the pair either side of it when there is one. The line
    must speed up as vctrl rises."""
    points = sorted((float(volts), float(delay)) for volts, delay in points)
    if not points or not all(np.isfinite(points).ravel()):
        raise BenchError("the control voltage search has no finite point")
    if len(set(volts for volts, _ in points)) != len(points):
        raise BenchError("the control voltage search ran one voltage twice")
    if len(points) == 1:
        volts, delay = points[0]
        return volts + move if delay > target else volts - move
    delays = np.array([delay for _, delay in points])
    if np.any(np.diff(delays) >= 0):
        raise BenchError("the line does not speed up with vctrl: " + ", ".join(
            f"{volts:.4f} V {delay * 1e12:.2f} ps" for volts, delay in points))
    slow = [point for point in points if point[1] >= target]
    fast = [point for point in points if point[1] < target]
    if slow and fast:
        pair = [slow[-1], fast[0]]
    else:
        pair = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v1, d1), (v2, d2) = pair
    return v1 + (target - d1) * (v2 - v1) / (d2 - d1)


def settled_control(runner, text, code, period):
    """Control voltage at which one edge through the nominal line takes T from tap 0 to tap 8 on a code, found
    by single edges from vmid, with the bias there. A running line settles a few picoseconds faster than a
    single edge, so the voltage lies a few mV above the loop's."""
    coarse, band = code
    levels = LINE_LEVELS + line_cells(text)
    vdd = runner.vdd
    points, cpu, volts = [], 0.0, vdd / 2
    for attempt in range(1, LINE_RUNS + 1):
        label = f"line_c{coarse}_b{band}_{attempt}"
        found, spent = runner.run(label, line_deck(vdd, coarse, band, volts, period), levels)
        cpu += spent
        found = blocks.figures(found, ["delay", "vbn_rest", "vbp_rest", "vlow_rest", "vhigh_rest"])
        points.append((volts, found["delay"]))
        if abs(found["delay"] - period) <= LINE_TOLERANCE:
            if not found["vlow_rest"] < volts < found["vhigh_rest"]:
                raise BenchError(f"coarse {coarse} band {band} reaches T at {volts:.4f} V, outside vlow "
                                 f"{found['vlow_rest']:.4f} V to vhigh {found['vhigh_rest']:.4f} V")
            return {"vctrl": volts, "delay": found["delay"], "bias": (found["vbn_rest"], found["vbp_rest"]),
                    "points": points, "cpu": cpu, "vlow": found["vlow_rest"], "vhigh": found["vhigh_rest"]}
        volts = next_control(points, period, LINE_FIRST_MOVE)
        if not 0 < volts < vdd:
            break
    raise BenchError(f"coarse {coarse} band {band}: no single edge within {LINE_TOLERANCE * 1e12:g} ps of "
                     f"{period * 1e12:.1f} ps after " + ", ".join(f"{v:.4f} V {d * 1e12:.2f} ps" for v, d in points))


def control_text(code, period, found):
    return (f"coarse {code[0]} band {code[1]} at T {period * 1e12:.1f} ps: single edge "
            + ", ".join(f"{volts:.4f} V {delay * 1e12:.2f} ps" for volts, delay in found["points"])
            + f"; vctrl {found['vctrl']:.4f} V (vlow {found['vlow']:.4f}, vhigh {found['vhigh']:.4f} V), vbn "
            f"{found['bias'][0]:.4f} V, vbp {found['bias'][1]:.4f} V, cpu {found['cpu']:.1f} s")


# ----------------------------------------------------------------------------
# lock window
# ----------------------------------------------------------------------------
def detector_deck(names, vdd, vbn, vbp, band, offsets):
    """The detector alone on the bias of the nominal operating point, its inputs driven through the canceller
    gates' output resistance. It powers up from zero, because its operating point fails at ff, and pd_reset_n
    clears it while its starved stages settle."""
    times = DETECTOR_FIRST + DETECTOR_PERIOD * np.arange(len(offsets))

    def pulses(edges):
        return blocks.pulse_points(edges, vdd, DETECTOR_HIGH, DETECTOR_EDGE)

    bits = [f"{vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines = [
        f"vsupply vdd 0 pwl(0 0 0.5n {vdd})",
        f"vreset pd_reset_n 0 pwl(0 0 {DETECTOR_RESET:.4g} 0 {DETECTOR_RESET + REF_EDGE:.4g} {vdd})",
        f"vbias_n vbn 0 {vbn:.9f}", f"vbias_p vbp 0 {vbp:.9f}",
        *[f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(bits)],
        f"vref sref 0 pwl({pulses(times)})", f"vfb sfb 0 pwl({pulses(times + np.asarray(offsets))})",
        f"rref sref ref_pd {blocks.GATE_OHMS}", f"rfb sfb fb_pd {blocks.GATE_OHMS}",
        "cw_ref ref_pd 0 {1.0f*cap_scale*wire_scale}", "cw_fb fb_pd 0 {1.0f*cap_scale*wire_scale}",
        f"xdetector ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3 up upb dn dnb late window vdd 0 "
        f"{names['xdetector']}",
        # pump switch gates on the outputs, the logic's synchroniser and wire on late and window
        *[f"cl_{net} {net} 0 {{1.15f*cap_scale}}" for net in ("up", "upb", "dn", "dnb")],
        *[f"cl_{net} {net} 0 {{2.0f*cap_scale}}" for net in ("late", "window")],
    ]
    return "\n".join(lines), times


def detector_sweep(runner, label, netlist, names, band, bias, late_side, early_side):
    """Window flip points as detector-input offsets, each edge swept outward from a comparison at zero."""
    vdd = runner.vdd
    offsets = [0.0, *late_side, 0.0, *[-offset for offset in early_side]]
    body, times = detector_deck(names, vdd, *bias, band, offsets)
    waves = runner.folder / f"{label}.txt"
    if waves.exists():
        waves.unlink()
    stop = times[-1] + DETECTOR_PERIOD
    body += "\n" + "\n".join([".option method=trap", f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic",
                               ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
                               f"wrdata {waves.name} v(ref_pd) v(fb_pd) v(window)", ".endc"])
    _, cpu = runner.run(label, body, levels=[str(netlist)])
    found = charge.read_run(waves, ["ref_pd", "fb_pd", "window"])
    time = found["time"]
    starts = times - DETECTOR_LEAD * DETECTOR_PERIOD
    inputs = charge.input_offsets(time, found["ref_pd"], found["fb_pd"], starts, DETECTOR_PERIOD, vdd)
    window = charge.logic_flags(time, found["window"], times + DETECTOR_READ * DETECTOR_PERIOD, vdd)
    late = slice(1, 1 + len(late_side))
    early = slice(2 + len(late_side), len(offsets))
    try:
        late_flip = charge.flip_point(inputs[late], window[late])
        early_flip = charge.flip_point(inputs[early], window[early])
    except charge.ChargeError as error:
        raise BenchError(f"{label}: {error} (late side {''.join(map(str, window[late]))}, early side "
                         f"{''.join(map(str, window[early]))})") from None
    return {"late": late_flip, "early": -early_flip, "cpu": cpu,
            "late_pair": flip_pair(late_side, window[late]), "early_pair": flip_pair(early_side, window[early])}


def flip_pair(offsets, flags):
    """The set offsets of the last reading inside and the first outside, of a sweep that flips once."""
    changes = np.flatnonzero(np.diff(np.asarray(flags)) != 0)
    if len(changes) != 1 or flags[0] != 1:
        raise BenchError("a window sweep must start inside and flip once")
    return float(offsets[changes[0]]), float(offsets[changes[0] + 1])


def detector_bias(nodeset):
    """vbn and vbp of the nominal operating point."""
    found = {}
    for line in Path(nodeset).read_text().split("\n"):
        for net in ("vbn", "vbp"):
            if line.startswith(f".nodeset v({net})="):
                found[net] = float(line.split("=", 1)[1])
    if set(found) != {"vbn", "vbp"}:
        raise BenchError(f"{nodeset}: no vbn or vbp in the operating point")
    return found["vbn"], found["vbp"]


def sweep_offsets(period, start=SWEEP_FROM, stop=SWEEP_TO, step=NOMINAL_STEP):
    """Offsets of a nominal window sweep on whole picoseconds, over a span given as shares of T, because the
    window follows T."""
    if not (period > 0 and 0 < start < stop and step > 0):
        raise BenchError(f"no window sweep from {start} to {stop} of a {period} s period")
    first = math.ceil(start * period / step - 1e-9)
    last = math.floor(stop * period / step + 1e-9)
    return np.arange(first, last + 1) * step


def coarse_offsets(steps, every=COARSE_STEPS):
    """Every given step of a sweep, and its last, for the first window sweep."""
    steps = np.asarray(steps, float)
    if steps.ndim != 1 or steps.size < 2 or every < 1:
        raise BenchError("a window sweep needs two offsets or more")
    chosen = steps[::every]
    return chosen if chosen[-1] == steps[-1] else np.append(chosen, steps[-1])


def fine_offsets(steps, pair):
    """The sweep's steps from the last coarse reading inside to the first outside, both included."""
    steps = np.asarray(steps, float)
    low, high = pair
    if not low < high:
        raise BenchError(f"coarse readings {low * 1e12:.1f} and {high * 1e12:.1f} ps do not step outward")
    chosen = steps[(steps >= low - 1e-15) & (steps <= high + 1e-15)]
    if len(chosen) < 2 or not (np.isclose(chosen[0], low, rtol=0, atol=1e-15)
                               and np.isclose(chosen[-1], high, rtol=0, atol=1e-15)):
        raise BenchError(f"coarse readings {low * 1e12:.1f} and {high * 1e12:.1f} ps are not steps of the sweep")
    return chosen


def window_at(runner, text, label, band, bias, period):
    """Window edges of the detector without mismatch on a code's band and bias, in 1 ps steps: a sweep in
    steps of COARSE_STEPS, then the 1 ps steps across each flip that it finds. Each sweep steps outward from a
    reading at zero, as the samplers carry history."""
    netlist, names = case_netlist(runner, text, None)
    steps = sweep_offsets(period)
    coarse = coarse_offsets(steps)
    first = detector_sweep(runner, f"{label}_coarse", netlist, names, band, bias, coarse, coarse)
    late, early = fine_offsets(steps, first["late_pair"]), fine_offsets(steps, first["early_pair"])
    found = detector_sweep(runner, label, netlist, names, band, bias, late, early)
    found["period"], found["cpu"] = period, found["cpu"] + first["cpu"]
    print(f"{label}: late edge +{found['late'] * 1e12:.2f} ps, early edge -{found['early'] * 1e12:.2f} ps at the "
          f"detector inputs (swept {steps[0] * 1e12:.0f} to {steps[-1] * 1e12:.0f} ps in "
          f"{COARSE_STEPS * NOMINAL_STEP * 1e12:g} ps steps, then {late[0] * 1e12:.0f} to {late[-1] * 1e12:.0f} and "
          f"{early[0] * 1e12:.0f} to {early[-1] * 1e12:.0f} ps in {NOMINAL_STEP * 1e12:.0f} ps steps), "
          f"{100 * max(found['late'], found['early']) / period:.3f}% of T {period * 1e12:.1f} ps, "
          f"cpu {found['cpu']:.1f} s", flush=True)
    return found


def seed_edges(runner, text, case, band, bias, nominal):
    """One seed's detector edges swept across the nominal ones."""
    netlist, names = case_netlist(runner, text, case)
    reach = np.arange(-SEED_BELOW, SEED_ABOVE + SEED_STEP / 2, SEED_STEP)

    # Whole picoseconds, because breakpoints a fraction of a step apart can stall ngspice.
    late = np.round((nominal["late"] + reach) * 1e12) * 1e-12
    early = np.round((nominal["early"] + reach) * 1e12) * 1e-12
    found = detector_sweep(runner, f"{case}_edges", netlist, names, band, bias, late, early)
    print(f"{case}: detector edges +{found['late'] * 1e12:.1f}/-{found['early'] * 1e12:.1f} ps, "
          f"cpu {found['cpu']:.1f} s", flush=True)
    return found


def window_budget(late, early, period, sigma, e0_worst, sigmas=WINDOW_SIGMAS, margin=WINDOW_MARGIN,
                  cap=WINDOW_CAP):
    """The lock window against its budget: each edge at least sigmas times the flip points' sigma plus the worst
    seed's |e0| plus margin (the floor), and at most cap times T. The nearer edge is held to the floor and the
    farther to the cap."""
    values = (late, early, period, sigma, e0_worst)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise BenchError("a window budget term is not a finite number")
    if not (late > 0 and early > 0 and period > 0 and sigma >= 0):
        raise BenchError(f"window edges {late}, {early}, period {period} and sigma {sigma} must be positive")
    floor = sigmas * sigma + abs(e0_worst) + margin
    ceiling = cap * period
    return {"floor": floor, "cap": ceiling, "share_pct": 100 * max(late, early) / period,
            "floor_margin": min(late, early) - floor, "cap_margin": ceiling - max(late, early)}


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main():
    # The detector edges of every seed, which give the flip points' spread, take about half the bench's CPU
    # time and judge no row, so CI leaves them out and make window-sigma runs them.
    edges = os.environ.get(EDGES_VARIABLE, "") == "1"
    env = blocks.environment("offset")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    runner = blocks.Runner(env, folder)
    setting = Setting(runner.corner)
    period, slow_period = 1e-9 / REF_GHZ, 1e-9 / SLOW_GHZ
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"netlist unreadable: {error}") from None

    print(f"offset bench at {runner.corner}, {runner.vdd} V: canceller, detector, pump with its bias generator and "
          f"the loop capacitor on coarse {setting.coarse} band {setting.band}, the code the band search chooses at "
          f"{REF_GHZ} GHz, vctrl held where a single edge through the nominal line takes T, arm released, pump_en high")
    print(f"stimulus: ref at {REF_GHZ} GHz through {SOURCE_OHMS} ohm with {REF_EDGE * 1e12:.0f} ps edges; tap 0 and "
          f"tap 8 from sources with {setting.tap_edge * 1e12:.1f} ps edges (0 to 100%) and "
          f"{setting.tap_high * 1e12:.0f} ps high, tap 8 offset by e; a {ENABLE_HIGH * 1e12:.0f} ps tap-0 pulse sets "
          f"the canceller's enable and the comparisons start at {FIRST_EDGE * 1e9:.1f} ns; largest step "
          f"{MAX_STEP * 1e12:.0f} ps")
    print(f"charge: current into the source holding vctrl, integrated over each reference cycle; "
          f"the first comparison dropped, then e = "
          + ", ".join(f"{x * 1e12:+.0f}" for x in SWEEP_OFFSETS)
          + f" ps, zero by interpolation and check runs at it")
    print(f"window: each seed's check run goes on to read it {READ_MARGIN * 1e12:.1f} ps either side of the check, "
          f"which lies within {CHECK_TOLERANCE * 1e12:.1f} ps of e0, so both reads lie at least "
          f"{WINDOW_MARGIN * 1e12:.0f} ps from e0; nominal edges from the detector alone on the nominal vbn and vbp, "
          f"driven through {blocks.GATE_OHMS} ohm every {DETECTOR_PERIOD * 1e9:.1f} ns and swept outward from zero "
          f"offset over {100 * SWEEP_FROM:g} to {100 * SWEEP_TO:g}% of T in {COARSE_STEPS * NOMINAL_STEP * 1e12:g} ps "
          f"steps, then across each flip in {NOMINAL_STEP * 1e12:.0f} ps steps, on "
          f"the {REF_GHZ} GHz code and on coarse {setting.slow_code[0]} band {setting.slow_code[1]}, the code the "
          f"search chooses at {SLOW_GHZ} GHz")
    print(f"mismatch: every transistor of the five blocks (every instance its own copy of its cells) gets a "
          f"delvtrand drawn from a Gaussian of sigma {draws.SIGMA_V * 1e3:.0f} mV / sqrt(nfin), fixed by the seed "
          f"name and the device path; seeds {', '.join(SEEDS)}", flush=True)
    model_check(runner)
    missing = line_cells(text)
    if missing:
        print(f"note: {', '.join(missing)} not in the run's netlist, so the line reads them from their schematics")

    # settled control voltage of both codes
    codes = {period: (setting.coarse, setting.band), slow_period: setting.slow_code}
    with ThreadPoolExecutor(PARALLEL) as pool:
        controls = dict(zip(codes, pool.map(lambda item: settled_control(runner, text, item[1], item[0]),
                                            codes.items())))
    for each, code in codes.items():
        print("settled control: " + control_text(code, each, controls[each]), flush=True)
    setting.vctrl = controls[period]["vctrl"]

    nominal_text, names, _ = draws.write(text, INSTANCES, None)
    nominal = folder / "cells_nominal.spice"
    nominal.write_text(nominal_text)
    nodeset = operating_point(runner, names, nominal, setting)
    bias = detector_bias(nodeset)
    results, failures = {}, {}

    def attempt(job):
        kind, case = job
        try:
            if kind == "window":
                return job, window_at(runner, text, "nominal_window", setting.band, bias, period), None
            if kind == "slow_window":
                return job, window_at(runner, text, "slow_window", setting.slow_code[1], controls[slow_period]["bias"],
                                      slow_period), None
            if kind == "case":
                return job, run_case(runner, text, case, nodeset, setting, reads=case is not None), None
            return job, seed_edges(runner, text, case, setting.band, bias, results[("window", None)]), None
        except (BenchError, blocks.BlockError, charge.ChargeError, draws.DrawError) as error:
            return job, None, str(error)

    first = [("window", None), ("slow_window", None), ("case", None)] + [("case", seed) for seed in SEEDS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        for job, result, error in pool.map(attempt, first):
            if error:
                failures[job] = error
                print(f"{job[1] or 'nominal'} {job[0]}: FAILED: {error}", flush=True)
            else:
                results[job] = result
        if edges and ("window", None) in results:
            later = [("seed", seed) for seed in SEEDS]
            for job, result, error in pool.map(attempt, later):
                if error:
                    failures[job] = error
                    print(f"{job[1]} edges: FAILED: {error}", flush=True)
                else:
                    results[job] = result

    for name in [None, *SEEDS]:
        if ("case", name) in results:
            result = results[("case", name)]
            print(f"e0_{name or 'nominal'}_ps = {result['e0'] * 1e12:.3f}")
            print(f"slope_{name or 'nominal'}_fc_per_ps = {result['slope'] * 1e3:.5f}")
            print(f"window_{name or 'nominal'} = {result['window']}")
            if name is not None:
                print(f"window_{name}_at_e0 = {result['reads'][0]} {result['reads'][1]}")
    for name in SEEDS:
        if edges and ("seed", name) in results:
            found = results[("seed", name)]
            print(f"window_{name}_edges_ps = {found['late'] * 1e12:.2f} {-found['early'] * 1e12:.2f}")
    if failures:
        raise BenchError(f"{len(failures)} part(s) failed: "
                         + ", ".join(f"{case or 'nominal'} {kind}" for kind, case in failures))

    seeds = {name: results[("case", name)]["e0"] for name in SEEDS}
    name, value = charge.worst_case(seeds)
    inside = int(all(results[("case", name)]["window"] for name in SEEDS))
    reads = {name: results[("case", name)]["reads"] for name in SEEDS}
    window, slow = results[("window", None)], results[("slow_window", None)]
    print(f"worst seed {name}: e0 {value * 1e12:+.3f} ps")
    print(f"vctrl_v = {controls[period]['vctrl']:.5f}")
    print(f"vctrl_slow_v = {controls[slow_period]['vctrl']:.5f}")
    print(f"spe_nominal_ps = {abs(results[('case', None)]['e0']) * 1e12:.3f}")
    print(f"spe_worst_ps = {abs(value) * 1e12:.3f}")
    print(f"window_inside_all = {inside}")
    print(f"window_late_ps = {window['late'] * 1e12:.2f}")
    print(f"window_early_ps = {window['early'] * 1e12:.2f}")
    print(f"window_slow_late_ps = {slow['late'] * 1e12:.2f}")
    print(f"window_slow_early_ps = {slow['early'] * 1e12:.2f}")
    sigma, source = WINDOW_SIGMA.get(runner.corner, (None, None))
    if edges:
        found = {side: [results[("seed", name)][side] for name in SEEDS] for side in ("late", "early")}
        for side in ("late", "early"):
            print(f"window_{side}_seeds_min_ps = {min(found[side]) * 1e12:.2f}")
            print(f"window_{side}_seeds_max_ps = {max(found[side]) * 1e12:.2f}")
            print(f"window_sigma_{side}_ps = {charge.spread(found[side]) * 1e12:.3f}")
        sigma, source = max(charge.spread(found[side]) for side in found), "this run"
        print(f"window_sigma_ps = {sigma * 1e12:.3f}")
    else:
        print(f"window edges of each seed and their spread: not run ({EDGES_VARIABLE}=1, as make window-sigma sets, "
              f"runs them)")

    # lock window budget
    if sigma is None:
        print(f"window budget: no flip-point sigma is recorded at {runner.corner}, so the floor is not evaluated; "
              f"the window is {window_budget(window['late'], window['early'], period, 0.0, 0.0)['share_pct']:.3f}% "
              f"of T at {REF_GHZ} GHz")
    else:
        print(f"window budget: floor = {WINDOW_SIGMAS} x flip-point sigma {sigma * 1e12:.2f} ps ({source}) + worst "
              f"seed's |e0| {abs(value) * 1e12:.2f} ps ({name}, this run, {REF_GHZ} GHz code) + "
              f"{WINDOW_MARGIN * 1e12:.0f} ps; cap = {100 * WINDOW_CAP:g}% of T (this run's reference); at "
              f"{SLOW_GHZ} GHz the sigma and e0 of the {REF_GHZ} GHz code stand in")
        for label, found, each in (("", window, period), ("slow_", slow, slow_period)):
            budget = window_budget(found["late"], found["early"], each, sigma, value)
            print(f"at {1e-9 / each:g} GHz: edges +{found['late'] * 1e12:.2f}/-{found['early'] * 1e12:.2f} ps, "
                  f"{budget['share_pct']:.3f}% of T {each * 1e12:.1f} ps; floor {budget['floor'] * 1e12:.2f} ps, "
                  f"cap {budget['cap'] * 1e12:.2f} ps; "
                  + ("within its budget" if min(budget["floor_margin"], budget["cap_margin"]) >= 0 else "OUTSIDE its budget"))
            print(f"window_{label}share_pct = {budget['share_pct']:.3f}")
            print(f"window_{label}floor_margin_ps = {budget['floor_margin'] * 1e12:.2f}")
            print(f"window_{label}cap_margin_ps = {budget['cap_margin'] * 1e12:.2f}")
        print(f"window_floor_ps = {window_budget(window['late'], window['early'], period, sigma, value)['floor'] * 1e12:.2f}")
    print(f"window_seeds = {charge.inside_count(reads)}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (BenchError, blocks.BlockError, charge.ChargeError, draws.DrawError) as error:
        print(f"offset bench failed: {error}")
        status = 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    sys.exit(status)
