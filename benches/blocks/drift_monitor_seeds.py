# ----------------------------------------------------------------------------
# drift_monitor_seeds.py  Drift monitor offsets over ten mismatch seeds
# ----------------------------------------------------------------------------
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import draws  # noqa: E402

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
SEEDS       = draws.SEEDS
CORNER      = "ss"
NETLIST     = ROOT / "spice" / "drift_monitor.sp"
FOLDER      = ROOT / "build" / "monitor" / "seeds"
LOW_SHARE   = 0.43       # ladder taps, 430, 140 and 430 ohm as in the block bench
HIGH_SHARE  = 0.57
WINDOW      = 30e-3      # half-width of each slow sweep about its level
RATE        = 10e-3 / 1e-6   # 10 mV/us
SUPPLY_RAMP = 20e-9      # the operating point at full supply can end in NaN, so the supplies ramp from 0 V
POWERED     = 0.1e-6     # output edges count from here on
RISE        = 0.2e-6     # from 0 V to the first level
SETTLE      = 0.5e-6
FAST        = 0.3e-6
MAX_STEP    = 5e-9
MIN_POINTS  = 1000
TEST_SHIFT  = 0.05       # delvtrand of the model check
NAMES       = ["vdd", "vctrl", "vqlow", "vqhigh", "drift_low", "drift_high"]

# Each window is one slow sweep: (name, output, level, direction of the output edge).
# vctrl falls through vqhigh and vqlow, then rises through vqlow and vqhigh.
SWEEPS = [("high_fall", "drift_high", "vqhigh", -1), ("low_fall", "drift_low", "vqlow", +1),
          ("low_rise", "drift_low", "vqlow", -1), ("high_rise", "drift_high", "vqhigh", +1)]

# Toggles of each output once the supply is up: one as vctrl first rises past the
# levels and one in each of its two windows.
TOGGLES = {"drift_low": 3, "drift_high": 3}


class SeedError(Exception):
    pass


# ----------------------------------------------------------------------------
# schedule and deck
# ----------------------------------------------------------------------------
def schedule():
    """(PWL points, each a time and a level in terms of vdd, {sweep name: (start, end)}, stop time). A
    window runs from the start of its slow sweep to the end of the segment after it."""
    slow = 2 * WINDOW / RATE

    def level(share, side):
        return f"{{{share}*vdd{'+' if side > 0 else '-'}{WINDOW}}}"

    high_above, high_below = level(HIGH_SHARE, +1), level(HIGH_SHARE, -1)
    low_above, low_below = level(LOW_SHARE, +1), level(LOW_SHARE, -1)
    segments = [(RISE, high_above, None), (SETTLE, high_above, None),
                (slow, high_below, "high_fall"), (FAST, low_above, None), (SETTLE, low_above, None),
                (slow, low_below, "low_fall"), (SETTLE, low_below, None),
                (slow, low_above, "low_rise"), (FAST, high_below, None), (SETTLE, high_below, None),
                (slow, high_above, "high_rise"), (SETTLE, high_above, None)]
    points, windows, time = [(0.0, "0")], {}, 0.0
    for index, (duration, value, name) in enumerate(segments):
        if name:
            windows[name] = (time, time + duration + segments[index + 1][0])
        time += duration
        points.append((time, value))
    return points, windows, time


