# ----------------------------------------------------------------------------
# drift_ramp.py  Transistor loop held in lock through a supply ramp
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODEL = ROOT / "build" / "model" / "halm_model"
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "loop"))
import blocks  # noqa: E402
import conditions  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
REF_GHZ     = 1.2
VDD_START   = 0.735
VDD_END     = 0.665
RAMP_START  = 100e-9     # after out_en, which rises near 50 ns from a preset at the lock point
RAMP_TIME   = 300e-9
HOLD_AFTER  = 40e-9
RESET_END   = 2e-9       # reset release of benches/loop/loop.sp, where the model's times start
EDGE_MARGIN = 0.05       # share of vhigh - vlow that the second lock point must lie inside the band

SUPPLY_LINE = "vsupply vdd     0       {vdd}"
MODEL_STEP  = re.compile(r"^ramp fine step at ([0-9.eE+-]+) us: (\d+) to (\d+)$", re.M)
MODEL_FIGURE = re.compile(r"^(ramp_[a-z_]+) = ([0-9.eE+-]+)$", re.M)
MODEL_NAMES = ("ramp_locked", "ramp_out_en_held", "ramp_fine_steps", "ramp_fine_end", "ramp_quarter_margin_pct",
               "ramp_band_margin_pct", "ramp_vctrl_end_v")
STEP_LINE   = re.compile(r"^loop_logic: (\d+) ps fine (\d+) drift_low ([01]) drift_high ([01]) track_limit ([01])$",
                         re.M)
EXTRA       = ["fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "drift_low", "drift_high",
               "xtop.vqlow", "xtop.vqhigh", "vdd"]


class RampError(Exception):
    pass


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def ramp_deck(text):
    """The loop deck with its supply ramped after lock and the tracking nets saved."""
    if text.count(SUPPLY_LINE) != 1:
        raise RampError(f"the loop deck has {text.count(SUPPLY_LINE)} lines '{SUPPLY_LINE}', not one")
    supply = ("vsupply vdd     0       pwl(0 {vdd} {ramp_start} {vdd} {ramp_start + ramp_time} {vdd_end})")
    text = text.replace(SUPPLY_LINE, supply)
    vectors = " ".join(f"v({name})" for name in EXTRA)
    for command in ("save", "wrdata waves.txt"):
        pattern = re.compile(rf"^({re.escape(command)} v\(xtop\.tap0\).*?i\(vsupply\))$", re.M | re.S)
        found = pattern.findall(text)
        if len(found) != 1:
            raise RampError(f"the loop deck has {len(found)} '{command}' lists ending in i(vsupply), not one")
        text = pattern.sub(lambda match: match.group(1) + f"\n+    {vectors}", text)
    return text


# ----------------------------------------------------------------------------
# code of the run
# ----------------------------------------------------------------------------
def lock_point(params, coarse, band, period):
    """Control voltage at which the code's line delay equals T, or None where no grid segment gives T."""
    try:
        return measure.vctrl_for_delay(params, coarse, band, period, measure.param_value(params, "vmid"))
    except measure.MeasureError:
        return None


def choose_ramp_code(start, end, period):
    """The code whose lock point lies in the middle half at the first supply and, at the second, beyond the
    quarter level on the side the drift moves it but still EDGE_MARGIN inside vlow and vhigh, furthest beyond
    that level, so that tracking must act while the loop alone could still hold lock."""
    levels = {name: measure.param_value(start, name) for name in ("vlow", "vhigh")}
    ends = {name: measure.param_value(end, name) for name in ("vlow", "vhigh")}
    best = None
    for (name, coarse, band), _ in start["curves"].items():
        if name != "delay_ps" or coarse == "*":
            continue
        first, second = lock_point(start, coarse, band, period), lock_point(end, coarse, band, period)
        if first is None or second is None:
            continue
        before = (first - levels["vlow"]) / (levels["vhigh"] - levels["vlow"])
        after = (second - ends["vlow"]) / (ends["vhigh"] - ends["vlow"])
        beyond = max(after - 0.75, 0.25 - after)
        if not (0.25 < before < 0.75) or beyond <= 0 or not (EDGE_MARGIN < after < 1 - EDGE_MARGIN):
            continue
        if best is None or beyond > best[0]:
            best = (beyond, (int(coarse), int(band), first, after, second))
    if best is None:
        raise RampError("no code locks in the middle half at the first supply and beyond a quarter level, inside "
                        "the band, at the second")
    return best[1]


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------
def tracker_events(text):
    """(time s, fine, drift_low, drift_high, track_limit) of every change the logic printed."""
    events = [(int(time) * 1e-12, int(fine), int(low), int(high), int(limit))
              for time, fine, low, high, limit in STEP_LINE.findall(text)]
    if not events:
        raise RampError("the logic printed no fine code")
    return events


