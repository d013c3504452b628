# ----------------------------------------------------------------------------
# loop.py  Whole transistor loop with the logic, against the model
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LEVELS = ["spice/delay_line.sp", "spice/edge_combiner.sp", "spice/halm_top.sp"]
MODEL = ROOT / "build" / "model" / "halm_model"
REF_START = 0.5e-9   # first reference edge, ref_start of loop.sp

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
REF_GHZ         = 1.2      # reference frequency of this bench
PRESET_TARGET   = 30e-12   # first error D(c, b, vmid) - T sought when the code is chosen
LOCK_COUNT      = 4        # shortest lock count of the logic
STEP_PS         = 12       # reference period step in lock, wire_scale 1
STEP_AFTER      = 10       # reference periods from out_en to the step
STEP_PERIODS    = 30       # reference periods of the lengthened period
END_PERIODS     = 28       # fewest reference periods after the period is restored: the gain fit's comparisons
END_LIMIT       = 120      # most reference periods after the period is restored
END_MARGIN      = 1.15     # the model's loop gain over the slowest transistor gain the run's end allows for
MODEL_STEP_AT   = 100      # comparison of the model's own period step, well after its acquisition
STEP_LEAD       = 5        # reference periods by which out_en must precede the step
WIRE2_PERIODS   = 40       # reference periods run after pump_en, wire_scale 2
STOP_PERIODS    = 150      # reference periods at which a run that never raises out_en ends
STOP_STEPS      = 260      # transient end, wire_scale 1, beyond the end of the steps
STOP_WIRE2      = 100
MAX_STEPS       = ((3e-12, "trap"), (2e-12, "trap"))   # largest steps and methods, tried in turn while ngspice
                                                      # finds the step too small
STEPPED_STEPS   = {"ff": ((2e-12, "gear"),)}   # the same by corner: at ff 3 ps stalled in every run, and 2 ps on the
                                               # trapezoidal rule 40.7 ns into the run in the CI run of 6dd7a91
DECK_OPTION     = ".option method=trap"
LOCK_MARGIN     = 2        # reference periods after out_en before the lock window opens
SETTLE_COUNT    = 10       # comparisons judged for a settled error
SETTLE_BOUND    = 2e-12    # the step comparison runs until the transistor error stays within this
RUNNING_TRIES   = 3        # running-line measurements while the code is chosen
RUNNING_POINTS  = 2        # grid points past vmid where the running line replaces the chosen code's curve
WIRE2_GRID      = (0.34, 0.42, 0.50, 0.58, 0.66)   # of vdd, wire_scale 2: vlow to vhigh only

# start of the loop run, which the started line repeats before it
RESET_CODE      = (3, 8)   # coarse step and band of the sequencer's code reset, held until the code is applied
APPLY_EDGE      = 19       # reference edge whose clk_logic rise applies the code (the fifth after reset)
ENTRY_EDGE      = 28       # reference edge that first reaches line_in, the one after the rise of arm
LOGIC_DELAY     = 80e-12   # reference edge to the logic's change; 77, 98 and 59 ps at tt, ss and ff
ENTRY_DELAY     = 110e-12  # reference edge to the started line's source edge; 109, 147 and 82 ps
START_TOLERANCE = 0.1e-9   # the run's own apply and entry times may differ this much from those predicted

HOLD_LINES = """* wire_scale 2: vctrl held at its start until pump_en rises, through an ideal bench switch
vhold vctrl_held 0 {vctrl_start}
shold vctrl_held xtop.vctrl 0 pump_en bench_hold
.model bench_hold sw vt={-vdd / 2} vh=1m ron=1 roff=1e15
"""
HOLD_MARK = "* sampler load\n"

NAMES = ["tap0", "tap8", "ref_pd", "fb_pd", "clk_out", "vctrl", "vlow", "vmid", "vhigh", "clk_logic", "late",
         "window", "ref_lost", "preset_mid", "pump_en", "arm", "out_en", "supply"]

FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|error:|Unable to open|"
                    r"no such vector|Transient solution failed|^Too (few|many) parameters|"
                    r"mismatched XSPICE/co-simulator|Icarus shim failed|IC on non-existent node", re.I | re.M)


class BenchError(Exception):
    pass




def wire_scale(env):
    """wire_scale of the run, from signoff's variable or else from the corner header."""
    if os.environ.get("SIGNOFF_WIRE_SCALE"):
        return float(os.environ["SIGNOFF_WIRE_SCALE"])
    try:
        header = Path(env["SIGNOFF_HEADER"]).read_text()
    except OSError as error:
        raise BenchError(f"corner header unreadable: {error}") from None
    match = re.search(r"wire_scale\s*=\s*([0-9.eE+-]+)", header)
    if not match:
        raise BenchError("wire_scale is neither in SIGNOFF_WIRE_SCALE nor in the corner header")
    return float(match[1])


