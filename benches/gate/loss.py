# ----------------------------------------------------------------------------
# loss.py  Hold time and narrowest output pulse through reference loss
# ----------------------------------------------------------------------------
import math

import numpy as np


class LossError(Exception):
    pass


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------
def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise LossError("crossings need two equal vectors of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) < 0):
        raise LossError("a waveform holds a value that is not finite, or its time runs backwards")
    over = volts - level if rising else level - volts
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    share = -over[index] / (over[index + 1] - over[index])
    return time[index] + share * (time[index + 1] - time[index])


def enabled_spans(time, volts, level):
    """(start, end) of every interval in which a control is high; one still open closes at the last point."""
    time = np.asarray(time, float)
    rises = crossings(time, volts, level)
    falls = crossings(time, volts, level, rising=False)
    starts = list(rises)
    if np.asarray(volts)[0] >= level:
        starts.insert(0, float(time[0]))
    spans = []
    for start in starts:
        later = falls[falls > start]
        spans.append((start, float(later[0]) if len(later) else float(time[-1])))
    return spans


def phases(rises, falls):
    """High and low phases of a clock as (start, end, high), from its rising and falling crossings,
    which must alternate."""
    edges = np.concatenate([np.asarray(rises, float), np.asarray(falls, float)])
    kinds = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise LossError("output rises and falls do not alternate")
    return [(float(edges[k]), float(edges[k + 1]), bool(kinds[k])) for k in range(len(edges) - 1)]


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def narrowest_pct(clock_phases, start, end, period):
    """Narrowest phase, as a percentage of the output period T/4, among the phases that begin in
    [start, end), whatever out_en does; None when there is none."""
    if not period > 0:
        raise LossError("the reference period must be positive")
    widths = [phase_end - phase_start for phase_start, phase_end, _ in clock_phases if start <= phase_start < end]
    if not widths:
        return None
    return 100 * min(widths) / (period / 4)


def leaked_edges(rises, falls, lost, end):
    """Output edges after ref_lost rose and up to end, when the gate must hold clk_out low."""
    if lost is None:
        return np.array([])
    edges = np.sort(np.concatenate([np.asarray(rises, float), np.asarray(falls, float)]))
    return edges[(edges > lost) & (edges <= end)]


def hold_periods(reference_edges, rises, falls, stop_start, lost, end, period):
    """Time from the last reference edge at or before stop_start to the last clk_out edge, in reference
    periods, with clk_out low from that edge up to end. end is the new out_en after a loss, the return
    when no loss was declared, or the end of the record when the relock was not awaited; lost is the
    rise of ref_lost, or None. An output edge after lost, or an output still high at end, gives
    infinity."""
    if not period > 0 or not stop_start < end:
        raise LossError("a stop needs a positive period and an end after its start")
    if lost is not None and not stop_start < lost <= end:
        raise LossError(f"ref_lost at {lost * 1e9:.3f} ns lies outside the stop")
    reference_edges = np.asarray(reference_edges, float)
    before = reference_edges[reference_edges <= stop_start]
    if len(before) == 0:
        raise LossError(f"no reference edge before the stop at {stop_start * 1e9:.3f} ns")
    last = float(before[-1])
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    phases(rises, falls)
    if len(leaked_edges(rises, falls, lost, end)):
        return math.inf

    # high at the end of the hold
    after_rises = rises[(rises > last) & (rises <= end)]
    after_falls = falls[(falls > last) & (falls <= end)]
    if len(after_rises) and (not len(after_falls) or after_rises[-1] > after_falls[-1]):
        return math.inf
    if len(after_falls):
        return (float(after_falls[-1]) - last) / period

    # no output edge in the stop: held from the start if it was low at the last edge
    earlier_rises, earlier_falls = rises[rises <= last], falls[falls <= last]
    high = len(earlier_rises) > 0 and (len(earlier_falls) == 0 or earlier_rises[-1] > earlier_falls[-1])
    return math.inf if high else 0.0


def worst(values, key):
    """The entry that key ranks highest, whichever its place in the list."""
    values = list(values)
    if not values:
        raise LossError("nothing to pick a worst from")
    return max(values, key=key)
