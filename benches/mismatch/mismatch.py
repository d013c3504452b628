# ----------------------------------------------------------------------------
# mismatch.py  Deterministic jitter of the line and combiner over seeds
# ----------------------------------------------------------------------------
import os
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
import jitter  # noqa: E402
import measure  # noqa: E402
from jitter import JitterError  # noqa: E402

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
SEEDS            = ("alder", "birch", "cedar", "hazel", "larch", "maple", "rowan", "spruce", "willow", "yew")
REF_GHZ          = 1.2
CODES            = {"ss": (3, 3), "tt": (3, 9), "ff": (2, 13)}   # the loop bench's codes at 1.2 GHz
SETTLE_EDGES     = 10        # reference edges before the measured periods
MEASURED_PERIODS = 4
MAX_STEP         = 4e-12     # 200 steps a reference period; the search and the edges share the step's offset
LINE_TOLERANCE   = 2e-12     # tap 8 against T after tap 0; the rest is taken out by scaling the taps
SLOPE_STEP       = 15e-3     # second single-edge trial of the nominal line, above vmid
RUNNING_RATIOS   = {"ss": 0.989, "tt": 0.9965}   # settled running line over a single edge, measured here
FULL_TRIES       = 3         # line runs a case at most
OP_NUDGE         = 0.1e-3    # control-voltage step of a run repeated after a failed operating point
LINE_START       = 20e-12
EDGE             = 25e-12
SOURCE_OHMS      = 50
SAMPLER          = 20e-15
PARALLEL         = 2         # ngspice processes at a time
CHECK_SHIFT      = 20e-3     # delvtrand of the threshold check
CHECK_CURRENTS   = (1e-7, 1e-6, 5e-6)
VECTORS          = ["tap0", "tap1", "tap8", "clk_out"]

INSTANCES = [
    "xbias vctrl vdd {coarse} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
    "xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {band} vdd 0 delay_line",
    "xtap0load tap0 tap0_pulse vdd 0 pulse_generator",
    "xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 arm q qb vdd 0 edge_combiner",
    "xdriver q vdd 0 clk_out vdd 0 output_driver",
]

