# ----------------------------------------------------------------------------
# loop.py  Whole transistor loop from preset codes, at one corner
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["spice/delay_line.sp", "spice/edge_combiner.sp", "spice/halm_top.sp"]

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
REF_GHZ         = 1.2      # reference frequency of this bench
EDGE            = 30e-12   # reference source edge, 0 to 100%
SOURCE_OHMS     = 50
SAMPLER_F       = 20e-15
PRESET_ERROR    = 30e-12   # tap 8 starts this late against the next tap-0 edge
COMPARISONS     = 56       # phase comparisons simulated after arm rises
LOCK_CYCLES     = 20       # cycles judged for lock, power, duty and intervals
MAX_STEP        = 2e-12    # loop run: edges move under 0.1 ps against a 1 ps step at tt
LINE_STEP       = 1e-12    # line trials: at ff a 2 ps step stalls trapezoidal integration
REF_START       = 0.5e-9
RESET_RELEASE   = 2.0e-9
ARM_RISE        = 12.0e-9  # the bias generator settles about 9 ns after power-up
LINE_RUN        = 3.2e-9   # one edge through the slowest band at ss

PROBES = ["v(xtop.tap0)", "v(xtop.tap8)", "v(xtop.ref_pd)", "v(xtop.fb_pd)", "v(clk_out)",
          "v(xtop.vctrl)", "v(arm)", "v(ref_lost)", "i(vsupply)"]
NAMES = ["tap0", "tap8", "ref_pd", "fb_pd", "clk_out", "vctrl", "arm", "ref_lost", "supply"]

FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|error:|Unable to open|"
                    r"no such vector|Transient solution failed|^Too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


def environment():
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use: signoff sim signoff/halm.toml loop --corner tt)")
    return {name: os.environ[name] for name in wanted}


def spice(folder, name, body, env):
    """Run one deck in ngspice and return its log; any failure stops the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name} at {env['SIGNOFF_CORNER']}\n"
                    f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                    + "".join(f".include {ROOT / level}\n" for level in LEVELS) + body + "\n.end\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if done.returncode or found:
        raise BenchError(f"ngspice failed in {log}: {found[0][:120] if found else f'exit code {done.returncode}'}")
    return text


def figure(text, name):
    match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"the measure {name} failed")
    return float(match[1])


def band_lines(code, vdd, prefix=""):
    return "".join(f"vband{bit} {prefix}band{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(4))


# ----------------------------------------------------------------------------
# line characterisation
# ----------------------------------------------------------------------------
def line_delay(folder, env, code, vctrl, trial):
    """Delay from tap 0 to tap 8 of one edge, with the receiver before the line and tap loads as in the top level."""
    vdd = float(env["SIGNOFF_VDD"])
    period = 1e-9 / REF_GHZ
    body = f"""
