# ----------------------------------------------------------------------------
# random_jitter.py  Impulse sensitivity, device noise and loop shaping
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import measure  # noqa: E402

CELLS_IN_LINE = 8         # active cells; the dummy input cell 0 also lies in every output path
EDGES         = 8         # output edges a reference period
WHITE_BAND    = (1e8, 1e9)  # .noise spectrum read as white here
FLAT_SPREAD   = 1.5       # largest max/min of the density across the white band
END_SHARE     = 0.1       # largest ISF at either end of a kick sweep, as a share of its peak


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------
def crossings(time, volts, level, rising=True):
    """The loop bench's crossing search, with its errors raised as this bench's own."""
    try:
        return measure.crossings(time, volts, level, rising)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


def edge_table(edges, starts, period, offset, name):
    """One edge a period: for each period start, the single edge that lies within offset +- period/2 of it.
    A missing or doubled edge is an error, as it would pass for a shift."""
    edges = np.asarray(edges, float)
    table = []
    for start in starts:
        found = edges[np.abs(edges - start - offset) < period / 2]
        if len(found) != 1:
            raise NoiseError(f"{name}: {len(found)} edges near {(start + offset) * 1e9:.4f} ns, expected one")
        table.append(found[0])
    return np.array(table)


def following(edges, marks, limit, name):
    """For each mark, the first edge after it and within limit."""
    edges = np.asarray(edges, float)
    found = []
    for mark in marks:
        after = edges[(edges > mark) & (edges < mark + limit)]
        if len(after) == 0:
            raise NoiseError(f"{name}: no edge within {limit * 1e12:.0f} ps after {mark * 1e9:.4f} ns")
        found.append(after[0])
    return np.array(found)


def kick_shift(values, period, name):
    """Shift of a quantity in a kicked period against the mean of the clean periods on either side, which
    takes out a drift that is linear over the three periods."""
    values = np.asarray(values, float)
    if not 0 < period < len(values) - 1:
        raise NoiseError(f"{name}: kicked period {period} has no clean period on each side")
    return float(values[period] - 0.5 * (values[period - 1] + values[period + 1]))


def floor_shift(values, clean):
    """Largest shift that the same reduction reads in periods that carry no kick."""
    values = np.asarray(values, float)
    readings = [abs(kick_shift(values, period, "floor")) for period in clean if 0 < period < len(values) - 1]
    if not readings:
        raise NoiseError("no clean period to read the measurement floor from")
    return max(readings)