def check_log(text, returncode, log):
    """ngspice can abort with exit code 0, so the log decides."""
    found = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if returncode or found:
        raise BenchError(f"{log} failed: {found[0][:120] if found else f'exit code {returncode}'}")


# ----------------------------------------------------------------------------
# model and logic
# ----------------------------------------------------------------------------
def model_step(params, coarse, band, vctrl, comparisons, changes=()):
    # make runs every time, because a model built before a change of the parameter records refuses the new file
    done = subprocess.run(["make", "-s", "-C", str(ROOT), str(MODEL.relative_to(ROOT))], capture_output=True, text=True)
    if done.returncode or not MODEL.exists():
        raise BenchError(f"cannot build {MODEL}: {(done.stdout + done.stderr).strip()[-300:]}")
    command = [str(MODEL), "step", str(params), "--coarse", str(coarse), "--band", str(band),
               "--ref-ghz", f"{REF_GHZ:g}", "--vctrl", f"{vctrl:.6f}", "--comparisons", str(comparisons)]
    if changes:
        command += ["--period-changes", ",".join(f"{k}:{ps:+g}" for k, ps in changes)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"halm_model step failed: {(done.stdout + done.stderr).strip()[-300:]}")
    print(f"model: {' '.join(command[1:])}")
    return measure.read_model_step(done.stdout)


def compile_logic(folder, coarse, band, preset_hold):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv to compile")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "loop_logic",
               "-P", f"loop_logic.COARSE={coarse}", "-P", f"loop_logic.BAND={band}",
               "-P", f"loop_logic.LOCK_COUNT={LOCK_COUNT}", "-P", f"loop_logic.PRESET_HOLD={int(preset_hold)}",
               "-o", str(folder / "loop_logic.vvp"), str(HERE / "loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-300:]}")
    print(f"logic: {' '.join(Path(word).name if word.startswith('/') else word for word in command)}")


# ----------------------------------------------------------------------------
# transistor run
# ----------------------------------------------------------------------------
def loop_run(folder, env, settings, deck=None, names=NAMES, steps=MAX_STEPS):
    """The transistor run, at the first of steps, the largest time steps, with which ngspice finishes. A 4 ps
    largest step moved the settled error at ff with doubled loads by 2.8 ps against 2 ps, and stopped at ff
    with the time step too small 5 ns into the run. 3 ps runs through at tt and ss, and at ff both runs
    stalled at 3 ps (248 CPU-s lost at doubled loads) and the stepped run at 2 ps on the trapezoidal rule, so
    they run there at 2 ps on Gear's rule (STEPPED_STEPS). deck replaces the text of loop.sp."""
    deck_text = (HERE / "loop.sp").read_text() if deck is None else deck
    if DECK_OPTION not in deck_text:
        raise BenchError(f"the loop deck has no line '{DECK_OPTION}'")
    log = folder / "loop.log"
    spent = 0.0
    for step, method in steps:
        (folder / "loop.sp").write_text(deck_text.replace(DECK_OPTION, f".option method={method}"))
        setup = [f"* loop_setup.sp  Corner, cells and settings of the loop run at {env['SIGNOFF_CORNER']}",
                 f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
        setup += [f".include {ROOT / level}" for level in LEVELS]
        setup += [f".param {name} = {value}" for name, value in {**settings, "max_step": f"{step:.3g}"}.items()]
        (folder / "loop_setup.sp").write_text("\n".join(setup) + "\n")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        spent += usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if "Timestep too small" in text and (step, method) != steps[-1]:
            print(f"loop run: ngspice stalled with a {step * 1e12:g} ps largest step, run again smaller "
                  f"({usage.ru_utime + usage.ru_stime:.1f} CPU-s spent)")
            continue
        check_log(text, os.waitstatus_to_exitcode(status), log)
        print(f"loop run: {step * 1e12:g} ps largest step, method {method}, {usage.ru_utime + usage.ru_stime:.1f} CPU-s")
        return measure.read_waves(folder / "waves.txt", names), text, spent


def step_times(text, period):
    """(step time, restore time) from the deck's log: the reference edge at which the period lengthens,
    and its return after STEP_PERIODS long periods."""
    found = re.search(r"^period step at reference edge (\d+)\s*$", text, re.M)
    back = re.search(r"^period restored after (\d+) long periods\s*$", text, re.M)
    ended = re.search(r"^run ended at ", text, re.M)
    if not (found and back and ended):
        raise BenchError("the deck's log does not show both period steps and the end of the run")
    if int(back[1]) != STEP_PERIODS:
        raise BenchError(f"the deck restored the period after {back[1]} long periods, not {STEP_PERIODS}")
    step = REF_START + int(found[1]) * period
    return step, step + STEP_PERIODS * (period + STEP_PS * 1e-12)


def part_cpu(text):
    """Analysis time of each part of a stepped run, from the deck's successive rusage lines."""
    totals = [float(x) for x in re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)]
    if len(totals) < 4:
        raise BenchError(f"the deck's log holds {len(totals)} analysis times, 4 needed")
    names = ("reset to out_en", "out_en to the step", "lengthened period", "restored period")
    return dict(zip(names, np.diff([0.0] + totals[:4])))


