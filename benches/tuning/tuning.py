# ----------------------------------------------------------------------------
# tuning.py  Line delay of every coarse step and band against vctrl
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import conditions  # noqa: E402
import curves  # noqa: E402
from curves import LEVELS, TuningError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LINE = ROOT / "spice" / "delay_line.sp"

# ----------------------------------------------------------------------------
# run settings
# ----------------------------------------------------------------------------
SOURCE_OHMS = 50
EDGE        = 25e-12
START       = 20e-12
STEP        = 1e-12     # print step; the solver may go finer
MAX_STEP    = 3e-12     # whole line, and the first band of a coarse step
STEP_SHARE  = 110       # later bands: time step limit of 1/STEP_SHARE of the arrival, plus 2 ps
FIRST_STOP  = 1.2e-9    # first band of a coarse step, before any delay is known
SHARE_MARGIN = 1.05     # a level's stop over its share of the vss arrival in the band before; shares moved 2.6% at most
PARALLEL    = 2
DRIVERS     = 1         # cells before the measured one
LINE_BANDS  = {0: 0, 3: 15}   # whole-line check at the two ends of the range
AGREEMENT   = 3.0       # largest whole-line disagreement, %

# At ss and -40 C some operating points fail from zero volts. ngspice then takes them from a transient with
# every source ramped, which runs only where Newton, gmin and source stepping have all failed. The fine code's
# RC at kref (about 0.4 us) has not settled by the end of the ramp, so every deck that needed one is named.
RAMPED_START = "optran 1 1 1 10p 10n 3n"

# fixed-control runs: drift, supply and fine code
TRACK_BAND  = 8         # drift and supply, one band a coarse step
FINE_BAND   = 0         # fine code sweep, the fastest band of each coarse step
FINE_MIDDLE = 32
FINE_BITS   = 6
FINE_GROUP  = 4         # fine codes in one operating point; each .nodeset line costs a pass over every node
FINE_POINTS = (0, 32, 63)   # fine codes whose delay is simulated; the others follow from their currents
SUPPLY_MV   = 10
FIXED_WIRE_SCALE = 1.0  # the drift, supply and fine-code rows are set at the corner's own wire loads
STOP_MARGIN = 1.3       # stop time over the expected arrival

FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|error:|Unable to open|"
                    r"no such vector|no such command|Transient solution failed|meas(ure)?\s.*failed|"
                    r"is not a valid .* line|^\s*Undefined parameter|^Too (few|many) parameters", re.I | re.M)


def environment():
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER",
              "SIGNOFF_WIRE_SCALE"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise TuningError(f"not run by signoff: {', '.join(missing)} unset "
                          "(use: signoff sim signoff/halm.toml tuning --corner tt)")
    return {name: os.environ[name] for name in wanted}


def with_ramped_start(body):
    """The deck body with RAMPED_START as the first line of its control section."""
    found = re.search(r"(?m)^\.control[ \t]*$", body)
    if not found:
        raise TuningError("deck has no .control section for the ramped start")
    return body[:found.end()] + "\n" + RAMPED_START + body[found.end():]


def ramped_starts(text):
    """Operating points that ngspice took from the ramped transient, by the log."""
    started = len(re.findall(r"(?m)^\s*Note: Transient op started", text))
    finished = len(re.findall(r"(?m)^\s*Note: Transient op finished successfully", text))
    if started != finished:
        raise TuningError(f"{started} ramped starts began and {finished} finished")
    return finished


# CPU seconds of the ngspice runs by part, from each child's own rusage
PART_CPU = {}
PART_LOCK = threading.Lock()


def part_of(name):
    if re.match(r"v\d+_t[pm]\d+$", name):
        return "extremes"
    return re.sub(r"_c\d.*$", "", name)