# inter-block wire loads of halm_top, fF
WIRES = {"line_in": 1.0, "vctrl": 2.0, "vbn": 2.0, "vbp": 2.0, "q": 1.0, "clk_out": 2.0,
         **{f"tap{tap}": 1.0 for tap in range(9)},
         **{net: 0.15 for net in ("qb", "tap0_pulse", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh")}}
LEVELS = ["spice/delay_line.sp", "spice/edge_combiner.sp"]


class BenchError(Exception):
    pass




# ----------------------------------------------------------------------------
# threshold check
# ----------------------------------------------------------------------------
def threshold_deck(vdd):
    """Pairs of nmos_lvt and pmos_lvt devices, one of each pair with a delvtrand, swept in gate voltage."""
    return "\n".join([
        "vgate g 0 0", "egate gp 0 g 0 -1",
        "vdn1 dn1 0 0.05", "vdn2 dn2 0 0.05", "vdp1 dp1 0 -0.05", "vdp2 dp2 0 -0.05",
        "Nn1 dn1 g 0 0 nmos_lvt l=20n nfin=2",
        f"Nn2 dn2 g 0 0 nmos_lvt l=20n nfin=2 delvtrand={CHECK_SHIFT:g}",
        "Np1 dp1 gp 0 0 pmos_lvt l=20n nfin=2",
        f"Np2 dp2 gp 0 0 pmos_lvt l=20n nfin=2 delvtrand={CHECK_SHIFT:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vgate 0 {vdd:.4f} 0.002",
        "wrdata threshold.txt i(vdn1) i(vdn2) i(vdp1) i(vdp2)", ".endc"])


def threshold_shifts(path):
    """Change of the gate voltage at fixed drain currents made by the delvtrand, nmos and pmos; negative
    when the threshold magnitude falls."""
    columns = blocks.read_columns(path, 4)
    gate = columns[0]
    shifts = {}
    for kind, plain, moved in (("nmos", 1, 2), ("pmos", 3, 4)):
        values = []
        for current in CHECK_CURRENTS:
            at = []
            for column in (plain, moved):
                magnitude = np.abs(columns[column])
                above = np.flatnonzero(magnitude >= current)
                if not len(above) or above[0] == 0:
                    raise JitterError(f"{kind} current does not rise through {current:g} A over the sweep")
                index = above[0]
                share = np.log(current / magnitude[index - 1]) / np.log(magnitude[index] / magnitude[index - 1])
                at.append(float(gate[index - 1] + share * (gate[index] - gate[index - 1])))
            values.append(at[1] - at[0])
        shifts[kind] = values
    return shifts


def check_threshold(runner):
    _, cpu = runner.run("threshold", threshold_deck(runner.vdd))
    shifts = threshold_shifts(runner.folder / "threshold.txt")
    for kind, values in shifts.items():
        if np.max(np.abs(np.asarray(values) + CHECK_SHIFT)) > 0.05 * CHECK_SHIFT:
            raise BenchError(f"delvtrand={CHECK_SHIFT:g} moved the {kind} gate voltage by "
                             + ", ".join(f"{value * 1e3:+.2f}" for value in values) + " mV, not the threshold")
    print(f"delvtrand check at {runner.corner}: +{CHECK_SHIFT * 1e3:g} mV on nmos_lvt and pmos_lvt (nfin 2) moves "
          f"the gate voltage at {', '.join(f'{c:g}' for c in CHECK_CURRENTS)} A by "
          + "; ".join(f"{kind} " + " ".join(f"{value * 1e3:+.2f}" for value in values) for kind, values in shifts.items())
          + " mV, so a positive delvtrand lowers the threshold magnitude of both types by its own value; "
          f"cpu {cpu:.2f} s")


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def case_netlist(folder, library, code, seed):
    coarse, band = code
    lines = [line.format(coarse=" ".join(blocks.bits(coarse, 2)), band=" ".join(blocks.bits(band)))
             for line in INSTANCES]
    path = Path(folder) / f"cells_{seed or 'nominal'}.sp"
    lines, devices = jitter.write_mismatch_netlist(path, library, lines, seed)
    return path, lines, devices


def deck(netlist, lines, vdd, vctrl, period, stop, waves, measures, supply=None):
    """The line, bias generator and combiner of one case, on ideal vctrl and a reference through 50 ohm.
    period None sends one rising edge."""
    if period is None:
        source = f"vsource source 0 pwl(0 0 {LINE_START:.4g} 0 {LINE_START + EDGE:.4g} {vdd})"
    else:
        source = (f"vsource source 0 pulse(0 {vdd} {LINE_START:.4g} {EDGE:.4g} {EDGE:.4g} "
                  f"{period / 2 - EDGE:.6g} {period:.6g})")
    body = [f".include {netlist}",
            supply or f"vsupply vdd 0 {vdd}",
            f"vcontrol vctrl 0 {vctrl:.6f}",
            source,
            f"rsource source line_in {SOURCE_OHMS}",
            f"varm arm 0 pwl(0 0 5p 0 10p {vdd})",
            *lines,
            f"csampler clk_out 0 {SAMPLER:.3g}"]
    body += [f"cw_{net} {net} 0 {{{load}f*cap_scale*wire_scale}}" for net, load in WIRES.items()]
    body += measures
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({name})" for name in VECTORS + ["vlow", "vhigh"]),
             f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}"]
    if waves:
        body.append(f"wrdata {waves} " + " ".join(f"v({name})" for name in VECTORS))
    body.append(".endc")
    return "\n".join(body)


def run_at(runner, name, vctrl, make_deck):
    """Runs the deck that make_deck writes for a control voltage, and returns its log, CPU time and the
    voltage that ran. The latch's and the driver's bistable nodes can stall the operating point at one
    control voltage; a run 0.1 mV away converges, and the search takes the voltage that ran."""
    try:
        text, cpu = runner.run(name, make_deck(vctrl))
    except blocks.BlockError as error:
        if "op failed" not in str(error).lower():
            raise
        print(f"{name}: operating point failed at {vctrl:.5f} V, run again at {vctrl + OP_NUDGE:.5f} V")
        vctrl += OP_NUDGE
        text, cpu = runner.run(name, make_deck(vctrl))
    return text, cpu, vctrl


def single_edge(runner, name, netlist, lines, vctrl, period):
    """Delay from tap 0 to tap 8 of one edge sent into the resting line, its CPU time and the voltage that
    ran."""
    half = runner.vdd / 2
    measures = [f".meas tran single trig v(tap0) val={half} rise=1 targ v(tap8) val={half} rise=1"]
    stop = LINE_START + EDGE + 1.3 * period + 150e-12
    text, cpu, vctrl = run_at(runner, name, vctrl,
                              lambda volts: deck(netlist, lines, runner.vdd, volts, None, stop, None, measures))
    return blocks.figures(text, ["single"])["single"], cpu, vctrl


def line_run(runner, name, netlist, lines, vctrl, period, periods=MEASURED_PERIODS, supply=None):
    """The running line of one case: tap 0 to tap 8 of every edge, vlow and vhigh, and the output edges of the
    measured periods after SETTLE_EDGES edges."""
    half = runner.vdd / 2
    edges = SETTLE_EDGES + periods
    measures = [f".meas tran line{k} trig v(tap0) val={half} rise={k} targ v(tap8) val={half} rise={k}"
                for k in range(1, edges + 1)]
    measures += [".meas tran vlow_level avg v(vlow)", ".meas tran vhigh_level avg v(vhigh)"]
    stop = LINE_START + edges * period + 0.45e-9
    waves = runner.folder / f"{name}.txt"
    if waves.exists():
        waves.unlink()
    text, cpu, vctrl = run_at(runner, name, vctrl, lambda volts: deck(netlist, lines, runner.vdd, volts, period,
                                                                      stop, waves.name, measures, supply))
    found = blocks.figures(text, [f"line{k}" for k in range(1, edges + 1)] + ["vlow_level", "vhigh_level"])
    delays = np.array([found[f"line{k}"] for k in range(1, edges + 1)])
    data = measure.read_waves(waves, VECTORS)
    time = data["time"]
    tap1 = measure.crossings(time, data["tap1"], half)
    if len(tap1) < edges:
        raise JitterError(f"{name}: {len(tap1)} tap-1 edges, {edges} expected")
    start = tap1[SETTLE_EDGES]
    rises = measure.crossings(time, data["clk_out"], half)
    falls = measure.crossings(time, data["clk_out"], half, rising=False)
    output = jitter.output_edges(rises, falls, start, periods, period)

    # the first measured rise must be tap 1's own, not tap 7's of the edge before
    lag = output[0] - start
    if not 0 < lag < 2 * period / 8:
        raise JitterError(f"{name}: first output rise {lag * 1e12:.1f} ps after tap 1")
    return {"vctrl": vctrl, "delays": delays, "delay": float(delays[SETTLE_EDGES:].mean()), "edges": output,
            "lag": lag, "vlow": found["vlow_level"], "vhigh": found["vhigh_level"], "cpu": cpu}


def set_line(runner, tag, netlist, lines, period, guess, slope, periods=MEASURED_PERIODS, supply=None):
    """Runs the line until the mean delay from tap 0 to tap 8 over the measured edges lies within
    LINE_TOLERANCE of T: the next vctrl from the single-edge slope after one run, by secant after two."""
    tried, vctrl, cpu = [], guess, 0.0
    for attempt in range(1, FULL_TRIES + 1):
        if not 0 < vctrl < runner.vdd:
            raise JitterError(f"{tag}: vctrl {vctrl:.4f} V lies outside the supply")
        run = line_run(runner, f"{tag}_run{attempt}", netlist, lines, vctrl, period, periods, supply)
        cpu += run["cpu"]
        vctrl = run["vctrl"]
        tried.append((vctrl, run["delay"]))
        if abs(run["delay"] - period) <= LINE_TOLERANCE:
            run.update(tried=tried, cpu=cpu)
            return run
        gain = slope
        if len(tried) >= 2:
            gain = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if not gain < 0:
            raise JitterError(f"{tag}: the line does not speed up with vctrl ({gain * 1e12 / 1e3:+.3f} ps/mV)")
        vctrl = vctrl + (period - run["delay"]) / gain
    raise JitterError(f"{tag}: tap 8 missed T by more than {LINE_TOLERANCE * 1e12:g} ps after {FULL_TRIES} runs: "
                      + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in tried))


def figures_of(run, period):
    edges = jitter.set_to_period(run["edges"], period, run["delay"])
    rises = jitter.rising_of(edges)
    return {"dj": jitter.peak_to_peak(jitter.time_interval_error(rises, period)),
            "intervals": jitter.intervals(edges)}


def row(values):
    return " ".join(f"{value * 1e12:6.2f}" for value in values)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = blocks.environment("mismatch")
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    corner = env["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise BenchError(f"no loop code for corner {corner}")
    coarse, band = CODES[corner]
    period = 1e-9 / REF_GHZ
    runner = blocks.Runner(env, folder)
    vdd = runner.vdd
    vmid = 0.5 * vdd
    library = jitter.read_library([Path(env["SIGNOFF_NETLIST"]).read_text()]
                                  + [(ROOT / level).read_text() for level in LEVELS])
    print(f"mismatch bench at {corner}, wire_scale {os.environ.get('SIGNOFF_WIRE_SCALE', '?')}: delay line with its "
          f"bias generator, edge combiner, tap-0 dummy pulse generator and output driver into {SAMPLER * 1e15:g} fF, "
          f"cells from {env['SIGNOFF_NETLIST']}, reference {REF_GHZ} GHz through {SOURCE_OHMS} ohm, vctrl from an "
          f"ideal source, largest step {MAX_STEP * 1e12:g} ps")
    print(f"code: coarse {coarse}, band {band}, the code the loop bench chooses at {corner} and {REF_GHZ} GHz, "
          "written in this bench; vctrl at T must lie between vlow and vhigh")
    print(f"mismatch: delvtrand on every N device, Gaussian, sigma {jitter.SIGMA_VT * 1e3:g} mV / sqrt(nfin), "
          f"one uniquified netlist a seed; seeds {', '.join(SEEDS)}")
    check_threshold(runner)

    # nominal line
    netlist, lines, devices = case_netlist(folder, library, (coarse, band), None)
    first, cpu_first, low = single_edge(runner, "nominal_single_mid", netlist, lines, vmid, period)
    second, cpu_second, high = single_edge(runner, "nominal_single_up", netlist, lines, vmid + SLOPE_STEP, period)
    slope = (second - first) / (high - low)
    print(f"nominal single edge: tap 0 to tap 8 {first * 1e12:.2f} ps at {low:.4f} V, {second * 1e12:.2f} ps "
          f"at {high:.4f} V, slope {slope * 1e12 / 1e3:.4f} ps/mV; cpu {cpu_first + cpu_second:.1f} s")
    # The running line is a little faster than a single edge. The ratio measured
    # here is only the first guess, and a corner without one starts from 1.
    guess = RUNNING_RATIOS.get(corner, 1.0)
    nominal = set_line(runner, "nominal", netlist, lines, period, low + (period / guess - first) / slope,
                       slope * guess)
    vzero = nominal["vctrl"]
    ratio = nominal["delay"] / (first + slope * (vzero - low))
    print(f"nominal running line: vctrl {vzero:.5f} V after {len(nominal['tried'])} run(s) ("
          + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in nominal["tried"])
          + f"), running against single edge {ratio:.5f}, vlow {nominal['vlow']:.4f} V, vhigh {nominal['vhigh']:.4f} V")
    if not nominal["vlow"] < vzero < nominal["vhigh"]:
        raise BenchError(f"vctrl {vzero:.4f} V at T lies outside vlow and vhigh: the code cannot lock there")
    print("nominal tap 0 to tap 8 by edge: " + row(nominal["delays"]) + " ps")

    # seeds
    def one(seed):
        netlist, lines, devices = case_netlist(folder, library, (coarse, band), seed)
        single, cpu, start = single_edge(runner, f"{seed}_single", netlist, lines, vzero, period)
        nearer = start + (period / ratio - single) / slope
        second, cpu_second, nearer = single_edge(runner, f"{seed}_single_near", netlist, lines, nearer, period)
        local = (second - single) / (nearer - start) if abs(nearer - start) > 1e-4 else slope
        if not local < 0:
            raise JitterError(f"{seed}: the single edge does not speed up with vctrl")
        guess = nearer + (period / ratio - second) / local
        run = set_line(runner, seed, netlist, lines, period, guess, local * ratio)
        run.update(figures_of(run, period), single=single, devices=len(devices), cpu=run["cpu"] + cpu + cpu_second)
        return run

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(SEEDS, pool.map(one, SEEDS)))

    # per seed
    print(f"measured: rising edges of clk_out over reference edges {SETTLE_EDGES + 1} to "
          f"{SETTLE_EDGES + MEASURED_PERIODS}, time-interval error against a grid of exactly T/8 "
          f"({period / 8 * 1e12:.3f} ps) with a fitted phase; clk_out is the edge the sampler takes, so the output "
          "driver's own mismatch counts; intervals are clk_out edge to edge, rising and falling, the first from "
          "the tap-1 rise, mean over the measured periods; the line is set within "
          f"{LINE_TOLERANCE * 1e12:g} ps of T by vctrl and the edge of tap k is then moved by k/8 of T - D, as the "
          "cells scale together")
    print(f"{'seed':<8} {'devices':>7} {'single ps':>9} {'vctrl V':>8} {'runs':>4} {'line ps':>8} {'dj ps':>6}  "
          "intervals 1 to 8, ps")
    for seed, run in results.items():
        print(f"{seed:<8} {run['devices']:>7d} {run['single'] * 1e12:9.2f} {run['vctrl']:8.5f} {len(run['tried']):>4d} "
              f"{run['delay'] * 1e12:8.2f} {run['dj'] * 1e12:6.2f}  {row(run['intervals'])}")
    for seed, run in results.items():
        print(f"{seed} runs: " + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in run["tried"])
              + "; tap 0 to tap 8 by edge " + row(run["delays"]) + " ps")
    nominal.update(figures_of(nominal, period))
    print(f"nominal pattern (no mismatch): vctrl {vzero:.5f} V, line {nominal['delay'] * 1e12:.2f} ps, "
          f"dj {nominal['dj'] * 1e12:.2f} ps, intervals {row(nominal['intervals'])} ps")
    worst, value = jitter.worst_seed({seed: run["dj"] for seed, run in results.items()})
    print(f"worst seed {worst}: intervals {row(results[worst]['intervals'])} ps")
    print(f"cpu: nominal {cpu_first + cpu_second + nominal['cpu']:.1f} s, "
          + ", ".join(f"{seed} {run['cpu']:.1f} s" for seed, run in results.items()))

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"dj_pp_ps = {value * 1e12:.3f}")
    print(f"seeds = {len(results)}")
    print(f"cpu_s = {done.ru_utime + done.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, JitterError, blocks.BlockError, measure.MeasureError) as error:
        print(f"mismatch bench stopped: {error}")
        sys.exit(1)
