# ----------------------------------------------------------------------------
# jitter.py  Output edge timing against the reference grid
# ----------------------------------------------------------------------------
import math

import numpy as np

EDGES_PERIOD  = 8         # output edges a reference period, rising and falling
GRID_SLACK    = 0.25      # largest distance of an edge from its grid slot, in slots
STEP_SLACK    = 0.5       # an interval may differ from T/8 by this share of T/8


class JitterError(Exception):
    pass


# ----------------------------------------------------------------------------
# output edges
# ----------------------------------------------------------------------------
def output_edges(rises, falls, start, periods, period):
    """The 8*periods + 1 output edges from the first rise at or after start. Rises and falls must alternate and
    every interval must lie within half a slot of T/8."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    later = rises[rises >= start]
    if not len(later):
        raise JitterError(f"no output rise after {start * 1e9:.3f} ns")
    first = later[0]
    edges = np.concatenate([rises[rises >= first], falls[falls > first]])
    kinds = np.concatenate([np.ones(np.count_nonzero(rises >= first)), np.zeros(np.count_nonzero(falls > first))])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    needed = EDGES_PERIOD * periods + 1
    if len(edges) < needed:
        raise JitterError(f"{len(edges)} output edges after {first * 1e9:.3f} ns, {needed} needed")
    edges, kinds = edges[:needed], kinds[:needed]
    if np.any(kinds != (np.arange(needed) % 2 == 0)):
        raise JitterError("output rises and falls do not alternate")
    slot = period / EDGES_PERIOD
    steps = np.diff(edges)
    if np.any(np.abs(steps - slot) > STEP_SLACK * slot):
        worst = steps[np.argmax(np.abs(steps - slot))]
        raise JitterError(f"an output interval of {worst * 1e12:.1f} ps is far from T/8 ({slot * 1e12:.1f} ps)")
    return edges


def set_to_period(edges, period, delay):
    """Output edges as they would stand with the line delay set from delay to period (T, or T plus a settled
    error). The cells scale together, so the edge of tap k moves by k/8 of period - D; edges[0] is tap 1's."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < EDGES_PERIOD + 1:
        raise JitterError(f"{edges.size} output edges are not a reference period")
    if not (delay > 0 and period > 0):
        raise JitterError("line delay and period must be positive")
    taps = np.arange(edges.size) % EDGES_PERIOD + 1
    return edges + taps / EDGES_PERIOD * (period - delay)


def intervals(edges):
    """Mean of each of the eight intervals of a reference period, the first from the first rise."""
    steps = np.diff(np.asarray(edges, float))
    if len(steps) < EDGES_PERIOD or len(steps) % EDGES_PERIOD:
        raise JitterError(f"{len(steps)} intervals are not whole reference periods")
    return steps.reshape(-1, EDGES_PERIOD).mean(axis=0)


def grid_slots(rises, spacing):
    """Grid slot of each rising edge, counted from the first. Rising edges of the output take every other slot
    of a T/8 grid, so a step other than two slots is an error."""
    rises = np.asarray(rises, float)
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise JitterError("a time-interval error needs two or more increasing edges")
    if not spacing > 0:
        raise JitterError(f"grid spacing {spacing} is not positive")
    position = (rises - rises[0]) / spacing
    slots = np.round(position)
    if np.max(np.abs(position - slots)) > GRID_SLACK:
        raise JitterError(f"the edges do not sit on a grid of {spacing * 1e12:.2f} ps")
    steps = np.diff(slots)
    if np.any(steps != 2):
        raise JitterError(f"rising edges {sorted(set(steps.astype(int).tolist()))} slots apart, not 2 "
                          f"(grid {spacing * 1e12:.2f} ps)")
    return slots.astype(int)


def time_interval_error(rises, period):
    """Error of each rising edge against an ideal grid of spacing exactly T/8, the grid phase fitted by least
    squares."""
    rises = np.asarray(rises, float)
    spacing = period / EDGES_PERIOD
    slots = grid_slots(rises, spacing)
    error = rises - rises[0] - slots * spacing
    return error - error.mean()


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise JitterError("peak-to-peak needs two or more finite values")
    return float(values.max() - values.min())


def rising_of(edges):
    """Rising edges of an output edge list that starts with a rise, the closing edge left out."""
    edges = np.asarray(edges, float)
    return edges[:-1][0::2]


# ----------------------------------------------------------------------------
# edge pairs and seeds
# ----------------------------------------------------------------------------
def paired_shift(reference, moved, period):
    """Shift of each edge of a run against the same edge of a reference run. Both lists must hold the same
    number of edges and every pair must lie within T/16."""
    reference, moved = np.asarray(reference, float), np.asarray(moved, float)
    if reference.size < 2 or reference.shape != moved.shape:
        raise JitterError(f"edge lists of {reference.size} and {moved.size} cannot be paired")
    shift = moved - reference
    if np.max(np.abs(shift)) > period / 16:
        raise JitterError(f"an edge moved {np.max(np.abs(shift)) * 1e12:.1f} ps, more than T/16")
    return shift


def worst_seed(figures):
    """(seed, value) of the largest figure. A seed without a finite figure is an error, never skipped."""
    if not figures:
        raise JitterError("no seed to pick a worst from")
    for seed, value in figures.items():
        if value is None or not math.isfinite(value):
            raise JitterError(f"seed {seed} has no figure")
    seed = max(figures, key=lambda name: figures[name])
    return seed, figures[seed]


# ----------------------------------------------------------------------------
# loop blocks carried as a slot pattern
# ----------------------------------------------------------------------------
def slot_shift(reference, loaded, period):
    """Mean shift of each of the eight output slots in a run with more blocks against the same case without
    them, with the common shift taken out; slot 0 is tap 1's rise."""
    shift = paired_shift(reference, loaded, period)
    if shift.size < EDGES_PERIOD + 1:
        raise JitterError(f"{shift.size} paired edges do not make a reference period")
    slots = np.array([shift[slot::EDGES_PERIOD].mean() for slot in range(EDGES_PERIOD)])
    return slots - slots.mean()


def add_slot_shift(edges, slots):
    """Edges moved by the shift of their slot; edges[0] is tap 1's rise."""
    edges, slots = np.asarray(edges, float), np.asarray(slots, float)
    if slots.shape != (EDGES_PERIOD,) or not np.all(np.isfinite(slots)):
        raise JitterError(f"a slot pattern needs {EDGES_PERIOD} finite values, not {slots.size}")
    return edges + slots[np.arange(edges.size) % EDGES_PERIOD]
