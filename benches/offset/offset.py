# ----------------------------------------------------------------------------
# offset.py  Static phase error under threshold mismatch, ten seeds
# ----------------------------------------------------------------------------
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
SEEDS            = ("alder", "birch", "cedar", "elm", "hazel", "larch", "maple", "oak", "rowan", "willow")
REF_GHZ          = 1.2
COARSE           = 3          # the loop bench's code at ss and 1.2 GHz
BAND             = 3
VCTRL_ABOVE_VMID = 2.5e-3     # the ss loop run locks vctrl 2.5 mV above vmid
SOURCE_OHMS      = 50
REF_EDGE         = 30e-12
TAP_EDGE         = 19e-12     # 0 to 100%, so 15 ps from 10 to 90% as at tap 0 and tap 8 of the ss loop run
TAP_HIGH         = 382e-12    # tap high time of the ss loop run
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

INSTANCES = [("xcanceller", "first_edge_canceller"), ("xdetector", "phase_detector"), ("xpump", "charge_pump"),
             ("xbias", "bias_generator"), ("xloopcap", "loop_capacitor")]
NAMES = ["hold", "ref_pd", "fb_pd", "window"]


# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------
class BenchError(Exception):
    pass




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


def ramp(edges, highs, vdd):
    points = ["0 0"]
    for edge, high in zip(edges, highs):
        points += [f"{(edge - TAP_EDGE / 2) * 1e12:.4f}p 0", f"{(edge + TAP_EDGE / 2) * 1e12:.4f}p {vdd}",
                   f"{(edge + high - TAP_EDGE / 2) * 1e12:.4f}p {vdd}", f"{(edge + high + TAP_EDGE / 2) * 1e12:.4f}p 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(names, offsets, vdd, analysis):
    period = 1e-9 / REF_GHZ
    edges, offsets = schedule(offsets)
    tap0 = np.concatenate([[ENABLE_EDGE], edges])
    highs = np.concatenate([[ENABLE_HIGH], np.full(len(edges), TAP_HIGH)])
    ones = ["en", "coarse0", "coarse1", "pump_en"] + [f"band{bit}" for bit in range(4) if BAND >> bit & 1]
    zeros = ["ref_lost", "preset_mid", "preset_fast", "preset_slow"] + \
            [f"band{bit}" for bit in range(4) if not BAND >> bit & 1]
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vhold vctrl 0 {{0.5*vdd + {VCTRL_ABOVE_VMID}}}",
        f"varm arm 0 pwl(0 0 {ARM_TIME * 1e12:.0f}p 0 {(ARM_TIME + REF_EDGE) * 1e12:.0f}p {vdd})",
        f"vref source 0 pulse({vdd} 0 {REF_FALL - REF_EDGE / 2:.4g} {REF_EDGE:.3g} {REF_EDGE:.3g} "
        f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
        f"rref source ref {SOURCE_OHMS}",
        f"vtap0 tap0 0 {ramp(tap0, highs, vdd)}",
        f"vtap8 tap8 0 {ramp(edges + offsets, np.full(len(edges), TAP_HIGH), vdd)}",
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
        *analysis,
    ]
    return "\n".join(lines), edges


def operating_point(runner, names, netlist):
    """Node voltages of the nominal circuit at the start of a run, as .nodeset lines. Every run starts from
    them because the operating point from scratch takes about 3000 iterations, and from them under ten."""
    dump = runner.folder / "operating_point.txt"
    if dump.exists():
        dump.unlink()
    body, _ = deck(names, [], runner.vdd, [".control", "set numdgt=12", "op", f"print all > {dump.name}", ".endc"])
    runner.run("operating_point", body, levels=[str(netlist)])
    nodes = charge.node_voltages(dump)
    path = runner.folder / "nodeset.spice"
    path.write_text("".join(f".nodeset v({name})={value:.9g}\n" for name, value in nodes.items()))
    print(f"operating point: {len(nodes)} node voltages of the nominal circuit, kept as .nodeset for every run")
    return path


def measure_run(runner, label, names, netlists, offsets):
    """Charge into vctrl of every comparison after the lead ones, with the window reading after each."""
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
    body, edges = deck(names, offsets, vdd, analysis)
    _, cpu = runner.run(label, body, levels=[str(path) for path in netlists])
    found = charge.read_run(waves, NAMES)
    time = found["time"]
    edges = edges[LEAD_CYCLES:]
    starts = edges - CYCLE_BEFORE * period
    charge.check_comparisons(time, found["ref_pd"], found["fb_pd"], starts, period, vdd)

    # A source's current is positive into its positive node, which is vctrl.
    charges = charge.cycle_charges(time, found["hold"], starts, period)
    window = charge.logic_flags(time, found["window"], edges + WINDOW_READ * period, vdd)
    return charges, window, cpu