def analyse(waves, vdd, period):
    """Comparisons with the pump enabled, logic timing and the lock window of one run."""
    time = waves["time"]
    half = vdd / 2
    tap0 = measure.crossings(time, waves["tap0"], half)
    tap8 = measure.crossings(time, waves["tap8"], half)
    clock = measure.crossings(time, waves["clk_logic"], half)
    arm = measure.first_rise(time, waves["arm"], half, "arm")
    pump_on = measure.first_rise(time, waves["pump_en"], half, "pump_en")
    mid_off = measure.crossings(time, waves["preset_mid"], half, rising=False)
    start = max([pump_on, *mid_off[mid_off < pump_on + period]])

    tap0 = tap0[tap0 > arm]
    tap8 = tap8[tap8 > arm]
    errors, partners = measure.line_errors(tap0, tap8)
    kept = errors + tap0[partners]
    usable = tap0[partners] <= time[-1] - 1.2 * period
    errors, partners, kept = errors[usable], partners[usable], kept[usable]
    on = measure.pumped(errors, partners, kept, tap0, start)
    if not np.any(on):
        raise BenchError("no comparison after pump_en rose")
    first = int(np.flatnonzero(on)[0])
    result = {"tap0": tap0, "errors": errors[first:], "partners": partners[first:], "arm": arm, "pump_on": pump_on,
              "vctrl_start": float(np.interp(min(kept[first], tap0[partners[first]]), time, waves["vctrl"]))}

    out_en = measure.crossings(time, waves["out_en"], half)
    result["out_en"] = float(out_en[0]) if len(out_en) else None
    if result["out_en"] is not None:
        result["logic_cycles"] = measure.logic_cycles_between(clock, pump_on, result["out_en"])
    return result


def report(waves, vdd, period, run, levels_from_run, settled):
    time = waves["time"]
    half = vdd / 2
    errors, partners, tap0 = run["errors"], run["partners"], run["tap0"]
    rises = measure.crossings(time, waves["clk_out"], half)
    falls = measure.crossings(time, waves["clk_out"], half, rising=False)
    figures = {"first_error_ps": errors[0] * 1e12, "comparisons": len(errors)}
    if run["out_en"] is None:
        print("out_en never rose: the run is not locked, and duty, intervals and power are not given")
        figures["locked"] = 0
        return figures
    figures["logic_cycles_to_out_en"] = run["logic_cycles"]

    # lock window: whole reference periods from shortly after out_en to the last comparison
    opened = np.flatnonzero(tap0[partners] > run["out_en"] + LOCK_MARGIN * period)
    if len(opened) < 2:
        print("fewer than two comparisons after out_en: the run is not locked")
        figures["locked"] = 0
        return figures
    start, end = tap0[partners[opened[0]]], tap0[partners[-1]]
    window = (time >= start) & (time <= end)
    marks = tap0[(tap0 >= start) & (tap0 <= end)]
    counts = measure.edges_per_period(marks, rises)
    # the run's error must have settled by its end, and stay in bound with four rises a period here
    held, step, worst, _ = measure.lock_verdict(errors, partners, tap0, rises, min(SETTLE_COUNT, len(opened) - 1),
                                                step=float("inf"))

    # a loop held at the edge of the pump's compliance is stuck, not locked
    vctrl_lock = float(np.mean(waves["vctrl"][window]))
    vlow, vhigh = (float(np.mean(waves[name][window])) for name in levels_from_run)
    inside = measure.inside_compliance(vctrl_lock, vlow, vhigh)
    print(f"lock window {start * 1e9:.2f} to {end * 1e9:.2f} ns, {len(counts)} reference periods: "
          f"worst error {worst * 1e12:.2f} ps, worst step {step * 1e12:.3f} ps over the last {min(SETTLE_COUNT, len(opened) - 1)} "
          f"comparisons, output rises per period {sorted(set(counts.tolist()))}, vctrl {vctrl_lock:.4f} V "
          f"within vlow {vlow:.4f} and vhigh {vhigh:.4f} V: {'yes' if inside else 'no'}")

    figures.update({
        "locked": int(measure.loop_locked(True, held and settled, counts, vctrl_lock, vlow, vhigh)),
        "power_mw": measure.mean_power(time, waves["supply"], vdd, start, end) * 1e3,
        "vctrl_lock_v": vctrl_lock,
        "worst_step_ps": step * 1e12,
        "worst_error_ps": worst * 1e12,
    })
    try:
        figures["duty_pct"] = measure.duty(start, end, rises, falls)
        for index, value in enumerate(measure.output_intervals(start, end, rises, falls), start=1):
            figures[f"interval{index}_ps"] = value * 1e12
    except measure.MeasureError as error:
        print(f"output not periodic in the lock window ({error}); duty and intervals not given")
    return figures


