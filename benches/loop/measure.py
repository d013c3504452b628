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


def loop_locked(out_en_rose, settled, counts, vctrl, vlow, vhigh):
    """Lock of a whole run: out_en rose, the error settled, every reference period of the lock window
    holds four output rises and vctrl lies within the pump's compliance."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no reference period in the lock window")
    return bool(out_en_rose and settled and np.all(counts == 4) and inside_compliance(vctrl, vlow, vhigh))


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


# ----------------------------------------------------------------------------
# logic timing
# ----------------------------------------------------------------------------
def first_rise(time, volts, level, name):
    """Time of the first rising crossing of level, which must exist."""
    edges = crossings(time, volts, level)
    if len(edges) == 0:
        raise MeasureError(f"{name} never rose")
    return float(edges[0])


def logic_cycles_between(clock_rises, start, end):
    """Rising clk_logic edges after start up to and including end."""
    if not start < end:
        raise MeasureError(f"logic cycle count from {start:.4g} s to {end:.4g} s runs backwards")
    clock_rises = np.asarray(clock_rises, float)
    return int(np.count_nonzero((clock_rises > start) & (clock_rises <= end)))


def pumped(errors, partners, tap8, tap0, start):
    """Mask of the comparisons whose tap-8 and tap-0 edges both come after start, so the pump acts on them."""
    tap0, tap8 = np.asarray(tap0, float), np.asarray(tap8, float)
    if len(tap8) != len(errors) or len(partners) != len(errors):
        raise MeasureError("errors, partners and tap-8 edges differ in length")
    return (tap8 > start) & (tap0[np.asarray(partners, int)] > start)


# ----------------------------------------------------------------------------
# model agreement
# ----------------------------------------------------------------------------
def settled_from(errors, bound=2e-12):
    """Index from which every error stays within bound, or None if the last one is outside."""
    errors = np.asarray(errors, float)
    outside = np.flatnonzero(np.abs(errors) > bound)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1]) + 1


def step_error_pct(transistor, model, bound=2e-12):
    """Largest difference between two error sequences, comparison by comparison until the transistor
    error stays within bound, as a percentage of the first transistor error."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if len(transistor) < 2:
        raise MeasureError(f"only {len(transistor)} transistor comparisons")
    if abs(transistor[0]) <= bound:
        raise MeasureError(f"first error {transistor[0] * 1e12:.2f} ps is within the {bound * 1e12:.0f} ps bound, no step to compare")
    settled = settled_from(transistor, bound)
    last = len(transistor) if settled is None else settled + 1
    if len(model) < last:
        raise MeasureError(f"the model gave {len(model)} comparisons, {last} needed")
    difference = np.abs(transistor[:last] - model[:last])
    return 100 * float(np.max(difference)) / abs(transistor[0]), last


# ----------------------------------------------------------------------------
# reference period steps
# ----------------------------------------------------------------------------
FIT_COUNT       = 25   # comparisons of each step that the decay is fitted to
REFERENCE_COUNT = 3    # comparisons before a step whose mean is that step's zero
FIT_SPREAD      = 0.15 # largest rms misfit of a decay, as a share of its first error


def part_starts(compared_tap0, changes):
    """Index of the first comparison of each period change, given as (time of the reference edge that starts
    the new period, new period). It is the first comparison whose tap-0 edge comes one new period or more
    after that reference edge, and it must come within half a period of that, so that no edge is lost."""
    compared = np.asarray(compared_tap0, float)
    if compared.ndim != 1 or compared.size < 2 or not np.all(np.isfinite(compared)):
        raise MeasureError("the compared tap-0 edges must be two finite times or more")
    if np.any(np.diff(compared) <= 0):
        raise MeasureError("the compared tap-0 edges do not increase")
    starts = []
    for time, period in changes:
        if not (math.isfinite(time) and math.isfinite(period) and period > 0):
            raise MeasureError(f"period change at {time} s to {period} s is not a time and a positive period")
        later = np.flatnonzero(compared > time + period)
        if len(later) == 0:
            raise MeasureError(f"no comparison after the period change at {time * 1e9:.3f} ns")
        index = int(later[0])
        if index == 0:
            raise MeasureError(f"the period change at {time * 1e9:.3f} ns comes before the first comparison")
        if compared[index] > time + 1.5 * period:
            raise MeasureError(f"the first tap-0 edge after the period change at {time * 1e9:.3f} ns comes "
                               f"{(compared[index] - time) * 1e12:.1f} ps after it, an edge is missing")
        starts.append(index)
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("the period changes are not in time order")
    return starts


