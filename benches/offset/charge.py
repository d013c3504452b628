# ----------------------------------------------------------------------------
# charge.py  Pump charge a cycle and its zero against tap-8 offset
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import measure  # noqa: E402


class ChargeError(Exception):
    pass


# ----------------------------------------------------------------------------
# readings of one run
# ----------------------------------------------------------------------------
def read_run(path, names):
    try:
        return measure.read_waves(path, names)
    except measure.MeasureError as error:
        raise ChargeError(str(error)) from None


def node_voltages(path):
    """Node voltages of an operating point printed as 'name = value'. Branch currents and device-internal
    nodes, whose names hold '#', cannot be set and are left out."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ChargeError(f"no operating point: {error}") from None
    nodes = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise ChargeError(f"{path}:{number}: unreadable line '{line[:60]}'")
        try:
            value = float(words[2])
        except ValueError:
            raise ChargeError(f"{path}:{number}: not a number in '{line[:60]}'") from None
        if not math.isfinite(value):
            raise ChargeError(f"{path}:{number}: {words[0]} is not finite")
        if "#" not in words[0]:
            nodes[words[0]] = value
    if not nodes:
        raise ChargeError(f"{path}: no node voltage")
    return nodes


def cycle_charges(time, current, starts, period):
    """Charge of each reference cycle, the current integrated over one period from each start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ChargeError("the current needs increasing time points, one value each")
    if not np.all(np.isfinite(current)):
        raise ChargeError("the current holds a value that is not finite")
    charges = []
    for start in np.asarray(starts, float):
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise ChargeError(f"cycle from {start * 1e9:.3f} ns lies outside the run")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(points, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))
    return np.array(charges)


def check_comparisons(time, ref_pd, fb_pd, starts, period, vdd):
    """Every cycle must hold exactly one rising edge on each detector input, or a lost or extra edge would
    pass for a charge."""
    for name, volts in (("ref_pd", ref_pd), ("fb_pd", fb_pd)):
        rises = measure.crossings(time, volts, vdd / 2)
        for start in starts:
            count = np.count_nonzero((rises > start) & (rises < start + period))
            if count != 1:
                raise ChargeError(f"{name} rises {count} times in the cycle from {start * 1e9:.3f} ns")


def logic_flags(time, volts, read_times, vdd):
    """Logic level of a sampled output at each read time; a level between 20% and 80% of vdd is an error."""
    values = np.interp(read_times, time, volts)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise ChargeError(f"an output reads {values.min():.3f} to {values.max():.3f} V, between logic levels")
    return (values >= 0.8 * vdd).astype(int)


