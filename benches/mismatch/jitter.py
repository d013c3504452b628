# ----------------------------------------------------------------------------
# jitter.py  Output edge timing and per-seed mismatch netlists
# ----------------------------------------------------------------------------
import hashlib
import math
import re
from pathlib import Path

import numpy as np

SIGMA_VT      = 20e-3     # threshold sigma of a one-fin device, V
EDGES_PERIOD  = 8         # output edges a reference period, rising and falling
GRID_SLACK    = 0.25      # largest distance of an edge from its grid slot, in slots
STEP_SLACK    = 0.5       # an interval may differ from T/8 by this share of T/8


class JitterError(Exception):
    pass


# ----------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------
class Subcircuit:
    def __init__(self, name, header, lines):
        self.name = name
        self.header = header
        self.lines = lines


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise JitterError(f"continuation with no line before it: '{raw[:60]}'")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_library(texts):
    """Subcircuits of one or more netlists by lower-case name; nested definitions are refused."""
    library = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise JitterError(f"subcircuit {words[1]} is defined inside {current.name}")
                if len(words) < 2:
                    raise JitterError("a .subckt line without a name")
                current = Subcircuit(words[1], " ".join(words[2:]), [])
            elif keyword == ".ends":
                if current is None:
                    raise JitterError(".ends without .subckt")
                if current.name.lower() in library:
                    raise JitterError(f"subcircuit {current.name} is defined twice")
                library[current.name.lower()] = current
                current = None
            elif current is not None:
                current.lines.append(line)
        if current is not None:
            raise JitterError(f"subcircuit {current.name} has no .ends")
    if not library:
        raise JitterError("no subcircuit in the netlist")
    return library


def instance_target(words):
    """Index of the subcircuit name on an instance line: the last word that is not a parameter."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 2:
        raise JitterError(f"instance line without a subcircuit: '{' '.join(words)[:60]}'")
    return plain[-1]


def seed_generator(seed):
    digest = hashlib.sha256(seed.encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:8], "little"))


def fin_count(words):
    for word in words:
        match = re.fullmatch(r"(?i)nfin=(\d+)", word)
        if match:
            return int(match[1])
    raise JitterError(f"device without nfin: '{' '.join(words)[:60]}'")


# ----------------------------------------------------------------------------
# mismatch netlist
# ----------------------------------------------------------------------------
def mismatch_netlist(library, instances, seed, sigma=SIGMA_VT):
    """Copies every subcircuit below the given instance lines once for each instance path, so that no two
    instances share a definition, and gives every N device its own delvtrand (Gaussian, sigma over the square
    root of its fin count, drawn in netlist order from the seed). seed None writes the copies without draws.
    Returns (definitions, instance lines, devices), devices as (path, fins, delvtrand or None)."""
    generator = seed_generator(seed) if seed is not None else None
    definitions, devices = [], []

    def copy(subcircuit, path):
        name = f"{subcircuit.name}_{'_'.join(path)}"
        body = []
        for line in subcircuit.lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                body.append(rename(words, path))
            elif kind == "n":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise JitterError(f"{'.'.join(path)}.{words[0]} already carries a delvtrand")
                fins = fin_count(words)
                value = None
                if generator is not None:
                    value = sigma / math.sqrt(fins) * float(generator.standard_normal())
                    words = words + [f"delvtrand={value:.6e}"]
                devices.append((".".join(path + [words[0].lower()]), fins, value))
                body.append(" ".join(words))
            else:
                body.append(line)
        definitions.append("\n".join([f".subckt {name} {subcircuit.header}".rstrip(), *body, f".ends {name}"]))
        return name

    def rename(words, path):
        index = instance_target(words)
        target = library.get(words[index].lower())
        if target is None:
            raise JitterError(f"instance {words[0]} of unknown subcircuit {words[index]}")
        label = words[0].lower()
        label = label[1:] if label.startswith("x") else label
        words = list(words)
        words[index] = copy(target, path + [label])
        return " ".join(words)

    lines = [rename(line.split(), []) for line in instances]
    if generator is not None and not devices:
        raise JitterError("no N device below the instances, so no mismatch was drawn")
    return "\n\n".join(definitions) + "\n", lines, devices


def write_mismatch_netlist(path, library, instances, seed, sigma=SIGMA_VT):
    definitions, lines, devices = mismatch_netlist(library, instances, seed, sigma)
    label = f"seed {seed}, delvtrand sigma {sigma * 1e3:g} mV / sqrt(nfin)" if seed else "no mismatch"
    Path(path).write_text(f"* {Path(path).name}  Uniquified cells, {label}\n\n" + definitions)
    return lines, devices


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
    """Output edges as they would stand with the line delay set from delay to exactly T. The cells scale
    together, so the edge of tap k moves by k/8 of T - D; edges[0] is tap 1's."""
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
