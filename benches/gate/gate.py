# ----------------------------------------------------------------------------
# gate.py  Reference-loss bench on the transistor top with the logic
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import loop  # noqa: E402
import loss  # noqa: E402

LEVELS = ["spice/delay_line.sp", "spice/edge_combiner.sp", "spice/halm_top.sp"]

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
REF_GHZ        = {"tt": 1.2, "ss": 0.8, "ff": 1.2}
MISSING_AT     = ("ss", "ff")
MISSING_EDGES  = (1, 2, 3)
CI_MISSING     = (3,)      # the model's narrowest of the three
STOPS          = (5e-9, 20e-9, 1e-6)
CI_STOPS       = ((20e-9, "low"),)
CI_RELOCK      = ("ss",)   # corners whose ci run awaits the relock, search included, after the stop
CASE_SETS      = ("ci", "all")
RETURN_PHASE   = 0.37      # returning rises lie this share of a period off the old grid
MAX_STEP       = 4e-12
RETRY_STEPS    = (2e-12,)  # after a stall the whole run is repeated at this; at ff 3 ps stalled too
# At ff the trapezoidal rule stalled at 4 ps (3.46 ns) and at 2 ps (56.5 ns) in the CI run of 96020aa, and
# Gear's rule at 3 ps 1.8 ns after the first arm, so a default run at ff starts on Gear's rule at 2 ps. At tt
# the 4 ps run stalled 0.8 ns into the stop in the CI runs of 70d0910 and f3768ad, and 3 ps ran through.
CORNER_TRIES   = {"ff": ((2e-12, "gear"),), "tt": ((3e-12, "trap"), (2e-12, "trap"))}
DECK_OPTION    = ".option method=trap klu"
REF_EDGE       = 30e-12
REF_START      = 0.5e-9
RESET_END      = 2e-9
LOCK_COUNT     = 4
SETTLE         = 3         # reference periods after out_en before the next case starts
RECOVER        = 12        # reference periods after a return before out_en is awaited
AFTER_MISSING  = 6         # the same after missing edges, whose narrowest phase comes 1 to 4 periods after the return
OPEN_TAIL      = 3         # reference periods after the last return when that relock is not awaited
LOCK_BOUND     = 160       # reference periods from power-up to out_en
RELOCK_BOUND   = 240       # reference periods from a return to out_en, window check of the band included
PAUSE_AFTER    = 100e-12   # the source is altered this long after the edge that starts a case
PROBE          = (0.42, 0.50, 0.58)   # control voltages of the cell probe, shares of vdd
CODE_SPAN      = 0.10      # a coarse step is kept if one band lies within this share of T at mid-rail

NAMES = ["ref_pad", "clk_out", "out_en", "ref_lost", "arm", "pump_en", "vctrl", "q"]
SAVED = ["v(ref_pad)", "v(clk_out)", "v(out_en)", "v(ref_lost)", "v(arm)", "v(pump_en)", "v(xtop.vctrl)",
         "v(xtop.q)"]

FAILED = loop.FAILED


class BenchError(Exception):
    pass


class StepError(BenchError):
    pass


# ----------------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------------
def case_list(corner, case_set="all"):
    """(name, kind, value, level) in run order: kind is power_up, missing (value edges) or stop (value
    seconds, level high or low). The ci set keeps the power-up, three missing edges and one stop, whose
    relock is not awaited. Any other value is read as a comma-separated list of cases of the corner's
    whole set (listed_cases)."""
    if case_set not in CASE_SETS:
        return listed_cases(corner, case_set)
    cases = [("power_up_q_high", "power_up", 0, "")]
    if corner in MISSING_AT:
        counts = CI_MISSING if case_set == "ci" else MISSING_EDGES
        cases += [(f"missing_{count}", "missing", count, "low") for count in counts]
    stops = [(duration, level) for duration in STOPS for level in ("high", "low")]
    if case_set == "ci":
        stops = list(CI_STOPS)
    for duration, level in stops:
        label = f"{duration * 1e9:g}ns" if duration < 1e-6 else f"{duration * 1e6:g}us"
        cases.append((f"stop_{label}_{level}", "stop", duration, level))
    return cases