def spice(folder, name, body, env, header=None):
    """Run one deck in ngspice and return its log; any failure stops the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name} at {env['SIGNOFF_CORNER']}\n"
                    f".include {header or env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                    f".include {LINE}\n" + with_ramped_start(body) + "\n.end\n")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    with PART_LOCK:
        part = part_of(name)
        PART_CPU[part] = PART_CPU.get(part, 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if returncode or found:
        raise TuningError(f"ngspice failed in {log}: {found[0][:120] if found else f'exit code {returncode}'}")
    ramped = ramped_starts(text)
    if ramped:
        print(f"{name}: no DC operating point from zero volts, {ramped} taken from the ramped start "
              f"({RAMPED_START})", flush=True)
    return text


def echoed(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise TuningError(f"{name} missing from the log")
    return float(match[1])


# ----------------------------------------------------------------------------
# deck parts
# ----------------------------------------------------------------------------
def supplies(vdd, coarse, fine=FINE_MIDDLE):
    bits = "".join(f"vcoarse{bit} coarse{bit} 0 {vdd if coarse >> bit & 1 else 0}\n" for bit in range(2))
    bits += "".join(f"vfine{bit} fine{bit} 0 {vdd if fine >> bit & 1 else 0}\n" for bit in range(FINE_BITS))
    return f"""