def static_phase(run):
    """Static phase error of a run that starts near lock: the fitted asymptote of its decay from the largest
    error on, and its last reading, given only once the decay has settled."""
    errors = run["errors"]
    figures = {"first_error_ps": errors[0] * 1e12, "comparisons": len(errors)}
    try:
        start = measure.decay_start(errors)
        fit = measure.settled_error(errors[start:])
    except measure.MeasureError as error:
        print(f"static phase error not given: {error}")
        return figures
    print_settled(f"run from comparison {start}", fit)
    figures["settled_run_ps"] = fit["offset"] * 1e12
    if not fit["settled"]:
        print("the error has not settled: static phase error not given")
        return figures
    figures["static_phase_ps"] = measure.static_phase_error([fit], errors[-1]) * 1e12
    return figures


def print_settled(name, fit):
    decay = f"a {fit['a']:.4f}" if fit["a"] is not None else "no decay"
    print(f"settled error, {name}: {fit['offset'] * 1e12:+.3f} ps over {fit['count']} comparisons ({decay}, "
          f"{fit['remaining'] * 1e12:.3f} ps of the decay left at the last one: "
          f"{'settled' if fit['settled'] else 'not settled'})")


def settled_parts(errors, starts):
    """Fitted asymptotes of the acquisition and of the two period steps."""
    edges = [0, *starts, len(errors)]
    fits = {}
    for name, begin, end in zip(("acquisition", "step1", "step2"), edges[:-1], edges[1:]):
        fits[name] = measure.settled_error(errors[begin:end])
        print_settled(name, fits[name])
    return fits


def end_periods(params_path, coarse, band):
    """Reference periods after the period is restored, enough for the second step to settle: the model's
    own period steps on this code give its loop gain, lowered by END_MARGIN."""
    changes = [(MODEL_STEP_AT, STEP_PS), (MODEL_STEP_AT + STEP_PERIODS, -STEP_PS)]
    errors, _ = model_step(params_path, coarse, band, measure.param_value(measure.read_params(params_path), "vmid"),
                           MODEL_STEP_AT + STEP_PERIODS + END_LIMIT, changes)
    fit = measure.settled_error(errors[MODEL_STEP_AT + STEP_PERIODS:])
    if fit["a"] is None:
        raise BenchError("the model's second period step shows no decay")
    needed = measure.comparisons_to_settle(STEP_PS * 1e-12, fit["a"] / END_MARGIN)
    periods = min(max(needed + 1, END_PERIODS), END_LIMIT)
    print(f"run end: the model's second period step decays with a = {fit['a']:.4f}; at a {fit['a'] / END_MARGIN:.4f} "
          f"a {STEP_PS} ps step leaves less than {measure.SETTLED_BOUND * 1e12:g} ps after {needed} comparisons, so "
          f"the run ends {periods} reference periods after the period is restored")
    return periods


def agreement(params_path, coarse, band, run, figures, starts):
    """The model on the transistors' edges, both started at the logic's vmid preset on the same code, with the
    period lengthened and restored at the same comparisons."""
    errors = run["errors"]
    changes = [(starts[0] + 1, STEP_PS), (starts[1] + 1, -STEP_PS)]
    model_errors, _ = model_step(params_path, coarse, band, run["vctrl_start"], len(errors) + 5, changes)
    figures["model_offset_ps"] = (model_errors[0] - errors[0]) * 1e12
    print(f"model started at {run['vctrl_start']:.4f} V, the transistors' vctrl at the first comparison: first "
          f"error {model_errors[0] * 1e12:+.2f} ps against {errors[0] * 1e12:+.2f} ps")
    try:
        parts = measure.step_parts(errors, model_errors, starts, SETTLE_BOUND)
    except measure.MeasureError as error:
        print(f"step_error_pct and gain_error_pct not given: {error}")
        return model_errors
    for part in parts:
        line = (f"{part['name']}: first error {part['first_ps']:+.2f} ps, step_error_pct {part['pct']:.2f} over "
                f"{part['compared']} comparisons")
        if "gain_pct" in part:
            line += (f"; a_transistor {part['a_transistor']:.4f}, a_model {part['a_model']:.4f} over "
                     f"{measure.FIT_COUNT} comparisons, settled offsets {part['offset_transistor_ps']:+.2f} and "
                     f"{part['offset_model_ps']:+.2f} ps, gain error {part['gain_pct']:.2f}%")
        print(line)
    for part in parts:
        figures[f"step_error_{part['name']}_pct"] = part["pct"]
        if "gain_pct" in part:
            figures[f"a_transistor_{part['name']}"] = part["a_transistor"]
            figures[f"a_model_{part['name']}"] = part["a_model"]
    figures["step_error_pct"] = measure.worst_part(parts, "pct")["pct"]
    figures["gain_error_pct"] = measure.worst_part(parts, "gain_pct")["gain_pct"]
    return model_errors