def least_squares_decay(errors, largest, points):
    """(a, residual, (first, offset), grid index, points) of e_k = first * (1 - a)^k + offset by least squares:
    a on a geometric grid from 0.001 to largest, then a golden-section search between the best point's
    neighbours. The caller judges a best point at either end of the grid."""
    count = len(errors)
    k = np.arange(count)

    def solve(a):
        basis = np.column_stack([(1 - a) ** k, np.ones(count)])
        coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
        return float(np.sum((basis @ coefficients - errors) ** 2)), coefficients

    grid = np.geomspace(1e-3, largest, points)
    sums = [solve(a)[0] for a in grid]
    best = int(np.argmin(sums))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    a = (low + high) / 2
    residual, coefficients = solve(a)
    return float(a), residual, coefficients, best, points


def decay_fit(errors, count=FIT_COUNT, bound=2e-12):
    """(a, first, offset) of e_k = first * (1 - a)^(k - 1) + offset fitted by least squares to the first count
    errors of a step. The first error must lie outside bound and the fit must follow the errors."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("a step response must be finite numbers")
    if count < 5 or len(errors) < count:
        raise MeasureError(f"a decay fit needs {max(count, 5)} comparisons, the step has {len(errors)}")
    errors = errors[:count]
    a, residual, (first, offset), best, points = least_squares_decay(errors, 0.9, 400)
    if best in (0, points - 1):
        raise MeasureError("no decay between a = 0.001 and 0.9 fits the step")
    if abs(errors[0] - offset) <= bound:
        raise MeasureError(f"the step moves the error by only {abs(errors[0] - offset) * 1e12:.2f} ps, "
                           f"within the {bound * 1e12:.0f} ps bound")
    spread = math.sqrt(residual / count)
    if spread > FIT_SPREAD * abs(first):
        raise MeasureError(f"the step is not a decay: rms misfit {spread * 1e12:.2f} ps on a first error of "
                           f"{first * 1e12:.2f} ps")
    return float(a), float(first), float(offset)


def gain_error_pct(a_model, a_transistor):
    """|a_model / a_transistor - 1| in percent."""
    for name, value in (("model", a_model), ("transistor", a_transistor)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} loop gain {value} is not a positive number")
    return 100 * abs(a_model / a_transistor - 1)


def step_parts(transistor, model, starts, bound=2e-12, count=FIT_COUNT):
    """Agreement of the acquisition and of each period step. The acquisition is compared as it stands. Each
    step is taken from the mean of the REFERENCE_COUNT comparisons before it, in each sequence on its own,
    so that its first error is the step; it is compared until the transistor error stays within bound of that
    zero, and its decay is fitted to its first count comparisons in both sequences."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or model.ndim != 1 or not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("the error sequences must be finite numbers")
    if len(model) < len(transistor):
        raise MeasureError(f"the model gave {len(model)} comparisons, {len(transistor)} needed")
    if not starts or list(starts) != sorted(set(starts)) or starts[0] <= REFERENCE_COUNT or starts[-1] >= len(transistor):
        raise MeasureError(f"step starts {list(starts)} do not lie in order inside {len(transistor)} comparisons")
    ends = list(starts[1:]) + [len(transistor)]
    parts = []
    pct, compared = step_error_pct(transistor[:starts[0]], model[:starts[0]], bound)
    parts.append({"name": "acquisition", "first_ps": transistor[0] * 1e12, "pct": pct, "compared": compared})
    for number, (start, end) in enumerate(zip(starts, ends), start=1):
        zero_t = float(np.mean(transistor[start - REFERENCE_COUNT:start]))
        zero_m = float(np.mean(model[start - REFERENCE_COUNT:start]))
        own_t, own_m = transistor[start:end] - zero_t, model[start:end] - zero_m
        pct, compared = step_error_pct(own_t, own_m, bound)
        a_t, first_t, offset_t = decay_fit(transistor[start:end], count, bound)
        a_m, first_m, offset_m = decay_fit(model[start:end], count, bound)
        parts.append({"name": f"step{number}", "first_ps": own_t[0] * 1e12, "pct": pct, "compared": compared,
                      "a_transistor": a_t, "a_model": a_m, "offset_transistor_ps": offset_t * 1e12,
                      "offset_model_ps": offset_m * 1e12, "gain_pct": gain_error_pct(a_m, a_t)})
    return parts