vsupply vdd 0 {vdd}
vcontrol vctrl 0 0
venable en 0 {vdd}
{bits}vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vsource source 0 pwl(0 0 {START:.3g} 0 {START + EDGE:.3g} {vdd})
rsource source line_in {SOURCE_OHMS}
xbias vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5 vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator
cw_line_in line_in 0 {{1f*cap_scale*wire_scale}}
cw_vctrl   vctrl   0 {{2f*cap_scale*wire_scale}}
cw_vbn     vbn     0 {{2f*cap_scale*wire_scale}}
cw_vbp     vbp     0 {{2f*cap_scale*wire_scale}}
cw_vcp_n   vcp_n   0 {{0.15f*cap_scale*wire_scale}}
cw_vcp_p   vcp_p   0 {{0.15f*cap_scale*wire_scale}}
.option method=trap
"""


def level_setup():
    """Control commands that read the ladder and keep its levels in variables."""
    lines = ["op"]
    for name in ("vlow", "vmid", "vhigh"):
        lines += [f"let value = v({name})", f'set {name} = "$&value"', f'echo "level_{name} = ${name}"']
    return "\n".join(lines)


def band_commands(vdd, band):
    return "\n".join(f"alter vband{bit} = {vdd if band >> bit & 1 else 0}" for bit in range(4))


def control_value(vdd, level):
    return {"vss": "0", "vdd": f"{vdd}"}.get(level, f"${level}")


# ----------------------------------------------------------------------------
# one cell between a driving and a load cell
# ----------------------------------------------------------------------------
def cell_chain(vdd, coarse, fine=FINE_MIDDLE):
    chain = ["line_in"] + [f"n{index}" for index in range(DRIVERS + 2)]
    names = [f"xdrive{index}" for index in range(DRIVERS)] + ["xcell", "xload"]
    cells = "".join(f"{name} {chain[index]} {chain[index + 1]} tap{index} vbn vbp band0 band1 band2 band3 vdd 0 delay_cell\n"
                    for index, name in enumerate(names))
    loads = "".join(f"cw_{node} {node} 0 {{0.15f*cap_scale*wire_scale}}\n" for node in chain[1:])
    taps = "".join(f"ctap{index} tap{index} 0 {{2f*cap_scale}}\n" for index in range(len(names)))
    return supplies(vdd, coarse, fine) + cells + loads + taps


def nodesets(folder, vdd, env):
    """Every node voltage of the cell chain at band 0 and vmid, for each coarse step."""
    lines = [".control", level_setup(), "alter vcontrol = $vmid"]
    for coarse in range(curves.COARSE_STEPS):
        lines += [f"alter vcoarse{bit} = {vdd if coarse >> bit & 1 else 0}" for bit in range(2)]
        lines += ["op", f"print all > nodeset_c{coarse}.txt"]
    spice(folder, "nodeset", cell_chain(vdd, 3) + "\n".join(lines + [".endc"]), env)
    result = []
    for coarse in range(curves.COARSE_STEPS):
        path = folder / f"nodeset_c{coarse}.txt"
        values = {}
        for line in path.read_text().splitlines():
            match = re.match(r"^(\S+) = (\S+)$", line.strip())
            if match and "#" not in match[1] and not match[1].startswith(("v(", "i(")):
                values[match[1]] = float(match[2])
        if len(values) < 20:
            raise TuningError(f"too few node voltages in {path}")
        result.append(values)
    return result


def nodeset_card(values, band, scale=1.0):
    """A .nodeset card for one band. Operating points that start from it converge in tens
    of Newton steps, where a start from zero takes hundreds of gmin steps. The bottom
    plates of the switched capacitors sit at vss when their bit is set."""
    lines = []
    for name, value in values.items():
        plate = re.search(r"\.bot\d(\d)$", name)
        if plate and band >> int(plate[1]) & 1:
            value = 0.0
        value *= scale
        lines.append(f"+ v({name})={value:.5f}")
    return ".nodeset\n" + "\n".join(lines) + "\n"


def arrival_stop(ends):
    """A breakpoint that ends every later transient of the run at the first accepted time point past the
    rise of each (node, supply) to half its supply. The points up to there are those of a run to the full
    stop time, so the crossings read the same; the stop times stay as upper limits."""
    if not ends:
        raise TuningError("no node to stop the transient on")
    return "stop " + " ".join(f"when v({node}) > {supply / 2:.6g}" for node, supply in ends)


def cell_deck(vdd, coarse, band, start_points, vmid, slow_end, limit, shares=None):
    """Driving cell, the measured cell and a load cell, one band at five levels. vss, the
    slowest level, runs first, and its crossing sets the stop time of the others: each
    level's own share of it in the band before (shares), or all of it in a first band."""
    start, end = f"tap{DRIVERS - 1}", f"tap{DRIVERS}"
    body = cell_chain(vdd, coarse) + start_points
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             band_commands(vdd, band), f"alter vcontrol = {vmid:.5f}", level_setup(),
             arrival_stop([(end, vdd)])]
    for level in LEVELS:
        end_time = f"{slow_end:.4g}" if level == "vss" else f"$end_{level}"
        lines += [f"alter vcontrol = {control_value(vdd, level)}",
                  f"tran {STEP:.3g} {end_time} 0 {limit:.4g}",
                  f"wrdata cell_c{coarse}_b{band:02d}_{level}.txt v({start}) v({end})"]
        if level == "vss":
            lines.append(f"meas tran arrival when v({end})={vdd / 2} rise=1")
            for other in LEVELS[1:]:
                share = 1.0 if shares is None else min(1.0, SHARE_MARGIN * shares[other])
                lines += [f"let value = arrival*{1.02 * share:.4f} + 20p", f'set end_{other} = "$&value"']
    lines += ["rusage time", ".endc"]
    return body + "\n".join(lines)


