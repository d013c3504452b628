# ----------------------------------------------------------------------------
# curves.py  Edge timing and range figures of the tuning bench
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

LEVELS = ["vss", "vlow", "vmid", "vhigh", "vdd"]
COARSE_STEPS = 4
BANDS = 16
CELLS = 8
FINE_CODES = 64


class TuningError(Exception):
    pass


# ----------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise TuningError(f"{path}: too few lines")
    names = lines[0]
    if names[0] != "time":
        raise TuningError(f"{path}: no header line naming time first")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise TuningError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TuningError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise TuningError(f"{path}: time does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossing(time, volts, level, rising=True, after=None):
    """First crossing of level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size != volts.size or time.size < 2:
        raise TuningError("time and voltage columns differ in length or are empty")
    above = volts >= level if rising else volts <= level
    start = 1 if after is None else max(1, int(np.searchsorted(time, after)))
    for index in range(start, time.size):
        if above[index] and not above[index - 1]:
            fraction = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    edge = "rising" if rising else "falling"
    raise TuningError(f"no {edge} crossing of {level:.4g} V")


def edge_delay(time, start, end, level):
    """Delay between the rising edges of two nodes, start to end, which must be positive."""
    first = crossing(time, start, level)
    second = crossing(time, end, level, after=first)
    return second - first


# ----------------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------------
def check_curves(curves):
    """Every coarse step and band present, with one positive delay at each level."""
    for coarse in range(COARSE_STEPS):
        for band in range(BANDS):
            delays = curves.get((coarse, band))
            if delays is None:
                raise TuningError(f"no curve for coarse {coarse} band {band}")
            if len(delays) != len(LEVELS) or not all(math.isfinite(value) and value > 0 for value in delays):
                raise TuningError(f"bad delays for coarse {coarse} band {band}: {delays}")


def column(delays, level):
    return delays[LEVELS.index(level)]


def band_overlap_pct(fast, slow):
    """Overlap of two adjacent bands at the compliance limits: the faster band's slowest
    delay over the slower band's fastest, less one. The slower band is the one that is
    slower at vmid."""
    if column(fast, "vmid") > column(slow, "vmid"):
        fast, slow = slow, fast
    return 100.0 * (column(fast, "vlow") / column(slow, "vhigh") - 1.0)


def figures(curves):
    """Range figures over every coarse step and band. Delays are tap 0 to tap 8 in seconds."""
    check_curves(curves)
    slowest = max(column(delays, "vlow") for delays in curves.values())
    fastest = min(column(delays, "vhigh") for delays in curves.values())
    overlaps = [band_overlap_pct(curves[(coarse, band)], curves[(coarse, band + 1)])
                for coarse in range(COARSE_STEPS) for band in range(BANDS - 1)]
    ratios = [column(delays, "vss") / column(delays, "vdd") for delays in curves.values()]

    # coarse step spans from the fastest band at vhigh to the slowest at vlow
    spans = []
    for coarse in range(COARSE_STEPS):
        low = min(column(curves[(coarse, band)], "vhigh") for band in range(BANDS))
        high = max(column(curves[(coarse, band)], "vlow") for band in range(BANDS))
        spans.append((low, high))
    coarse_overlaps = []
    for coarse in range(COARSE_STEPS - 1):
        one, other = sorted(spans[coarse:coarse + 2])
        coarse_overlaps.append(100.0 * (one[1] / other[0] - 1.0))

    return {
        "fout_low_ghz": 4.0 / slowest / 1e9,
        "fout_high_ghz": 4.0 / fastest / 1e9,
        "overlap_min_pct": min(overlaps),
        "window_ratio_max": max(ratios),
        "coarse_overlap_min_pct": min(coarse_overlaps),
        "coarse_span_min": min(high / low for low, high in spans),
    }


def arrival_shares(arrivals):
    """Each level's arrival time over that at vss; every arrival must be a positive number."""
    if set(arrivals) != set(LEVELS):
        raise TuningError(f"arrivals of {sorted(arrivals)}, not of every level")
    values = positive([arrivals[level] for level in LEVELS], "arrival times")
    slowest = values[LEVELS.index("vss")]
    return {level: value / slowest for level, value in zip(LEVELS, values)}


def disagreement_pct(cell_line, whole_line):
    """Eight single-cell delays against the whole line, as a share of the whole line."""
    if not whole_line > 0:
        raise TuningError(f"bad whole-line delay {whole_line}")
    return 100.0 * abs(cell_line - whole_line) / whole_line


def gain_ps_per_v(delays, volts):
    """Slope dD/dv at vmid from the vlow and vhigh points of one curve, in ps/V."""
    low, high = volts[LEVELS.index("vlow")], volts[LEVELS.index("vhigh")]
    return (column(delays, "vhigh") - column(delays, "vlow")) / (high - low) * 1e12


# ----------------------------------------------------------------------------
# drift, supply and fine code
# ----------------------------------------------------------------------------
def positive(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TuningError(f"bad {what}: {values}")
    return values


def drift_pct(delays):
    """Half the spread of one code's delays over its conditions, in % of their middle value."""
    values = positive(delays, "drift delays")
    if len(values) < 2:
        raise TuningError("drift needs the delay at two conditions or more")
    return 100.0 * (max(values) - min(values)) / (max(values) + min(values))


def supply_pct_per_mv(low, high, step_mv):
    """Delay change per mV between supplies step_mv below and above, in % of their mean."""
    low, high = positive([low, high], "supply delays")
    if not step_mv > 0:
        raise TuningError(f"bad supply step {step_mv} mV")
    return 100.0 * abs(high - low) / (0.5 * (high + low)) / (2.0 * step_mv)


def fine_steps_pct(delays):
    """Step from each fine code to the next in % of its delay, positive where the line speeds up."""
    values = positive(delays, "fine code delays")
    if len(values) != FINE_CODES:
        raise TuningError(f"{len(values)} fine code delays, not {FINE_CODES}")
    return [100.0 * (one - other) / one for one, other in zip(values, values[1:])]


def geometric_current(sink, source):
    """One current for a line whose rising and falling edges run on the nmos and pmos starvers."""
    sink, source = positive([sink, source], "starver currents")
    return math.sqrt(sink * source)


def fine_code_delays(currents, codes, delays):
    """Delay of every fine code from its starver current, through ln(delay) fitted against
    ln(current) at the simulated codes (a parabola through three, a line through two)."""
    currents = positive(currents, "fine code currents")
    delays = positive(delays, "simulated fine code delays")
    if len(currents) != FINE_CODES or len(codes) != len(delays) or len(codes) < 2:
        raise TuningError(f"{len(currents)} currents and {len(delays)} delays at codes {list(codes)}")
    if len(set(codes)) != len(codes) or not all(0 <= code < FINE_CODES for code in codes):
        raise TuningError(f"bad simulated fine codes {list(codes)}")
    logs = np.log(currents)
    fit = np.polyfit(logs[list(codes)], np.log(delays), min(2, len(codes) - 1))
    return list(np.exp(np.polyval(fit, logs)))


def delay_exponent(currents, codes, delays):
    """-d ln(delay) / d ln(current) between the first and last simulated codes."""
    first, last = codes[0], codes[-1]
    span = math.log(currents[last] / currents[first])
    if span == 0:
        raise TuningError("the fine code does not move the starver current")
    return -math.log(delays[-1] / delays[0]) / span


# ----------------------------------------------------------------------------
# curve files
# ----------------------------------------------------------------------------
def write_curves(path, corner, wire_scale, volts, curves):
    rows = [f"# tap 0 to tap 8 delay against vctrl, written by benches/tuning/tuning.py",
            f"# corner {corner} wire_scale {wire_scale:g}",
            "levels " + " ".join(LEVELS),
            "volts " + " ".join(f"{value:.5f}" for value in volts)]
    for (coarse, band), delays in sorted(curves.items()):
        rows.append(f"curve {coarse} {band:2d} " + " ".join(f"{value * 1e12:9.2f}" for value in delays))
    Path(path).write_text("\n".join(rows) + "\n")


def read_curves(path):
    """Control voltages (V) and delays (s) from a curve file."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"no curve file {path}")
    volts, curves = None, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "levels":
            continue
        try:
            if words[0] == "volts" and len(words) == len(LEVELS) + 1:
                volts = [float(value) for value in words[1:]]
            elif words[0] == "curve" and len(words) == len(LEVELS) + 3:
                curves[(int(words[1]), int(words[2]))] = [float(value) * 1e-12 for value in words[3:]]
            else:
                raise ValueError(line)
        except ValueError:
            raise TuningError(f"{path}:{number}: unreadable line") from None
    if volts is None:
        raise TuningError(f"{path}: no volts line")
    check_curves(curves)
    return volts, curves