def fine_steps(events):
    """(time s, code before, code after) of every fine step."""
    steps = []
    for (_, before, *_), (time, after, *_) in zip(events, events[1:]):
        if after != before:
            steps.append((time, before, after))
    return steps


def held_high(time, volts, level, after):
    """True when the signal rose before after and never fell again."""
    rises = measure.crossings(time, volts, level)
    falls = measure.crossings(time, volts, level, rising=False)
    return bool(len(rises) and rises[0] < after and not np.any(falls > rises[0]))


def quarter_distance(waves, start, end):
    """Least distance of vctrl inside vqlow and vqhigh, negative beyond, and least distance from vlow and vhigh,
    both as shares of vhigh - vlow, from start to end."""
    window = (waves["time"] >= start) & (waves["time"] <= end)
    vctrl, low, high = waves["vctrl"][window], waves["vlow"][window], waves["vhigh"][window]
    span = high - low
    quarter = np.minimum(vctrl - waves["xtop.vqlow"][window], waves["xtop.vqhigh"][window] - vctrl) / span
    band = np.minimum(vctrl - low, high - vctrl) / span
    return float(np.min(quarter)), float(np.min(band))


# ----------------------------------------------------------------------------
# model on the same ramp
# ----------------------------------------------------------------------------
def read_model_ramp(text):
    """(figures, steps) of halm_model ramp: figures by name, steps as (time s from reset release, before, after)."""
    if "ramp stopped:" in text:
        raise RampError("the model ramp stopped: " + text.split("ramp stopped:", 1)[1].strip().split("\n")[0])
    figures = {name: float(value) for name, value in MODEL_FIGURE.findall(text)}
    missing = [name for name in MODEL_NAMES if name not in figures]
    if missing:
        raise RampError(f"the model ramp printed no {', '.join(missing)}")
    steps = [(float(time) * 1e-6, int(before), int(after)) for time, before, after in MODEL_STEP.findall(text)]
    if len(steps) != int(figures["ramp_fine_steps"]):
        raise RampError(f"the model ramp listed {len(steps)} fine steps but counted {figures['ramp_fine_steps']:g}")
    return figures, steps


def model_ramp(env, folder, coarse, band):
    """The model on the transistor run's code and ramp, its parameters measured at both supplies at tt."""
    temp = float(corner_temp(env))
    points = ((VDD_START, temp), (VDD_END, temp))
    place = folder / "model"
    path = blocks.write_params(condition_env(env, folder, VDD_START), place, "model",
                               command="benches/drift/drift_ramp.py", points=points, also=[(coarse, band)])
    built = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode or not MODEL.is_file():
        raise RampError(f"make model failed: {(built.stdout + built.stderr).strip()[-300:]}")
    names = [conditions.extreme_name(vdd, temp) for vdd, _ in points]
    stop = RAMP_START + RAMP_TIME + HOLD_AFTER
    command = [str(MODEL), "ramp", str(path), "--from", names[0], "--to", names[1], "--ref-ghz", f"{REF_GHZ:g}",
               "--coarse", str(coarse), "--band", str(band),
               "--ramp-start-us", f"{(RAMP_START - RESET_END) * 1e6:.6g}", "--ramp-us", f"{RAMP_TIME * 1e6:.6g}",
               "--end-us", f"{(stop - RESET_END) * 1e6:.6g}", "--trace", str(place / "ramp_trace.txt")]
    done = subprocess.run(command, capture_output=True, text=True)
    (place / "ramp.log").write_text(done.stdout + done.stderr)
    print(f"model: halm_model ramp {path.name} from {names[0]} to {names[1]}, exit code {done.returncode}")
    if done.returncode:
        raise RampError(f"halm_model ramp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_model_ramp(done.stdout)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def condition_env(env, folder, vdd):
    header = conditions.header_at(Path(env["SIGNOFF_HEADER"]).read_text(), vdd, float(corner_temp(env)))
    path = folder / f"header_{vdd * 1000:.0f}mv.spice"
    path.write_text(header)
    return {**env, "SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": f"{vdd:g}"}


def corner_temp(env):
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(env["SIGNOFF_HEADER"]).read_text(), re.M)
    if len(found) != 1:
        raise RampError(f"the corner header has {len(found)} .temp lines")
    return found[0]


