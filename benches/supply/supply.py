# ----------------------------------------------------------------------------
# supply.py  Output jitter from supply ripple on the line and combiner
# ----------------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "mismatch"))
import mismatch  # noqa: E402
from mismatch import BenchError, blocks, draws, jitter, measure  # noqa: E402
from jitter import JitterError  # noqa: E402

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
RIPPLE_PP       = 7e-3      # V peak to peak
RIPPLE_HZ       = 100e6
RIPPLE_PERIODS  = 12        # reference periods in one ripple period at 1.2 GHz
SETTLE_EDGES    = 3         # the line at tt holds its delay within 0.02 ps from the fourth edge


BIAS_SUPPLY     = "vdd_bias"
BIAS_PORTS      = (2, 20)    # en and vdd of the bias generator's instance line
BIAS_VBP        = 12         # vbp of the bias generator's instance line


def ripple_source(vdd, net="vdd", name="vsupply"):
    return f"{name} {net} 0 dc {vdd} sin({vdd} {RIPPLE_PP / 2:.6g} {RIPPLE_HZ:.6g} 0 0 0)"


def clean_source(vdd, net, name):
    return f"{name} {net} 0 {vdd}"


def split_bias_supply(lines):
    """The instance lines with the bias generator's en and supply on a net of their own. vbp is a gate
    drive below the supply, so the generator's vbp is carried to the cells' vbp by a source that keeps
    its distance from its own supply: each split run then moves only the bias levels or only the cells."""
    result, found = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xbias":
            if len(words) != 23 or any(words[index] != "vdd" for index in BIAS_PORTS) or words[BIAS_VBP] != "vbp":
                raise BenchError(f"unexpected bias generator instance: {line}")
            for index in BIAS_PORTS:
                words[index] = BIAS_SUPPLY
            words[BIAS_VBP] = "vbp_bias"
            line = " ".join(words)
            found += 1
        result.append(line)
    if found != 1:
        raise BenchError(f"{found} bias generator instances, one expected")
    return result + [f"bvbp vbp 0 v=v(vbp_bias)+v(vdd)-v({BIAS_SUPPLY})",
                     "cw_vbp_bias vbp_bias 0 {2f*cap_scale*wire_scale}"]