# ----------------------------------------------------------------------------
# settled error
# ----------------------------------------------------------------------------
SETTLED_BOUND = 0.2e-12   # largest remainder of the decay at the last comparison of a settled part
SETTLED_COUNT = 10        # fewest comparisons a part is fitted on
FLAT_SPREAD   = 0.4e-12   # a part whose errors all lie within this has no decay to fit


def settled_error(errors, bound=SETTLED_BOUND):
    """Fitted asymptote of one part of a run: e_k = offset + first * (1 - a)^k by least squares over all its
    comparisons, and what remains of the decay at the last one, |first| * (1 - a)^(n - 1). The part has settled
    when that remainder is under bound. A part that keeps drifting without a decay it can be fitted to is an
    error, and so is one that is not a decay."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("a part of a run must be finite numbers")
    if len(errors) < SETTLED_COUNT:
        raise MeasureError(f"a settled error needs {SETTLED_COUNT} comparisons, the part has {len(errors)}")
    count = len(errors)
    if np.ptp(errors) <= FLAT_SPREAD:
        offset = float(np.mean(errors[count // 2:]))
        remaining = float(np.max(np.abs(errors[count // 2:] - offset)))
        return {"offset": offset, "a": None, "first": float(errors[0] - offset), "remaining": remaining,
                "settled": bool(remaining < bound), "count": count}
    a, residual, (first, offset), best, _ = least_squares_decay(errors, 0.95, 500)
    if best == 0:
        raise MeasureError("the error still drifts with no decay that the comparisons can fit")
    spread = math.sqrt(residual / count)
    if spread > max(FIT_SPREAD * abs(first), bound):
        raise MeasureError(f"the part is not a decay: rms misfit {spread * 1e12:.2f} ps on a first error of "
                           f"{first * 1e12:.2f} ps")
    remaining = abs(first) * (1 - a) ** (count - 1)
    return {"offset": float(offset), "a": float(a), "first": float(first), "remaining": float(remaining),
            "settled": bool(remaining < bound), "count": count}


def decay_start(errors):
    """Index of the largest error, from which a run started near lock decays: before it the line's start
    after arm and the bias lag swing the error, which is no part of the loop's decay."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("a run's errors must be finite numbers")
    return int(np.argmax(np.abs(errors)))


def static_phase_error(fits, last):
    """Static phase error of a run: the largest magnitude of the parts' fitted asymptotes and of its last
    reading."""
    if not fits:
        raise MeasureError("no part to take the static phase error from")
    if last is None or not math.isfinite(last):
        raise MeasureError("the last reading is not a number")
    return max([abs(fit["offset"]) for fit in fits] + [abs(last)])


def comparisons_to_settle(first, a, bound=SETTLED_BOUND):
    """Comparisons after which a decay of per-comparison gain a from first leaves less than bound."""
    if not (a is not None and math.isfinite(a) and 0 < a < 1):
        raise MeasureError(f"loop gain {a} is not between 0 and 1")
    if abs(first) <= bound:
        return 1
    return int(math.ceil(math.log(bound / abs(first)) / math.log(1 - a))) + 1


