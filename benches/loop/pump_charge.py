# ----------------------------------------------------------------------------
# pump_charge.py  Detector and pump charge per comparison against phase error
# ----------------------------------------------------------------------------
import math
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks
from blocks import BlockError

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
ERRORS_PS     = (0, 4, 12, 40)  # magnitudes, each taken late and early
WARM_UP       = 1          # comparisons at zero error before the sweep, read for the leakage only
PERIOD        = 833e-12    # 1.2 GHz on whole picoseconds, as every source corner must be
FIRST_TAP0    = 0.5e-9     # first tap-0 pulse; its falling edge enables the detector
RELEASE       = 0.1e-9     # vctrl is let go
ARM_RISE      = 0.2e-9
POWER_SETTLE  = 8e-9       # vctrl held after a power-up where the operating point fails; the bias settles in 4.9 ns at ss
POWER_RAMP    = 0.5e-9
BEFORE        = 150e-12    # vctrl is read this long before each tap-0 edge
AFTER         = 450e-12    # and this long after it, once both pump pulses are over
CHARGE_STEP   = 2e-12      # largest step, as in the detector bench
POWERED_STEP  = 1e-12      # largest step of a sweep from a power-up; at 2 ps each of those at ff stalled
CHARGE_BAND   = 8
LEVEL_NAME    = "vmid"     # control voltage of the sweep
STEP_GHZ      = 1.2        # reference of the loop bench's period steps
STEP_TARGET   = 30e-12     # first error D(c, b, vmid) - T that the loop bench seeks
MAX_WANDER    = 10e-3      # vctrl may move this far from its start over the sweep


# ----------------------------------------------------------------------------
# comparisons
# ----------------------------------------------------------------------------
def sweep_errors():
    """Phase errors (s) of the compared edges in run order: the warm-up, then each magnitude late and early
    in turn, so that vctrl wanders by one comparison's step at most."""
    order = [0.0] * WARM_UP
    for magnitude in ERRORS_PS:
        order += [magnitude * 1e-12] if magnitude == 0 else [magnitude * 1e-12, -magnitude * 1e-12]
    return np.array(order)


def tap_edges(delay=0.0):
    """(tap-0 rising edges, tap-8 rising edges, comparison edges). The first tap-0 pulse only enables the
    detector; tap 8 of each later comparison sits at its error from that comparison's tap 0."""
    errors = sweep_errors()
    compared = delay + FIRST_TAP0 + PERIOD * np.arange(1, len(errors) + 1)
    return np.concatenate([[delay + FIRST_TAP0], compared]), compared + errors, compared


def pulses(edges, vdd):
    return blocks.pulse_points(edges, vdd, PERIOD / 2, blocks.DETECTOR_EDGE)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def copy_lines(index, coarse, band):
    """One canceller, detector, pump, loop capacitor and bias generator on vctrl{index}, with the wire loads
    of the top level. Both taps come from the shared sources through the tap buffer's resistance."""
    first, second = blocks.bits(coarse, 2)
    switches = " ".join(blocks.bits(band))
    nets = {name: f"{name}{index}" for name in ("vctrl", "vbn", "vbp", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh",
                                                "vqlow", "vqhigh", "up", "upb", "dn", "dnb", "tap0_", "tap8_",
                                                "line_in", "ref_pd", "fb_pd", "pd_reset_n", "late", "window")}
    n = nets.get
    lines = [
        f"rtap0_{index} source0 {n('tap0_')} {blocks.SOURCE_OHMS}",
        f"rtap8_{index} source8 {n('tap8_')} {blocks.SOURCE_OHMS}",
        blocks.tap_loads(n("tap0_")).strip(), blocks.tap_loads(n("tap8_")).strip(),
        f"xcanceller{index} 0 {n('tap0_')} {n('tap8_')} arm 0 {n('line_in')} {n('ref_pd')} {n('fb_pd')} "
        f"{n('pd_reset_n')} vdd 0 first_edge_canceller",
        f"xdetector{index} {n('ref_pd')} {n('fb_pd')} {n('pd_reset_n')} {n('vbn')} {n('vbp')} {switches} "
        f"{n('up')} {n('upb')} {n('dn')} {n('dnb')} {n('late')} {n('window')} vdd 0 phase_detector",
        f"xbias{index} {n('vctrl')} vdd {first} {second} 0 0 0 0 0 vdd {n('vbn')} {n('vbp')} {n('vcp_n')} "
        f"{n('vcp_p')} {n('vmid')} {n('vlow')} {n('vhigh')} {n('vqlow')} {n('vqhigh')} vdd 0 bias_generator",
        f"xpump{index} {n('up')} {n('upb')} {n('dn')} {n('dnb')} {n('vctrl')} {n('vcp_n')} {n('vcp_p')} vdd 0 0 0 "
        f"{n('vmid')} {n('vlow')} {n('vhigh')} vdd 0 charge_pump",
        f"xcap{index} {n('vctrl')} {switches} 0 loop_capacitor",
    ]
    loads = {"vctrl": 2.0, "vbn": 2.0, "vbp": 2.0, "line_in": 1.0, "ref_pd": 1.0, "fb_pd": 1.0, "late": 1.0,
             "window": 1.0}
    loads.update({name: 0.15 for name in ("up", "upb", "dn", "dnb", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh",
                                          "vqlow", "vqhigh", "pd_reset_n")})
    lines += [f"cw_{n(name)} {n(name)} 0 {{{load}f*cap_scale*wire_scale}}" for name, load in loads.items()]
    return lines