# ----------------------------------------------------------------------------
# one case
# ----------------------------------------------------------------------------
def run_case(runner, text, case, nodeset):
    """Zero of the pump charge against tap-8 offset for one seed (None for no mismatch)."""
    label = case or "nominal"
    netlist_text, names, record = draws.write(text, INSTANCES, case)
    netlist = runner.folder / f"cells_{label}.spice"
    netlist.write_text(netlist_text)
    if case is not None:
        (runner.folder / f"draws_{label}.txt").write_text(
            "".join(f"{path} {model} {fins:g} {shift:.6g}\n" for path, model, fins, shift in record))

    offsets = [SWEEP_OFFSETS[0]] * LEAD_CYCLES + [x for x in SWEEP_OFFSETS for _ in range(HOLD_CYCLES)]
    charges, _, cpu = measure_run(runner, f"{label}_sweep", names, [netlist, nodeset], offsets)
    swept, means, _ = charge.offset_charges(offsets[LEAD_CYCLES:], charges)
    points = list(zip(swept, means))
    gain = charge.slope(swept, means)
    guess = charge.fitted_zero(swept, means)
    notes = ["sweep " + ", ".join(f"{x * 1e12:+.1f} ps {q * 1e15:+.4f} fC" for x, q in points)]

    for attempt in range(CHECK_RUNS):
        if abs(guess) > SEARCH_LIMIT:
            raise BenchError(f"{label}: zero guessed at {guess * 1e12:+.1f} ps, beyond {SEARCH_LIMIT * 1e12:.0f} ps")
        check = round(guess * 1e15) / 1e15
        offsets = [check] * (LEAD_CYCLES + HOLD_CYCLES)
        charges, window, spent = measure_run(runner, f"{label}_check{attempt + 1}", names, [netlist, nodeset],
                                              offsets)
        cpu += spent
        residual = float(np.mean(charges))
        points.append((check, residual))
        notes.append(f"check at {check * 1e12:+.2f} ps {residual * 1e15:+.4f} fC, window "
                     + "".join(map(str, window)))
        if np.any([q <= 0 for _, q in points]) and np.any([q >= 0 for _, q in points]):
            found = charge.zero(*zip(*points))
            if abs(found - check) <= CHECK_TOLERANCE:
                inside = int(np.all(window == 1))
                print(f"{label}: {'; '.join(notes)}; e0 {found * 1e12:+.2f} ps, slope {gain * 1e3:.4f} fC/ps, "
                      f"window {'inside' if inside else 'OUTSIDE'}, cpu {cpu:.1f} s", flush=True)
                return {"e0": found, "slope": gain, "window": inside}
        guess = charge.next_offset(*zip(*points), CHECK_TOLERANCE / 2)
    raise BenchError(f"{label}: no check run within {CHECK_TOLERANCE * 1e12:.1f} ps of a bracketed zero "
                     f"({'; '.join(notes)})")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main():
    env = blocks.environment("offset")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    runner = blocks.Runner(env, folder)
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"netlist unreadable: {error}") from None

    print(f"offset bench at {env['SIGNOFF_CORNER']}, {runner.vdd} V: canceller, detector, pump with its bias "
          f"generator and the loop capacitor on coarse {COARSE} band {BAND}, vctrl held "
          f"{VCTRL_ABOVE_VMID * 1e3:.1f} mV above vmid, arm released, pump_en high")
    print(f"stimulus: ref at {REF_GHZ} GHz through {SOURCE_OHMS} ohm with {REF_EDGE * 1e12:.0f} ps edges; tap 0 and "
          f"tap 8 from sources with {TAP_EDGE * 1e12:.0f} ps edges (0 to 100%) and {TAP_HIGH * 1e12:.0f} ps high, "
          f"tap 8 offset by e; a {ENABLE_HIGH * 1e12:.0f} ps tap-0 pulse sets the canceller's enable and the "
          f"comparisons start at {FIRST_EDGE * 1e9:.1f} ns; largest step {MAX_STEP * 1e12:.0f} ps")
    print(f"charge: current into the source holding vctrl, integrated over each reference cycle; "
          f"the first comparison dropped, then e = "
          + ", ".join(f"{x * 1e12:+.0f}" for x in SWEEP_OFFSETS)
          + f" ps, zero by interpolation and check runs at it")
    print(f"mismatch: every transistor of the five blocks (every instance its own copy of its cells) gets a "
          f"delvtrand drawn from a Gaussian of sigma {draws.SIGMA_V * 1e3:.0f} mV / sqrt(nfin), fixed by the seed "
          f"name and the device path; seeds {', '.join(SEEDS)}", flush=True)
    model_check(runner)
    nominal_text, names, _ = draws.write(text, INSTANCES, None)
    nominal = folder / "cells_nominal.spice"
    nominal.write_text(nominal_text)
    nodeset = operating_point(runner, names, nominal)

    cases = [None, *SEEDS]
    results, failures = {}, {}

    def attempt(case):
        try:
            return case, run_case(runner, text, case, nodeset), None
        except (BenchError, blocks.BlockError, charge.ChargeError, draws.DrawError) as error:
            return case, None, str(error)

    with ThreadPoolExecutor(PARALLEL) as pool:
        for case, result, error in pool.map(attempt, cases):
            if error:
                failures[case or "nominal"] = error
                print(f"{case or 'nominal'}: FAILED: {error}", flush=True)
            else:
                results[case or "nominal"] = result

    for name in ["nominal", *SEEDS]:
        if name in results:
            result = results[name]
            print(f"e0_{name}_ps = {result['e0'] * 1e12:.3f}")
            print(f"slope_{name}_fc_per_ps = {result['slope'] * 1e3:.5f}")
            print(f"window_{name} = {result['window']}")
    if failures:
        raise BenchError(f"{len(failures)} case(s) failed: {', '.join(failures)}")

    seeds = {name: results[name]["e0"] for name in SEEDS}
    name, value = charge.worst_case(seeds)
    inside = int(all(results[name]["window"] for name in SEEDS))
    print(f"worst seed {name}: e0 {value * 1e12:+.3f} ps")
    print(f"spe_nominal_ps = {abs(results['nominal']['e0']) * 1e12:.3f}")
    print(f"spe_worst_ps = {abs(value) * 1e12:.3f}")
    print(f"window_inside_all = {inside}")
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