def main(mode):
    env = blocks.environment("loop")
    if env["SIGNOFF_CORNER"] != "tt" or loop.wire_scale(env) != 1:
        raise RampError(f"the drift ramp runs at tt and wire_scale 1, not {env['SIGNOFF_CORNER']} and wire_scale "
                        f"{loop.wire_scale(env):g}")
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    period = 1e-9 / REF_GHZ
    print(f"drift ramp at tt, {corner_temp(env)} C: lock at {VDD_START} V with tracking on, then the supply ramps "
          f"to {VDD_END} V over {RAMP_TIME * 1e9:g} ns from {RAMP_START * 1e9:g} ns; reference {REF_GHZ} GHz; "
          f"cells from {env['SIGNOFF_NETLIST']}, deck benches/loop/loop.sp with the supply ramped")

    # line curves at both supplies
    measured = {}
    for vdd in (VDD_START, VDD_END):
        place = folder / f"blocks_{vdd * 1000:.0f}mv"
        place.mkdir(exist_ok=True)
        measured[vdd] = measure.read_params(loop.wire2_params(condition_env(env, folder, vdd), place))
    coarse, band, start, share, second = choose_ramp_code(measured[VDD_START], measured[VDD_END], period)
    print(f"code: coarse {coarse}, band {band}; lock point {start:.4f} V at {VDD_START} V, and at {VDD_END} V "
          f"{second:.4f} V without tracking, {100 * share:.1f}% of the span above vlow")

    figures = {"coarse": coarse, "band": band}
    if mode == "all":
        figures.update(transistor_ramp(env, folder, coarse, band, start))
    model, steps = model_ramp(env, folder, coarse, band)
    for moment, before, after in steps:
        print(f"model fine step at {(moment + RESET_END) * 1e9:8.2f} ns: {before} to {after}")
    figures.update({f"model_{name[len('ramp_'):]}": value for name, value in model.items()})
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def transistor_ramp(env, folder, coarse, band, start):
    start_env = condition_env(env, folder, VDD_START)
    deck = ramp_deck((HERE.parent / "loop" / "loop.sp").read_text())
    stop = RAMP_START + RAMP_TIME + HOLD_AFTER
    settings = {"ref_ghz": REF_GHZ, "vctrl_start": f"{start:.6f}", "after_periods": 100000,
                "stop_time": f"{stop:.6g}", "ramp_start": f"{RAMP_START:.6g}", "ramp_time": f"{RAMP_TIME:.6g}",
                "vdd_end": f"{VDD_END:g}"}
    loop.compile_logic(folder, coarse, band, True)
    waves, text, run_cpu = loop.loop_run(folder, start_env, settings, deck=deck, names=loop.NAMES + EXTRA)

    time = waves["time"]
    events = tracker_events(text)
    steps = fine_steps(events)
    out_en = held_high(time, waves["out_en"], VDD_END / 2, RAMP_START)
    quarter, band_margin = quarter_distance(waves, RAMP_START, stop)
    for moment, before, after in steps:
        supply = float(np.interp(moment, time, waves["vdd"]))
        print(f"fine step at {moment * 1e9:8.2f} ns: {before} to {after}, supply {supply:.4f} V")
    print(f"fine code at the end {events[-1][1]}, track_limit {events[-1][4]}")
    return {"fine_steps": len(steps), "out_en_held": int(out_en), "quarter_margin_pct": 100 * quarter,
            "band_margin_pct": 100 * band_margin, "vctrl_end_v": float(waves["vctrl"][-1]), "run_cpu_s": run_cpu}


if __name__ == "__main__":
    chosen = sys.argv[1] if len(sys.argv) > 1 else "all"
    if chosen not in ("all", "model"):
        print(f"drift ramp: unknown mode {chosen} (all or model)")
        sys.exit(2)
    try:
        main(chosen)
    except (RampError, loop.BenchError, blocks.BlockError, measure.MeasureError, conditions.ConditionError) as error:
        print(f"drift ramp stopped: {error}")
        sys.exit(1)