def deck(cell, cells_path, waves):
    points, _, stop = schedule()
    pwl = " ".join(f"{time * 1e9:.6g}n {value}" for time, value in points)
    lines = [
        f"drift_monitor mismatch run: {cell}",
        f".include {cells_path}",
        "",
        f"Vsupply  vdd        0 dc {{vdd}} pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {{vdd}})",
        f"Vladder  vdd_ladder 0 dc {{vdd}} pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {{vdd}})",
        "Rtop     vdd_ladder vqhigh {430*res_scale}",
        "Rmiddle  vqhigh     vqlow  {140*res_scale}",
        "Rbottom  vqlow      0      {430*res_scale}",
        "Cw_vqlow  vqlow     0 {0.15f*cap_scale*wire_scale}",
        "Cw_vqhigh vqhigh    0 {0.15f*cap_scale*wire_scale}",
        "",
        f"Vsweep   vsweep     0 pwl({pwl})",
        "Rdrive   vsweep     vctrl 200k",
        "Cloop    vctrl      0 {500f*cap_scale}",
        "Cw_vctrl vctrl      0 {2f*cap_scale*wire_scale}",
        "",
        f"xmonitor vctrl vqlow vqhigh drift_low drift_high vdd 0 {cell}",
        "",
        "Cw_drift_low  drift_low  0 {1.0f*cap_scale*wire_scale}",
        "Cw_drift_high drift_high 0 {1.0f*cap_scale*wire_scale}",
        "Nlow_p  low_y  drift_low  vdd vdd pmos_rvt l=20n nfin=2",
        "Nlow_n  low_y  drift_low  0   0   nmos_rvt l=20n nfin=2",
        "Nhigh_p high_y drift_high vdd vdd pmos_rvt l=20n nfin=2",
        "Nhigh_n high_y drift_high 0   0   nmos_rvt l=20n nfin=2",
        "Cw_low_y  low_y  0 {0.15f*cap_scale*wire_scale}",
        "Cw_high_y high_y 0 {0.15f*cap_scale*wire_scale}",
        "",
        ".option method=trap reltol=1e-4 chgtol=1e-20 trtol=0.3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"tran 1n {stop * 1e9:.6g}n 0 {MAX_STEP * 1e9:g}n",
        f"wrdata {waves} " + " ".join(f"v({name})" for name in NAMES),
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------
def read_waves(path, names, minimum=MIN_POINTS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SeedError(f"no waveform file: {error}") from None
    header = lines[0].split() if lines else []
    expected = ["time"] + [f"v({name})" for name in names]
    if header != expected:
        raise SeedError(f"{path}: header {header[:8]} is not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise SeedError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SeedError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    data = np.array(rows)
    if len(data) < minimum:
        raise SeedError(f"{path}: only {len(data)} time points")
    if not np.all(np.isfinite(data)):
        raise SeedError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SeedError(f"{path}: time does not advance")
    return {name: data[:, column] for column, name in enumerate(["time", *names])}


def crossings(time, volts, level):
    """(time, +1 rising or -1 falling) of every crossing of level, interpolated."""
    above = volts > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - volts[index]) / (volts[index + 1] - volts[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


def at(time, volts, when):
    if not time[0] <= when <= time[-1]:
        raise SeedError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, volts))


def switching_levels(waves, windows, powered=POWERED):
    """vctrl less its level, in volts, where each output switched in each sweep window. Every window must
    hold exactly one edge of its output, in the expected direction and within the slow sweep, and each
    output must toggle as often as the schedule moves it once the supply is up (from powered on)."""
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0:
        raise SeedError(f"supply {vdd:.4g} V")
    edges = {output: [edge for edge in crossings(time, waves[output], vdd / 2) if edge[0] >= powered]
             for output in TOGGLES}
    for output, count in TOGGLES.items():
        if len(edges[output]) != count:
            raise SeedError(f"{output} toggled {len(edges[output])} times, expected {count}")
    levels = {}
    for name, output, level, direction in SWEEPS:
        if name not in windows:
            raise SeedError(f"no window for the {name} sweep")
        start, end = windows[name]
        inside = [(when, sense) for when, sense in edges[output] if start <= when <= end]
        if len(inside) != 1:
            raise SeedError(f"{name}: {len(inside)} edges of {output} inside its window")
        when, sense = inside[0]
        if sense != direction:
            raise SeedError(f"{name}: {output} {'rose' if sense > 0 else 'fell'}, expected the opposite")
        levels[name] = at(time, waves["vctrl"], when) - at(time, waves[level], when)
        if abs(levels[name]) > WINDOW:
            raise SeedError(f"{name}: {output} switched {levels[name] * 1e3:+.1f} mV from {level}, beyond the "
                            f"slow sweep of {WINDOW * 1e3:.0f} mV either side")
    return levels


def comparator_figures(levels):
    """{comparator: (offset, hysteresis)}: the middle of its two switching levels and the rising less the
    falling level."""
    figures = {}
    for comparator in ("low", "high"):
        falling, rising = levels[f"{comparator}_fall"], levels[f"{comparator}_rise"]
        figures[comparator] = ((falling + rising) / 2, rising - falling)
    return figures


def worst(offsets):
    """((seed, comparator), offset) of the largest |offset|. A missing or non-finite offset fails the pick."""
    offsets = dict(offsets)
    if not offsets:
        raise SeedError("no offset to pick a worst from")
    failed = [key for key, value in offsets.items()
              if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)]
    if failed:
        raise SeedError(f"no offset for {', '.join(map(str, failed))}")
    key = max(offsets, key=lambda name: abs(offsets[name]))
    return key, offsets[key]


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def ngrun(corner, deck_path, folder):
    """Runs a deck through scripts/ngrun; returns its run folder."""
    relative = deck_path.relative_to(ROOT)
    environment = dict(os.environ, NGRUN_DIR=str(folder / "ngrun"))
    result = subprocess.run([str(ROOT / "scripts" / "ngrun"), corner, str(relative)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    run = folder / "ngrun" / f"{deck_path.stem}-{corner}-w1"
    if result.returncode != 0:
        raise SeedError(f"{relative} failed at {corner}: {result.stderr.strip()[-400:]}")
    return run


def model_check(corner, folder):
    """delvtrand must lower the threshold magnitude of both device types by its own value, or the draws
    would be silently void."""
    lines = ["delvtrand model check", "vsupply vdd 0 {vdd}", "vgate_n gate_n 0 0", "vgate_p gate_p 0 {vdd}"]
    for name, shift in (("zero", 0.0), ("plus", TEST_SHIFT)):
        lines += [f"vdrain_n_{name} drain_n_{name} 0 {{vdd}}",
                  f"Nn_{name} drain_n_{name} gate_n 0 0 nmos_lvt l=40n nfin=2 delvtrand={shift}",
                  f"vdrain_p_{name} drain_p_{name} 0 0",
                  f"Np_{name} drain_p_{name} gate_p vdd vdd pmos_rvt l=100n nfin=2 delvtrand={shift}"]
    lines += [".control", "set numdgt=10", "let supply = @vsupply[dc]", "dc vgate_n 0 $&supply 0.5m",
              "meas dc nmos_zero find v(gate_n) when i(vdrain_n_zero)=-10n",
              "meas dc nmos_plus find v(gate_n) when i(vdrain_n_plus)=-10n",
              "let nmos_moved = nmos_plus - nmos_zero", 'echo "nmos_moved = $&nmos_moved"',
              "dc vgate_p $&supply 0 -0.5m",
              "meas dc pmos_zero find v(gate_p) when i(vdrain_p_zero)=10n",
              "meas dc pmos_plus find v(gate_p) when i(vdrain_p_plus)=10n",
              "let pmos_moved = pmos_zero - pmos_plus", 'echo "pmos_moved = $&pmos_moved"', ".endc", ".end"]
    path = folder / "model_check.sp"
    path.write_text("\n".join(lines) + "\n")
    moved = threshold_shifts((ngrun(corner, path, folder) / "run.log").read_text())
    print(f"model check: delvtrand = +{TEST_SHIFT * 1e3:.0f} mV moves the gate voltage at 10 nA by "
          f"{moved['nmos_moved'] * 1e3:+.2f} mV (nmos_lvt) and |vgs| by {moved['pmos_moved'] * 1e3:+.2f} mV "
          "(pmos_rvt)")
    check_shifts(moved, TEST_SHIFT)


def threshold_shifts(log):
    """{nmos_moved, pmos_moved} in volts from the model check's log; each must be printed exactly once."""
    moved = {}
    for line in log.split("\n"):
        words = line.split()
        if words[:1] in (["nmos_moved"], ["pmos_moved"]):
            if len(words) != 3 or words[1] != "=" or words[0] in moved:
                raise SeedError(f"model check line '{line[:60]}' is garbled or repeated")
            try:
                moved[words[0]] = float(words[2])
            except ValueError:
                raise SeedError(f"model check line '{line[:60]}' holds no number") from None
    if set(moved) != {"nmos_moved", "pmos_moved"}:
        raise SeedError("model check printed no threshold shift for " +
                        ", ".join(sorted({"nmos_moved", "pmos_moved"} - set(moved))))
    return moved


def check_shifts(moved, shift):
    """A positive draw must lower the threshold magnitude of both types by its own value, within 2%."""
    for kind, value in moved.items():
        if not math.isfinite(value) or abs(value + shift) > 0.02 * shift:
            raise SeedError(f"delvtrand of {shift} V gives {kind} {value * 1e3:+.2f} mV")


def run_case(corner, folder, text, case):
    label = case or "nominal"
    netlist_text, names, record = draws.write(text, [("xmonitor", "drift_monitor")], case)
    cells = folder / f"cells_{label}.spice"
    cells.write_text(netlist_text)
    if case is not None:
        (folder / f"draws_{label}.txt").write_text(
            "".join(f"{path} {model} {fins:g} {shift:.6g}\n" for path, model, fins, shift in record))
    waves = f"waves_{label}.txt"
    deck_path = folder / f"seed_{label}.sp"
    deck_path.write_text(deck(names["xmonitor"], cells.relative_to(ROOT), waves))
    run = ngrun(corner, deck_path, folder)
    _, windows, _ = schedule()
    levels = switching_levels(read_waves(run / waves, NAMES), windows)
    return comparator_figures(levels), levels


def main():
    parser = argparse.ArgumentParser(description="Drift monitor offsets over the mismatch seeds")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args()
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = NETLIST.read_text()
    except OSError as error:
        raise SeedError(f"netlist unreadable: {error}") from None

    print(f"drift monitor seeds at {options.corner}: vctrl through 200 kohm onto 0.5 pF x cap_scale, swept at "
          f"{RATE * 1e-3:.0f} mV/us over {WINDOW * 1e3:.0f} mV either side of each level, down through vqhigh "
          f"and vqlow, then up; levels from a 430, 140, 430 ohm ladder; each output loaded with 1 fF and a "
          f"two-fin inverter")
    print(f"mismatch: every transistor gets a delvtrand drawn from a Gaussian of sigma "
          f"{draws.SIGMA_V * 1e3:.0f} mV / sqrt(nfin), fixed by the seed name and the device path; seeds "
          f"{', '.join(SEEDS)}", flush=True)
    model_check(options.corner, folder)

    results, failures = {}, {}
    for case in (None, *SEEDS):
        label = case or "nominal"
        try:
            figures, levels = run_case(options.corner, folder, text, case)
        except (SeedError, draws.DrawError) as error:
            failures[label] = str(error)
            print(f"{label}: FAILED: {error}", flush=True)
            continue
        results[label] = figures
        print(f"{label}: " + ", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in levels.items()),
              flush=True)

    for label in ("nominal", *SEEDS):
        if label in results:
            for comparator, (offset, hysteresis) in results[label].items():
                print(f"offset_{comparator}_{label}_mv = {offset * 1e3:.3f}")
                print(f"hysteresis_{comparator}_{label}_mv = {hysteresis * 1e3:.3f}")
    if failures:
        raise SeedError(f"{len(failures)} case(s) failed: {', '.join(failures)}")

    offsets = {(seed, comparator): results[seed][comparator][0] for seed in SEEDS for comparator in ("low", "high")}
    (seed, comparator), value = worst(offsets)
    print(f"worst: seed {seed}, {comparator} comparator, offset {value * 1e3:+.3f} mV")
    print(f"offset_worst_mv = {abs(value) * 1e3:.3f}")
    print(f"seeds = {len(SEEDS)}")


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (SeedError, draws.DrawError) as error:
        print(f"drift monitor seeds failed: {error}")
        status = 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    sys.exit(status)