def listed_cases(corner, text):
    """The power-up, then the cases a comma-separated list names, in its order. power_up_q_high may be
    named first only, since every run starts from reset."""
    whole = {case[0]: case for case in case_list(corner, "all")}
    names = [item.strip() for item in text.split(",")]
    if any(not name for name in names):
        raise BenchError(f"case list '{text}' has an empty item")
    for index, name in enumerate(names):
        if name not in whole:
            raise BenchError(f"case '{name}' is neither a case set ({', '.join(CASE_SETS)}) nor a case of the "
                             f"whole set at {corner}")
        if name in names[:index]:
            raise BenchError(f"case list names {name} twice")
        if name == "power_up_q_high" and index:
            raise BenchError("power_up_q_high always runs first, so the list may name it first only")
    return [whole["power_up_q_high"]] + [whole[name] for name in names if name != "power_up_q_high"]


def set_label(case_set):
    """ci, all or listed, as the bench prints it."""
    return case_set if case_set in CASE_SETS else "listed"


def chosen_step(option, variables):
    """The largest time step from --max-step, else from GATE_MAX_STEP, else MAX_STEP. A step above MAX_STEP
    would loosen the run, so it fails, as does a value that is empty or not a number."""
    if option is not None:
        step, source = option, "--max-step"
    elif "GATE_MAX_STEP" in variables:
        text, source = variables["GATE_MAX_STEP"].strip(), "GATE_MAX_STEP"
        try:
            step = float(text)
        except ValueError:
            raise BenchError(f"GATE_MAX_STEP '{text}' is not a time in seconds") from None
    else:
        return MAX_STEP, "default"
    if not (math.isfinite(step) and 0.5e-12 <= step <= MAX_STEP):
        raise BenchError(f"largest step {step:g} s from {source} lies outside 0.5 ps to {MAX_STEP * 1e12:g} ps")
    return step, source


def chosen_set(option, variables):
    """The case set from --cases, else from GATE_CASES, else ci; a value that is set but empty fails."""
    if option is not None:
        return option, "--cases"
    if "GATE_CASES" in variables:
        return variables["GATE_CASES"].strip(), "GATE_CASES"
    return "ci", "default"


def stop_length(duration, period):
    """Gap from the last edge to the first returning edge: at least the nominal stop, with the returning
    rises RETURN_PHASE of a period off the old grid. The first returning edge is a fall after a stop held
    high and a rise after one held low; either way the rises move by the gap plus half a period."""
    shift = (RETURN_PHASE - 0.5 - duration / period) % 1.0
    return duration + shift * period


# ----------------------------------------------------------------------------
# code and start voltage
# ----------------------------------------------------------------------------
def cell_delays(runner, vdd, vbn, vbp, name):
    """Eight cell delays of every band, one cell between a driving and a load cell."""
    stop = 1.2e-9
    for _ in range(4):
        try:
            text, _ = runner.run(name, blocks.chain_deck(vdd, vbn, vbp, stop))
            break
        except blocks.BlockError as error:
            if "out of interval" not in str(error) and "failed!" not in str(error):
                raise
            stop *= 2
    else:
        raise BenchError(f"{name}: the slowest cell never crossed within {stop * 1e9:.1f} ns")
    found = blocks.figures(text, [f"d{band}" for band in blocks.BANDS])
    return np.array([blocks.CELLS_IN_LINE * found[f"d{band}"] for band in blocks.BANDS])