def period_steps(waves, text, run, period, ending):
    """First comparison of each period step, after the checks that out_en led the step and that the run
    reached its end. The CPU of each part of the run is printed."""
    step, back = step_times(text, period)
    lead = (step - run["out_en"]) / period
    if lead < STEP_LEAD:
        raise BenchError(f"out_en rose {lead:.1f} reference periods before the period step, {STEP_LEAD} needed")
    end = back + ending * period
    if waves["time"][-1] < end - period / 2:
        raise BenchError(f"the run ended at {waves['time'][-1] * 1e9:.2f} ns, before the end of the steps at "
                         f"{end * 1e9:.2f} ns")
    starts = measure.part_starts(run["tap0"][run["partners"]], [(step, period + STEP_PS * 1e-12), (back, period)])
    print(f"period step: out_en at {run['out_en'] * 1e9:.2f} ns, {lead:.1f} periods before the step at "
          f"{step * 1e9:.3f} ns (comparison {starts[0]}), restored at {back * 1e9:.3f} ns (comparison {starts[1]}), "
          f"run ended at {waves['time'][-1] * 1e9:.2f} ns")
    parts = part_cpu(text)
    print("loop run CPU by part (ngspice analysis time): " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in parts.items()))
    return starts


def before_step(run, starts):
    """The run's comparisons up to the period step, on which lock, static phase, power and duty are given."""
    if not starts:
        return run
    return {**run, "errors": run["errors"][:starts[0]], "partners": run["partners"][:starts[0]]}


def wire2_params(env, folder):
    """Parameter file of a doubled-load run, which needs only the code of the step and the control voltage at
    which the line delay equals T: the ladder levels and the cell curves from just below vlow to just above
    vhigh. The pump, detector, loop capacitor and bias lag are not measured, and no model runs."""
    comments = [f"Halm line curves at {env['SIGNOFF_CORNER']}, wire_scale 2, generated by benches/loop/loop.py",
                "delay_ps is 8 cell delays, each cell measured between a driving and a load cell"]
    path, _ = blocks.line_file(env, folder, WIRE2_GRID, comments)
    return path


def loop_params(env, folder):
    """Line file of a wire_scale 1 run, to which blocks.loop_params adds the rest once the code is chosen."""
    comments = [f"Halm loop model parameters at {env['SIGNOFF_CORNER']} for the loop bench's step, generated by "
                "benches/loop/loop.py and benches/loop/blocks.py, schematic cells",
                "delay_ps is 8 cell delays, each cell measured between a driving and a load cell",
                "line_start_pct and tap0_start_ps are 0 but on the chosen code, whose start is the running line's"]
    return blocks.line_file(env, folder, blocks.LOOP_FRACTIONS, comments)


def predicted_start(period):
    """(apply, entry, reset coarse, reset band) of the loop run from the logic's timing: the code is applied
    at the clk_logic rise of APPLY_EDGE and the first line_in edge after arm comes from ENTRY_EDGE."""
    return (REF_START + APPLY_EDGE * period + LOGIC_DELAY, REF_START + ENTRY_EDGE * period + ENTRY_DELAY, *RESET_CODE)


def running_code(blocks, env, folder, params, params_path, period, largest):
    """The code of the step, chosen on the running line. The block curves come from single edges through
    cells on a quiet bias; the line that runs at one edge a period loads its bias generator and its idle band
    capacitors settle, so it runs a little faster or slower than the curves say, and its first edges after arm
    differ again. The whole line is run at vmid on the code the curves pick, started as the loop run starts it
    (predicted_start, at the loop run's largest step), the curves of that coarse step are scaled by what it
    shows, and the pick is made again, up to RUNNING_TRIES runs. The chosen code's curve and start excess go
    into the parameter file."""
    vmid = measure.param_value(params, "vmid")
    runner = blocks.Runner(env, folder)
    start = predicted_start(period)
    measured = {}
    for _ in range(RUNNING_TRIES):
        scaled = {**params, "curves": dict(params["curves"])}
        for (name, c, b), points in params["curves"].items():
            if name != "delay_ps":
                continue
            ratios = [m[0] for (mc, _), m in measured.items() if str(mc) == c]
            exact = measured.get((int(c), int(b))) if c != "*" and b != "*" else None
            if exact:
                scaled["curves"][(name, c, b)] = points * exact[0]
            elif ratios:
                scaled["curves"][(name, c, b)] = points * ratios[-1]
        coarse, band, _ = measure.choose_code(scaled, period, PRESET_TARGET)
        if (coarse, band) in measured:
            break
        line, entry = blocks.running_line(runner, coarse, band, vmid, period, start=start, step=largest)
        settled, excess = measure.line_start(line)
        entered, entry_pct = measure.line_start(entry)
        arrival = [entered * pct / 100 * 1e12 for pct in entry_pct]
        measured[(coarse, band)] = (settled / measure.line_delay(params, coarse, band, vmid), excess, arrival,
                                    entry[0], line[0])
    ratio, excess, arrival, entry_delay, first_edge = measured[(coarse, band)]
    blocks.put_running_code(params_path, coarse, band, ratio, excess, arrival,
                            f"delay_ps of coarse {coarse} band {band} is scaled by {ratio:.5f} to the whole line "
                            f"running at {1e-9 / period:g} GHz at vmid, started as the loop run starts it (reset "
                            f"code {start[2]},{start[3]} from 0 V, this code from {start[0] * 1e9:.3f} ns, first "
                            f"edge at {start[1] * 1e9:.3f} ns); line_start_pct and tap0_start_ps of that code are "
                            f"its start after arm; all three from loop.py")
    print(f"started line: coarse {coarse} band {band} runs {100 * (ratio - 1):+.2f}% against the block curves; "
          f"first edges after arm " + " ".join(f"{x:+.2f}" for x in excess[:4]) + " % from tap 0 to tap 8, "
          + " ".join(f"{x:+.2f}" for x in arrival[:4]) + f" ps late at tap 0; cpu {runner.cpu_s:.1f} s")
    return coarse, band, {"start": start, "step": largest, "entry_delay": entry_delay, "first_edge": first_edge}