def worst_part(parts, key):
    """The part with the largest value of key, among those that have it."""
    having = [part for part in parts if key in part]
    if not having:
        raise MeasureError(f"no part gives {key}")
    return max(having, key=lambda part: part[key])


def read_model_step(text):
    """(errors in s, vctrl in V) from the lines 'comparison k error_ps X vctrl_v Y' of halm_model step,
    counted from 0 or 1."""
    errors, volts, first = [], [], 0
    for line in text.split("\n"):
        if not line.startswith("comparison"):
            continue
        words = line.split()
        if len(words) != 6 or words[2] != "error_ps" or words[4] != "vctrl_v":
            raise MeasureError(f"model line not understood: '{line[:80]}'")
        try:
            index, error, vctrl = int(words[1]), float(words[3]), float(words[5])
        except ValueError:
            raise MeasureError(f"model line not understood: '{line[:80]}'") from None
        if not errors:
            first = index
        if first not in (0, 1) or index != first + len(errors):
            raise MeasureError(f"model comparison {index} out of order")
        if not (math.isfinite(error) and math.isfinite(vctrl)):
            raise MeasureError(f"model comparison {index} is not finite")
        errors.append(error * 1e-12)
        volts.append(vctrl)
    if not errors:
        raise MeasureError("the model printed no comparison")
    return np.array(errors), np.array(volts)


