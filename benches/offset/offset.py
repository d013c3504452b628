# ----------------------------------------------------------------------------
# offset.py  Static phase error and lock window under mismatch, ten seeds
# ----------------------------------------------------------------------------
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

# operating point from a transient with the supplies ramped
RAMP_STEP        = 2e-12
RAMP_STOP        = 10e-9
RAMP_TIME        = 3e-9

# lock window
WINDOW_MARGIN    = 2e-12      # each seed must read inside this far either side of its own e0
DETECTOR_FIRST   = 2.0e-9     # detector alone: first comparison, after the power-up and the reset release
DETECTOR_RESET   = 1.0e-9
DETECTOR_PERIOD  = 0.6e-9
DETECTOR_HIGH    = 250e-12
DETECTOR_EDGE    = 20e-12
DETECTOR_LEAD    = 0.3        # a comparison is read from this share of a period before its ref_pd edge
DETECTOR_READ    = 0.6        # and its window this share after
NOMINAL_FROM     = 8e-12      # the nominal detector's edges, swept outward in 1 ps steps
NOMINAL_TO       = 24e-12
NOMINAL_STEP     = 1e-12
SEED_BELOW       = 3e-12      # each seed's edges, swept across the nominal edge in 1 ps steps
SEED_ABOVE       = 3e-12
SEED_STEP        = 1e-12
EDGES_VARIABLE   = "HALM_WINDOW_EDGES"   # set to 1 for the detector edges of every seed