def circuit_lines(vdd, coarse, band, count, delay=0.0):
    tap0, tap8, _ = tap_edges(delay)
    arm = delay + ARM_RISE
    supply = f"pwl(0 0 {POWER_RAMP * 1e12:.0f}p {vdd})" if delay else f"{vdd}"
    lines = [f"vsupply vdd 0 {supply}",
             f"varm arm 0 pwl(0 0 {arm * 1e12:.0f}p 0 {(arm + blocks.EDGE) * 1e12:.0f}p {vdd})",
             f"vsource0 source0 0 pwl({pulses(tap0, vdd)})", f"vsource8 source8 0 pwl({pulses(tap8, vdd)})"]
    for index in range(count):
        lines += copy_lines(index, coarse, band)
    return lines


def charge_deck(vdd, coarse, band, volts, powered=False):
    """The sweep from its DC point with each vctrl held at its start voltage and released before arm rises.
    The hold is an ideal bench switch, so the capacitor starts at its voltage with every node of the pump
    settled: started from initial conditions, the devices' internal nodes kicked vctrl by 1 mV and set the
    pump's trim loop ringing for some 5 ns. Arm then rises, the first tap-0 pulse enables the detectors and
    each later tap-0 edge is compared with a tap-8 edge at the sweep's errors. Where the operating point
    fails (powered), the circuit powers up from 0 V instead and vctrl is held through POWER_SETTLE."""
    delay = POWER_SETTLE if powered else 0.0
    _, _, compared = tap_edges(delay)
    lines = circuit_lines(vdd, coarse, band, len(volts), delay)
    release = delay + RELEASE
    lines += [f"vrelease release 0 pwl(0 1 {release * 1e12:.0f}p 1 {release * 1e12 + 1:.0f}p 0)",
              ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
    for index, level in enumerate(volts):
        lines += [f"vhold{index} held{index} 0 {level:.6f}", f"shold{index} held{index} vctrl{index} release 0 hold"]
    stop = compared[-1] + PERIOD - BEFORE / 2
    probes = " ".join(f"v(vctrl{index})" for index in range(len(volts)))
    lines += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {POWERED_STEP if powered else CHARGE_STEP:.3g}" + (" uic" if powered else ""),
              f"wrdata charge_c{coarse}.txt {probes}", ".endc"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# reduction
# ----------------------------------------------------------------------------
def comparison_charge(time, vctrl, compared, capacitance, before=BEFORE, after=AFTER):
    """Charge (C) that each comparison puts on the capacitor, vctrl at each comparison and the leakage (A).
    The capacitor is read before each comparison and one period past the last, so the pump's slow trim
    tail is counted to the comparison that set it going. The leakage is the slope over the quiet part of
    the first comparison, which must come at zero error, and it is taken out over every period."""
    time, vctrl, compared = (np.asarray(x, float) for x in (time, vctrl, compared))
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 10:
        raise BlockError("the capacitor voltage needs equal time and value vectors of ten points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) <= 0):
        raise BlockError("the capacitor voltage is not finite or its time does not rise")
    if compared.ndim != 1 or compared.size < 2 or np.any(np.diff(compared) <= after + before):
        raise BlockError("the comparisons must rise and lie further apart than their read span")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise BlockError(f"loop capacitance {capacitance} is not positive")
    period = float(np.median(np.diff(compared)))
    starts = np.append(compared - before, compared[-1] + period - before)
    if starts[0] < time[0] or starts[-1] > time[-1]:
        raise BlockError(f"the run from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not hold every "
                         "comparison and the read one period past the last")
    at_start = np.interp(starts, time, vctrl)
    quiet = np.array([compared[0] + after, starts[1]])
    leakage = capacitance * float(np.diff(np.interp(quiet, time, vctrl))[0] / np.diff(quiet)[0])
    charges = capacitance * np.diff(at_start) - leakage * np.diff(starts)
    return charges, at_start[:-1], leakage


def charge_table(charges, errors, warm_up=WARM_UP):
    """{error in ps: charge} of one copy, the warm-up left out; each error must appear once."""
    charges, errors = np.asarray(charges, float), np.asarray(errors, float)
    if charges.shape != errors.shape:
        raise BlockError(f"{charges.size} charges for {errors.size} errors")
    table = {}
    for error, charge in zip(errors[warm_up:], charges[warm_up:]):
        key = round(error * 1e12, 3)
        if key in table:
            raise BlockError(f"error {key} ps appears twice in the sweep")
        table[key] = float(charge)
    return dict(sorted(table.items()))


def check_sign(table, currents):
    """The charge must follow the pump: up (tap 8 late, positive error) charges vctrl. Each side's slope over
    its largest errors must lie within a factor of 1.5 of the DC current of that side, (up, down) in A."""
    errors = sorted(table)
    for side, current in ((1, currents[0]), (-1, currents[1])):
        outer = [e for e in errors if e * side > 0]
        if len(outer) < 2:
            raise BlockError("the sweep needs two errors or more on each side")
        far, near = (outer[-1], outer[-2]) if side > 0 else (outer[0], outer[1])
        slope = (table[far] - table[near]) / ((far - near) * 1e-12)
        if not (current > 0 and 1 / 1.5 < slope / current < 1.5):
            raise BlockError(f"the charge from {near:+g} to {far:+g} ps rises at {slope * 1e6:.1f} uA, the "
                             f"{'up' if side > 0 else 'dn'} pump carries {current * 1e6:.1f} uA")


def dc_estimate(errors_ps, up, down, overlap, limit):
    """I_up·w_up − I_dn·w_dn (C) with the model's detector pulses: the early output lasts min(|e| + o, L)
    and the late one min(o, L)."""
    charges = []
    for error in errors_ps:
        early = min(abs(error) * 1e-12 + overlap, limit)
        late = min(overlap, limit)
        up_width, down_width = (early, late) if error > 0 else (late, early)
        charges.append(up * up_width - down * down_width)
    return np.array(charges)


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
def swept_coarse(delays, grid, levels, kept):
    """The coarse steps to sweep: those the search keeps, and that of the loop bench's step, the code whose
    band passes the window check at STEP_GHZ with D(vmid) - T nearest STEP_TARGET."""
    period = 1e-9 / STEP_GHZ
    at = {name: int(np.argmin(np.abs(grid - levels[name]))) for name in ("vlow", "vmid", "vhigh")}
    passing = []
    for coarse, curves in delays.items():
        for band, cells in enumerate(curves):
            line = blocks.CELLS_IN_LINE * np.asarray(cells)
            if line[at["vhigh"]] < period < line[at["vlow"]]:
                passing.append((abs(line[at["vmid"]] - period - STEP_TARGET), coarse))
    return sorted(set(kept) | ({min(passing)[1]} if passing else set()))


def measure(runner, levels, capacitance, pump, grid, found, coarse_steps, band=CHARGE_BAND, powered=False):
    """Charge per comparison of the given coarse steps at vmid, {coarse: (volts, {error ps: charge C})}, one
    transient a coarse step with its own canceller, detector, pump, capacitor and bias generator. The
    reduction's checks hold the charge to the DC pump currents within a factor of 1.5, so a lost pulse, a
    swapped sign or a wrong capacitance stops the bench. With powered the sweep starts from a power-up at
    once, at POWERED_STEP, where the operating point and the larger step are known to fail."""
    vdd = runner.vdd
    level = levels[LEVEL_NAME]
    errors = sweep_errors()
    failed = threading.Event()
    before = runner.cpu_s

    # Once one coarse step finds no operating point, the others power up at once,
    # and at a corner where it failed before every step does.
    if powered or runner.corner in blocks.POWER_UP_CORNERS:
        failed.set()

    def one(coarse):
        path = runner.folder / f"charge_c{coarse}.txt"
        if path.exists():
            path.unlink()
        powered = failed.is_set()
        if powered:
            print(f"charge sweep at coarse {coarse}: from a power-up with vctrl held for {POWER_SETTLE * 1e9:g} ns, "
                  f"as {runner.corner} or another coarse step found no operating point")
        else:
            try:
                _, cpu = runner.run(f"charge_c{coarse}", charge_deck(vdd, coarse, band, [level]))
            except BlockError as error:
                print(f"charge sweep at coarse {coarse}: {error}; run again from a power-up with "
                      f"vctrl held for {POWER_SETTLE * 1e9:g} ns")
                if "op failed" in str(error).lower():
                    failed.set()
                powered = True
        if powered:
            _, cpu = runner.run(f"charge_c{coarse}", charge_deck(vdd, coarse, band, [level], powered))
        _, _, compared = tap_edges(POWER_SETTLE if powered else 0.0)
        time, vctrl = blocks.read_columns(path, 1)
        charges, at, leak = comparison_charge(time, vctrl, compared, capacitance[band])
        where = f"charge sweep at coarse {coarse}, {level:.4f} V"
        if np.max(np.abs(at - level)) > MAX_WANDER:
            raise BlockError(f"{where}: vctrl moved {np.max(np.abs(at - level)) * 1e3:.1f} mV")
        table = charge_table(charges, errors)
        up, down = (float(np.interp(level, grid, curve)) for curve in pump[coarse])
        try:
            check_sign(table, (up, down))
        except BlockError as error:
            raise BlockError(f"{where}: {error}") from None
        return float(np.mean(at)), table, leak, (up, down), cpu

    with ThreadPoolExecutor(blocks.PARALLEL) as pool:
        results = dict(zip(coarse_steps, pool.map(one, coarse_steps)))

    middle = int(np.argmin(np.abs(grid - level)))
    curves = {}
    for coarse, (volts, table, leak, (up, down), _) in results.items():
        errors_ps = list(table)
        limit = float(found["limit"][(coarse, band)][middle])
        estimate = dc_estimate(errors_ps, up, down, found["overlap"], limit)
        print(f"charge: coarse {coarse} at {volts:.4f} V, fC measured (DC estimate): "
              + ", ".join(f"{e:+g} ps {table[e] * 1e15:+.3f} ({x * 1e15:+.3f})" for e, x in zip(errors_ps, estimate))
              + f"; leakage {leak * 1e9:+.3f} nA")
        curves[coarse] = (volts, table)
    cpu = runner.cpu_s - before
    print(f"charge: canceller, detector, pump, band {band} capacitor and bias generator from a held vctrl, "
          f"{len(errors)} comparisons at {PERIOD * 1e12:.0f} ps, coarse {', '.join(map(str, coarse_steps))}, "
          f"cpu {cpu:.1f} s")
    return curves


def records(curves, pump, grid, coarse_steps=blocks.COARSE_STEPS):
    """The charge records of the parameter file, {'errors': [ps], 'rows': [(coarse, volts, [fC])]}. A coarse
    step that was not swept takes the row of the nearest swept one, scaled by the summed up and dn currents
    of the two at that row's control voltage, and the names of those steps are returned with the records."""
    axis = None
    for coarse, (level, table) in sorted(curves.items()):
        if axis is None:
            axis = list(table)
        if list(table) != axis:
            raise BlockError(f"the charge row of coarse {coarse} does not hold the same errors")
    if axis is None:
        raise BlockError("no charge row")

    def current(coarse, level):
        return sum(float(np.interp(level, grid, curve)) for curve in pump[coarse])

    rows, scaled = [], []
    for coarse in coarse_steps:
        source = min(curves, key=lambda swept: (abs(swept - coarse), swept))
        level, table = curves[source]
        ratio = 1.0 if source == coarse else current(coarse, level) / current(source, level)
        if not (math.isfinite(ratio) and ratio > 0):
            raise BlockError(f"no pump current to carry the charge of coarse {source} to coarse {coarse}")
        if source != coarse:
            scaled.append(f"coarse {coarse} from coarse {source} times {ratio:.4f}")
        rows.append((coarse, level, [table[error] * 1e15 * ratio for error in axis]))
    return {"errors": axis, "rows": rows}, scaled