vsupply vdd 0 {vdd}
vsource source 0 pwl(0 0 100p 0 {100e-12 + EDGE:.4g} {vdd} {100e-12 + period / 2:.4g} {vdd} {100e-12 + period / 2 + EDGE:.4g} 0)
rsource source ref_pad {SOURCE_OHMS}
cwire ref_pad 0 {{2f*cap_scale*wire_scale}}
xreceiver ref_pad line_in vdd 0 reference_receiver
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3 vdd 0 delay_line
xbias vctrl en vbn vbp vcp_n vcp_p vmid vlow vhigh vdd 0 bias_generator
xload0 tap0 pulse0 vdd 0 pulse_generator
xload8 tap8 pulse8 vdd 0 pulse_generator
cload0 tap0 0 2f
cload8 tap8 0 2f
vcontrol vctrl 0 {vctrl:.6g}
venable en 0 {vdd}
{band_lines(code, vdd)}
.option method=trap
.tran 1p {LINE_RUN:.4g} 0 {LINE_STEP:.3g}
.meas tran line_s trig v(tap0) val={vdd / 2} rise=1 targ v(tap8) val={vdd / 2} rise=1
.meas tran vlow_v find v(vlow) at=50p
.meas tran vmid_v find v(vmid) at=50p
.meas tran vhigh_v find v(vhigh) at=50p
"""
    text = spice(folder, f"line{trial:02d}", body, env)
    return figure(text, "line_s"), {name: figure(text, name) for name in ("vlow_v", "vmid_v", "vhigh_v")}


def choose_preset(folder, env):
    """Band and vctrl that put tap 8 PRESET_ERROR late, found as the band search and window check would."""
    period = 1e-9 / REF_GHZ
    trials = []

    def delay(code, vctrl):
        seconds, levels = line_delay(folder, env, code, vctrl, len(trials))
        trials.append((code, vctrl, seconds))
        print(f"line trial: band {code:2d}, vctrl {vctrl:.4f} V, tap0 to tap8 {seconds * 1e12:.1f} ps")
        return seconds, levels

    # bias levels from a first trial at mid code, which is also the search's first step when vmid is vdd/2
    vdd = float(env["SIGNOFF_VDD"])
    first, levels = delay(8, vdd / 2)
    vlow, vmid, vhigh = levels["vlow_v"], levels["vmid_v"], levels["vhigh_v"]
    if not vlow < vmid < vhigh:
        raise BenchError(f"bias levels out of order: vlow {vlow:.3f}, vmid {vmid:.3f}, vhigh {vhigh:.3f} V")
    at_mid = {8: first} if abs(vmid - vdd / 2) < 1e-4 else {}

    # binary search at vmid: a slow line moves to a lower code
    low, high = 0, 15
    while low < high:
        code = (low + high + 1) // 2
        if code not in at_mid:
            at_mid[code] = delay(code, vmid)[0]
        if at_mid[code] > period:
            high = code - 1
        else:
            low = code
    if low not in at_mid:
        at_mid[low] = delay(low, vmid)[0]
    code = low
    if code < 15:
        if code + 1 not in at_mid:
            at_mid[code + 1] = delay(code + 1, vmid)[0]
        if abs(at_mid[code + 1] - period) < abs(at_mid[code] - period):
            code += 1

    # window check at the compliance limits
    fast = delay(code, vhigh)[0]
    slow = delay(code, vlow)[0]
    if not fast < period < slow:
        raise BenchError(f"band {code} fails the window check: {fast * 1e12:.1f} ps at vhigh, {slow * 1e12:.1f} ps at vlow, T {period * 1e12:.1f} ps")

    # vctrl for the preset error, by interpolation and one secant step from the nearer known point
    curve_v = [vhigh, vmid, vlow]
    curve_t = [fast, at_mid[code], slow]
    target = period + PRESET_ERROR
    order = np.argsort(curve_t)
    vctrl = float(np.interp(target, np.array(curve_t)[order], np.array(curve_v)[order]))
    got = delay(code, vctrl)[0]
    near = min(range(3), key=lambda index: abs(curve_v[index] - vctrl))
    slope = (got - curve_t[near]) / (vctrl - curve_v[near])
    vctrl = float(np.clip(vctrl + (target - got) / slope, 0, vdd))
    gain_s_per_v = -slope
    return code, vctrl, (vlow, vmid, vhigh), gain_s_per_v, len(trials)


# ----------------------------------------------------------------------------
# closed loop
# ----------------------------------------------------------------------------
def loop_run(folder, env, code, vctrl):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1e-9 / REF_GHZ
    stop = ARM_RISE + (COMPARISONS + 4) * period
    body = f"""
xtop ref_pad clk_out rst_n en band0 band1 band2 band3 preset_mid preset_fast preset_slow pump_en arm out_en
+ clk_logic late window ref_lost vdd 0 halm_top

* supply and reference
vsupply vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {REF_START:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})
rsource source ref_pad {SOURCE_OHMS}

* sampler load
csampler clk_out 0 {SAMPLER_F:.3g}

* logic outputs held at their closed-loop values
{band_lines(code, vdd, 'l')}rband0 lband0 band0 100
rband1 lband1 band1 100
rband2 lband2 band2 100
rband3 lband3 band3 100
vreset lrst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + EDGE:.4g} {vdd})
rreset lrst_n rst_n 100
varm larm 0 pwl(0 0 {ARM_RISE:.4g} 0 {ARM_RISE + EDGE:.4g} {vdd})
rarm larm arm 100
venable len 0 {vdd}
renable len en 100
vpump lpump_en 0 pwl(0 0 {ARM_RISE:.4g} 0 {ARM_RISE + EDGE:.4g} {vdd})
rpump lpump_en pump_en 100
voutput lout_en 0 {vdd}
routput lout_en out_en 100
vmid lpreset_mid 0 0
rmid lpreset_mid preset_mid 100
vfast lpreset_fast 0 0
rfast lpreset_fast preset_fast 100
vslow lpreset_slow 0 0
rslow lpreset_slow preset_slow 100

* logic inputs
clate late 0 1f
cwindow window 0 1f
cclk clk_logic 0 5f
clost ref_lost 0 1f