def running_points(env, folder, params_path, coarse, band, first_error, period, started):
    """The chosen code's delay at the RUNNING_POINTS grid points past vmid on the side where the loop heads,
    from the whole line running at one edge a period, in place of the block curve's. The block curves come
    from single cells on a quiet bias, whose delay bends with vctrl otherwise than the running line's: scaled
    to the running line at vmid, the curve of coarse 2 band 1 at ss still read 18 ps slow 46 mV above it, where
    the loop locks, and its slope there 1.5 times the line's. A positive first error (tap 8 late) makes the
    pump raise vctrl, which shortens the line. The lines start as the loop run starts (started, from
    running_code), as the line at vmid does. Lines started from their DC point ran 0.16% faster at tt, which
    steepened the model's curve between vmid and vqhigh and raised its gain on the first period step from
    0.1048 to 0.1081."""
    params = measure.read_params(params_path)
    grid = params["grid"]
    middle = int(np.argmin(np.abs(grid - measure.param_value(params, "vmid"))))
    side = 1 if first_error > 0 else -1
    indices = [middle + side * k for k in range(1, RUNNING_POINTS + 1) if 0 <= middle + side * k < len(grid)]
    if not indices:
        raise blocks.BlockError(f"no grid point lies past vmid on the side of a {first_error * 1e12:+.1f} ps error")
    runner = blocks.Runner(env, folder)

    def one(index):
        line, _ = blocks.running_line(runner, coarse, band, float(grid[index]), period, start=started["start"],
                                      step=started["step"], name=f"running_line_c{coarse}_b{band}_p{index:02d}")
        return measure.line_start(line)[0]

    with ThreadPoolExecutor(len(indices)) as pool:
        points = dict(zip(indices, pool.map(one, indices)))
    before = {index: measure.line_delay(params, coarse, band, float(grid[index])) for index in indices}
    blocks.put_running_points(params_path, coarse, band, points, side,
                              f"delay_ps of coarse {coarse} band {band} at grid points "
                              + ", ".join(f"{grid[i]:.4f} V" for i in indices)
                              + f" is the whole line's, running at {1e-9 / period:g} GHz and started as the loop "
                              f"run starts it, and the points further out are scaled with the outermost; from loop.py")
    print(f"running line at the lock side: coarse {coarse} band {band}, "
          + ", ".join(f"{grid[i]:.4f} V {points[i] * 1e12:.1f} ps (curve {before[i] * 1e12:.1f} ps)" for i in indices)
          + f"; cpu {runner.cpu_s:.1f} s")


def start_agrees(actual, predicted, step, predicted_step):
    """Whether a loop run started as predicted: (apply, entry, reset coarse, reset band) each, the times within
    START_TOLERANCE, the reset codes equal, and the same largest step."""
    if len(actual) != 4 or len(predicted) != 4:
        raise BenchError(f"a start is (apply, entry, reset coarse, reset band), not {actual} and {predicted}")
    return (tuple(actual[2:]) == tuple(predicted[2:]) and math.isclose(step, predicted_step, rel_tol=1e-9)
            and all(abs(a - b) <= START_TOLERANCE for a, b in zip(actual[:2], predicted[:2])))