def cell_curves(folder, vdd, coarse, env, values):
    """Bands in order, each in its own run. A band's vss arrival sets the stop time and the
    time step limit of the next, so slow bands cost no more steps than fast ones."""
    slow_end, limit, shares = FIRST_STOP, MAX_STEP, None
    result = {}
    for band in range(curves.BANDS):
        deck = cell_deck(vdd, coarse, band, nodeset_card(values, band), values["vmid"], slow_end, limit, shares)
        text = spice(folder, f"cell_c{coarse}_b{band:02d}", deck, env)
        delays, arrivals = [], {}
        for level in LEVELS:
            path = folder / f"cell_c{coarse}_b{band:02d}_{level}.txt"
            waves = curves.read_waves(path)
            path.unlink()
            start, end = waves[f"v(tap{DRIVERS - 1})"], waves[f"v(tap{DRIVERS})"]
            delays.append(curves.CELLS * curves.edge_delay(waves["time"], start, end, vdd / 2))
            arrivals[level] = curves.crossing(waves["time"], end, vdd / 2)
        result[(coarse, band)] = delays
        arrival = arrivals["vss"]
        shares = curves.arrival_shares(arrivals)
        slow_end, limit = arrival * 1.2 + 40e-12, arrival / STEP_SHARE + 2e-12
    volts = [0.0, echoed(text, "level_vlow"), echoed(text, "level_vmid"), echoed(text, "level_vhigh"), vdd]
    return volts, result