def split_sources(vdd, rippled):
    """Supplies of a split run: ripple on the bias generator's supply alone ("bias") or on every other
    block's alone ("cells")."""
    if rippled == "bias":
        return "\n".join([clean_source(vdd, "vdd", "vsupply"), ripple_source(vdd, BIAS_SUPPLY, "vbias_supply")])
    if rippled == "cells":
        return "\n".join([ripple_source(vdd), clean_source(vdd, BIAS_SUPPLY, "vbias_supply")])
    raise BenchError(f"no split run named {rippled}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = blocks.environment("supply")
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    corner = env["SIGNOFF_CORNER"]
    if corner not in mismatch.CODES:
        raise BenchError(f"no loop code for corner {corner}")
    coarse, band = mismatch.CODES[corner]
    period = 1e-9 / mismatch.REF_GHZ
    if abs(RIPPLE_PERIODS * period - 1 / RIPPLE_HZ) > 1e-12:
        raise BenchError("the measured periods do not make one whole ripple period")
    runner = blocks.Runner(env, folder)
    vdd = runner.vdd
    vmid = 0.5 * vdd
    text, added = mismatch.cell_text(env, mismatch.leaf_cells(mismatch.BLOCKS))
    print(f"supply bench at {corner}: delay line with its bias generator, the canceller on tap 0 and tap 8 driving "
          f"line_in, edge combiner, tap-0 dummy pulse generator and output driver into "
          f"{mismatch.SAMPLER * 1e15:g} fF, wire loads of halm_top, no mismatch, cells from {env['SIGNOFF_NETLIST']}, "
          f"reference {mismatch.REF_GHZ} GHz through {mismatch.SOURCE_OHMS} ohm into the canceller, largest step "
          f"{mismatch.MAX_STEP * 1e12:g} ps")
    if added:
        print(f"note: {', '.join(added)} not in the run's netlist, so read from their schematics in spice/")
    print(f"code: coarse {coarse}, band {band}, the code the loop bench chooses at {corner} and "
          f"{mismatch.REF_GHZ} GHz")
    print(f"ripple: {RIPPLE_PP * 1e3:g} mV peak to peak at {RIPPLE_HZ / 1e6:g} MHz on the one supply source of "
          "every block; vctrl is held by an ideal source at the value found without ripple, so the loop's own "
          "correction of the ripple is not included")

    # line delay set to T without ripple
    netlist, lines, _ = mismatch.case_netlist(folder, text, (coarse, band), None)
    step = mismatch.SLOPE_STEP
    first, cpu_first, low = mismatch.single_edge(runner, "single_mid", netlist, lines, vmid, period)
    second, cpu_second, high = mismatch.single_edge(runner, "single_up", netlist, lines, vmid + step, period)
    slope = (second - first) / (high - low)
    if not slope < 0:
        raise BenchError("the single edge does not speed up with vctrl")
    ratio = mismatch.RUNNING_RATIOS.get(corner, 1.0)
    guess = low + (period / ratio - first) / slope
    print(f"single edge: tap 0 to tap 8 {first * 1e12:.2f} ps at {low:.4f} V, {second * 1e12:.2f} ps at "
          f"{high:.4f} V; first running guess {guess:.5f} V; cpu {cpu_first + cpu_second:.1f} s")
    clean = mismatch.set_line(runner, "clean", netlist, lines, period, guess, slope * ratio,
                              periods=RIPPLE_PERIODS, settle=SETTLE_EDGES)
    vctrl = clean["vctrl"]
    print(f"without ripple: vctrl {vctrl:.5f} V after {len(clean['tried'])} run(s) ("
          + ", ".join(f"{v:.5f} V {d * 1e12:.2f} ps" for v, d in clean["tried"])
          + f"), tap 0 to tap 8 by edge " + mismatch.row(clean["delays"]) + " ps")

    # the same run with ripple
    rippled = mismatch.line_run(runner, "ripple", netlist, lines, vctrl, period, RIPPLE_PERIODS, ripple_source(vdd),
                                SETTLE_EDGES)
    reference = jitter.rising_of(clean["edges"])
    moved = jitter.rising_of(rippled["edges"])
    shift = jitter.paired_shift(reference, moved, period)
    sij = jitter.peak_to_peak(shift)

    # ripple on the bias generator alone, then on the cells alone
    split_lines = split_bias_supply(lines)
    shares, cpu_split = {}, 0.0
    for part in ("bias", "cells"):
        run = mismatch.line_run(runner, f"ripple_{part}", netlist, split_lines, vctrl, period, RIPPLE_PERIODS,
                                split_sources(vdd, part), SETTLE_EDGES)
        shares[part] = jitter.paired_shift(reference, jitter.rising_of(run["edges"]), period)
        cpu_split += run["cpu"]
    print(f"measured: {len(shift)} rising edges of clk_out over reference edges {SETTLE_EDGES + 1} to "
          f"{SETTLE_EDGES + RIPPLE_PERIODS} (one ripple period), each against the same edge without ripple")
    print("shift by reference period, ps: whole, bias generator alone, cells alone")
    for index in range(0, len(shift), 4):
        print("  " + mismatch.row(shift[index:index + 4]) + "   " + mismatch.row(shares["bias"][index:index + 4])
              + "   " + mismatch.row(shares["cells"][index:index + 4]))
    print(f"ripple on the bias generator's supply alone (its levels, vbn, vdd - vbp and vmid; the cells' vbp "
          f"follows the generator's at the cells' supply): "
          f"{jitter.peak_to_peak(shares['bias']) * 1e12:.3f} ps peak to peak; on the line, combiner and driver "
          f"alone: {jitter.peak_to_peak(shares['cells']) * 1e12:.3f} ps; both: {sij * 1e12:.3f} ps. Each split is set "
          "against the run without ripple, so the fixed per-edge offset that its vbp source makes (the cells' kicks "
          "no longer reach the generator) stays in its figure")
    print(f"without ripple: dj {jitter.peak_to_peak(jitter.time_interval_error(reference, period)) * 1e12:.2f} ps; "
          f"with ripple {jitter.peak_to_peak(jitter.time_interval_error(moved, period)) * 1e12:.2f} ps")
    print(f"cpu: single edges {cpu_first + cpu_second:.1f} s, runs without ripple {clean['cpu']:.1f} s, "
          f"run with ripple {rippled['cpu']:.1f} s, split runs {cpu_split:.1f} s")

    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"sij_pp_ps = {sij * 1e12:.3f}")
    print(f"sij_bias_pp_ps = {jitter.peak_to_peak(shares['bias']) * 1e12:.3f}")
    print(f"sij_cells_pp_ps = {jitter.peak_to_peak(shares['cells']) * 1e12:.3f}")
    print(f"cpu_s = {done.ru_utime + done.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, JitterError, blocks.BlockError, measure.MeasureError, draws.DrawError) as error:
        print(f"supply bench stopped: {error}")
        sys.exit(1)