def started_code(env, folder, params_path, coarse, band, run, text, started, period):
    """Checks that the loop run started as the started line of running_code was predicted to: the reset code,
    the time the code was applied, the first line_in edge after arm and the largest step. Where one differs,
    the chosen code's line is run again from the loop run's own start, and its curve and start excess in the
    parameter file are replaced by what that run shows. The loop run starts every node at 0 V with the
    sequencer's reset code, so at arm the bias generator's fine-code node and the idle band capacitors still
    move, and its first edges differ from those of a line started from its DC point."""
    codes = [(float(t) * 1e-12, int(c), int(b)) for t, c, b in
             re.findall(r"^loop_logic: (\d+) ps code coarse (\d+) band (\d+)\s*$", text, re.M)]
    applied = [entry for entry in codes if entry[0] < run["arm"]]
    if not applied or applied[-1][1:] != (coarse, band):
        raise BenchError(f"the logic's log does not show coarse {coarse} band {band} applied before arm")
    reset = applied[0][1:]
    entry = run["tap0"][0] - started["entry_delay"]
    setup = (folder / "loop_setup.sp").read_text()
    found = re.search(r"^\.param max_step = ([0-9.eE+-]+)\s*$", setup, re.M)
    if not found:
        raise BenchError("loop_setup.sp does not give the loop run's largest step")
    step = float(found[1])
    actual = (applied[-1][0], entry, *reset)
    predicted = started["start"]
    partner = run["partners"][0]
    own = run["errors"][0] + run["tap0"][partner] - run["tap0"][partner - 1]
    print(f"loop start: reset code {reset[0]},{reset[1]}, coarse {coarse} band {band} from "
          f"{actual[0] * 1e9:.3f} ns, first edge at {entry * 1e9:.3f} ns, {step * 1e12:g} ps largest step; the "
          f"started line took {predicted[2]},{predicted[3]}, {predicted[0] * 1e9:.3f} ns, {predicted[1] * 1e9:.3f} ns "
          f"and {started['step'] * 1e12:g} ps; its first edge {started['first_edge'] * 1e12:.2f} ps from tap 0 to "
          f"tap 8 against {own * 1e12:.2f} ps for the first compared edge of the loop run")
    if start_agrees(actual, predicted, step, started["step"]):
        return

    print(f"loop start: more than {START_TOLERANCE * 1e9:g} ns or a step away from the started line's, "
          f"which is run again from the loop run's own start")
    params = measure.read_params(params_path)
    vmid = measure.param_value(params, "vmid")
    runner = blocks.Runner(env, folder)
    line, arrivals = blocks.running_line(runner, coarse, band, vmid, period, start=actual, step=step)
    settled, excess = measure.line_start(line)
    entered, entry_pct = measure.line_start(arrivals)
    arrival = [entered * pct / 100 * 1e12 for pct in entry_pct]
    ratio = settled / measure.line_delay(params, coarse, band, vmid)
    blocks.put_running_code(params_path, coarse, band, ratio, excess, arrival,
                            f"delay_ps of coarse {coarse} band {band} is scaled again by {ratio:.5f} to the line "
                            f"started as in the loop run (reset code {reset[0]},{reset[1]} from 0 V, this code "
                            f"from {applied[-1][0] * 1e9:.2f} ns, first edge at {entry * 1e9:.2f} ns), with "
                            f"that run's start after arm; from loop.py")
    print(f"started line again: {100 * (ratio - 1):+.3f}% against the line started as predicted, first edge "
          f"{line[0] * 1e12:.2f} ps from tap 0 to tap 8; cpu {runner.cpu_s:.1f} s")