# ----------------------------------------------------------------------------
# impulse sensitivity
# ----------------------------------------------------------------------------
def sensitivity(phases, shifts, charges, falling, name):
    """ISF samples (phase, seconds a coulomb), sorted by phase, from kicks of the given charge. A positive
    charge delays a falling node and advances a rising one, so a kick source of the wrong sign is caught."""
    phases, shifts, charges = (np.asarray(x, float) for x in (phases, shifts, charges))
    if not phases.shape == shifts.shape == charges.shape or phases.size < 4:
        raise NoiseError(f"{name}: a sweep needs four kicks or more, each with a phase, a shift and a charge")
    if not np.all(np.isfinite(shifts)) or np.any(charges == 0):
        raise NoiseError(f"{name}: a shift is not finite or a charge is zero")
    order = np.argsort(phases)
    phases, values = phases[order], (shifts / charges)[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError(f"{name}: two kicks share a phase")
    peak = values[np.argmax(np.abs(values))]
    if (peak > 0) != bool(falling):
        raise NoiseError(f"{name}: the largest kick {'advances' if falling else 'delays'} a "
                         f"{'falling' if falling else 'rising'} node, so the kick has the wrong sign")
    return phases, values


def isf_moments(phases, values, period, name):
    """rms and mean of the ISF over one period, zero outside the kicked window, by the trapezoid rule. The
    window must reach the quiet part of the node on both sides."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    peak = np.max(np.abs(values))
    if peak == 0:
        raise NoiseError(f"{name}: no kick moved the edge")
    if max(abs(values[0]), abs(values[-1])) > END_SHARE * peak:
        raise NoiseError(f"{name}: the kicks do not cover the sensitive window "
                         f"(ends at {abs(values[0]) / peak:.0%} and {abs(values[-1]) / peak:.0%} of the peak)")
    if np.ptp(phases) > period:
        raise NoiseError(f"{name}: the kicks span more than one period")
    square = np.trapezoid(values ** 2, phases)
    total = np.trapezoid(values, phases)
    return math.sqrt(square / period), total / period


def linearity(single, scaled, scale, tolerance, name):
    """Ratio of a scaled kick's shift to the scale times the single kick's shift; must be 1 within tolerance."""
    if single == 0:
        raise NoiseError(f"{name}: the reference kick did not move the edge")
    ratio = scaled / (scale * single)
    if abs(ratio - 1) > tolerance:
        raise NoiseError(f"{name}: a kick scaled by {scale:g} moved the edge {ratio:.3f} times as far as "
                         f"expected, beyond {tolerance:.0%}, so the kicks are not small")
    return ratio


# ----------------------------------------------------------------------------
# device noise
# ----------------------------------------------------------------------------
def read_spectrum(path):
    """Frequency and output noise density (unit per root hertz) of an ngspice wrdata file of onoise_spectrum."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"no noise spectrum: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or (number == 1 and not re.match(r"^[-+]?[\d.]", words[0])):
            continue
        if len(words) != 2:
            raise NoiseError(f"{path}:{number}: {len(words)} columns, expected frequency and density")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    data = np.array(rows)
    if len(data) < 10:
        raise NoiseError(f"{path}: only {len(data)} frequencies")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(frequency <= 0) or np.any(density < 0) \
            or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies not positive and increasing, or a density not finite")
    return frequency, density


def split_spectrum(frequency, density, name):
    """White level (unit squared per hertz) and the excess over it, which is flicker; the white level is the
    mean power density over WHITE_BAND, where the spectrum must be flat."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if np.count_nonzero(band) < 3:
        raise NoiseError(f"{name}: the spectrum holds fewer than three points from "
                         f"{WHITE_BAND[0]:.0e} to {WHITE_BAND[1]:.0e} Hz")
    power = density ** 2
    if power[band].min() <= 0 or power[band].max() / power[band].min() > FLAT_SPREAD:
        raise NoiseError(f"{name}: the spectrum is not flat from {WHITE_BAND[0]:.0e} to {WHITE_BAND[1]:.0e} Hz")
    white = float(np.mean(power[band]))
    return white, np.clip(power - white, 0, None)


def at_frequencies(frequency, power, grid):
    """A power density read on the grid, log-log between the analysed points."""
    frequency, power, grid = (np.asarray(x, float) for x in (frequency, power, grid))
    if grid.min() < frequency[0] or grid.max() > frequency[-1]:
        raise NoiseError("the noise analysis does not span the offset grid")
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power + floor))) - floor


def window_psd(white, flicker, moments, period):
    """Timing density (s^2/Hz) of one kicked window a reference period: white current noise through the rms
    of the ISF, flicker through its mean."""
    rms, mean = moments
    return white * (period * rms) ** 2, np.asarray(flicker, float) * (period * mean) ** 2


# ----------------------------------------------------------------------------
# loop shaping
# ----------------------------------------------------------------------------
def loop_response(frequency, gain, reference_hz):
    """First-order closed-loop low-pass of a DLL with per-comparison gain a, bandwidth a*fref/2pi."""
    if not 0 < gain < 1:
        raise NoiseError(f"loop gain {gain} is not between 0 and 1")
    corner = gain * reference_hz / (2 * math.pi)
    return 1 / (1 + 1j * np.asarray(frequency, float) / corner)


def tap_share():
    """Mean share of a whole-line delay change that the output edges carry: edge j passes cells 0 to j."""
    return float(np.mean([(edge + 1) / CELLS_IN_LINE for edge in range(1, EDGES + 1)]))


def line_weight(frequency, gain, reference_hz):
    """Weight of one cell's timing noise on the period-mean output timing, summed over cells 0 to 8. Cell i
    moves the edges of taps i and later directly, and the loop takes out the low-frequency part of what the
    detector sees (cells 1 to 8) from every cell's delay."""
    response = loop_response(frequency, gain, reference_hz)
    share = tap_share()
    total = np.zeros(len(response))
    for cell in range(CELLS_IN_LINE + 1):
        direct = (EDGES if cell == 0 else EDGES + 1 - cell) / EDGES
        seen = 0 if cell == 0 else 1
        total += np.abs(direct - share * seen * response) ** 2
    return total


def bias_weight(frequency, gain, reference_hz):
    """Weight of a whole-line delay noise from the bias generator: high-passed by the loop."""
    return np.abs(tap_share() * (1 - loop_response(frequency, gain, reference_hz))) ** 2


def pump_weight(frequency, gain, reference_hz):
    """Weight of a whole-line delay noise set by pump charge: low-passed by the loop."""
    return np.abs(tap_share() * loop_response(frequency, gain, reference_hz)) ** 2


def pump_delay_psd(white, flicker, width, period, current):
    """Whole-line delay density of pump noise at low frequency: the noise charge of each comparison, taken
    while the pump is on for width, divided by the pump current."""
    duty = width / period
    return (white * duty + np.asarray(flicker, float) * duty ** 2) * (period / current) ** 2


def edge_weights(count):
    """(white, flicker) weights of a node that moves count distinct output edges a period, on the
    period-mean output timing: white noise adds in power, flicker in amplitude."""
    return count / EDGES ** 2, (count / EDGES) ** 2


# ----------------------------------------------------------------------------
# phase noise and jitter
# ----------------------------------------------------------------------------
def offset_grid(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated_rms(frequency, psd):
    """rms of a one-sided density over its frequency span, trapezoid on the given (log) grid."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("integration needs increasing frequencies and one density each")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a density to integrate is negative or not finite")
    return math.sqrt(np.trapezoid(psd, frequency))


def phase_noise_dbc(psd, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) of a timing density (s^2/Hz) on the carrier."""
    phase = (2 * math.pi * carrier_hz) ** 2 * np.asarray(psd, float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def write_results(path, frequency, classes, carrier_hz):
    """Phase noise of every source class and the total against offset frequency."""
    names = list(classes)
    total = sum(classes[name] for name in names)
    lines = [f"# phase noise (dBc/Hz) at a {carrier_hz / 1e9:g} GHz carrier, estimated from kicks and .noise",
             "frequency_hz " + " ".join(names) + " total"]
    for index, hertz in enumerate(frequency):
        values = [classes[name][index] for name in names] + [total[index]]
        lines.append(f"{hertz:.6e} " + " ".join(f"{value:.3f}" for value in phase_noise_dbc(values, carrier_hz)))
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path):
    """(frequency, {name: dBc/Hz}) of a results file; the last column is the total."""
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise NoiseError(f"no results file: {error}") from None
    if len(lines) < 3 or not lines[0].startswith("frequency_hz"):
        raise NoiseError(f"{path}: no header line or too few rows")
    names = lines[0].split()[1:]
    if len(names) < 2 or names[-1] != "total":
        raise NoiseError(f"{path}: the header does not end with total")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) + 1:
            raise NoiseError(f"{path}: row {number} holds {len(words)} columns, expected {len(names) + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}: not a number in row {number}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies not increasing or a value not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