# The loop runs of each corner at 1.2 GHz give the code, the settled vctrl and
# the tap edges (0 to 100%, 1.25 times the 10 to 90% time) and high time.
CORNERS = {
    #       coarse band vctrl above vmid tap edge  tap high
    "tt": (3,     9,   23.5e-3,         13e-12,   398e-12),
    "ss": (3,     3,   51.6e-3,         19e-12,   382e-12),
    "ff": (2,     13,  9.6e-3,          9.4e-12,  407e-12),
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
    def __init__(self, corner):
        if corner not in CORNERS:
            raise BenchError(f"no loop code for corner {corner} (known: {', '.join(CORNERS)})")
        self.coarse, self.band, self.vctrl_above_vmid, self.tap_edge, self.tap_high = CORNERS[corner]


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
        f"vhold vctrl 0 {{0.5*vdd + {setting.vctrl_above_vmid}}}",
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


def operating_point(runner, names, netlist):
    """Node voltages of the nominal circuit at the start of a run, as .nodeset lines. Every run starts from
    them because the operating point from scratch takes about 3000 iterations, and from them under ten."""
    dump = runner.folder / "operating_point.txt"
    if dump.exists():
        dump.unlink()

    # Gmin and source stepping fail at ff (-40 C), and so does ngspice's own
    # transient fallback, so the point is taken from a supply ramp.
    start = f"optran 0 0 0 {RAMP_STEP:.3g} {RAMP_STOP:.3g} {RAMP_TIME:.3g}"
    body, _ = deck(names, [], runner.vdd, [".control", "set numdgt=12", start, "op", f"print all > {dump.name}",
                                           ".endc"], Setting(runner.corner))
    runner.run("operating_point", body, levels=[str(netlist)])
    nodes = charge.node_voltages(dump)
    path = runner.folder / "nodeset.spice"
    path.write_text("".join(f".nodeset v({name})={value:.9g}\n" for name, value in nodes.items()))
    print(f"operating point: {len(nodes)} node voltages of the nominal circuit from a {RAMP_TIME * 1e9:.0f} ns "
          f"supply ramp, kept as .nodeset for every run")
    return path


def measure_run(runner, label, names, netlists, offsets):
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
    body, edges = deck(names, offsets, vdd, analysis, Setting(runner.corner))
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
def run_case(runner, text, case, nodeset):
    """Zero of the pump charge against tap-8 offset for one seed (None for no mismatch): e0 in seconds, the
    charge slope, the window reading at e0, and the canceller's skew (detector-input offset minus tap offset)."""
    label = case or "nominal"
    netlist, names = case_netlist(runner, text, case)

    offsets = [SWEEP_OFFSETS[0]] * LEAD_CYCLES + [x for x in SWEEP_OFFSETS for _ in range(HOLD_CYCLES)]
    charges, _, cpu, inputs = measure_run(runner, f"{label}_sweep", names, [netlist, nodeset], offsets)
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
        charges, window, spent, inputs = measure_run(runner, f"{label}_check{attempt + 1}", names,
                                                     [netlist, nodeset], offsets)
        cpu += spent
        skews += list(inputs - check)
        residual = float(np.mean(charges))
        points.append((check, residual))
        notes.append(f"check at {check * 1e12:+.2f} ps {residual * 1e15:+.4f} fC, window "
                     + "".join(map(str, window)))
        if np.any([q <= 0 for _, q in points]) and np.any([q >= 0 for _, q in points]):
            found = charge.zero(*zip(*points))
            if abs(found - check) <= CHECK_TOLERANCE:
                inside = int(np.all(window == 1))
                skew = float(np.mean(skews))
                print(f"{label}: {'; '.join(notes)}; e0 {found * 1e12:+.2f} ps, slope {gain * 1e3:.4f} fC/ps, "
                      f"window {'inside' if inside else 'OUTSIDE'}, canceller skew {skew * 1e12:+.2f} ps, "
                      f"cpu {cpu:.1f} s", flush=True)
                return {"e0": found, "slope": gain, "window": inside, "skew": skew}
        guess = charge.next_offset(*zip(*points), CHECK_TOLERANCE / 2)
    raise BenchError(f"{label}: no check run within {CHECK_TOLERANCE * 1e12:.1f} ps of a bracketed zero "
                     f"({'; '.join(notes)})")


# ----------------------------------------------------------------------------
# lock window
# ----------------------------------------------------------------------------
def window_reads(runner, text, case, nodeset, result):
    """The window of one seed read 2 ps either side of its own e0, after one lead comparison near e0."""
    netlist, names = case_netlist(runner, text, case)
    e0 = result["e0"]

    # The lead comparison is dropped, so it sits on a whole picosecond. Tap-8
    # corners a fraction of a picosecond from tap 0's can stall ngspice at ff.
    lead = round(e0 * 1e12) * 1e-12
    offsets = [lead] * LEAD_CYCLES + [e0 - WINDOW_MARGIN, e0 + WINDOW_MARGIN]
    _, window, cpu, _ = measure_run(runner, f"{case}_window", names, [netlist, nodeset], offsets)
    return (int(window[0]), int(window[1])), cpu


def detector_deck(names, vdd, vbn, vbp, setting, offsets):
    """The detector alone on the bias of the nominal operating point, its inputs driven through the canceller
    gates' output resistance. It powers up from zero, because its operating point fails at ff, and pd_reset_n
    clears it while its starved stages settle."""
    times = DETECTOR_FIRST + DETECTOR_PERIOD * np.arange(len(offsets))

    def pulses(edges):
        return blocks.pulse_points(edges, vdd, DETECTOR_HIGH, DETECTOR_EDGE)

    band = [f"{vdd if setting.band >> bit & 1 else 0}" for bit in range(4)]
    lines = [
        f"vsupply vdd 0 pwl(0 0 0.5n {vdd})",
        f"vreset pd_reset_n 0 pwl(0 0 {DETECTOR_RESET:.4g} 0 {DETECTOR_RESET + REF_EDGE:.4g} {vdd})",
        f"vbias_n vbn 0 {vbn:.9f}", f"vbias_p vbp 0 {vbp:.9f}",
        *[f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(band)],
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


def detector_sweep(runner, label, netlist, names, setting, bias, late_side, early_side):
    """Window flip points as detector-input offsets, each edge swept outward from a comparison at zero."""
    vdd = runner.vdd
    offsets = [0.0, *late_side, 0.0, *[-offset for offset in early_side]]
    body, times = detector_deck(names, vdd, *bias, setting, offsets)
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
    return {"late": late_flip, "early": -early_flip, "cpu": cpu}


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


def nominal_window(runner, text, nodeset):
    """Window edges of the detector without mismatch, in 1 ps steps."""
    netlist, names = case_netlist(runner, text, None)
    steps = np.arange(NOMINAL_FROM, NOMINAL_TO + NOMINAL_STEP / 2, NOMINAL_STEP)
    found = detector_sweep(runner, "nominal_window", netlist, names, Setting(runner.corner), detector_bias(nodeset),
                           steps, steps)
    print(f"nominal window: late edge +{found['late'] * 1e12:.2f} ps, early edge -{found['early'] * 1e12:.2f} ps "
          f"at the detector inputs, cpu {found['cpu']:.1f} s", flush=True)
    return found


def seed_window(runner, text, case, nodeset, result, nominal, edges=True):
    """One seed's window read 2 ps either side of its own e0, and, with edges, its detector's edges swept across
    the nominal ones."""
    reads, cpu = window_reads(runner, text, case, nodeset, result)
    if not edges:
        print(f"{case}: window at e0 {result['e0'] * 1e12:+.2f} ps -2/+2 ps reads {reads[0]}/{reads[1]}, "
              f"cpu {cpu:.1f} s", flush=True)
        return {"reads": reads}
    netlist, names = case_netlist(runner, text, case)
    reach = np.arange(-SEED_BELOW, SEED_ABOVE + SEED_STEP / 2, SEED_STEP)

    # Whole picoseconds, because breakpoints a fraction of a step apart can stall ngspice.
    late = np.round((nominal["late"] + reach) * 1e12) * 1e-12
    early = np.round((nominal["early"] + reach) * 1e12) * 1e-12
    found = detector_sweep(runner, f"{case}_edges", netlist, names, Setting(runner.corner), detector_bias(nodeset),
                           late, early)
    found["reads"] = reads
    print(f"{case}: window at e0 {result['e0'] * 1e12:+.2f} ps -2/+2 ps reads {reads[0]}/{reads[1]}, detector edges "
          f"+{found['late'] * 1e12:.1f}/-{found['early'] * 1e12:.1f} ps, cpu {cpu + found['cpu']:.1f} s", flush=True)
    return found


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
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"netlist unreadable: {error}") from None

    print(f"offset bench at {runner.corner}, {runner.vdd} V: canceller, detector, pump with its bias generator and "
          f"the loop capacitor on coarse {setting.coarse} band {setting.band}, vctrl held "
          f"{setting.vctrl_above_vmid * 1e3:.1f} mV above vmid, arm released, pump_en high")
    print(f"stimulus: ref at {REF_GHZ} GHz through {SOURCE_OHMS} ohm with {REF_EDGE * 1e12:.0f} ps edges; tap 0 and "
          f"tap 8 from sources with {setting.tap_edge * 1e12:.1f} ps edges (0 to 100%) and "
          f"{setting.tap_high * 1e12:.0f} ps high, tap 8 offset by e; a {ENABLE_HIGH * 1e12:.0f} ps tap-0 pulse sets "
          f"the canceller's enable and the comparisons start at {FIRST_EDGE * 1e9:.1f} ns; largest step "
          f"{MAX_STEP * 1e12:.0f} ps")
    print(f"charge: current into the source holding vctrl, integrated over each reference cycle; "
          f"the first comparison dropped, then e = "
          + ", ".join(f"{x * 1e12:+.0f}" for x in SWEEP_OFFSETS)
          + f" ps, zero by interpolation and check runs at it")
    print(f"window: read {WINDOW_MARGIN * 1e12:.0f} ps either side of each seed's e0 in the same circuit; edges from "
          f"the detector alone with its own draws on the nominal vbn and vbp, driven through {blocks.GATE_OHMS} ohm "
          f"every {DETECTOR_PERIOD * 1e9:.1f} ns and swept outward from zero offset at its inputs, nominal in "
          f"{NOMINAL_STEP * 1e12:.0f} ps steps, seeds in {SEED_STEP * 1e12:.0f} ps steps from "
          f"{SEED_BELOW * 1e12:.0f} ps inside to {SEED_ABOVE * 1e12:.0f} ps outside the nominal edges")
    print(f"mismatch: every transistor of the five blocks (every instance its own copy of its cells) gets a "
          f"delvtrand drawn from a Gaussian of sigma {draws.SIGMA_V * 1e3:.0f} mV / sqrt(nfin), fixed by the seed "
          f"name and the device path; seeds {', '.join(SEEDS)}", flush=True)
    model_check(runner)
    nominal_text, names, _ = draws.write(text, INSTANCES, None)
    nominal = folder / "cells_nominal.spice"
    nominal.write_text(nominal_text)
    nodeset = operating_point(runner, names, nominal)

    results, failures = {}, {}

    def attempt(job):
        kind, case = job
        try:
            if kind == "window":
                return job, nominal_window(runner, text, nodeset), None
            if kind == "case":
                return job, run_case(runner, text, case, nodeset), None
            return job, seed_window(runner, text, case, nodeset, results[("case", case)], results[("window", None)],
                                    edges), None
        except (BenchError, blocks.BlockError, charge.ChargeError, draws.DrawError) as error:
            return job, None, str(error)

    first = [("window", None), ("case", None)] + [("case", seed) for seed in SEEDS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        for job, result, error in pool.map(attempt, first):
            if error:
                failures[job] = error
                print(f"{job[1] or 'nominal'} {job[0]}: FAILED: {error}", flush=True)
            else:
                results[job] = result
        if ("window", None) in results:
            later = [("seed", seed) for seed in SEEDS if ("case", seed) in results]
            for job, result, error in pool.map(attempt, later):
                if error:
                    failures[job] = error
                    print(f"{job[1]} window: FAILED: {error}", flush=True)
                else:
                    results[job] = result

    for name in [None, *SEEDS]:
        if ("case", name) in results:
            result = results[("case", name)]
            print(f"e0_{name or 'nominal'}_ps = {result['e0'] * 1e12:.3f}")
            print(f"slope_{name or 'nominal'}_fc_per_ps = {result['slope'] * 1e3:.5f}")
            print(f"window_{name or 'nominal'} = {result['window']}")
    for name in SEEDS:
        if ("seed", name) in results:
            found = results[("seed", name)]
            print(f"window_{name}_at_e0 = {found['reads'][0]} {found['reads'][1]}")
            if edges:
                print(f"window_{name}_edges_ps = {found['late'] * 1e12:.2f} {-found['early'] * 1e12:.2f}")
    if failures:
        raise BenchError(f"{len(failures)} part(s) failed: "
                         + ", ".join(f"{case or 'nominal'} {kind}" for kind, case in failures))

    seeds = {name: results[("case", name)]["e0"] for name in SEEDS}
    name, value = charge.worst_case(seeds)
    inside = int(all(results[("case", name)]["window"] for name in SEEDS))
    reads = {name: results[("seed", name)]["reads"] for name in SEEDS}
    window = results[("window", None)]
    print(f"worst seed {name}: e0 {value * 1e12:+.3f} ps")
    print(f"spe_nominal_ps = {abs(results[('case', None)]['e0']) * 1e12:.3f}")
    print(f"spe_worst_ps = {abs(value) * 1e12:.3f}")
    print(f"window_inside_all = {inside}")
    print(f"window_late_ps = {window['late'] * 1e12:.2f}")
    print(f"window_early_ps = {window['early'] * 1e12:.2f}")
    if edges:
        found = {side: [results[("seed", name)][side] for name in SEEDS] for side in ("late", "early")}
        for side in ("late", "early"):
            print(f"window_{side}_seeds_min_ps = {min(found[side]) * 1e12:.2f}")
            print(f"window_{side}_seeds_max_ps = {max(found[side]) * 1e12:.2f}")
            print(f"window_sigma_{side}_ps = {charge.spread(found[side]) * 1e12:.3f}")
        print(f"window_sigma_ps = {max(charge.spread(found[side]) for side in found) * 1e12:.3f}")
    else:
        print(f"window edges of each seed and their spread: not run ({EDGES_VARIABLE}=1, as make window-sigma sets, "
              f"runs them)")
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