* Bistable blocks defeat a DC operating point, so the run starts from initial
* conditions with every other node at 0 V. The preset gates start off, or
* they would pull vctrl toward the unsettled bias levels.
.ic v(xtop.vctrl)={vctrl:.6g} v(xtop.xpump.preset_midb)={vdd} v(xtop.xpump.preset_fastb)={vdd} v(xtop.xpump.preset_slowb)={vdd}
.option method=trap
.save {' '.join(PROBES)}
.tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata waves.txt {' '.join(PROBES)}
rusage
.endc
"""
    text = spice(folder, "loop", body, env)
    return measure.read_waves(folder / "waves.txt", NAMES), text


def report(waves, vdd, code, vctrl, period, levels):
    time = waves["time"]
    half = vdd / 2
    tap0 = measure.crossings(time, waves["tap0"], half)
    tap8 = measure.crossings(time, waves["tap8"], half)
    ref_pd = measure.crossings(time, waves["ref_pd"], half)
    rises = measure.crossings(time, waves["clk_out"], half)
    falls = measure.crossings(time, waves["clk_out"], half, rising=False)
    arm = measure.crossings(time, waves["arm"], half)
    if len(arm) != 1:
        raise BenchError(f"arm rose {len(arm)} times")

    # comparisons whose reference period ends well inside the run
    errors, partners = measure.line_errors(tap0[tap0 > arm[0]], tap8[tap8 > arm[0]])
    tap0 = tap0[tap0 > arm[0]]
    usable = tap0[partners] <= time[-1] - 1.2 * period
    errors, partners = errors[usable], partners[usable]
    locked, step, worst, odd = measure.lock_verdict(errors, partners, tap0, rises, LOCK_CYCLES)
    start, end = tap0[partners[-1] - LOCK_CYCLES], tap0[partners[-1]]
    window = (time >= start) & (time <= end)

    # a loop held at the edge of the pump's compliance is stuck, not locked
    vctrl_lock = float(np.mean(waves["vctrl"][window]))
    inside = measure.inside_compliance(vctrl_lock, levels[0], levels[2])
    if not inside:
        print(f"vctrl at lock {vctrl_lock:.4f} V lies outside vlow {levels[0]:.3f} to vhigh {levels[2]:.3f} V")

    figures = {
        "locked": int(locked and inside),
        "dropped_edges": measure.dropped_edges(tap0, arm[0], ref_pd),
        "static_phase_ps": abs(errors[-1]) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "worst_step_ps": step * 1e12,
        "worst_error_ps": worst * 1e12,
        "comparisons": len(errors),
        "power_mw": measure.mean_power(time, waves["supply"], vdd, start, end) * 1e3,
        "vctrl_lock_v": vctrl_lock,
        "vctrl_preset_v": vctrl,
        "band": code,
    }
    try:
        figures["duty_pct"] = measure.duty(start, end, rises, falls)
        for index, value in enumerate(measure.output_intervals(start, end, rises, falls), start=1):
            figures[f"interval{index}_ps"] = value * 1e12
    except measure.MeasureError as error:
        print(f"output not periodic in the lock window ({error}); duty and intervals not given")
    if odd != 4:
        print(f"a reference period in the lock window holds {odd} output rises, not 4")

    # vctrl and error each cycle, for the lock transient plot
    cycles = np.interp(tap0[partners], time, waves["vctrl"])
    with open("errors.txt", "w") as handle:
        handle.write("cycle error_ps vctrl_v\n")
        for index, (error, volts) in enumerate(zip(errors, cycles)):
            handle.write(f"{index} {error * 1e12:.4f} {volts:.6f}\n")
    return figures


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    os.chdir(folder)
    vdd = float(env["SIGNOFF_VDD"])
    period = 1e-9 / REF_GHZ
    print(f"loop bench at {env['SIGNOFF_CORNER']}: reference {REF_GHZ} GHz through {SOURCE_OHMS} ohm, "
          f"{SAMPLER_F * 1e15:.0f} fF sampler, cells from {env['SIGNOFF_NETLIST']}")

    code, vctrl, levels, gain, trials = choose_preset(folder, env)
    print(f"preset: band {code}, vctrl {vctrl:.4f} V (vlow {levels[0]:.3f}, vmid {levels[1]:.3f}, vhigh {levels[2]:.3f} V), "
          f"line gain {gain * 1e9:.3f} ns/V, {trials} line trials")
    line_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    waves, _ = loop_run(folder, env, code, vctrl)
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop_cpu = done.ru_utime + done.ru_stime - line_cpu.ru_utime - line_cpu.ru_stime
    print(f"closed loop: transistor deck loop.sp, arm rises at {ARM_RISE * 1e9:.1f} ns, "
          f"{COMPARISONS} comparisons, {MAX_STEP * 1e12:.0f} ps largest step")

    figures = report(waves, vdd, code, vctrl, period, levels)
    figures["line_gain_ns_per_v"] = gain * 1e9
    figures["loop_cpu_s"] = loop_cpu
    figures["cpu_s"] = done.ru_utime + done.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench stopped: {error}")
        sys.exit(1)