def write_errors(path, run, waves, model_errors, starts=()):
    cycles = np.interp(run["tap0"][run["partners"]], waves["time"], waves["vctrl"])
    with open(path, "w") as handle:
        handle.write("cycle error_ps vctrl_v model_error_ps part\n")
        for index, (error, volts) in enumerate(zip(run["errors"], cycles)):
            model = f"{model_errors[index] * 1e12:.4f}" if model_errors is not None and index < len(model_errors) else "nan"
            part = sum(index >= start for start in starts)
            handle.write(f"{index} {error * 1e12:.4f} {volts:.6f} {model} {part}\n")


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def main():
    env = blocks.environment("loop")
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    vdd = float(env["SIGNOFF_VDD"])
    period = 1e-9 / REF_GHZ
    wires = wire_scale(env)
    doubled = wires > 1
    print(f"loop bench at {env['SIGNOFF_CORNER']}, wire_scale {wires:g}: reference {REF_GHZ} GHz, "
          f"cells from {env['SIGNOFF_NETLIST']}, deck benches/loop/loop.sp with the logic through d_cosim")

    # block measurements and the code of the step
    try:
        if doubled:
            params_path = wire2_params(env, folder)
        else:
            params_path, measured = loop_params(env, folder)
    except blocks.BlockError as error:
        raise BenchError(f"block measurements: {error}") from None
    params = measure.read_params(params_path)
    steps = STEPPED_STEPS.get(env["SIGNOFF_CORNER"], MAX_STEPS)
    try:
        coarse, band, started = running_code(blocks, env, folder, params, params_path, period, steps[0][0])
    except blocks.BlockError as error:
        raise BenchError(f"running line: {error}") from None
    if not doubled:
        try:
            blocks.loop_params(params_path, measured, coarse, band, env["SIGNOFF_CORNER"] in blocks.POWER_UP_CORNERS)
        except blocks.BlockError as error:
            raise BenchError(f"block measurements: {error}") from None
    params = measure.read_params(params_path)
    vmid = measure.param_value(params, "vmid")
    excess = params["starts"][("line_start_pct", str(coarse), str(band))]
    arrival = params["starts"][("tap0_start_ps", str(coarse), str(band))]
    late = arrival[0] - (arrival[1] if len(arrival) > 1 else 0)
    predicted = measure.line_delay(params, coarse, band, vmid) * (1 + excess[0] / 100) + late * 1e-12 - period
    print(f"code: coarse {coarse}, band {band}, first error {predicted * 1e12:+.1f} ps at vmid on the running line")
    if not doubled:
        try:
            running_points(env, folder, params_path, coarse, band, predicted, period, started)
        except blocks.BlockError as error:
            raise BenchError(f"running line at the lock side: {error}") from None
        params = measure.read_params(params_path)

    # at doubled wire loads the run starts where the running line's delay equals T
    settings = {"ref_ghz": REF_GHZ, "ref_start": f"{REF_START:.6g}"}
    if doubled:
        start = measure.vctrl_for_delay(params, coarse, band, period, vmid)
        settings.update(vctrl_start=f"{start:.6f}", end_on_pump=1, after_periods=WIRE2_PERIODS,
                        stop_time=f"{STOP_WIRE2 * period:.6g}")
        print(f"wire_scale {wires:g}: vctrl held by a bench switch at {start:.4f} V until pump_en, where the curve "
              f"scaled to the running line gives T; the bench holds the logic's preset_mid off; the run ends "
              f"{WIRE2_PERIODS} reference periods after pump_en and gives the static phase error alone")
    else:
        ending = end_periods(params_path, coarse, band)
        settings.update(unlocked_time=f"{STOP_PERIODS * period:.6g}",
                        stop_time=f"{(STOP_STEPS + ending - END_PERIODS) * period:.6g}",
                        step_ps=STEP_PS, step_after=STEP_AFTER, step_periods=STEP_PERIODS, end_periods=ending)
        print(f"the logic presets vctrl to vmid; at the first reference edge {STEP_AFTER} periods after out_en the "
              f"period lengthens by {STEP_PS} ps for {STEP_PERIODS} periods, and the run ends {ending} periods "
              f"after its return, or at {STOP_PERIODS} reference periods without out_en; ngspice stops at out_en "
              f"and alters the reference source's pulse there, so the step follows the transistors' own out_en")
    compile_logic(folder, coarse, band, doubled)

    deck = (HERE / "loop.sp").read_text()
    if doubled:
        if deck.count(HOLD_MARK) != 1:
            raise BenchError(f"the loop deck has not exactly one line '{HOLD_MARK.strip()}' to place the hold before")
        deck = deck.replace(HOLD_MARK, HOLD_LINES + "\n" + HOLD_MARK)
    waves, text, loop_cpu = loop_run(folder, env, settings, deck=deck, steps=steps)
    run = analyse(waves, vdd, period)
    starts = []
    if not doubled and run["out_en"] is not None:
        starts = period_steps(waves, text, run, period, ending)
    fits = {}
    if not doubled and starts:
        try:
            fits = settled_parts(run["errors"], starts)
        except measure.MeasureError as error:
            print(f"settled errors not given: {error}")
    settled = bool(fits) and fits["step2"]["settled"]
    figures = static_phase(run) if doubled else report(waves, vdd, period, before_step(run, starts), ("vlow", "vhigh"),
                                                       settled)
    if fits:
        for name, fit in fits.items():
            figures[f"settled_{name}_ps"] = fit["offset"] * 1e12
        if settled:
            figures["static_phase_ps"] = measure.static_phase_error(list(fits.values()), run["errors"][-1]) * 1e12
        else:
            print("the second period step has not settled by the end of the run: static phase error not given")
    print(f"closed loop: pump_en at {run['pump_on'] * 1e9:.2f} ns, vctrl {run['vctrl_start']:.4f} V at the first "
          f"comparison, out_en " + (f"at {run['out_en'] * 1e9:.2f} ns" if run["out_en"] is not None else "never"))

    # the model on the same edges
    model_errors = None
    if doubled:
        print("step_error_pct is not given at doubled wire loads, whose run starts near lock")
    elif starts:
        try:
            started_code(env, folder, params_path, coarse, band, run, text, started, period)
        except blocks.BlockError as error:
            raise BenchError(f"started line: {error}") from None
        model_errors = agreement(params_path, coarse, band, run, figures, starts)
    else:
        print("out_en never rose, so the run has no period steps: step_error_pct and gain_error_pct not given")
    write_errors(folder / "errors.txt", run, waves, model_errors, starts)

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update(coarse=coarse, band=band, loop_cpu_s=loop_cpu, cpu_s=done.ru_utime + done.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode == "model":
        import model_bench
        sys.exit(model_bench.main())
    if mode != "loop":
        print(f"loop bench: unknown mode {mode} (model or loop)")
        sys.exit(2)
    try:
        main()
    except (BenchError, blocks.BlockError, measure.MeasureError) as error:
        print(f"loop bench stopped: {error}")
        sys.exit(1)