def offset_charges(offsets, charges):
    """(offsets, mean charges, spreads) of runs of cycles at one offset."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.size == 0:
        raise ChargeError("one offset is needed for each cycle charge")
    found, start = [], 0
    for index in range(1, offsets.size + 1):
        if index == offsets.size or offsets[index] != offsets[start]:
            kept = charges[start:index]
            found.append((offsets[start], float(np.mean(kept)), float(np.ptp(kept))))
            start = index
    return tuple(np.array([item[column] for item in found]) for column in range(3))


# ----------------------------------------------------------------------------
# zero crossing
# ----------------------------------------------------------------------------
def ordered(offsets, charges):
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise ChargeError("a charge curve needs two points or more, one charge an offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ChargeError("a charge curve holds a value that is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ChargeError("a charge curve holds one offset twice")
    return offsets, charges


def slope(offsets, charges):
    """Least-squares slope of charge on offset. It must be positive, because a late tap 8 leaves the up pulse
    longer and charges vctrl, which speeds the line."""
    offsets, charges = ordered(offsets, charges)
    value = float(np.polyfit(offsets, charges, 1)[0])
    if not value > 0:
        raise ChargeError(f"charge falls as tap 8 comes later ({value * 1e3:+.4f} fC/ps): a sign error in the "
                          "offset or the charge")
    return value


def fitted_zero(offsets, charges):
    """Offset at which the least-squares line through the curve crosses zero; a guess for the next run."""
    offsets, charges = ordered(offsets, charges)
    gain = slope(offsets, charges)
    return float(np.mean(offsets) - np.mean(charges) / gain)


def zero(offsets, charges):
    """Offset at which the charge crosses zero, by linear interpolation between the two points either side
    of it. The curve must rise overall and cross zero once."""
    offsets, charges = ordered(offsets, charges)
    slope(offsets, charges)
    if np.any(charges == 0):
        return float(offsets[np.flatnonzero(charges == 0)[0]])
    changes = np.flatnonzero(np.diff(np.sign(charges)) != 0)
    if len(changes) == 0:
        raise ChargeError(f"no zero crossing between {offsets[0] * 1e12:+.2f} and {offsets[-1] * 1e12:+.2f} ps "
                          f"(charge {charges[0] * 1e15:+.4f} to {charges[-1] * 1e15:+.4f} fC)")
    if len(changes) > 1:
        raise ChargeError(f"the charge crosses zero {len(changes)} times")
    index = changes[0]
    if charges[index + 1] < charges[index]:
        raise ChargeError("the charge falls through zero: a sign error in the offset or the charge")
    share = -charges[index] / (charges[index + 1] - charges[index])
    return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))


def next_offset(offsets, charges, push):
    """Offset of the next check run: the interpolated zero when the points bracket it, or else the line
    through the two points nearest zero, carried push further so that the next point brackets the zero."""
    offsets, charges = ordered(offsets, charges)
    slope(offsets, charges)
    if np.any(charges <= 0) and np.any(charges >= 0):
        return zero(offsets, charges)
    nearest = np.sort(np.argsort(np.abs(charges))[:2])
    pair_offsets, pair_charges = offsets[nearest], charges[nearest]
    if pair_charges[1] > pair_charges[0]:
        guess = pair_offsets[0] - pair_charges[0] * (pair_offsets[1] - pair_offsets[0]) / \
            (pair_charges[1] - pair_charges[0])
    else:
        guess = fitted_zero(offsets, charges)
    return float(guess - push if charges[0] > 0 else guess + push)


# ----------------------------------------------------------------------------
# worst case
# ----------------------------------------------------------------------------
def worst_case(results):
    """(name, e0) of the case with the largest |e0|. Every case must have a finite e0, so a failed case
    fails the pick and is never skipped."""
    results = dict(results)
    if not results:
        raise ChargeError("no case to pick a worst from")
    failed = [name for name, value in results.items()
              if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)]
    if failed:
        raise ChargeError(f"no static phase error for {', '.join(map(str, failed))}")
    name = max(results, key=lambda key: abs(results[key]))
    return name, results[name]


# ----------------------------------------------------------------------------
# lock window
# ----------------------------------------------------------------------------
def input_offsets(time, ref_pd, fb_pd, starts, period, vdd):
    """fb_pd rise minus ref_pd rise in each cycle, the edge offset that the detector itself sees."""
    rises = {name: measure.crossings(time, volts, vdd / 2) for name, volts in (("ref_pd", ref_pd), ("fb_pd", fb_pd))}
    found = []
    for start in np.asarray(starts, float):
        edges = {}
        for name, times in rises.items():
            inside = times[(times > start) & (times < start + period)]
            if inside.size != 1:
                raise ChargeError(f"{name} rises {inside.size} times in the cycle from {start * 1e9:.3f} ns")
            edges[name] = inside[0]
        found.append(edges["fb_pd"] - edges["ref_pd"])
    return np.array(found)


def flip_point(offsets, flags):
    """Offset at which a window reading flips from inside (1) to outside (0), midway between the last
    inside and the first outside reading. The offsets must step away from the window's middle, rising
    for the late edge or falling for the early one, because the samplers carry history."""
    offsets, flags = np.asarray(offsets, float), np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape or offsets.size < 2:
        raise ChargeError("a flip needs two readings or more, one offset each")
    if not np.all(np.isfinite(offsets)):
        raise ChargeError("a window sweep holds an offset that is not finite")
    if not np.all((flags == 0) | (flags == 1)):
        raise ChargeError("a window reading is neither 0 nor 1")
    steps = np.diff(offsets)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ChargeError("a window sweep must step one way")
    if flags[0] != 1:
        raise ChargeError(f"the window sweep starts outside, at {offsets[0] * 1e12:+.1f} ps")
    changes = np.flatnonzero(np.diff(flags) != 0)
    if len(changes) != 1:
        raise ChargeError(f"the window reading flips {len(changes)} times from {offsets[0] * 1e12:+.1f} to "
                          f"{offsets[-1] * 1e12:+.1f} ps, not once")
    index = changes[0]
    return float(0.5 * (offsets[index] + offsets[index + 1]))


def inside_count(reads):
    """Seeds whose window reads inside (1) on both sides of their settled error; reads maps a seed to its
    (early side, late side) readings. A missing or garbled reading fails the count."""
    reads = dict(reads)
    if not reads:
        raise ChargeError("no seed to count")
    count = 0
    for name, pair in reads.items():
        try:
            early, late = pair
        except (TypeError, ValueError):
            raise ChargeError(f"{name}: a window read needs one reading each side") from None
        for value in (early, late):
            if isinstance(value, bool) or value not in (0, 1):
                raise ChargeError(f"{name}: window reading {value!r} is neither 0 nor 1")
        count += int(early == 1 and late == 1)
    return count


def spread(values):
    """Sample standard deviation of the seeds' figures; every one must be a finite number."""
    values = list(values)
    if len(values) < 2:
        raise ChargeError("a spread needs two values or more")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values):
        raise ChargeError("a spread holds a value that is not a finite number")
    return float(np.std(values, ddof=1))