def choose_start(runner, period):
    """(coarse, band, vctrl): the fastest coarse step with a band near T at mid-rail, then the band of that
    step whose measured delay curve reaches T nearest vmid, and the voltage where it does."""
    vdd = runner.vdd
    grid = np.array([vdd * share for share in PROBE])
    levels, bias = blocks.bias_table(runner, grid)
    middle = PROBE.index(0.50)

    # fastest coarse step first, and the first one kept ends the probe; one ngspice at a time
    mid_rail = {}
    for coarse in sorted(blocks.COARSE_STEPS, reverse=True):
        mid_rail[coarse] = cell_delays(runner, vdd, *bias[coarse][middle], f"cells_c{coarse}_mid")
        if np.min(np.abs(mid_rail[coarse] / period - 1)) <= CODE_SPAN:
            break
    else:
        raise BenchError(f"no coarse step has a band within {100 * CODE_SPAN:.0f}% of T at mid-rail")

    outer = [cell_delays(runner, vdd, *bias[coarse][point], f"cells_c{coarse}_p{point}") for point in (0, 2)]
    curves = np.stack([outer[0], mid_rail[coarse], outer[1]], axis=1)

    found = []
    for band in blocks.BANDS:
        delays = curves[band]
        if not (delays[0] > period > delays[-1]):
            continue
        volts = float(np.interp(period, delays[::-1], grid[::-1]))
        found.append((abs(volts - levels["vmid"]), band, volts))
    if not found:
        raise BenchError(f"no band of coarse step {coarse} reaches T between {grid[0]:.3f} and {grid[-1]:.3f} V")
    _, band, volts = min(found)
    print(f"start: cells of coarse " + ", ".join(str(step) for step in mid_rail) + f" at {grid[middle]:.3f} V, "
          f"coarse {coarse} kept; band {band} "
          f"reaches T = {period * 1e12:.1f} ps at {volts:.4f} V on its cell curve "
          + " ".join(f"{d * 1e12:.1f}" for d in curves[band]) + f" ps at " + " ".join(f"{v:.3f}" for v in grid)
          + f" V; vmid {levels['vmid']:.4f} V; cpu {runner.cpu_s:.1f} s")
    return coarse, band, volts