# ----------------------------------------------------------------------------
# fixed control voltage: drift, supply and fine code
# ----------------------------------------------------------------------------
def suffixed(text, suffix):
    """A copy of the cell chain with every top-level node and instance renamed, so that
    copies at other supplies or codes share one transient and its time steps."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] in ".*+":
            lines.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "x":
            count = len(words) - 2
        elif kind in "vrc":
            count = 2
        else:
            raise TuningError(f"cannot rename the element line: {line}")
        words[0] += suffix
        for index in range(1, count + 1):
            if words[index] != "0":
                words[index] += suffix
        lines.append(" ".join(words))
    return "\n".join(lines)


def renamed_card(values, band, suffix, scale=1.0):
    """The .nodeset of one copy: the top-level part of each name gains the suffix."""
    card = nodeset_card(values, band, scale)
    return re.sub(r"v\(([^.)]+)", lambda match: f"v({match[1]}{suffix}", card)


def copies_deck(copies, vctrl, band, coarse_steps, stops, values, scale):
    """Copies of the chain, each (suffix, vdd, fine), one transient for each coarse step.
    The first copy's nodeset serves every copy."""
    body = []
    for suffix, vdd, fine in copies:
        body.append(suffixed(cell_chain(vdd, coarse_steps[0], fine), suffix))
        body.append(renamed_card(values, band, suffix, scale * vdd))
    ends = [f"v(tap{DRIVERS - 1}{suffix}) v(tap{DRIVERS}{suffix})" for suffix, _, _ in copies]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             arrival_stop([(f"tap{DRIVERS}{suffix}", vdd) for suffix, vdd, _ in copies])]
    for suffix, vdd, _ in copies:
        lines += [f"alter vcontrol{suffix} = {vctrl:.5f}"]
        lines += [f"alter vband{bit}{suffix} = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    for coarse, stop in zip(coarse_steps, stops):
        for suffix, vdd, _ in copies:
            lines += [f"alter vcoarse{bit}{suffix} = {vdd if coarse >> bit & 1 else 0}" for bit in range(2)]
        limit = (stop - START - EDGE) / STOP_MARGIN / STEP_SHARE + 2e-12
        lines += [f"tran {STEP:.3g} {stop:.4g} 0 {limit:.3g}", f"wrdata copies_c{coarse}.txt " + " ".join(ends)]
    lines += ["rusage time", ".endc"]
    return "\n".join(body) + "\n" + "\n".join(lines)


def copies_delays(folder, name, header, copies, vctrl, band, coarse_steps, stops, values, env, scale=1.0):
    """Eight-cell delay of every copy at every coarse step: {coarse: {suffix: delay}}."""
    deck = copies_deck(copies, vctrl, band, coarse_steps, stops, values, scale)
    spice(folder / name, name, deck, env, header)
    result = {}
    for coarse in coarse_steps:
        path = folder / name / f"copies_c{coarse}.txt"
        waves = curves.read_waves(path)
        path.unlink()
        result[coarse] = {suffix: curves.CELLS * curves.edge_delay(
            waves["time"], waves[f"v(tap{DRIVERS - 1}{suffix})"], waves[f"v(tap{DRIVERS}{suffix})"], vdd / 2)
            for suffix, vdd, _ in copies}
    return result


def stop_time(line_delay):
    return START + EDGE + STOP_MARGIN * ((DRIVERS + 1) * line_delay / curves.CELLS + 50e-12)


def extreme_headers(folder, env):
    """The corner header at each supply and temperature extreme."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    result = []
    for supply, degrees in conditions.EXTREMES:
        name = conditions.extreme_name(supply, degrees)
        path = folder / f"header_{name}.spice"
        path.write_text(conditions.header_at(text, supply, degrees))
        result.append((name, path, supply, degrees))
    return result


def extreme_delays(folder, item, vdd, vctrl, table, values, env):
    """Band TRACK_BAND of every coarse step at one extreme, vctrl held at the corner's vmid."""
    name, header, supply, _ = item
    (folder / name).mkdir(exist_ok=True)
    coarse_steps = list(range(curves.COARSE_STEPS))
    stops = [stop_time(table[(coarse, TRACK_BAND)][LEVELS.index("vmid")]) for coarse in coarse_steps]
    found = copies_delays(folder, name, header, [("", supply, FINE_MIDDLE)], vctrl, TRACK_BAND, coarse_steps,
                          stops, values[0], env, 1 / vdd)
    return name, [found[coarse][""] for coarse in coarse_steps]


def supply_delays(folder, vdd, vctrl, table, values, env):
    """Band TRACK_BAND at the corner's supply SUPPLY_MV below and above, both copies in one transient."""
    (folder / "supply").mkdir(exist_ok=True)
    step = SUPPLY_MV * 1e-3
    copies = [("_low", vdd - step, FINE_MIDDLE), ("_high", vdd + step, FINE_MIDDLE)]
    coarse_steps = list(range(curves.COARSE_STEPS))
    stops = [stop_time(table[(coarse, TRACK_BAND)][LEVELS.index("vmid")]) for coarse in coarse_steps]
    found = copies_delays(folder, "supply", None, copies, vctrl, TRACK_BAND, coarse_steps, stops, values[0], env,
                          1 / vdd)
    return [(found[coarse]["_low"], found[coarse]["_high"]) for coarse in coarse_steps]


def fine_delays(folder, vdd, vctrl, table, values, env):
    """Band FINE_BAND at the fine codes FINE_POINTS, every copy in one transient for each coarse step."""
    (folder / "fine").mkdir(exist_ok=True)
    copies = [(f"_f{fine:02d}", vdd, fine) for fine in FINE_POINTS]
    coarse_steps = list(range(curves.COARSE_STEPS))
    stops = [stop_time(1.25 * table[(coarse, FINE_BAND)][LEVELS.index("vmid")]) for coarse in coarse_steps]
    found = copies_delays(folder, "fine", None, copies, vctrl, FINE_BAND, coarse_steps, stops, values[0], env,
                          1 / vdd)
    return [[found[coarse][suffix] for suffix, _, _ in copies] for coarse in coarse_steps]


BIAS_NETS = {"vctrl", "en", "vdd", "vbn", "vbp", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh", "vqlow", "vqhigh",
             "coarse0", "coarse1", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5"}


def switch_values(values, vdd, fine):
    """Node voltages of the bias generator with its fine-code switch nodes set for one code: a closed switch
    holds its node at its rail, and an open one leaves it at kref."""
    if "xbias.kref" not in values:
        raise TuningError("no kref among the operating point's nodes")
    result = dict(values)
    for bit in range(FINE_BITS):
        for node in (f"xbias.up{bit}", f"xbias.dn{bit}"):
            if node not in values:
                raise TuningError(f"no {node} among the operating point's nodes")
        high = fine >> bit & 1
        result[f"xbias.up{bit}"] = values["xbias.kref"] if high else vdd
        result[f"xbias.dn{bit}"] = 0.0 if high else values["xbias.kref"]
    return result


def fine_deck(vdd, vctrl, coarse, values, codes):
    """The bias generator alone, with replica starvers at vdd/2, one copy at each of the given fine codes of
    one coarse step, all in one operating point. Each copy starts from the cell chain's operating point at
    the middle code with its own switch nodes set, as a .nodeset left at another code's switches stalls
    Newton and every code then fell back on gmin stepping."""
    kept = {name: value for name, value in values.items() if name in BIAS_NETS or name.startswith("xbias.")}
    body, lines = [], [".control"]
    for fine in codes:
        suffix = f"_f{fine:02d}"
        body += [suffixed(supplies(vdd, coarse, fine), suffix),
                 f"vdrain_n{suffix} drain_n{suffix} 0 {vdd / 2:.5f}",
                 f"nreplica_n{suffix} drain_n{suffix} vbn{suffix} 0 0 nmos_lvt l=40n nfin=192",
                 f"vdrain_p{suffix} drain_p{suffix} 0 {vdd / 2:.5f}",
                 f"nreplica_p{suffix} drain_p{suffix} vbp{suffix} vdd{suffix} vdd{suffix} pmos_lvt l=40n nfin=288",
                 renamed_card(switch_values(kept, vdd, fine), 0, suffix)]
        lines.append(f"alter vcontrol{suffix} = {vctrl:.5f}")
    # Newton from so close a start stops with currents up to 1.2% of a fine step off at the default reltol;
    # 1e-5 holds them within 0.2% of a step, and 1e-6 did not converge at ff.
    lines += ["option reltol=1e-5", "op"]
    for fine in codes:
        suffix = f"_f{fine:02d}"
        lines += [f"let sink = i(vdrain_n{suffix})", f"let source = i(vdrain_p{suffix})",
                  f'echo "current_f{fine:02d} = $&sink $&source" >> currents_c{coarse}.txt']
    lines += ["rusage time", ".endc"]
    return "\n".join(body) + "\n" + "\n".join(lines)


def fine_currents(folder, coarse, vdd, vctrl, values, env):
    """Replica starver current of every fine code of one coarse step, the geometric mean of the
    nmos and pmos starvers."""
    path = folder / f"currents_c{coarse}.txt"
    path.unlink(missing_ok=True)
    for first in range(0, curves.FINE_CODES, FINE_GROUP):
        codes = range(first, min(first + FINE_GROUP, curves.FINE_CODES))
        name = f"fine_currents_c{coarse}_f{first:02d}"
        if ramped_starts(spice(folder, name, fine_deck(vdd, vctrl, coarse, values, codes), env)):
            raise TuningError(f"{name}: the ramped start's last state is no DC solution, so its currents are not read")
    text = path.read_text() if path.is_file() else ""
    result = []
    for fine in range(curves.FINE_CODES):
        match = re.search(rf"(?m)^current_f{fine:02d} = (\S+) (\S+)$", text)
        if not match:
            raise TuningError(f"starver currents of coarse {coarse} fine {fine} missing from {path}")
        result.append(curves.geometric_current(-float(match[1]), float(match[2])))
    return result


# ----------------------------------------------------------------------------
# whole line
# ----------------------------------------------------------------------------
def line_deck(vdd, coarse, band, stop):
    body = supplies(vdd, coarse) + """
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3 vdd 0 delay_line
ctap0 tap0 0 {2f*cap_scale}
ctap8 tap8 0 {2f*cap_scale}
"""
    taps = "".join(f"ctapx{index} tap{index} 0 {{2f*cap_scale}}\n" for index in range(1, 8))
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", level_setup(),
             band_commands(vdd, band), "alter vcontrol = $vmid", arrival_stop([("tap8", vdd)]),
             f"tran {STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
             f"wrdata line_c{coarse}_b{band:02d}.txt v(tap0) v(tap8)", "rusage time", ".endc"]
    return body + taps + "\n".join(lines)


def line_delay(folder, vdd, coarse, band, expected, env):
    # the whole line has run 0.5 to 1.5% slower than eight cells
    stop = START + EDGE + 1.15 * expected + 100e-12
    spice(folder, f"line_c{coarse}", line_deck(vdd, coarse, band, stop), env)
    waves = curves.read_waves(folder / f"line_c{coarse}_b{band:02d}.txt")
    return curves.edge_delay(waves["time"], waves["v(tap0)"], waves["v(tap8)"], vdd / 2)


# ----------------------------------------------------------------------------
# fixed-control figures
# ----------------------------------------------------------------------------
def fixed_control(folder, vdd, volts, table, values, env):
    """Drift over the supply and temperature extremes, supply sensitivity and fine code steps at the
    corner's vmid."""
    vctrl = volts[LEVELS.index("vmid")]
    items = extreme_headers(folder, env)
    with ThreadPoolExecutor(PARALLEL) as pool:
        extremes = dict(pool.map(lambda item: extreme_delays(folder, item, vdd, vctrl, table, values, env), items))
        supply_job = pool.submit(supply_delays, folder, vdd, vctrl, table, values, env)
        fine_job = pool.submit(fine_delays, folder, vdd, vctrl, table, values, env)
        currents = list(pool.map(lambda coarse: fine_currents(folder, coarse, vdd, vctrl, values[coarse], env),
                                 range(curves.COARSE_STEPS)))
        supplied, fine_points = supply_job.result(), fine_job.result()
    names = [name for name, _, _, _ in items]
    print(f"band {TRACK_BAND} at a fixed vctrl of {vctrl:.4f} V, eight-cell delay in ps; own condition from the "
          f"curves, the extremes ({', '.join(f'{name} {supply:g} V {degrees:g} C' for name, _, supply, degrees in items)}) "
          f"each in its own run, and {vdd:g} V -+{SUPPLY_MV} mV in one transient")
    print("coarse         own " + " ".join(f"{name:>11s}" for name in names)
          + "  drift %   -10 mV   +10 mV  supply %/mV")
    drifts, sensitivities = [], []
    for coarse in range(curves.COARSE_STEPS):
        own = table[(coarse, TRACK_BAND)][LEVELS.index("vmid")]
        delays = [own] + [extremes[name][coarse] for name in names]
        drift = curves.drift_pct(delays)
        low, high = supplied[coarse]
        sensitivity = curves.supply_pct_per_mv(low, high, SUPPLY_MV)
        drifts.append(drift)
        sensitivities.append(sensitivity)
        sign = "+" if high > low else "-"
        print(f"{coarse:6d} " + " ".join(f"{value * 1e12:11.2f}" for value in delays)
              + f"  {drift:7.2f} {low * 1e12:8.2f} {high * 1e12:8.2f}  {sign}{sensitivity:10.4f}")

    # fine code
    print(f"fine code at band {FINE_BAND}, vctrl {vctrl:.4f} V: replica starver current of every code from "
          f"operating points, and the delay simulated at codes {', '.join(str(code) for code in FINE_POINTS)} "
          "(one transient for each coarse step), which maps current to delay for the codes between")
    steps = []
    for coarse in range(curves.COARSE_STEPS):
        delays = curves.fine_code_delays(currents[coarse], FINE_POINTS, fine_points[coarse])
        one = curves.fine_steps_pct(delays)
        steps += one
        exponent = curves.delay_exponent(currents[coarse], FINE_POINTS, fine_points[coarse])
        print(f"coarse {coarse}: current {currents[coarse][0] * 1e3:.4f} to {currents[coarse][-1] * 1e3:.4f} mA, "
              f"delay " + ", ".join(f"{value * 1e12:.2f} ps at {code}" for code, value in zip(FINE_POINTS, fine_points[coarse]))
              + f"; delay against current to the power {exponent:.3f}; step {min(one):.3f} to {max(one):.3f}%, "
              f"at codes 0, 31, 62: {one[0]:.3f}, {one[31]:.3f}, {one[62]:.3f}%")
        falling = [code for code, step in enumerate(one) if not step > 0]
        if falling:
            print(f"coarse {coarse}: not monotonic, the delay does not fall from code "
                  + ", ".join(f"{code} to {code + 1}" for code in falling))

    return {"drift_pct": max(drifts), "supply_pct_per_mv": max(sensitivities), "fine_step_min_pct": min(steps),
            "fine_step_max_pct": max(steps)}



# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    wire_scale = float(env["SIGNOFF_WIRE_SCALE"])
    fixed = (f"; band {TRACK_BAND} at the corner's vmid at the four supply and temperature extremes and at "
             f"+-{SUPPLY_MV} mV; every fine code at band {FINE_BAND}") if wire_scale == FIXED_WIRE_SCALE else ""
    print(f"tuning bench at {corner}, wire_scale {wire_scale:g}: one delay_cell between a driving and a load "
          f"cell, times {curves.CELLS}, every coarse step and band at {', '.join(LEVELS)}; "
          f"whole delay_line at vmid on one band a coarse step{fixed}; each transient ends at the first time "
          f"point past its measured edge; cells from {env['SIGNOFF_NETLIST']}")

    values = nodesets(folder, vdd, env)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(lambda coarse: cell_curves(folder, vdd, coarse, env, values[coarse]),
                             range(curves.COARSE_STEPS)))
    volts = runs[0][0]
    table = {}
    for levels, result in runs:
        if max(abs(one - other) for one, other in zip(levels, volts)) > 1e-6:
            raise TuningError("ladder levels differ between coarse steps")
        table.update(result)
    print("levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in zip(LEVELS, volts)))

    # whole-line check
    checks = [(coarse, band, table[(coarse, band)][LEVELS.index("vmid")]) for coarse, band in LINE_BANDS.items()]
    with ThreadPoolExecutor(PARALLEL) as pool:
        whole = list(pool.map(lambda item: line_delay(folder, vdd, item[0], item[1], item[2], env), checks))
    disagreements = []
    for (coarse, band, cell_line), line in zip(checks, whole):
        share = curves.disagreement_pct(cell_line, line)
        disagreements.append(share)
        print(f"whole line, coarse {coarse} band {band:2d} at vmid: {line * 1e12:8.2f} ps, "
              f"eight cells {cell_line * 1e12:8.2f} ps, disagreement {share:.2f}%")

    # curves and figures
    path = folder / "curves.txt"
    curves.write_curves(path, corner, wire_scale, volts, table)
    print(f"curves written to {path}")
    print("coarse band   D(vss)  D(vlow)  D(vmid) D(vhigh)   D(vdd)  ps   ratio  gain ps/V")
    for (coarse, band), delays in sorted(table.items()):
        print(f"{coarse:6d} {band:4d} " + " ".join(f"{value * 1e12:8.1f}" for value in delays)
              + f"      {delays[0] / delays[-1]:6.3f} {curves.gain_ps_per_v(delays, volts):9.1f}")

    result = curves.figures(table)
    if wire_scale == FIXED_WIRE_SCALE:
        result.update(fixed_control(folder, vdd, volts, table, values, env))
    else:
        print(f"drift, supply and fine code not run at wire_scale {wire_scale:g}: their rows are set at "
              f"wire_scale {FIXED_WIRE_SCALE:g}")
    result["line_disagreement_max_pct"] = max(disagreements)
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print("cpu by part: " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in PART_CPU.items()))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    if max(disagreements) > AGREEMENT:
        raise TuningError(f"single-cell curves disagree with the whole line by {max(disagreements):.2f}%, over {AGREEMENT}%")


if __name__ == "__main__":
    try:
        main()
    except TuningError as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
