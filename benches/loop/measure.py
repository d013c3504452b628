# ----------------------------------------------------------------------------
# measure.py  Edge, lock, phase and power figures of a loop run
# ----------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# waveform file
# ----------------------------------------------------------------------------
def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"no waveform file: {error}") from None

    header = lines[0].split() if lines else []
    if header[:1] != ["time"] or len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header {header[:12]} is not time and {len(names)} vectors")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line[:60]}'") from None

    data = np.array(rows)
    if len(data) < 100:
        raise MeasureError(f"{path}: only {len(data)} time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(["time", *names])}


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------
def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("crossings needs two equal vectors of two points or more")
    over = volts - level if rising else level - volts
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    share = -over[index] / (over[index + 1] - over[index])
    return time[index] + share * (time[index + 1] - time[index])


def line_errors(tap0, tap8):
    """(errors, partners): each tap-8 edge against the tap-0 edge nearest to it, which in lock is tap0(k+1).
    Nearest-edge pairing keeps the count right when a pulse is lost in a starved line at start-up.
    A tap-8 edge whose nearest partner is the first tap-0 edge, or that comes after the last one, is not a comparison."""
    tap0, tap8 = np.asarray(tap0, float), np.asarray(tap8, float)
    if len(tap0) < 2 or len(tap8) < 1:
        raise MeasureError(f"too few line edges: {len(tap0)} at tap 0, {len(tap8)} at tap 8")
    partners = np.array([int(np.argmin(np.abs(tap0 - edge))) for edge in tap8])
    half = float(np.median(np.diff(tap0))) / 2
    keep = (partners >= 1) & (tap8 <= tap0[-1] + half)

    # two tap-8 edges near one tap-0 edge happen only while the line starts; the nearer one is kept
    for partner in np.unique(partners[keep]):
        same = np.flatnonzero(keep & (partners == partner))
        if len(same) > 1:
            nearest = same[np.argmin(np.abs(tap8[same] - tap0[partner]))]
            keep[same[same != nearest]] = False
    return tap8[keep] - tap0[partners[keep]], partners[keep]


def dropped_edges(tap0, arm_rise, ref_pd):
    """Tap-0 edges after arm rises that never reached the detector: those before the edge that made the first ref_pd edge."""
    if len(ref_pd) == 0:
        raise MeasureError("no edge ever reached ref_pd")
    first = ref_pd[0]
    if first < arm_rise:
        raise MeasureError("ref_pd had an edge before arm rose")
    before = int(np.count_nonzero((np.asarray(tap0) > arm_rise) & (np.asarray(tap0) < first)))
    if before == 0:
        raise MeasureError("the first ref_pd edge has no tap-0 edge before it")
    return before - 1


def edges_per_period(marks, rises):
    """Rising output edges in each interval between consecutive marks."""
    marks, rises = np.asarray(marks, float), np.asarray(rises, float)
    return np.array([np.count_nonzero((rises >= start) & (rises < end)) for start, end in zip(marks[:-1], marks[1:])])


# ----------------------------------------------------------------------------
# lock
# ----------------------------------------------------------------------------
def lock_verdict(errors, partners, tap0, clk_rises, cycles=20, step=0.5e-12, bound=24e-12):
    """(locked, worst step, worst error, odd edge count) over the last cycles of the run."""
    errors = np.asarray(errors, float)
    if len(errors) < cycles + 1:
        raise MeasureError(f"only {len(errors)} phase comparisons, {cycles + 1} needed")
    last = errors[-cycles:]
    worst_step = float(np.max(np.abs(np.diff(errors[-cycles - 1:]))))
    worst_error = float(np.max(np.abs(last)))

    # reference periods that end at the last compared tap-0 edges
    end = int(partners[-1])
    if end < cycles or np.any(np.diff(partners[-cycles:]) != 1):
        raise MeasureError("the last compared edges are not consecutive")
    marks = np.asarray(tap0, float)[end - cycles:end + 1]
    counts = edges_per_period(marks, clk_rises)
    four = bool(np.all(counts == 4))
    odd_count = int(counts[np.argmax(np.abs(counts - 4))])

    locked = worst_step < step and worst_error <= bound and four
    return locked, worst_step, worst_error, odd_count


def inside_compliance(volts, low, high):
    """A loop whose control voltage sits beyond vlow or vhigh is held by the pump's limit, not locked."""
    if not low < high:
        raise MeasureError(f"compliance limits out of order: {low} and {high} V")
    return bool(low <= volts <= high)


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
def output_intervals(start, end, rises, falls):
    """Mean of the eight edge-to-edge intervals of each reference period, over the periods whose rises lie in the window."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    inside = rises[(rises >= start) & (rises < end)]
    periods = len(inside) // 4
    if periods < 1 or len(inside) % 4:
        raise MeasureError(f"{len(inside)} output rising edges in the window, not a whole number of periods")

    # rises and falls must alternate from the first rise on
    edges = np.concatenate([rises[rises >= inside[0]], falls[falls > inside[0]]])
    kinds = np.concatenate([np.ones(np.count_nonzero(rises >= inside[0])), np.zeros(np.count_nonzero(falls > inside[0]))])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    needed = 8 * periods + 1
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} output edges after the window opens, {needed} needed")
    expected = (np.arange(needed) % 2 == 0).astype(float)
    if np.any(kinds[:needed] != expected):
        raise MeasureError("output rises and falls do not alternate")
    return np.diff(edges[:needed]).reshape(periods, 8).mean(axis=0)


def duty(start, end, rises, falls):
    """Mean share of each output period that is high, over the window."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    rises = rises[(rises >= start) & (rises < end)]
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if len(between) != 1:
            raise MeasureError(f"{len(between)} falling edges between two rises at {first:.4g} s")
        shares.append((between[0] - first) / (second - first))
    if not shares:
        raise MeasureError("no whole output period in the window")
    return 100 * float(np.mean(shares))


def mean_power(time, current, volts, start, end):
    """Mean power drawn from a supply between start and end; ngspice's source current is negative when it delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"power window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    span_t = np.concatenate([[start], time[inside], [end]])
    span_i = np.interp(span_t, time, current)
    energy = -volts * np.trapezoid(span_i, span_t)
    return energy / (end - start)


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