# ----------------------------------------------------------------------------
# control section
# ----------------------------------------------------------------------------
def control_section(cases, period, vdd, await_last=True):
    """ngspice commands that run the cases one after another. Each case starts after out_en has risen and
    SETTLE periods have passed, by altering the reference source a little after a reference edge. Without
    await_last the run ends OPEN_TAIL periods after the last stop's return, with out_en still low.
    An output rise while the gate must hold clk_out low (before the first out_en, or after ref_lost and
    before the relock) ends the run there, since it already decides the case."""
    half = vdd / 2
    high_time = period / 2 - REF_EDGE
    last_level = f"v(clk_out)[length(time) - 1] > {half:.6g}"
    lines = ["* gate_control.sp  Case sequence of the reference-loss run, written by gate.py", ".control",
             "set num_threads=1",
             "* ngspice lowers trtol to 1 when XSPICE devices are present; 7 is kept as in the loop bench",
             "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(SAVED),
             "let failed = 0", "let leaked = 0", "let watch = 0",
             f"let rise_grid = {REF_START:.6g}",
             "shell sh cpu_mark.sh start"]

    def reached(target, what):
        """An aborted transient stops short of its target, and a later resume would start it over. A stop
        condition can halt the run a fraction of a step before its time, hence the 10 ps allowance."""
        return ["let now = time[length(time) - 1]", f"if now < {target} - 1e-11",
                f"  echo \"gate_fail {what}: the transient ended at $&now s\"", "  let failed = 1", "end"]

    def watched(what):
        """Output watch while ref_lost has been seen in this case: a stop on an output rise, and the check
        that names it after the resume."""
        before = ["if watch > 0.5", f"  stop when v(clk_out) > {half:.6g}", "end"]
        after = ["let now = time[length(time) - 1]", "if watch > 0.5", f"  if {last_level}",
                 f"    echo \"gate_leak {what} $&now\"", "    let leaked = 1", "  end", "end"]
        return before, after

    def resume_to(target, what, mark=None):
        before, after = watched(what)
        block = ["delete all"] + before + [f"stop when time > ${target}", "resume"] + after
        block += ["if leaked < 0.5"] + [f"  {line}" for line in reached(target.lstrip("&"), what)] + ["end"]
        return block + ([f"shell sh cpu_mark.sh {mark}"] if mark else [])

    def wait_out_en(bound_expression, what):
        before, after = watched(what)
        return (["delete all", f"let bound = {bound_expression}"] + before
                + [f"stop when v(out_en) > {half:.6g}", "stop when time > $&bound", "resume"] + after
                + [f"if leaked < 0.5 & v(out_en)[length(time) - 1] < {half:.6g}",
                   f"  echo \"gate_fail {what}: out_en low at $&now s\"", "  let failed = 1", "end"])

    def guarded(steps):
        """Each step runs only while no earlier one has failed or leaked."""
        block = []
        for step in steps:
            block += ["if failed + leaked < 0.5"] + [f"  {line}" for line in step] + ["end"]
        return block

    # power-up and first lock; an output rise before out_en ends the run
    lines += ["delete all", f"stop when v(out_en) > {half:.6g}", f"stop when v(clk_out) > {half:.6g}",
              f"stop when time > {LOCK_BOUND * period:.6g}", "run",
              "let now = time[length(time) - 1]",
              f"if v(out_en)[length(time) - 1] < {half:.6g}",
              f"  if {last_level}",
              "    echo \"gate_leak power_up_q_high $&now\"", "    let leaked = 1",
              "  else",
              "    echo \"gate_fail power_up_q_high: out_en low at $&now s\"", "    let failed = 1",
              "  end",
              "end",
              "echo \"gate_case power_up_q_high 0 0 $&now\"", "shell sh cpu_mark.sh power_up_q_high"]

    for name, kind, value, level in cases:
        if kind == "power_up":
            continue
        steps = []

        # the edge that starts the case: a rise for a stop held high, a fall otherwise
        offset = 0.0 if level == "high" else period / 2
        step = ["let watch = 0",
                f"let begin = now + {SETTLE * period:.6g}",
                f"let k = ceil((begin - rise_grid - {offset:.6g}) / {period:.6g})",
                f"let t_edge = rise_grid + {offset:.6g} + k * {period:.6g}",
                f"let t_pause = t_edge + {PAUSE_AFTER:.6g}",
                "delete all", "stop when time > $&t_pause", "resume"] + reached("t_pause", name)
        steps.append(step)
        if kind == "missing":
            gap = period / 2 + value * period
            step = [f"let t_return = t_edge + {gap:.6g}",
                    f"alter vsource pulse = [ 0 {vdd:.6g} $&t_return {REF_EDGE:.6g} {REF_EDGE:.6g} {high_time:.6g} "
                    f"{period:.6g} ]",
                    "let rise_grid = t_return"]
        else:
            gap = stop_length(value, period)
            first, second = (vdd, 0) if level == "high" else (0, vdd)
            step = [f"let t_return = t_edge + {gap:.6g}",
                    f"alter vsource pulse = [ {first:.6g} {second:.6g} $&t_return {REF_EDGE:.6g} {REF_EDGE:.6g} "
                    f"{high_time:.6g} {period:.6g} ]",
                    f"let rise_grid = t_return + {period / 2 if level == 'high' else 0.0:.6g}"]
        steps.append(step + [f"echo \"gate_case {name} $&t_edge $&t_return\""])

        # marks along the stop show where its CPU time goes; from ref_lost on the output is watched
        if kind == "stop":
            steps.append(["delete all", f"stop when v(ref_lost) > {half:.6g}", "stop when time > $&t_return", "resume",
                          f"if v(ref_lost)[length(time) - 1] < {half:.6g}"]
                         + [f"  {line}" for line in reached("t_return", name)]
                         + ["else", "  let watch = 1", "end", f"shell sh cpu_mark.sh {name}_lost"])
            steps.append(resume_to("&t_return", name, f"{name}_return"))

        # return, then out_en again
        open_end = not await_last and name == cases[-1][0]
        recover = OPEN_TAIL if open_end else AFTER_MISSING if kind == "missing" else RECOVER
        steps.append([f"let t_recovered = t_return + {recover * period:.6g}"] + resume_to("&t_recovered", name))
        if not open_end:
            steps.append(wait_out_en(f"t_return + {RELOCK_BOUND * period:.6g}", name)
                         + ["if leaked < 0.5", f"  echo \"gate_ready {name} $&now\"", "end",
                            f"shell sh cpu_mark.sh {name}"])
        else:
            steps.append([f"echo \"gate_ready {name} $&now\"", f"shell sh cpu_mark.sh {name}"])
        lines += ["", f"* {name}"] + guarded(steps)

    if await_last or cases[-1][1] == "power_up":
        lines += ["", "* the last case runs SETTLE periods past its out_en",
                  "if failed + leaked < 0.5", f"  let t_end = now + {SETTLE * period:.6g}", "  delete all",
                  "  stop when time > $&t_end", "  resume", "end"]
    lines += ["wrdata waves.txt " + " ".join(SAVED), "shell sh cpu_mark.sh end", "rusage", ".endc"]
    return "\n".join(lines) + "\n"


