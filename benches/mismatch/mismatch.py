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
sys.path.insert(0, str(ROOT / "benches" / "offset"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import charge  # noqa: E402
import draws  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
from jitter import JitterError  # noqa: E402

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
SEEDS            = draws.SEEDS
REF_GHZ          = 1.2
CODES            = {"ss": (3, 3), "tt": (3, 9), "ff": (2, 13)}   # the loop bench's codes at 1.2 GHz
SETTLE_EDGES     = 6         # line edges before the measured periods, idle plates preset
REST_EDGES       = 12        # the same from the operating point, on the nominal run that gives the preset
MEASURED_PERIODS = 4
MAX_STEP         = 4e-12     # 200 steps a reference period; the search and the edges share the step's offset
LINE_TOLERANCE   = 2e-12     # tap 8 against its target after tap 0; the rest is taken out by scaling the taps
REACH_TOLERANCE  = 4e-12     # a line that saturates short of its target; scaling 5 ps moved dj by 0.13 ps at most
SLOPE_STEP       = 15e-3     # second single-edge trial above vmid, as the supply bench runs it
CURVE_APART      = 5e-3      # the offset bench's single edges kept on the nominal curve lie this far from its own
UPPER_STEP       = 40e-3     # nominal single edge above the nominal lock point, for seeds set fast
RUNNING_RATIOS   = {"ss": 0.993, "tt": 0.9965}   # settled running line over a single edge, measured here
FULL_TRIES       = 4         # line runs a case at most; seeds far from vzero sit where the curve flattens
OP_NUDGE         = 0.1e-3    # control-voltage step of a run repeated after a failed operating point
LINE_START       = 150e-12   # ref falls here, after arm, and opens the line gate for the next rise
OUTPUT_LATENCY   = 0.6e-9    # from a line edge to its closing output rise; 0.45 ns cut it off at wire_scale 2
ARM_TIME         = 20e-12
EDGE             = 25e-12
SOURCE_OHMS      = 50
SAMPLER          = 20e-15
PARALLEL         = 2         # ngspice processes at a time
CHECKED_SEEDS    = 1         # worst seeds run again with the detector and pump
CHECK_SHIFT      = 20e-3     # delvtrand of the threshold check
CHECK_CURRENTS   = (1e-7, 1e-6, 5e-6)
VECTORS          = ["tap0", "tap1", "tap8", "clk_out"]

# idle band plates, preset to their running level
PRESET_LEAD      = 40e-12    # a plate is read this long before its cell's mid falls
PRESET_TOLERANCE = 5e-3      # each plate against its running level at its cell's first fall
PRESET_RUNS      = 6
PRESET_GAIN      = 0.5       # first step; a plate above vdd decays before the first edge reaches its cell
CELLS            = 10        # input dummy, eight active cells and load dummy

# every block that halm_top hangs on the taps, named as in halm_top and the offset bench
TAPS = " ".join(f"tap{tap}" for tap in range(9))
BLOCKS = [
    ("xbias",      "bias_generator",       "vctrl vdd {coarse} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh "
                                           "vqlow vqhigh vdd 0"),
    ("xcanceller", "first_edge_canceller", "ref tap0 tap8 arm 0 line_in ref_pd fb_pd pd_reset_n vdd 0"),
    ("xline",      "delay_line",           f"line_in {TAPS} vbn vbp {{band}} vdd 0"),
    ("xtap0load",  "pulse_generator",      "tap0 tap0_pulse vdd 0"),
    ("xcombiner",  "edge_combiner",        "tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 arm q qb vdd 0"),
    ("xdriver",    "output_driver",        "q vdd 0 clk_out vdd 0"),
]

# The detector and pump load no tap, but their comparison each period kicks
# the bias lines and shortens the eighth interval. They double the cost of a
# run, so only the nominal line and the worst seed carry them.
LOOP_BLOCKS = [
    ("xdetector",  "phase_detector",       "ref_pd fb_pd pd_reset_n vbn vbp {band} up upb dn dnb late window vdd 0"),
    ("xpump",      "charge_pump",          "up upb dn dnb vctrl vcp_n vcp_p vdd 0 0 0 vmid vlow vhigh vdd 0"),
]

# inter-block wire loads of halm_top, fF
WIRES = {"ref": 2.0, "line_in": 1.0, "vctrl": 2.0, "vbn": 2.0, "vbp": 2.0, "q": 1.0, "clk_out": 2.0,
         "ref_pd": 1.0, "fb_pd": 1.0, "arm": 1.0,
         **{f"tap{tap}": 1.0 for tap in range(9)},
         **{net: 0.15 for net in ("qb", "tap0_pulse", "pd_reset_n", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh",
                                  "vqlow", "vqhigh")}}
LOOP_WIRES = {"late": 1.0, "window": 1.0, **{net: 0.15 for net in ("up", "upb", "dn", "dnb")}}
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
# netlists
# ----------------------------------------------------------------------------
def cell_text(env, cells):
    """The leaf cells of the run's netlist and the levels above them. A leaf that the run's netlist lacks is
    read from its schematic and named in the returned list, so that the log can say so."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    known = draws.parse(text)
    added = [cell for cell in cells if cell not in known]
    parts = [text] + [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in added]
    parts += [(ROOT / level).read_text() for level in LEVELS]
    return "\n".join(parts), added


def leaf_cells(block_list=None):
    levels = {"delay_line": ["delay_cell"], "edge_combiner": ["pulse_generator", "set_reset_latch"]}
    cells = []
    for _, cell, _ in block_list or BLOCKS + LOOP_BLOCKS:
        for leaf in levels.get(cell, [cell]):
            if leaf not in cells:
                cells.append(leaf)
    return cells


def case_netlist(folder, text, code, seed, loop=False, block_list=None, wires=None):
    """One copy of every block's cells with the seed's draws (none for seed None), and the instance and wire
    load lines that use them; loop adds the detector and pump. Returns (path, lines, draws)."""
    coarse, band = code
    if block_list is None:
        block_list = BLOCKS + (LOOP_BLOCKS if loop else [])
    if wires is None:
        wires = {**WIRES, **(LOOP_WIRES if loop else {})}
    netlist, names, record = draws.write(text, [(name, cell) for name, cell, _ in block_list], seed)
    lines = [f"{name} " + ports.format(coarse=" ".join(blocks.bits(coarse, 2)), band=" ".join(blocks.bits(band)))
             + f" {names[name]}" for name, _, ports in block_list]
    lines += [f"cw_{net} {net} 0 {{{load}f*cap_scale*wire_scale}}" for net, load in wires.items()]
    path = Path(folder) / f"cells_{seed or 'nominal'}{'_loop' if loop else ''}.sp"
    path.write_text(netlist)
    return path, lines, record


def first_edge(period):
    """The canceller drops the first rising ref edge after arm, so the line starts on the rise that follows
    the falling edge at LINE_START."""
    return LINE_START + period / 2


def deck(netlist, lines, vdd, vctrl, period, stop, waves, measures, supply=None, single=False, probes=None):
    """The blocks of one case on an ideal vctrl, with a reference through 50 ohm into the canceller. single
    sends one rising edge into the line; probes (file, nodes) writes more node voltages."""
    start = first_edge(period)
    if single:
        source = (f"vsource source 0 pwl(0 {vdd} {LINE_START:.4g} {vdd} {LINE_START + EDGE:.4g} 0 "
                  f"{start:.6g} 0 {start + EDGE:.6g} {vdd})")
    else:
        source = (f"vsource source 0 pulse({vdd} 0 {LINE_START:.4g} {EDGE:.4g} {EDGE:.4g} "
                  f"{period / 2 - EDGE:.6g} {period:.6g})")
    body = [f".include {netlist}",
            supply or f"vsupply vdd 0 {vdd}",
            f"vcontrol vctrl 0 {vctrl:.6f}",
            source,
            f"rsource source ref {SOURCE_OHMS}",
            f"varm arm 0 pwl(0 0 {ARM_TIME:.4g} 0 {ARM_TIME + EDGE:.4g} {vdd})",
            *lines,
            f"csampler clk_out 0 {SAMPLER:.3g}"]
    body += measures
    extra = list(probes[1]) if probes else []
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({name})" for name in VECTORS + ["vlow", "vhigh"] + extra),
             f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}"]
    if waves:
        body.append(f"wrdata {waves} " + " ".join(f"v({name})" for name in VECTORS))
    if probes:
        body.append(f"wrdata {probes[0]} " + " ".join(f"v({name})" for name in extra))
    body.append(".endc")
    return "\n".join(body)


def operating_nodes(runner, name, netlist, lines, vctrl, period):
    """Node voltages of one case at the start of a run, as a .nodeset file for the other cases. Without them
    the canceller's and the latch's bistable nodes stall the operating point of some seeds."""
    dump = runner.folder / f"{name}.txt"
    if dump.exists():
        dump.unlink()
    body = deck(netlist, lines, runner.vdd, vctrl, period, period, None, [])
    body = body[:body.index(".control")] + f".control\nset numdgt=12\nop\nprint all > {dump.name}\n.endc"
    runner.run(name, body)
    nodes = charge.node_voltages(dump)
    path = runner.folder / f"{name}.spice"
    path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items()))
    return path


# ----------------------------------------------------------------------------
# line runs
# ----------------------------------------------------------------------------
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
    stop = first_edge(period) + EDGE + 1.3 * period + 150e-12
    text, cpu, vctrl = run_at(runner, name, vctrl, lambda volts: deck(netlist, lines, runner.vdd, volts, period,
                                                                      stop, None, measures, single=True))
    return blocks.figures(text, ["single"])["single"], cpu, vctrl


def line_run(runner, name, netlist, lines, vctrl, period, periods=MEASURED_PERIODS, supply=None, settle=SETTLE_EDGES,
             probes=None):
    """The running line of one case: tap 0 to tap 8 of every edge, vlow and vhigh, and the output edges of the
    measured periods after settle edges. probes names more nodes, whose waves are returned too."""
    half = runner.vdd / 2
    edges = settle + periods
    measures = [f".meas tran line{k} trig v(tap0) val={half} rise={k} targ v(tap8) val={half} rise={k}"
                for k in range(1, edges + 1)]
    measures += [".meas tran vlow_level avg v(vlow)", ".meas tran vhigh_level avg v(vhigh)"]
    stop = first_edge(period) + edges * period + OUTPUT_LATENCY
    waves = runner.folder / f"{name}.txt"
    probed = runner.folder / f"{name}_probes.txt"
    for path in (waves, probed):
        if path.exists():
            path.unlink()
    extra = (probed.name, probes) if probes else None
    text, cpu, vctrl = run_at(runner, name, vctrl, lambda volts: deck(netlist, lines, runner.vdd, volts, period,
                                                                      stop, waves.name, measures, supply,
                                                                      probes=extra))
    found = blocks.figures(text, [f"line{k}" for k in range(1, edges + 1)] + ["vlow_level", "vhigh_level"])
    delays = np.array([found[f"line{k}"] for k in range(1, edges + 1)])
    data = measure.read_waves(waves, VECTORS)
    time = data["time"]
    tap1 = measure.crossings(time, data["tap1"], half)
    if len(tap1) < edges:
        raise JitterError(f"{name}: {len(tap1)} tap-1 edges, {edges} expected")
    start = tap1[settle]
    rises = measure.crossings(time, data["clk_out"], half)
    falls = measure.crossings(time, data["clk_out"], half, rising=False)
    output = jitter.output_edges(rises, falls, start, periods, period)

    # the first measured rise must be tap 1's own, not tap 7's of the edge before
    lag = output[0] - start
    if not 0 < lag < 2 * period / 8:
        raise JitterError(f"{name}: first output rise {lag * 1e12:.1f} ps after tap 1")
    return {"vctrl": vctrl, "delays": delays, "delay": float(delays[settle:].mean()), "edges": output,
            "lag": lag, "vlow": found["vlow_level"], "vhigh": found["vhigh_level"], "cpu": cpu,
            "probes": measure.read_waves(probed, probes) if probes else None}


def set_line(runner, tag, netlist, lines, period, guess, slope, periods=MEASURED_PERIODS, supply=None, target=None,
             settle=SETTLE_EDGES, probes=None):
    """Runs the line until the mean delay from tap 0 to tap 8 over the measured edges lies within
    LINE_TOLERANCE of the target (T unless given): the next vctrl from the given slope after one run, by secant
    after two."""
    target = period if target is None else target
    tried, runs, vctrl, cpu = [], [], guess, 0.0
    for attempt in range(1, FULL_TRIES + 1):
        if not 0 < vctrl < runner.vdd:
            break
        run = line_run(runner, f"{tag}_run{attempt}", netlist, lines, vctrl, period, periods, supply, settle, probes)
        cpu += run["cpu"]
        vctrl = run["vctrl"]
        tried.append((vctrl, run["delay"]))
        runs.append(run)
        if abs(run["delay"] - target) <= LINE_TOLERANCE:
            run.update(tried=tried, cpu=cpu, target=target)
            return run
        gain = slope
        if len(tried) >= 2:
            gain = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if not gain < 0:
            raise JitterError(f"{tag}: the line does not speed up with vctrl ({gain * 1e12 / 1e3:+.3f} ps/mV)")
        vctrl = vctrl + (target - run["delay"]) / gain

    # A seed far from the nominal can sit where its line saturates, short of
    # the target on this code; its nearest run is scaled over the rest.
    tried_text = ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in tried)
    if runs:
        best = min(runs, key=lambda run: abs(run["delay"] - target))
        if abs(best["delay"] - target) <= REACH_TOLERANCE:
            print(f"note: {tag} reached {best['delay'] * 1e12:.2f} ps at best against its target of "
                  f"{target * 1e12:.2f} ps ({tried_text}), so its edges are scaled over the remaining "
                  f"{(target - best['delay']) * 1e12:+.2f} ps")
            best.update(tried=tried, cpu=cpu, target=target)
            return best
    raise JitterError(f"{tag}: tap 8 missed {target * 1e12:.2f} ps by more than {REACH_TOLERANCE * 1e12:g} ps after "
                      f"{len(tried)} runs" + (f": {tried_text}" if tried else f", and vctrl {vctrl:.4f} V lies outside "
                                              "the supply"))


# ----------------------------------------------------------------------------
# idle plate preset
# ----------------------------------------------------------------------------
def idle_plates(band):
    """Bottom plates of the band capacitors that the band leaves switched off, and the mid node of each cell.
    A keeper holds such a plate at vdd at rest, and the running line pumps it about 0.17 V above its top plate
    over some 20 edges, which slows the line by about 3 ps at ss."""
    plates = [f"xline.xcell{cell}.bot{stage}{bit}" for cell in range(CELLS) for bit in range(4)
              if not band >> bit & 1 for stage in (1, 2)]
    if not plates:
        raise JitterError(f"band {band} leaves no band capacitor idle")
    return plates, [f"xline.xcell{cell}.mid" for cell in range(CELLS)]


def plate_levels(data, plates, edge, vdd):
    """Each plate PRESET_LEAD before its cell's mid falls for the given line edge (0 for the first)."""
    levels = {}
    for plate in plates:
        cell = plate.split(".")[1]
        falls = measure.crossings(data["time"], data[f"xline.{cell}.mid"], vdd / 2, rising=False)
        if len(falls) <= edge:
            raise JitterError(f"{cell}: {len(falls)} falls of its mid node, line edge {edge + 1} wanted")
        when = falls[edge] - PRESET_LEAD
        if when <= data["time"][0]:
            raise JitterError(f"{cell}: its mid node falls before the run starts")
        levels[plate] = float(np.interp(when, data["time"], data[plate]))
    return levels


def next_preset(history, targets):
    """Next initial level of each plate from its (preset, level read) history: a fixed gain after one run, the
    secant through the last two after that."""
    preset = {}
    for plate, target in targets.items():
        points = history.get(plate)
        if not points:
            raise JitterError(f"{plate}: no run to correct the preset from")
        start, level = points[-1]
        gain = PRESET_GAIN
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            gain = min(max(gain, 0.05), 1.0)
        preset[plate] = start + (target - level) / gain
    return preset


def find_preset(runner, netlist, lines, vctrl, period, band, targets):
    """Initial levels of the idle plates at which each reaches its running level when the first edge reaches
    its cell, found on single edges of the nominal case; written as .ic lines. Returns the file, its worst
    remaining miss, the runs and their CPU time."""
    plates, mids = idle_plates(band)
    if set(targets) != set(plates):
        raise JitterError("the running levels do not cover the idle plates")
    stop = first_edge(period) + EDGE + 1.3 * period + 150e-12
    path = runner.folder / "preset_plates.spice"
    preset, history, cpu = dict(targets), {}, 0.0
    for attempt in range(1, PRESET_RUNS + 1):
        path.write_text("".join(f".ic v({plate})={preset[plate]:.6f}\n" for plate in plates))
        name = f"preset_{attempt}"
        probed = runner.folder / f"{name}_probes.txt"
        if probed.exists():
            probed.unlink()
        _, spent = runner.run(name, deck(netlist, lines + [f".include {path.name}"], runner.vdd, vctrl, period, stop,
                                         None, [], single=True, probes=(probed.name, plates + mids)))
        cpu += spent
        levels = plate_levels(measure.read_waves(probed, plates + mids), plates, 0, runner.vdd)
        miss = max(abs(levels[plate] - targets[plate]) for plate in plates)
        for plate in plates:
            history.setdefault(plate, []).append((preset[plate], levels[plate]))
        if miss <= PRESET_TOLERANCE:
            return path, miss, attempt, cpu
        preset = next_preset(history, targets)
    raise JitterError(f"idle plates still {miss * 1e3:.1f} mV from their running level after {PRESET_RUNS} runs")


def figures_of(run, period, target=None, slots=None):
    """dj and the eight intervals with the line set to the target delay (T unless given), each slot moved by
    the given pattern of the loop blocks."""
    edges = jitter.set_to_period(run["edges"], period if target is None else target, run["delay"])
    if slots is not None:
        edges = jitter.add_slot_shift(edges, slots)
    rises = jitter.rising_of(edges)
    return {"dj": jitter.peak_to_peak(jitter.time_interval_error(rises, period)),
            "intervals": jitter.intervals(edges)}


def loop_pattern(light, loaded, period, target):
    """Slot pattern that the detector and pump add, from two runs of one case at one vctrl. The runs may
    measure different reference periods, so the loaded one is moved by whole periods onto the light one."""
    light_edges = jitter.set_to_period(light["edges"], target, light["delay"])
    loaded_edges = jitter.set_to_period(loaded["edges"], target, loaded["delay"])
    periods = round((loaded_edges[0] - light_edges[0]) / period)
    return jitter.slot_shift(light_edges, loaded_edges - periods * period, period)


def shifted_guess(volts, singles, single, vzero):
    """Control-voltage shift that a seed's single edge at vzero reads against the nominal single-edge curve,
    linear between its points (volts, singles) and along its end segments beyond them. The seed behaves
    about as the nominal line with vctrl moved by this shift, because the bias generator's draws dominate."""
    volts, singles = np.asarray(volts, float), np.asarray(singles, float)
    if volts.size < 3 or volts.shape != singles.shape or len(set(volts.round(6))) != volts.size:
        raise JitterError("the nominal single-edge curve needs three points at distinct voltages")
    order = np.argsort(volts)
    volts, singles = volts[order], singles[order]
    if np.any(np.diff(singles) >= 0):
        raise JitterError("the nominal single edge does not speed up with vctrl")
    if single > singles[0]:
        at = volts[0] + (single - singles[0]) * (volts[1] - volts[0]) / (singles[1] - singles[0])
    elif single < singles[-1]:
        at = volts[-1] + (single - singles[-1]) * (volts[-1] - volts[-2]) / (singles[-1] - singles[-2])
    else:
        at = float(np.interp(single, singles[::-1], volts[::-1]))
    return float(at - vzero)


def curve_slope(volts, singles, at):
    """Slope of the quadratic through the nominal single-edge points, at one control voltage."""
    volts, singles = np.asarray(volts, float), np.asarray(singles, float)
    if volts.size < 3 or volts.shape != singles.shape or len(set(volts.round(6))) != volts.size:
        raise JitterError("the nominal single-edge curve needs three points at distinct voltages")
    gain = float(np.polyval(np.polyder(np.polyfit(volts - at, singles, 2)), 0.0))
    if not gain < 0:
        raise JitterError(f"the nominal single edge does not speed up with vctrl at {at:.4f} V")
    return gain


def row(values):
    return " ".join(f"{value * 1e12:6.2f}" for value in values)


# ----------------------------------------------------------------------------
# settled errors
# ----------------------------------------------------------------------------
def settled_errors(env, folder, text):
    """Each case's own settled error e0 from the offset bench's canceller, detector and pump with the same draws
    as its line, and the CPU time it took."""
    runner = blocks.Runner(env, folder)
    folder.mkdir(parents=True, exist_ok=True)
    setting = offset.Setting(runner.corner)
    code = (setting.coarse, setting.band)
    try:
        control = offset.settled_control(runner, text, code, 1e-9 / offset.REF_GHZ)
    except (offset.BenchError, blocks.BlockError) as error:
        raise BenchError(f"settled control voltage of the offset bench's circuit: {error}") from None
    setting.vctrl = control["vctrl"]
    print("offset bench's settled control: " + offset.control_text(code, 1e-9 / offset.REF_GHZ, control))
    nominal_text, names, _ = draws.write(text, offset.INSTANCES, None)
    nominal = folder / "cells_nominal.spice"
    nominal.write_text(nominal_text)
    nodeset = offset.operating_point(runner, names, nominal, setting)
    cases = [None, *SEEDS]

    def one(case):
        try:
            return offset.run_case(runner, text, case, nodeset, setting)
        except (offset.BenchError, charge.ChargeError, blocks.BlockError, draws.DrawError) as error:
            raise BenchError(f"settled error of {case or 'nominal'}: {error}") from None

    with ThreadPoolExecutor(PARALLEL) as pool:
        found = list(pool.map(one, cases))
    errors = {case or "nominal": result["e0"] for case, result in zip(cases, found)}
    return errors, control, runner.cpu_s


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
    if (coarse, band) != (offset.COARSE, offset.BAND):
        raise BenchError(f"the offset bench's settings are for coarse {offset.COARSE} band {offset.BAND}, and the "
                         f"loop code at {corner} is coarse {coarse} band {band}")
    period = 1e-9 / REF_GHZ
    runner = blocks.Runner(env, folder)
    vdd = runner.vdd
    cells = leaf_cells() + [cell for _, cell in offset.INSTANCES]
    text, added = cell_text(env, list(dict.fromkeys(cells)))
    print(f"mismatch bench at {corner}, wire_scale {os.environ.get('SIGNOFF_WIRE_SCALE', '?')}: delay line with its "
          f"bias generator, the canceller on tap 0 and tap 8 driving line_in, edge combiner, tap-0 dummy pulse "
          f"generator and output driver into {SAMPLER * 1e15:g} fF, with the detector and pump on the canceller in the "
          f"nominal run and the worst seeds' runs, wire loads of halm_top; cells from "
          f"{env['SIGNOFF_NETLIST']}, reference {REF_GHZ} GHz through {SOURCE_OHMS} ohm into the canceller, arm high "
          f"and ref_lost low as in lock, vctrl from an ideal source, largest step {MAX_STEP * 1e12:g} ps")
    if added:
        print(f"note: {', '.join(added)} not in the run's netlist, so read from their schematics in spice/")
    print(f"code: coarse {coarse}, band {band}, the code the loop bench chooses at {corner} and {REF_GHZ} GHz, "
          "written in this bench; vctrl at the target must lie between vlow and vhigh")
    print(f"mismatch: delvtrand on every N device, Gaussian, sigma {draws.SIGMA_V * 1e3:g} mV / sqrt(nfin), fixed by "
          f"the seed name and the device path, so the blocks shared with the offset bench get the same draws; "
          f"seeds {', '.join(SEEDS)}")
    check_threshold(runner)

    # settled error of each case
    cpu_before = runner.cpu_s
    errors, control, cpu_offset = settled_errors(env, folder / "offset", text)
    print(f"settled error e0 (offset bench code, canceller, detector and pump with the case's draws, tap 8 late "
          f"positive): " + ", ".join(f"{name} {value * 1e12:+.2f} ps" for name, value in errors.items())
          + f"; cpu {cpu_offset:.1f} s")

    # nominal line, first guessed from the offset bench's single edges, which
    # run the same line and bias generator without the canceller and combiner
    netlist, lines, _ = case_netlist(folder, text, (coarse, band), None)
    (low, first), (high, second) = control["points"][-2:]
    slope = (second - first) / (high - low)
    print(f"nominal single edge from the offset bench's circuit: tap 0 to tap 8 {first * 1e12:.2f} ps at {low:.4f} V, "
          f"{second * 1e12:.2f} ps at {high:.4f} V, slope {slope * 1e12 / 1e3:.4f} ps/mV")
    target = period + errors["nominal"]

    # The running line differs a little from a single edge. The ratio measured
    # here is only the first guess, and a corner without one starts from 1.
    # This run starts from the operating point and gives the idle plates'
    # running levels.
    guess = RUNNING_RATIOS.get(corner, 1.0)
    plates, mids = idle_plates(band)
    nominal = set_line(runner, "nominal", netlist, lines, period, high + (target / guess - second) / slope,
                       slope * guess, target=target, settle=REST_EDGES, probes=plates + mids)
    vzero = nominal["vctrl"]
    centre, _, vzero_ran = single_edge(runner, "nominal_single_lock", netlist, lines, vzero, period)
    upper, _, vupper = single_edge(runner, "nominal_single_above", netlist, lines, vzero + UPPER_STEP, period)
    apart = [(volts, delay) for volts, delay in control["points"]
             if min(abs(volts - vzero_ran), abs(volts - vupper)) >= CURVE_APART]
    if not apart:
        raise BenchError("no single edge of the offset bench's circuit lies apart from the nominal lock point")
    curve = ([volts for volts, _ in apart] + [vzero_ran, vupper], [delay for _, delay in apart] + [centre, upper])

    # the single-edge curve is steeper at vmid than at the lock point
    ratio = nominal["delay"] / centre
    running = curve_slope(*curve, vzero) * ratio
    if len(nominal["tried"]) >= 2:
        (v1, d1), (v2, d2) = nominal["tried"][-2:]
        running = (d2 - d1) / (v2 - v1)
    print(f"nominal running line: vctrl {vzero:.5f} V after {len(nominal['tried'])} run(s) ("
          + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in nominal["tried"])
          + f"), target T + e0 {target * 1e12:.2f} ps, running slope {running * 1e12 / 1e3:.4f} ps/mV, single "
          f"edge {centre * 1e12:.2f} ps there and {upper * 1e12:.2f} ps at {vupper:.4f} V, vlow "
          f"{nominal['vlow']:.4f} V, vhigh {nominal['vhigh']:.4f} V")
    if not nominal["vlow"] < vzero < nominal["vhigh"]:
        raise BenchError(f"vctrl {vzero:.4f} V at the target lies outside vlow and vhigh: the code cannot lock there")
    print("nominal tap 0 to tap 8 by edge: " + row(nominal["delays"]) + " ps")
    light_nodes = operating_nodes(runner, "nodeset_light", netlist, lines, vzero, period)

    # idle plates of every later run preset to the nominal running levels
    levels = plate_levels(nominal["probes"], plates, REST_EDGES + MEASURED_PERIODS - 1, vdd)
    preset, miss, runs, cpu_preset = find_preset(runner, netlist, lines + [f".include {light_nodes.name}"], vzero,
                                                 period, band, levels)
    print(f"idle plates: {len(plates)} bottom plates of the idle band capacitors, at the last edge of the nominal run "
          f"{PRESET_LEAD * 1e12:.0f} ps before their cell's mid falls, from {min(levels.values()):.4f} to "
          f"{max(levels.values()):.4f} V; preset by .ic so that each reaches its level on the first edge, within "
          f"{miss * 1e3:.1f} mV after {runs} single edge(s); cpu {cpu_preset:.1f} s")

    # detector and pump on the nominal line
    loop_netlist, loop_lines, _ = case_netlist(folder, text, (coarse, band), None, loop=True)
    loop_nodes = operating_nodes(runner, "nodeset_loop", loop_netlist, loop_lines, vzero, period)
    loop_lines += [f".include {loop_nodes.name}", f".include {preset.name}"]
    loaded = line_run(runner, "nominal_loop", loop_netlist, loop_lines, vzero, period)
    slots = loop_pattern(nominal, loaded, period, target)
    print(f"nominal with detector and pump at {loaded['vctrl']:.5f} V: line {loaded['delay'] * 1e12:.2f} ps, slot "
          f"pattern they add (tap 1 to tap 8, common shift removed) {row(slots)} ps; cpu {loaded['cpu']:.1f} s")
    cpu_nominal = runner.cpu_s - cpu_before

    # seeds on the light deck, the loop blocks carried by their nominal pattern
    def one(seed):
        netlist, lines, record = case_netlist(folder, text, (coarse, band), seed)
        lines.append(f".include {light_nodes.name}")
        own = period + errors[seed]
        single, cpu, ran = single_edge(runner, f"{seed}_single", netlist, lines, vzero, period)
        shift = shifted_guess(*curve, single, vzero) - (ran - vzero)
        guess = vzero + (own - nominal["delay"]) / running - shift

        # a second single edge there gives the seed's own slope
        second, cpu_second, nearer = single_edge(runner, f"{seed}_single_near", netlist, lines, guess, period)
        local = (second - single) / (nearer - ran) if abs(nearer - ran) > 1e-4 else running / ratio
        if not local < 0:
            raise JitterError(f"{seed}: the single edge does not speed up with vctrl")
        guess = nearer + (own / ratio - second) / local
        run = set_line(runner, seed, netlist, lines + [f".include {preset.name}"], period, guess, local * ratio,
                       target=own)
        run.update(figures_of(run, period, own, slots), pattern=figures_of(run, period, None, slots)["dj"],
                   single=single, devices=len(record), shift=shift, cpu=run["cpu"] + cpu + cpu_second, target=own)
        return run

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(SEEDS, pool.map(one, SEEDS)))

    # the worst seeds again with the detector and pump in the run
    ranked = sorted(SEEDS, key=lambda seed: results[seed]["dj"], reverse=True)[:CHECKED_SEEDS]

    def check(seed):
        netlist, lines, _ = case_netlist(folder, text, (coarse, band), seed, loop=True)
        lines += [f".include {loop_nodes.name}", f".include {preset.name}"]
        run = results[seed]
        full = line_run(runner, f"{seed}_loop", netlist, lines, run["vctrl"], period)
        return seed, full, figures_of(full, period, run["target"]), figures_of(full, period)

    with ThreadPoolExecutor(PARALLEL) as pool:
        checks = list(pool.map(check, ranked))
    for seed, full, own, plain in checks:
        run = results[seed]
        print(f"{seed} with detector and pump: dj {own['dj'] * 1e12:.2f} ps against {run['dj'] * 1e12:.2f} ps "
              f"from the nominal slot pattern, pattern at T {plain['dj'] * 1e12:.2f} against "
              f"{run['pattern'] * 1e12:.2f} ps, intervals {row(own['intervals'])} ps; cpu {full['cpu']:.1f} s")
        run.update(dj=own["dj"], pattern=plain["dj"], intervals=own["intervals"], loop=True,
                   cpu=run["cpu"] + full["cpu"])

    # per seed
    print(f"measured: rising edges of clk_out over line edges {SETTLE_EDGES + 1} to "
          f"{SETTLE_EDGES + MEASURED_PERIODS} from the preset idle plates ({REST_EDGES + 1} to "
          f"{REST_EDGES + MEASURED_PERIODS} from the operating point on the nominal run), time-interval error "
          f"against a grid of exactly T/8 ({period / 8 * 1e12:.3f} ps) with a fitted phase; clk_out is the edge the "
          "sampler takes, so the output driver's own mismatch counts; intervals are clk_out edge to edge, rising "
          "and falling, the first from the tap-1 rise, mean over the measured periods; the line is set within "
          f"{LINE_TOLERANCE * 1e12:g} ps of T + e0 by vctrl and the edge of tap k is then moved by k/8 of T + e0 - D, "
          "as the cells scale together; the pattern is the same run set to T; seeds marked * ran with the detector "
          "and pump, the others carry their nominal slot pattern")
    print(f"{'seed':<8} {'devices':>7} {'single ps':>9} {'shift mV':>8} {'vctrl V':>8} {'runs':>4} {'e0 ps':>6} "
          f"{'line ps':>8} {'pattern':>7} {'dj ps':>6}  intervals 1 to 8 at T + e0, ps")
    for seed, run in results.items():
        mark = "*" if run.get("loop") else " "
        print(f"{seed:<8} {run['devices']:>7d} {run['single'] * 1e12:9.2f} {run['shift'] * 1e3:8.2f} "
              f"{run['vctrl']:8.5f} {len(run['tried']):>4d} {errors[seed] * 1e12:+6.2f} {run['delay'] * 1e12:8.2f} "
              f"{run['pattern'] * 1e12:7.2f} {run['dj'] * 1e12:6.2f}{mark} {row(run['intervals'])}")
    for seed, run in results.items():
        print(f"{seed} runs: " + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in run["tried"])
              + "; tap 0 to tap 8 by edge " + row(run["delays"]) + " ps")
    outside = [seed for seed, run in results.items() if not run["vlow"] < run["vctrl"] < run["vhigh"]]
    if outside:
        print(f"note: {', '.join(outside)} reach T + e0 on this code only outside vlow to vhigh, where the band "
              "search would pick another band; their figures are taken on this code")
    own = figures_of(loaded, period, target)
    plain = figures_of(loaded, period)
    light = figures_of(nominal, period)
    print(f"nominal (no mismatch, detector and pump in the run): vctrl {vzero:.5f} V, e0 "
          f"{errors['nominal'] * 1e12:+.2f} ps, dj {own['dj'] * 1e12:.2f} ps at T + e0, {plain['dj'] * 1e12:.2f} ps "
          f"at T; intervals at T + e0 {row(own['intervals'])} ps, at T {row(plain['intervals'])} ps; without "
          f"detector and pump at T: dj {light['dj'] * 1e12:.2f} ps, intervals {row(light['intervals'])} ps")
    worst, value = jitter.worst_seed({seed: run["dj"] for seed, run in results.items()})
    pattern_seed, pattern = jitter.worst_seed({seed: run["pattern"] for seed, run in results.items()})
    error_seed, error = jitter.worst_seed({seed: abs(errors[seed]) for seed in SEEDS})
    print(f"worst seed {worst}: e0 {errors[worst] * 1e12:+.2f} ps, intervals {row(results[worst]['intervals'])} ps; "
          f"worst pattern at T {pattern_seed} {pattern * 1e12:.2f} ps; worst |e0| {error_seed} {error * 1e12:.2f} ps")
    cpu_seeds = sum(run["cpu"] for run in results.values())
    print(f"cpu: settled errors {cpu_offset:.1f} s, nominal line {cpu_nominal:.1f} s (idle plate preset "
          f"{cpu_preset:.1f} s), seeds {cpu_seeds:.1f} s ("
          + ", ".join(f"{seed} {run['cpu']:.1f}" for seed, run in results.items()) + ")")

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    print(f"dj_pp_ps = {value * 1e12:.3f}")
    print(f"pattern_pp_ps = {pattern * 1e12:.3f}")
    print(f"e0_worst_ps = {error * 1e12:.3f}")
    print(f"dj_nominal_ps = {own['dj'] * 1e12:.3f}")
    print(f"seeds = {len(results)}")
    print(f"cpu_s = {done.ru_utime + done.ru_stime + mine.ru_utime + mine.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, JitterError, blocks.BlockError, measure.MeasureError, draws.DrawError, offset.BenchError,
            charge.ChargeError) as error:
        print(f"mismatch bench stopped: {error}")
        sys.exit(1)