# ----------------------------------------------------------------------------
# model parameter file
# ----------------------------------------------------------------------------
def read_params(path):
    """Records of a model parameter file: {'corner', 'values', 'grid', 'curves'} keyed by (name, coarse, band).
    Only the corner's own records are read: those after the first condition record belong to a supply and
    temperature condition."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"no parameter file: {error}") from None

    params = {"corner": None, "values": {}, "grid": None, "curves": {}, "starts": {}, "charge_errors": None,
              "charge": {}}
    raw_curves = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        if kind == "condition":
            break
        try:
            if kind == "corner" and len(words) == 2:
                params["corner"] = words[1]
            elif kind == "value" and len(words) == 5:
                params["values"][(words[1], words[2], words[3])] = float(words[4])
            elif kind == "grid" and len(words) >= 3:
                params["grid"] = np.array([float(word) for word in words[1:]])
            elif kind == "start" and len(words) >= 5:
                params["starts"][(words[1], words[2], words[3])] = np.array([float(word) for word in words[4:]])
            elif kind == "charge_errors" and len(words) >= 3 and params["charge_errors"] is None:
                params["charge_errors"] = np.array([float(word) for word in words[1:]])
            elif kind == "charge" and len(words) >= 4 and params["charge_errors"] is not None:
                numbers = np.array([float(word) for word in words[3:]])
                if numbers.shape != params["charge_errors"].shape:
                    raise MeasureError(f"{path}:{number}: a charge row of {numbers.size} points, "
                                       f"{params['charge_errors'].size} errors")
                params["charge"][(words[1], float(words[2]))] = numbers
            elif kind == "curve" and len(words) >= 5:
                raw_curves.append((number, (words[1], words[2], words[3]), np.array([float(word) for word in words[4:]])))
            else:
                raise MeasureError(f"{path}:{number}: record not understood: '{line[:60]}'")
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line[:60]}'") from None

    grid = params["grid"]
    if grid is None:
        raise MeasureError(f"{path}: no grid record")
    if np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
        raise MeasureError(f"{path}: grid is not increasing")
    for number, key, values in raw_curves:
        if len(values) != len(grid):
            raise MeasureError(f"{path}:{number}: curve {key[0]} has {len(values)} points, the grid {len(grid)}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: curve {key[0]} is not finite")
        params["curves"][key] = values
    if any(not np.all(np.isfinite(values)) for values in params["starts"].values()):
        raise MeasureError(f"{path}: a start record is not finite")
    charge = [params["charge_errors"]] + list(params["charge"].values()) if params["charge_errors"] is not None else []
    if any(not np.all(np.isfinite(numbers)) for numbers in charge):
        raise MeasureError(f"{path}: a charge record is not finite")
    if any(not math.isfinite(value) for value in params["values"].values()):
        raise MeasureError(f"{path}: a value is not finite")
    return params


def param_value(params, name, coarse="*", band="*"):
    """A value record, the specific code before the '*' one."""
    for key in ((name, str(coarse), str(band)), (name, str(coarse), "*"), (name, "*", str(band)), (name, "*", "*")):
        if key in params["values"]:
            return params["values"][key]
    raise MeasureError(f"parameter file has no value {name} for coarse {coarse} band {band}")


def param_curve(params, name, coarse="*", band="*"):
    for key in ((name, str(coarse), str(band)), (name, str(coarse), "*"), (name, "*", str(band)), (name, "*", "*")):
        if key in params["curves"]:
            return params["curves"][key]
    raise MeasureError(f"parameter file has no curve {name} for coarse {coarse} band {band}")


def line_delay(params, coarse, band, vctrl):
    """Tap 0 to tap 8 delay (s) of a code at a control voltage, linear between grid points."""
    grid = params["grid"]
    if not grid[0] <= vctrl <= grid[-1]:
        raise MeasureError(f"vctrl {vctrl:.4f} V lies outside the grid {grid[0]:.3f} to {grid[-1]:.3f} V")
    return float(np.interp(vctrl, grid, param_curve(params, "delay_ps", coarse, band))) * 1e-12


def vctrl_for_delay(params, coarse, band, delay, near):
    """Control voltage at which a code's delay curve gives delay (s), on a falling segment of the curve;
    where several segments give it, the one nearest the voltage near."""
    grid = params["grid"]
    curve = param_curve(params, "delay_ps", coarse, band) * 1e-12
    found = []
    for index in range(len(grid) - 1):
        high, low = curve[index], curve[index + 1]
        if high > low and low <= delay <= high:
            found.append(grid[index] + (high - delay) / (high - low) * (grid[index + 1] - grid[index]))
    if not found:
        raise MeasureError(f"no falling part of the curve of coarse {coarse} band {band} gives {delay * 1e12:.1f} ps")
    return float(min(found, key=lambda volts: abs(volts - near)))


def choose_code(params, period, target=30e-12):
    """(coarse, band, first error) of the code that passes the window check with D(vmid) - T nearest target."""
    vlow, vmid, vhigh = (param_value(params, name) for name in ("vlow", "vmid", "vhigh"))
    if not vlow < vmid < vhigh:
        raise MeasureError(f"levels out of order: vlow {vlow}, vmid {vmid}, vhigh {vhigh} V")
    passing = []
    for coarse in range(4):
        for band in range(16):
            fast = line_delay(params, coarse, band, vhigh)
            slow = line_delay(params, coarse, band, vlow)
            if fast < period < slow:
                error = line_delay(params, coarse, band, vmid) - period
                passing.append((abs(error - target), coarse, band, error))
    if not passing:
        raise MeasureError(f"no coarse step and band passes the window check at T = {period * 1e12:.1f} ps")
    _, coarse, band, error = min(passing)
    return coarse, band, error


# ----------------------------------------------------------------------------
# running line
# ----------------------------------------------------------------------------
SETTLED_SPREAD = 1e-3   # the last three edge delays of a running line agree within this share


def line_start(delays):
    """Delay of a line that runs at one edge a period, from the delays of its successive edges (first edge
    first): the running delay D, the mean of the last two, and the start excess of each earlier edge,
    100 * (D_k / D - 1) percent. The last three delays must agree within SETTLED_SPREAD."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 6:
        raise MeasureError(f"a line start needs six edge delays or more, not {delays.size}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasureError("a line start needs positive, finite edge delays")
    settled = float(np.mean(delays[-2:]))
    if np.ptp(delays[-3:]) > SETTLED_SPREAD * settled:
        raise MeasureError(f"the line has not settled: last delays {', '.join(f'{d * 1e12:.2f}' for d in delays[-3:])} ps")
    return settled, [float(100 * (delay / settled - 1)) for delay in delays[:-2]]

def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