CPU_MARK = """p=$PPID
while [ -r /proc/$p/comm ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
  p=$(awk '{print $4}' /proc/$p/stat)
done
awk -v label="$1" '{print label, ($14 + $15) / 100}' /proc/$p/stat >> cpu_marks.txt
"""


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def compile_logic(folder, coarse, band):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv to compile")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "gate_logic",
               "-P", f"gate_logic.COARSE={coarse}", "-P", f"gate_logic.BAND={band}",
               "-P", f"gate_logic.LOCK_COUNT={LOCK_COUNT}",
               "-o", str(folder / "gate_logic.vvp"), str(HERE / "gate_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-300:]}")


def stop_bound(cases, period):
    """Longest run the cases can need, for the transient's stop time."""
    total = LOCK_BOUND * period
    for _, kind, value, _ in cases:
        if kind == "stop":
            total += stop_length(value, period)
        elif kind == "missing":
            total += (value + 1) * period
        total += (SETTLE + 1 + RELOCK_BOUND) * period
    return total + SETTLE * period


def gate_run(folder, env, settings, cases, period, vdd, await_last=True, method="trap"):
    setup = [f"* gate_setup.sp  Corner, cells and settings of the gate run at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    setup += [f".include {ROOT / level}" for level in LEVELS]
    setup += [f".param {name} = {value}" for name, value in settings.items()]
    (folder / "gate_setup.sp").write_text("\n".join(setup) + "\n")
    (folder / "gate_control.sp").write_text(control_section(cases, period, vdd, await_last))
    (folder / "cpu_mark.sh").write_text(CPU_MARK)
    marks = folder / "cpu_marks.txt"
    if marks.exists():
        marks.unlink()
    deck = (HERE / "gate.sp").read_text()
    if DECK_OPTION not in deck:
        raise BenchError(f"gate.sp has no line '{DECK_OPTION}'")
    (folder / "gate.sp").write_text(deck.replace(DECK_OPTION, f".option method={method} klu"))

    # ngspice's stderr goes to a file of its own. Its unbuffered messages once
    # landed inside a buffered gate_ready line and split it, so the case read as
    # unfinished.
    log, errors = folder / "gate.log", folder / "gate.err"
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        process = subprocess.Popen(["ngspice", "-b", "gate.sp"], cwd=folder, stdout=handle, stderr=error_handle)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    complaints = errors.read_text(errors="replace")
    found = [line.strip() for line in (text + "\n" + complaints).split("\n") if FAILED.search(line)]
    code = os.waitstatus_to_exitcode(status)
    stalled = [line for line in found if "timestep too small" in line.lower()]
    if stalled:
        # signoff reads ngspice's own words as a failed run, so they are not repeated
        moment = re.search(r"time = ([-+.0-9eE]+)", stalled[0])
        error = StepError("the time step collapsed" + (f" at {float(moment.group(1)) * 1e9:.3f} ns" if moment else ""))
        error.cpu = usage.ru_utime + usage.ru_stime
        raise error
    if code or found:
        raise BenchError(f"{log} failed: {found[0][:120] if found else f'exit code {code}'}")
    return text, usage.ru_utime + usage.ru_stime


def read_marks(path):
    """CPU seconds of the ngspice run at each mark, in mark order."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no CPU marks: {error}") from None
    marks = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"CPU mark not understood: '{line[:60]}'")
        marks.append((words[0], float(words[1])))
    return marks


def read_cases(text):
    """{name: (start edge, return)}, {name: time out_en was high again} and the output rise that ended the
    run, as (case, time) or None, from the run's log."""
    starts, ready, leak = {}, {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["gate_case"] and len(words) == 4:
            starts[words[1]] = (float(words[2]), float(words[3]))
        elif words[:1] == ["gate_ready"] and len(words) == 3:
            ready[words[1]] = float(words[2])
        elif words[:1] == ["gate_leak"] and len(words) == 3:
            if leak is not None:
                raise BenchError("the run names two output rises that should have ended it")
            leak = (words[1], float(words[2]))
        elif words[:1] == ["gate_fail"]:
            raise BenchError(" ".join(words[1:]))
    return starts, ready, leak


def cases_run(cases, starts, ready, leak):
    """The cases the run completed, up to and including the one in which the output leaked."""
    done = []
    for case in cases:
        name = case[0]
        if leak is not None and name == leak[0]:
            return done + [case]
        if name != "power_up_q_high" and (name not in starts or name not in ready):
            raise BenchError(f"the run ended before case {name} was done")
        done.append(case)
    if leak is not None:
        raise BenchError(f"the run names an output rise in {leak[0]}, which is not one of its cases")
    return done


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def case_figures(waves, cases, starts, ready, period, vdd, awaited_last=True):
    """(name, hold periods or None, narrowest pulse % or None, note) of every case. A case's phases are
    those that begin between its start edge and the next case's start edge, whatever out_en does. The hold
    of a stop runs to the new out_en when ref_lost rose, else to the return."""
    time = waves["time"]
    half = vdd / 2
    rises = loss.crossings(time, waves["clk_out"], half)
    falls = loss.crossings(time, waves["clk_out"], half, rising=False)
    clock = loss.phases(rises, falls)
    spans = loss.enabled_spans(time, waves["out_en"], half)
    reference = np.sort(np.concatenate([loss.crossings(time, waves["ref_pad"], half),
                                        loss.crossings(time, waves["ref_pad"], half, rising=False)]))
    lost = loss.crossings(time, waves["ref_lost"], half)
    enabled = loss.crossings(time, waves["out_en"], half)
    disabled = loss.crossings(time, waves["out_en"], half, rising=False)

    names = [name for name, *_ in cases]
    bounds = [0.0] + [starts[name][0] for name in names[1:]] + [float(time[-1])]
    results = []
    for index, (name, kind, value, level) in enumerate(cases):
        start, end = bounds[index], bounds[index + 1]
        narrowest = loss.narrowest_pct(clock, start, end, period)
        hold, note = None, ""
        if kind == "power_up":
            first_on = spans[0][0] if spans else float(time[-1])
            early = rises[rises < first_on]
            note = (f"out_en at {first_on * 1e9:.2f} ns" if spans else "out_en never rose") \
                + f", {len(early)} output rises before it"
            if len(early):
                narrowest = 0.0
        elif kind == "stop":
            edge, back = starts[name]
            rose = lost[(lost > edge) & (lost < back)]
            lost_at = float(rose[0]) if len(rose) else None
            again = enabled[(enabled > back) & (enabled <= end)]
            if lost_at is None:
                hold_end, relock = back, "out_en stayed high" if not np.any((disabled > edge) & (disabled <= end)) \
                    else "out_en fell without ref_lost"
            elif len(again):
                hold_end, relock = float(again[0]), f"out_en high again {(again[0] - back) * 1e9:.2f} ns after the return"
            else:
                hold_end = end
                relock = "out_en not awaited" if not awaited_last and name == names[-1] else "out_en low"
            hold = loss.hold_periods(reference, rises, falls, edge + 0.5 * PAUSE_AFTER, lost_at, hold_end, period)
            leaked = loss.leaked_edges(rises, falls, lost_at, hold_end)
            note = (f"held {level}, returned {(back - edge) * 1e9:.3f} ns after the last edge, ref_lost "
                    + (f"rose after {(lost_at - edge) * 1e9:.2f} ns" if lost_at is not None else "never rose")
                    + f", {relock}"
                    + (f", {len(leaked)} output edges after ref_lost, the first {(leaked[0] - lost_at) * 1e9:.2f} ns "
                       f"after it" if len(leaked) else ""))
        else:
            edge, back = starts[name]
            kept = not np.any((disabled > edge) & (disabled <= end))
            note = f"{value} missing rise{'s' if value > 1 else ''}, " + ("out_en stayed high" if kept else "out_en fell")
        results.append((name, hold, narrowest, note))
    return results


def reported(results, leak):
    """[(figure, value, case)] to print. An output rise while the gate must hold clk_out low ends the run,
    and both figures then fail, as a hold of 1e9 periods and a 0% pulse: that rise already breaks the gate,
    and the cases after it were not run. The case it ended must show the rise in its own figure."""
    if leak is not None:
        found = {name: (hold, pct) for name, hold, pct, _ in results}
        if leak[0] not in found:
            raise BenchError(f"the output rose in {leak[0]}, which gave no figures")
        hold, pct = found[leak[0]]
        shown = pct == 0 if leak[0] == "power_up_q_high" else hold is not None and math.isinf(hold)
        if not shown:
            raise BenchError(f"the output rose in {leak[0]} with the gate closed, yet its figure does not show it")
        return [("hold_periods", 1e9, leak[0]), ("min_pulse_pct", 0.0, leak[0])]

    holds = [(name, hold) for name, hold, _, _ in results if hold is not None]
    pulses = [(name, pct) for name, _, pct, _ in results if pct is not None]
    if not holds:
        raise BenchError("no stop gave a hold time")
    if not pulses:
        raise BenchError("no case gave an output pulse")
    hold_name, hold = loss.worst(holds, key=lambda entry: entry[1])
    pulse_name, pct = loss.worst(pulses, key=lambda entry: -entry[1])
    return [("hold_periods", hold if math.isfinite(hold) else 1e9, hold_name), ("min_pulse_pct", pct, pulse_name)]


def main(arguments):
    env = blocks.environment("gate")
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    if corner not in REF_GHZ:
        raise BenchError(f"no reference frequency for corner {corner}")
    period = 1e-9 / REF_GHZ[corner]
    case_set, source = chosen_set(arguments.cases, os.environ)
    cases = case_list(corner, case_set)
    max_step, step_source = chosen_step(arguments.max_step, os.environ)
    print(f"gate bench at {corner}: reference {REF_GHZ[corner]} GHz through {blocks.SOURCE_OHMS} ohm, cells from "
          f"{env['SIGNOFF_NETLIST']}, deck benches/gate/gate.sp with the logic through d_cosim, largest step "
          f"{max_step * 1e12:g} ps" + ("" if step_source == "default" else f" (from {step_source})"))
    print(f"case set {set_label(case_set)} (from {source}): " + ", ".join(name for name, *_ in cases))

    runner = blocks.Runner(env, folder)
    try:
        coarse, band, vctrl = choose_start(runner, period)
    except blocks.BlockError as error:
        raise BenchError(f"start point: {error}") from None
    compile_logic(folder, coarse, band)

    awaited = case_set != "ci" or corner in CI_RELOCK
    print("the last relock is " + ("awaited" if awaited else "not awaited, the run ends "
                                   f"{OPEN_TAIL} periods after the last return"))
    stop_time = stop_bound(cases, period)
    settings = {"ref_period": f"{period:.9g}", "ref_start": f"{REF_START:.6g}", "ref_edge": f"{REF_EDGE:.6g}",
                "reset_end": f"{RESET_END:.6g}", "source_ohms": blocks.SOURCE_OHMS, "sampler": "20f",
                "vctrl_start": f"{vctrl:.6f}", "stop_time": f"{stop_time:.6g}"}

    # ngspice stalls now and then on a step the circuit does not need, so a
    # stalled run is repeated whole at a smaller largest step
    run_cpu = 0.0
    tries = [(max_step, "trap")] + [(step, "trap") for step in RETRY_STEPS if step < max_step]
    if step_source == "default":
        tries = list(CORNER_TRIES.get(corner, tries))
    for step, method in tries:
        settings["max_step"] = f"{step:.6g}"
        print(f"run: largest step {step * 1e12:g} ps, integration method {method}")
        try:
            text, spent = gate_run(folder, env, settings, cases, period, vdd, awaited, method)
            run_cpu += spent
            break
        except StepError as error:
            run_cpu += error.cpu
            if (step, method) == tries[-1]:
                raise
            print(f"run at a largest step of {step * 1e12:g} ps: {error}, {error.cpu:.0f} CPU-s spent; "
                  f"repeated at a smaller step")
    max_step = step

    starts, ready, leak = read_cases(text)
    ran = cases_run(cases, starts, ready, leak)
    waves = blocks.read_columns(folder / "waves.txt", len(NAMES))
    waves = dict(zip(["time", *NAMES], waves))

    marks = dict(read_marks(folder / "cpu_marks.txt"))
    results = case_figures(waves, ran, starts, ready, period, vdd, awaited)
    previous = marks.get("start", 0.0)
    for name, hold, narrowest, note in results:
        spent = marks.get(name)
        cost = f"cpu {spent - previous:.0f} s" if spent is not None else "cpu not marked"
        previous = spent if spent is not None else previous
        shown = "hold " + ("-" if hold is None else "never held low" if math.isinf(hold) else f"{hold:.2f} periods")
        pulse = "no output pulse" if narrowest is None else f"narrowest pulse {narrowest:.1f}%"
        print(f"case {name}: {shown}, {pulse}; {note}; {cost}")

    if leak is not None:
        print(f"clk_out rose at {leak[1] * 1e9:.3f} ns in {leak[0]} while the gate had to hold it low, so the run "
              f"ended there and both figures fail; " + (", ".join(name for name, *_ in cases[len(ran):]) or "no case")
              + " not run")
    figures = reported(results, leak)
    print("; ".join(f"{figure} from {name}" for figure, _, name in figures) + f"; code coarse {coarse} band {band}, "
          f"vctrl start {vctrl:.4f} V; largest step {max_step * 1e12:g} ps ({method}); ngspice run cpu "
          f"{run_cpu:.0f} s, start point cpu {runner.cpu_s:.0f} s")

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    for figure, value, _ in figures:
        print(f"{figure} = {value:.6g}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {done.ru_utime + done.ru_stime:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Reference-loss bench; signoff runs it with no option")
    parser.add_argument("--cases", help="case set: ci (the default, also from GATE_CASES), all, or a "
                                            "comma-separated list of cases of the whole set")
    parser.add_argument("--max-step", type=float, help="largest time step in seconds (also from GATE_MAX_STEP), "
                                                        "at most 4 ps")
    try:
        main(parser.parse_args())
    except (BenchError, blocks.BlockError, loss.LossError) as error:
        print(f"gate bench stopped: {error}")
        sys.exit(1)
