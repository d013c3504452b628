# ----------------------------------------------------------------------------
# blocks.py  Block measurements and the loop model parameter file
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import conditions  # noqa: E402

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
GRID_FRACTIONS  = (0.0, 0.25, 0.36, 0.43, 0.50, 0.57, 0.64, 0.75, 1.0)
LOOP_FRACTIONS  = (0.344, 0.43, 0.50, 0.57, 0.645)   # loop bench: the ladder levels, vlow and vhigh just inside,
                                                     # and a span that the pump sweep's vdd/35 steps cover
COARSE_STEPS    = (0, 1, 2, 3)
BANDS           = tuple(range(16))
PARALLEL        = int(os.environ.get("HALM_PARALLEL", "2"))   # ngspice processes at a time
SOURCE_OHMS     = 50
GATE_OHMS       = 1000      # output resistance of the canceller's gates that drive ref_pd and fb_pd
EDGE            = 25e-12    # bench source edges, 0 to 100%
LINE_STEP       = 5e-12     # largest step of the line transients; at 10 ps ngspice stalled in 21 and 47 of 36 cell runs at tt and ff, each stall costing more than a 5 ps run
LINE_START      = 20e-12    # source edge into the driving cells
CELLS_IN_LINE   = 8
CELL_STEPS      = {"ff": 2.5e-12}   # the model bench's line cells by corner, else LINE_STEP: at ff 5 ps stalled in 11 of
                                   # 36 runs, and the rest moved a cell's delay by up to 2.5% against 2.5 ps
CHECK_BAND      = 8         # band of the whole-line check
RUNNING_EDGES   = 14        # edges through the running line; its start settles within about ten
RUNNING_STEP    = 2e-12     # largest step of the running line, as in the loop deck: a 10 ps step reads it 3 ps slow
DETECTOR_GHZ    = (1.2, 0.8)  # the detector is measured on the codes the search picks at these references
DETECTOR_STEP   = 2e-12
DETECTOR_EDGE   = 20e-12    # corners on whole picoseconds, as breakpoints a fraction of a step apart stall the run
LIMIT_PERIOD    = 1.2e-9    # comparison period with the large offsets
FINE_PERIOD     = 0.6e-9
FINE_OFFSETS    = tuple(offset * 1e-12 for offset in (1, 4, 8, 10, *range(11, 22), 23, 26, 32, 40, 50))
DETECTOR_FIRST  = 2.0e-9    # first ref_pd edge; the early fb_pd edge before it must find the flops armed
RESET_RELEASE   = 1.0e-9    # pd_reset_n rises
HIGH_TIME       = 250e-12   # detector input pulses, short so that large offsets each way do not collide
LIMIT_OFFSET    = 450e-12   # edge offset beyond the pulse limit of the slowest code
MAX_PULSE_DELAY = 150e-12   # from a detector input edge to its pump pulse
BIAS_STEP       = 10e-3     # vctrl step of the bias lag bench, each way
BIAS_SETTLE     = 10e-9     # vctrl steps here, well after a power-up
BIAS_RUN        = 16e-9
BIAS_COARSE     = (3,)      # the lag moved 2% between coarse steps 0 and 3 at tt
BIAS_POWERED_STEP = 5e-12   # largest step of a bias lag run from a power-up; at 10 ps it stalled at ff
POWER_UP_CORNERS = ("ff",)  # corners whose detector, held in reset, has no operating point at -40 C
REF_GHZ_TIMEOUT = 1.2
TIMEOUT_EDGES   = 10
AC_HZ           = 10e6

# supply and temperature drift
SEARCH_GHZ      = (0.8, 1.0, 1.2)      # references of the drift runs, whose search codes are measured at the extremes
FINE_MIDDLE     = 32
FINE_CODES      = (0, 16, 32, 48, 63)  # fine codes of the fine-step chains
FINE_BAND       = 8                    # of a coarse step the search keeps nowhere
FINE_DEPARTURE  = 0.05                 # of the delay, from one step a code; coarse 3 at ff reached 3.1%
FINE_RAMP_CODES = (16, 48)             # fine code step of the ramp bench
FINE_RAMP_START = 20e-9
FINE_RAMP_RUN   = 3.5e-6               # six time constants of a 600 ns ramp; ss measured 520 ns
FINE_RAMP_STEP  = 2e-9
MONITOR_WINDOW  = 15e-3                # DC sweeps reach this far beyond vqlow and vqhigh
MONITOR_STEP    = 0.2e-3

FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|error:|Unable to open|no such vector|"
                    r"Transient solution failed|IC on non-existent node|failed!|^Too (few|many) parameters",
                    re.I | re.M)


# every ngspice process of a run, whichever thread starts it
NGSPICE_SLOTS = threading.BoundedSemaphore(PARALLEL)


class BlockError(Exception):
    pass


def environment(bench):
    """The variables signoff sets for a command bench; a bench started by hand stops with the command to use."""
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset "
                         f"(use: signoff sim signoff/halm.toml {bench} --corner tt)")
    return {name: os.environ[name] for name in wanted}


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
class Runner:
    """Runs decks at the corner of the run and keeps the CPU time of every ngspice child."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = Path(folder)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env["SIGNOFF_CORNER"]
        self.where = ""   # condition named in printed lines, empty at the corner's own
        self.cpu_s = 0.0
        self.lock = threading.Lock()

    def run(self, name, body, levels=()):
        """Runs one deck and returns its log and CPU time. A transient that stops on 'timestep too small' is
        run again with half the largest step, down to 1 ps, because ngspice stalls now and then at a step that
        the circuit does not need."""
        spent = []
        while True:
            try:
                text = self.run_once(name, body, levels, spent)
                return text, sum(spent)
            except BlockError as error:
                stalled = "timestep too small" in str(error).lower() and "op failed" not in str(error).lower()
                smaller = halve_step(body) if stalled else None
                if smaller is None:
                    raise
                body = smaller
                print(f"{name}: timestep too small, run again with a largest step of "
                      f"{tran_step(body) * 1e12:.2g} ps")

    def run_once(self, name, body, levels, spent):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        includes = [self.env["SIGNOFF_HEADER"], self.env["SIGNOFF_NETLIST"]] + [str(ROOT / level) for level in levels]
        deck.write_text(f"* {name} at {self.corner}{self.where}\n" + "".join(f".include {path}\n" for path in includes)
                        + body.strip() + "\n.end\n")
        with NGSPICE_SLOTS, open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        spent.append(usage.ru_utime + usage.ru_stime)
        with self.lock:
            self.cpu_s += spent[-1]
        text = log.read_text(errors="replace")
        check_log(text, process.returncode, log)
        return text


TRAN = re.compile(r"(?im)^(\.?tran)\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?(\s+uic)?\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)s?", word.lower())
    if not match:
        raise BlockError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def tran_step(body):
    """Largest step of the deck's transient: the given one, or else the print step, which ngspice then uses."""
    match = TRAN.search(body)
    if not match:
        raise BlockError("the deck holds no transient")
    return spice_number(match[5] if match[5] else match[2])


def halve_step(body):
    """The deck with half the largest transient step, or None below 1 ps."""
    match = TRAN.search(body)
    if not match:
        return None
    step = tran_step(body) / 2
    if step < 1e-12:
        return None
    start = match[4] if match[4] else "0"
    line = f"{match[1]} {min(spice_number(match[2]), step):.3g} {match[3]} {start} {step:.3g}{match[6] or ''}"
    return body[:match.start()] + line + body[match.end():]


def check_log(text, returncode, log="log"):
    """ngspice can abort with exit code 0, so the log decides."""
    found = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if returncode or found:
        raise BlockError(f"ngspice failed in {log}: {found[0][:120] if found else f'exit code {returncode}'}")


def figures(text, names):
    """Values printed as 'name = number' by .meas or echo; a missing or unreadable one is an error."""
    values = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise BlockError(f"no figure {name} in the log")
        try:
            value = float(match[1])
        except ValueError:
            raise BlockError(f"figure {name} is not a number: {match[1]}") from None
        if not math.isfinite(value):
            raise BlockError(f"figure {name} is not finite")
        values[name] = value
    return values


def echo_lines(pairs):
    """Control lines that print each expression as 'name = value'."""
    return "".join(f"let m_{name} = {expression}\necho \"{name} = $&m_{name}\"\n" for name, expression in pairs)


def bits(code, count=4):
    return ["vdd" if code >> bit & 1 else "0" for bit in range(count)]


def read_columns(path, count, falling=False):
    """Columns of an ngspice wrdata file with a name header: time (or a swept source, falling when so
    given) and count vectors."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BlockError(f"no waveform file: {error}") from None
    header = lines[0].split() if lines else []
    if len(header) != count + 1:
        raise BlockError(f"{path}: header {header[:8]} does not hold {count + 1} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count + 1:
            raise BlockError(f"{path}:{number}: {len(words)} columns, expected {count + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    data = np.array(rows)
    steps = np.diff(data[:, 0]) * (-1 if falling else 1) if len(data) else np.array([])
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(steps <= 0):
        raise BlockError(f"{path}: too short, not finite or its first column not {'falling' if falling else 'rising'}")
    return [data[:, column] for column in range(count + 1)]


# ----------------------------------------------------------------------------
# reductions
# ----------------------------------------------------------------------------
def first_order_tau(time, values, start):
    """Time constant of a first-order step response that begins at start, fitted on the 10% to 90% part."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 10:
        raise BlockError("the step response needs two equal vectors of ten points or more")
    after = time >= start
    if not np.any(after) or not np.any(~after):
        raise BlockError("the step does not lie inside the run")
    initial = float(np.interp(start, time, values))
    final = float(values[-1])
    if abs(final - initial) < 1e-9:
        raise BlockError("the step response does not move")
    remaining = (final - values[after]) / (final - initial)
    tail = remaining[time[after] >= start + 0.9 * (time[-1] - start)]
    if np.max(np.abs(tail)) > 0.02:
        raise BlockError("the step response has not settled by the end of the run")
    use = (remaining > 0.1) & (remaining < 0.9)
    if np.count_nonzero(use) < 5:
        raise BlockError("too few points between 10% and 90% of the step")
    slope = np.polyfit(time[after][use], np.log(remaining[use]), 1)[0]
    if slope >= 0:
        raise BlockError("the step response grows instead of settling")
    return -1.0 / slope


def settled_before(time, values, start, span):
    """A response must hold still over the span before its step: within 2% of the move the step makes."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time[0] > start - span:
        raise BlockError("the run holds too little time before the step")
    before = values[(time >= start - span) & (time <= start)]
    move = abs(values[-1] - np.interp(start, time, values))
    if move == 0 or np.ptp(before) > 0.02 * move:
        raise BlockError(f"the response moves {np.ptp(before) * 1e3:.2f} mV before its step of {move * 1e3:.2f} mV")


def threshold(offsets, flags):
    """Offset at which a monotonic 0/1 reading flips, midway between the last reading of one kind and the first
    of the other; offsets are sorted in the order swept."""
    offsets = np.asarray(offsets, float)
    flags = np.asarray(flags, int)
    if offsets.size != flags.size or offsets.size < 2:
        raise BlockError("a threshold needs equal offset and reading lists of two or more")
    changes = np.flatnonzero(np.diff(flags) != 0)
    if len(changes) != 1:
        raise BlockError(f"the reading flips {len(changes)} times over the sweep, not once")
    index = changes[0]
    return 0.5 * (offsets[index] + offsets[index + 1])


def levels_to_flags(volts, vdd):
    """Logic readings of sampled outputs, with anything between 20% and 80% of vdd an error."""
    volts = np.asarray(volts, float)
    if np.any((volts > 0.2 * vdd) & (volts < 0.8 * vdd)):
        raise BlockError("a sampled output sits between the logic levels")
    return (volts >= 0.8 * vdd).astype(int)


def at_grid(sweep, values, grid):
    """Values of a sweep read at the grid voltages by linear interpolation; the sweep must span the grid."""
    sweep, values = np.asarray(sweep, float), np.asarray(values, float)
    if sweep.shape != values.shape or sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise BlockError("a sweep must hold increasing points and one value each")
    if grid[0] < sweep[0] - 1e-9 or grid[-1] > sweep[-1] + 1e-9:
        raise BlockError("the sweep does not span the grid")
    return np.interp(grid, sweep, values)


def worst(values, key=abs):
    """The entry with the largest key, whichever its place in the list."""
    values = list(values)
    if not values:
        raise BlockError("nothing to pick a worst from")
    return max(values, key=key)


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------
def code_text(code):
    return "*" if code is None else str(code)


def record_lines(grid, values, curves, where=""):
    """The value, grid and curve lines of the corner or of one condition."""
    grid = np.asarray(grid, float)
    if grid.size < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise BlockError(f"the control-voltage grid{where} must hold two or more increasing values")
    lines = []
    for name, coarse, band, number in values:
        if number is None or not math.isfinite(number):
            raise BlockError(f"value {name} {code_text(coarse)} {code_text(band)}{where} is not a number")
        lines.append(f"value {name:<15} {code_text(coarse):>2} {code_text(band):>2} {number:.6g}")
    lines.append("grid  " + " ".join(f"{volts:.5f}" for volts in grid))
    for name, coarse, band, numbers in curves:
        numbers = np.asarray(numbers, float)
        if numbers.shape != grid.shape:
            raise BlockError(f"curve {name} {code_text(coarse)} {code_text(band)}{where} holds {numbers.size} points, "
                             f"the grid {grid.size}")
        if not np.all(np.isfinite(numbers)):
            raise BlockError(f"curve {name} {code_text(coarse)} {code_text(band)}{where} holds a value that is not a "
                             "number")
        lines.append(f"curve {name:<15} {code_text(coarse):>2} {code_text(band):>2} "
                     + " ".join(f"{number:.6g}" for number in numbers))
    return lines


def charge_lines(charge):
    """The charge records: the error axis in ps, then one row a coarse step and control voltage in fC."""
    errors = np.asarray(charge.get("errors", ()), float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or np.any(np.diff(errors) <= 0):
        raise BlockError("the charge errors must hold two or more increasing values")
    lines = ["charge_errors " + " ".join(f"{error:g}" for error in errors)]
    rows = sorted(charge.get("rows", ()), key=lambda row: (-1 if row[0] is None else row[0], row[1]))
    if not rows:
        raise BlockError("no charge row")
    for coarse, volts, numbers in rows:
        numbers = np.asarray(numbers, float)
        if numbers.shape != errors.shape or not np.all(np.isfinite(numbers)) or not math.isfinite(volts):
            raise BlockError(f"charge row of coarse {code_text(coarse)} at {volts} V must hold one finite number "
                             f"an error, {errors.size}")
        lines.append(f"charge {code_text(coarse):>2} {volts:.5f} " + " ".join(f"{number:.6g}" for number in numbers))
    return lines


def write_file(path, comments, corner, grid, values, curves, starts=(), sections=(), charge=None):
    """Writes the model parameter file: values are (name, C, B, number), curves (name, C, B, list), starts
    (name, C, B, list of one number an edge); C and B are codes or None for '*'. Each section is a supply and
    temperature condition, a dict of name, vdd, temp, grid, values, curves and comments, written after the
    corner's records. charge holds the detector and pump's charge per comparison, {'errors': ps, 'rows':
    [(C, volts, fC an error)]}."""
    if not re.fullmatch(r"\w+", corner or ""):
        raise BlockError(f"corner name '{corner}' is not one word")
    lines = [f"# {line}" for line in comments] + [f"corner {corner}"] + record_lines(grid, values, curves)
    for name, coarse, band, numbers in starts:
        numbers = np.asarray(numbers, float)
        if numbers.ndim != 1 or numbers.size < 1 or not np.all(np.isfinite(numbers)):
            raise BlockError(f"start {name} {code_text(coarse)} {code_text(band)} needs one finite number an edge")
        lines.append(f"start {name:<15} {code_text(coarse):>2} {code_text(band):>2} "
                     + " ".join(f"{number:.5g}" for number in numbers))
    if charge:
        lines += charge_lines(charge)
    names = [section["name"] for section in sections]
    if len(set(names)) != len(names):
        raise BlockError(f"conditions named twice: {', '.join(names)}")
    for section in sections:
        name = section["name"]
        if not re.fullmatch(r"\w+", name or ""):
            raise BlockError(f"condition name '{name}' is not one word")
        if not (math.isfinite(section["vdd"]) and section["vdd"] > 0 and math.isfinite(section["temp"])):
            raise BlockError(f"condition {name} needs a positive supply and a temperature")
        lines += [""] + [f"# {line}" for line in section.get("comments", ())]
        lines.append(f"condition {name} {section['vdd']:g} {section['temp']:g}")
        lines += record_lines(section["grid"], section["values"], section["curves"], f" of condition {name}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """The records of a parameter file as {'grid': array, 'value': {(name, C, B): x}, 'curve': {(name, C, B): array},
    'start': ..., 'conditions': [...]}, with C and B as int or '*'. Each condition holds its name, vdd, temp, grid,
    value, curve and comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"no parameter file: {error}") from None
    records = {"corner": None, "grid": None, "value": {}, "curve": {}, "start": {}, "comments": [], "conditions": [],
               "charge": None}

    def code(word, number):
        if word == "*":
            return "*"
        if not word.isdigit():
            raise BlockError(f"{path}:{number}: code '{word}' is neither a number nor '*'")
        return int(word)

    # comments just above a condition line belong to it
    place, waiting = records, []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if words and words[0].startswith("#"):
            waiting.append(line.lstrip("#").strip())
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "condition" and len(words) == 4:
                place = {"name": words[1], "vdd": float(words[2]), "temp": float(words[3]), "grid": None,
                         "value": {}, "curve": {}, "comments": waiting}
                records["conditions"].append(place)
                waiting = []
                continue
            if place is records:
                records["comments"] += waiting
            waiting = []
            if words[0] == "corner" and len(words) == 2 and place is records:
                records["corner"] = words[1]
            elif words[0] == "grid":
                place["grid"] = np.array([float(word) for word in words[1:]])
            elif words[0] == "value" and len(words) == 5:
                place["value"][(words[1], code(words[2], number), code(words[3], number))] = float(words[4])
            elif words[0] == "charge_errors" and len(words) > 2 and place is records:
                records["charge"] = records["charge"] or {"errors": None, "rows": []}
                records["charge"]["errors"] = np.array([float(word) for word in words[1:]])
            elif words[0] == "charge" and len(words) > 3 and place is records and records["charge"]:
                coarse = code(words[1], number)
                records["charge"]["rows"].append((None if coarse == "*" else coarse, float(words[2]),
                                                  np.array([float(word) for word in words[3:]])))
            elif len(words) > 4 and (words[0] == "curve" or (words[0] == "start" and place is records)):
                place[words[0]][(words[1], code(words[2], number), code(words[3], number))] = \
                    np.array([float(word) for word in words[4:]])
            else:
                raise BlockError(f"{path}:{number}: unreadable record '{line[:60]}'")
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    if records["corner"] is None:
        raise BlockError(f"{path}: no corner record")
    for part in [records] + records["conditions"]:
        where = f" of condition {part['name']}" if part is not records else ""
        grid = part["grid"]
        if grid is None or grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise BlockError(f"{path}: no increasing grid{where}")
        for key, numbers in part["curve"].items():
            if numbers.shape != grid.shape:
                raise BlockError(f"{path}: curve {' '.join(map(str, key))}{where} holds {numbers.size} points, "
                                 f"the grid {grid.size}")
        every = list(part["value"].values()) + [x for kind in ("curve", "start") for numbers in part.get(kind, {}).values()
                                                for x in numbers]
        if not all(math.isfinite(x) for x in every):
            raise BlockError(f"{path}: a value{where} is not finite")
    if records["charge"]:
        try:
            charge_lines(records["charge"])
        except BlockError as error:
            raise BlockError(f"{path}: {error}") from None
    return records


# ----------------------------------------------------------------------------
# bias generator
# ----------------------------------------------------------------------------
LEVELS = ("vlow", "vqlow", "vmid", "vqhigh", "vhigh")


def bias_table(runner, grid, coarse_steps=COARSE_STEPS, name="bias_levels"):
    """Levels and starver bias of each coarse step at every grid voltage, from a DC sweep of vctrl; separate
    operating points at each voltage fail to converge at some of them."""
    vdd = runner.vdd
    body = [f"vsupply vdd 0 {vdd}", "vcontrol vctrl 0 0"]
    probes = []
    nets = ("vbn", "vbp") + LEVELS
    for coarse in coarse_steps:
        first, second = bits(coarse, 2)
        body.append(f"xbias{coarse} vctrl vdd {first} {second} 0 0 0 0 0 vdd vbn{coarse} vbp{coarse} vcp_n{coarse} vcp_p{coarse} "
                    f"vmid{coarse} vlow{coarse} vhigh{coarse} vqlow{coarse} vqhigh{coarse} vdd 0 bias_generator")
        probes += [f"v({net}{coarse})" for net in nets]
    step = vdd / 100
    path = runner.folder / f"{name}.txt"
    if path.exists():
        path.unlink()
    _, cpu = runner.run(name, "\n".join(body) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
                        f"dc vcontrol 0 {vdd + step / 2:.6f} {step:.6f}\nwrdata {path.name} {' '.join(probes)}\n.endc")
    columns = read_columns(path, len(probes))
    sweep = columns[0]
    table = {}
    for index, coarse in enumerate(coarse_steps):
        for offset, net in enumerate(nets):
            table[(net, coarse)] = at_grid(sweep, columns[1 + len(nets) * index + offset], grid)
    levels = ladder_levels({level: np.concatenate([table[(level, coarse)] for coarse in coarse_steps])
                            for level in LEVELS})
    bias = {coarse: list(zip(table[("vbn", coarse)], table[("vbp", coarse)])) for coarse in coarse_steps}
    print(f"bias generator{runner.where}: DC sweep of vctrl for coarse {', '.join(map(str, coarse_steps))}, read at {len(grid)} "
          "control voltages, " + ", ".join(f"{level} {levels[level]:.4f} V" for level in LEVELS) + f", cpu {cpu:.1f} s")
    return levels, bias


def ladder_levels(readings):
    """One value of each ladder level from its readings over vctrl and the coarse steps, which must agree within
    1 mV, with the levels in the order vlow < vqlow < vmid < vqhigh < vhigh."""
    levels = {}
    for level in LEVELS:
        if level not in readings or np.size(readings[level]) == 0:
            raise BlockError(f"no reading of {level}")
        values = np.asarray(readings[level], float)
        if np.ptp(values) > 1e-3:
            raise BlockError(f"{level} moves by {np.ptp(values) * 1e3:.2f} mV with vctrl or the coarse step")
        levels[level] = float(np.mean(values))
    ordered = [levels[level] for level in LEVELS]
    if not all(low < high for low, high in zip(ordered, ordered[1:])):
        raise BlockError("levels out of order: " + ", ".join(f"{level} {levels[level]:.4f} V" for level in LEVELS))
    return levels


# ----------------------------------------------------------------------------
# delay line
# ----------------------------------------------------------------------------
def tap_loads(tap):
    """One fF of wire and about one fF of pulse generator gate, as a tap sees in the top level."""
    return f"ct_{tap} {tap} 0 1f\ncw_{tap} {tap} 0 {{1.0f*cap_scale*wire_scale}}\n"


def chain_deck(vdd, vbn, vbp, stop, step=LINE_STEP):
    """Sixteen chains, one a band, of a driving cell, the measured cell and a load cell, on ideal bias sources
    set to the bias generator's operating point."""
    return chains_deck(vdd, {"": (vbn, vbp)}, [(str(band), "", band) for band in BANDS], stop, step)


def chains_deck(vdd, biases, chains, stop, step=LINE_STEP):
    """Chains of a driving cell, the measured cell and a load cell, each on one of the named ideal bias pairs:
    biases maps a name to (vbn, vbp), chains are (label, bias name, band). The delay of chain X is d{X}. step
    is the largest time step, given in the transient line when it is not LINE_STEP."""
    lines = [f"vsupply vdd 0 {vdd}", f"vsource source 0 pwl(0 0 {LINE_START:.4g} 0 {LINE_START + EDGE:.4g} {vdd})"]
    for name, (vbn, vbp) in biases.items():
        lines += [f"vbias_n{name} vbn{name} 0 {vbn:.9f}", f"vbias_p{name} vbp{name} 0 {vbp:.9f}"]
    starts = []
    for label, name, band in chains:
        switches = " ".join(bits(band))
        lines += [f"rsource{label} source drive{label} {SOURCE_OHMS}",
                  f"xdrive{label} drive{label} in{label} tapd{label} vbn{name} vbp{name} {switches} vdd 0 delay_cell",
                  f"xcell{label} in{label} out{label} tapc{label} vbn{name} vbp{name} {switches} vdd 0 delay_cell",
                  f"xload{label} out{label} end{label} tapl{label} vbn{name} vbp{name} {switches} vdd 0 delay_cell"]
        for net in (f"drive{label}", f"in{label}", f"out{label}", f"end{label}"):
            lines.append(f"cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}")
        lines += [tap_loads(f"tap{kind}{label}").strip() for kind in "dcl"]

        # The chains start from their resting state with the input low, because
        # the operating point of 48 cells needs gmin stepping and costs more
        # than the edge itself.
        for cell in ("xdrive", "xcell", "xload"):
            starts += [f"v({cell}{label}.{node})={vdd}" for node in ("mid", "tapb", "railp1", "railp2")]
            starts += [f"v({cell}{label}.bot{stage}{bit})={vdd}" for stage in (1, 2) for bit in range(4)
                       if not band >> bit & 1]
    lines += [f".ic {start}" for start in starts]
    half = vdd / 2

    # The run halts once every measured cell has switched: the load cells'
    # edges after that feed no delay, and the points before are those of the
    # whole run, so every delay is the same.
    halt = " ".join(f"when v(tapc{label}) > {half}" for label, _, _ in chains)
    tran = f"tran {step:.3g} {stop:.4g} uic" if step == LINE_STEP else f"tran {step:.3g} {stop:.4g} 0 {step:.3g} uic"
    lines += [".option method=trap", ".control", f"stop {halt}", tran]
    lines += [f"meas tran d{label} trig v(tapd{label}) val={half} rise=1 targ v(tapc{label}) val={half} rise=1"
              for label, _, _ in chains]
    lines.append(".endc")
    return "\n".join(lines)


def line_cells(runner, grid, bias, coarse_steps=COARSE_STEPS, step=LINE_STEP):
    """Cell delay of each coarse step and every band at every grid voltage: {coarse: array [band, point]} in
    seconds, each transient at the largest step given."""
    def coarse_sweep(coarse):
        delays = np.zeros((len(BANDS), len(grid)))
        stop = 1.0e-9
        for point in reversed(range(len(grid))):
            vbn, vbp = bias[coarse][point]
            for attempt in range(4):
                try:
                    text, _ = runner.run(f"cells_c{coarse}_p{point:02d}", chain_deck(runner.vdd, vbn, vbp, stop, step))
                    break
                except BlockError as error:
                    if "out of interval" not in str(error) and "failed!" not in str(error) or attempt == 3:
                        raise
                    stop *= 2
            found = figures(text, [f"d{band}" for band in BANDS])
            delays[:, point] = [found[f"d{band}"] for band in BANDS]
            if np.any(delays[:, point] <= 0):
                raise BlockError(f"a cell delay at coarse {coarse}, {grid[point]:.3f} V is not positive")

            # the next, lower control voltage is slower: room for two slowest cells and some
            stop = LINE_START + EDGE + 2.0 * 1.2 * delays[:, point].max() + 50e-12
        return delays

    before = runner.cpu_s
    with ThreadPoolExecutor(PARALLEL) as pool:
        delays = dict(zip(coarse_steps, pool.map(coarse_sweep, coarse_steps)))
    cpu = runner.cpu_s - before
    print(f"line cells{runner.where}: {len(coarse_steps) * len(grid)} transients of 16 chains (driving cell, measured cell, "
          f"load cell) on the bias generator's vbn and vbp at a largest step of {step * 1e12:g} ps, tap 0 to tap 8 "
          f"taken as 8 cell delays, cpu {cpu:.1f} s")
    return delays


def line_check(runner, grid, delays, levels, bias):
    """Whole line with its own bias generator at vmid on one band a coarse step, against 8 cell delays. The
    bias generator's vbn and vbp from the DC sweep seed the operating point, which failed without them at ff."""
    vdd = runner.vdd
    vmid = levels["vmid"]
    middle = int(np.argmin(np.abs(grid - vmid)))

    def check(coarse):
        first, second = bits(coarse, 2)
        switches = " ".join(bits(CHECK_BAND))
        expected = CELLS_IN_LINE * float(np.interp(vmid, grid, delays[coarse][CHECK_BAND]))
        body = [f"vsupply vdd 0 {vdd}", f"vcontrol vctrl 0 {vmid:.6f}",
                f"xbias vctrl vdd {first} {second} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
                f"vsource source 0 pwl(0 0 {LINE_START:.4g} 0 {LINE_START + EDGE:.4g} {vdd})",
                f"rsource source line_in {SOURCE_OHMS}",
                "cw_line_in line_in 0 {1.0f*cap_scale*wire_scale}",
                "cw_vbn vbn 0 {2.0f*cap_scale*wire_scale}", "cw_vbp vbp 0 {2.0f*cap_scale*wire_scale}",
                f"xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {switches} vdd 0 delay_line"]
        body += [tap_loads(f"tap{tap}").strip() for tap in range(9)]
        vbn, vbp = bias[coarse][middle]
        body += [f".nodeset v(vbn)={vbn:.6f} v(vbp)={vbp:.6f}", ".option method=trap", ".control",
                 f"stop when v(tap8) > {vdd / 2}", f"tran {LINE_STEP:.3g} {1.4 * expected * 10 / 8 + 200e-12:.4g}",
                 f"meas tran line trig v(tap0) val={vdd / 2} rise=1 targ v(tap8) val={vdd / 2} rise=1", ".endc"]
        text, cpu = runner.run(f"line_check_c{coarse}", "\n".join(body), levels=["spice/delay_line.sp"])
        return figures(text, ["line"])["line"], expected, cpu

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(check, COARSE_STEPS))
    worst_pct = 0.0
    for coarse, (whole, expected, _) in zip(COARSE_STEPS, results):
        disagreement = 100 * (expected / whole - 1)
        worst_pct = worst([worst_pct, disagreement])
        print(f"line check: coarse {coarse}, band {CHECK_BAND}, vmid: whole line {whole * 1e12:.1f} ps, "
              f"8 cells {expected * 1e12:.1f} ps, disagreement {disagreement:+.2f}%")
    print(f"line check: 4 whole-line transients with the bias generator, cpu {sum(r[2] for r in results):.1f} s")
    return worst_pct


def running_line(runner, coarse, band, vctrl, period, start=None, step=RUNNING_STEP, name=None):
    """Whole line with its own bias generator, started at one edge a period as the canceller starts it at arm:
    the delays of each edge from tap 0 to tap 8 and from line_in to tap 0, first edge first. The line starts
    from its DC point, or with start, (apply, entry, reset coarse, reset band) in seconds and codes, as the
    loop run starts it: every node from 0 V, the reset code until apply, then the code, and the first line_in
    edge at entry. The bias generator's 3.5 pF fine-code node and the idle band capacitors are still settling
    then, which moves the first edges by 1 to 2 ps."""
    vdd = runner.vdd
    sources = []

    def wired(name, now, before):
        if start is None or now == before:
            return now
        volts = {"vdd": vdd, "0": 0}
        sources.append(f"v{name} {name} 0 pwl(0 {volts[before]} {start[0]:.6g} {volts[before]} "
                       f"{start[0] + 20e-12:.6g} {volts[now]})")
        return name

    reset_coarse, reset_band = (start[2], start[3]) if start else (coarse, band)
    first, second = (wired(f"coarse{bit}", now, before)
                     for bit, (now, before) in enumerate(zip(bits(coarse, 2), bits(reset_coarse, 2))))
    switches = " ".join(wired(f"band{bit}", now, before)
                        for bit, (now, before) in enumerate(zip(bits(band), bits(reset_band))))
    begin = start[1] if start else LINE_START
    high = period / 2 - EDGE
    body = [f"vsupply vdd 0 {vdd}", f"vcontrol vctrl 0 {vctrl:.6f}", *sources,
            f"xbias vctrl vdd {first} {second} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
            f"vsource source 0 pulse(0 {vdd} {begin:.6g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {period:.6g})",
            f"rsource source line_in {SOURCE_OHMS}",
            "cw_line_in line_in 0 {1.0f*cap_scale*wire_scale}",
            "cw_vbn vbn 0 {2.0f*cap_scale*wire_scale}", "cw_vbp vbp 0 {2.0f*cap_scale*wire_scale}",
            f"xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp {switches} vdd 0 delay_line"]
    body += [tap_loads(f"tap{tap}").strip() for tap in range(9)]
    # edges counted from just before the first line_in edge, past the power-up of a started run
    after = f" td={begin - period / 4:.6g}" if start else ""
    for k in range(1, RUNNING_EDGES + 1):
        body += [f".meas tran line{k} trig v(tap0) val={vdd / 2} rise={k}{after} targ v(tap8) val={vdd / 2} rise={k}{after}",
                 f".meas tran input{k} trig v(line_in) val={vdd / 2} rise={k}{after} targ v(tap0) val={vdd / 2} rise={k}{after}"]
    body += [".option method=trap",
             f".tran 1p {begin + (RUNNING_EDGES + 1.5) * period:{'.6g' if start else '.4g'}} 0 {step:.3g}"
             + (" uic" if start else "")]
    name = name or f"running_line_c{coarse}_b{band}" + ("_started" if start else "")
    text, cpu = runner.run(name, "\n".join(body), levels=["spice/delay_line.sp"])
    found = figures(text, [f"{kind}{k}" for kind in ("line", "input") for k in range(1, RUNNING_EDGES + 1)])
    line = [found[f"line{k}"] for k in range(1, RUNNING_EDGES + 1)]
    entry = [found[f"input{k}"] for k in range(1, RUNNING_EDGES + 1)]
    print(f"running line{' from the loop start' if start else ''}: coarse {coarse}, band {band}, vctrl {vctrl:.4f} V, {RUNNING_EDGES} edges at "
          f"{period * 1e12:.1f} ps, tap 0 to tap 8: " + " ".join(f"{delay * 1e12:.1f}" for delay in line)
          + " ps; line_in to tap 0: " + " ".join(f"{delay * 1e12:.2f}" for delay in entry) + f" ps; cpu {cpu:.1f} s")
    return line, entry


def rewrite_records(path, records, note, curves, starts):
    """Writes the records of a parameter file back with note added to its comments and the corner's curves
    and starts replaced by curves and starts, dictionaries keyed as read_params keys them."""
    def code(word):
        return None if word == "*" else word
    values = [(name, code(c), code(b), x) for (name, c, b), x in records["value"].items()]
    sections = [{"name": part["name"], "vdd": part["vdd"], "temp": part["temp"], "grid": part["grid"],
                 "comments": part["comments"],
                 "values": [(name, code(c), code(b), x) for (name, c, b), x in part["value"].items()],
                 "curves": [(name, code(c), code(b), x) for (name, c, b), x in part["curve"].items()]}
                for part in records["conditions"]]
    write_file(path, records["comments"] + [note], records["corner"], records["grid"], values,
               [(name, code(c), code(b), x) for (name, c, b), x in curves.items()],
               [(name, code(c), code(b), x) for (name, c, b), x in starts.items()], sections, records["charge"])


def put_running_code(path, coarse, band, ratio, excess, entry, note):
    """Rewrites a parameter file with the delay curve of one code scaled to the running line, and that code's
    start after arm: the excess of the line delay (percent) and of the arrival at tap 0 (ps), edge by edge."""
    records = read_params(path)
    key = ("delay_ps", coarse, band)
    if key not in records["curve"]:
        raise BlockError(f"{path}: no delay_ps curve of coarse {coarse} band {band}")
    if not (0.5 < ratio < 2):
        raise BlockError(f"running-line ratio {ratio} is not near 1")
    curves = {name: numbers * (ratio if name == key else 1) for name, numbers in records["curve"].items()}
    starts = {name: numbers for name, numbers in records["start"].items() if name[1:] != (coarse, band)}
    starts.update({("line_start_pct", coarse, band): excess, ("tap0_start_ps", coarse, band): entry})
    rewrite_records(path, records, note, curves, starts)


def put_running_points(path, coarse, band, points, side, note):
    """Rewrites a parameter file with grid points of one code's delay curve replaced by the running line's
    delay there; points maps grid indices to delays in seconds, all on one side of the unchanged points, side
    +1 above them and -1 below. The grid points further out on that side are scaled by the ratio of running
    line to curve at the outermost point. The curve must stay falling in vctrl."""
    records = read_params(path)
    key = ("delay_ps", coarse, band)
    if key not in records["curve"]:
        raise BlockError(f"{path}: no delay_ps curve of coarse {coarse} band {band}")
    curve = np.array(records["curve"][key], float)
    if side not in (1, -1) or not points:
        raise BlockError(f"running-line points {sorted(points)} on side {side}: need points and a side of +1 or -1")
    outer = max(points) if side > 0 else min(points)
    further = [index for index in range(len(curve)) if (index - outer) * side > 0]
    ratio = points[outer] * 1e12 / curve[outer] if 0 <= outer < len(curve) else None
    for index, delay in points.items():
        if not 0 <= index < len(curve):
            raise BlockError(f"grid point {index} is outside the {len(curve)} points of the curve")
        if not (math.isfinite(delay) and 0.5 < delay * 1e12 / curve[index] < 2):
            raise BlockError(f"running-line delay {delay} at grid point {index} is not near the curve's "
                             f"{curve[index]:.1f} ps")
        curve[index] = delay * 1e12
    curve[further] *= ratio
    if np.any(np.diff(curve) >= 0):
        raise BlockError(f"delay_ps of coarse {coarse} band {band} does not fall in vctrl with the running-line "
                         f"points: " + " ".join(f"{x:.1f}" for x in curve))
    curves = {name: curve if name == key else numbers for name, numbers in records["curve"].items()}
    rewrite_records(path, records, note, curves, dict(records["start"]))


# ----------------------------------------------------------------------------
# charge pump
# ----------------------------------------------------------------------------
def pump_sweep(columns, grid):
    """Pump currents out of each coarse step's up and dn pumps and its idle leakage, positive when charging
    vctrl, read at the grid from the forcing sources' currents: columns[coarse] holds the swept vctrl and then
    the currents of the up, dn, idle enabled and idle disabled pumps."""
    pump, leak_on, leak_off = {}, {}, {}
    for coarse, (sweep, up, down, enabled, disabled) in columns.items():
        # A source's current is positive into its positive node, here the forced vctrl.
        up = -at_grid(sweep, up, grid)
        down = at_grid(sweep, down, grid)
        leak_on[coarse] = -at_grid(sweep, enabled, grid)
        leak_off[coarse] = -at_grid(sweep, disabled, grid)
        if np.any(up[1:-1] <= 0) or np.any(down[1:-1] <= 0):
            raise BlockError(f"pump current of the wrong sign inside the rails at coarse {coarse}")
        pump[coarse] = (up, down)
    return pump, leak_on, leak_off


def pump_curves(runner, grid, coarse_steps=COARSE_STEPS):
    """Up and dn currents held on, and the idle leakage into vctrl, against vctrl at each coarse step (DC sweep
    over the grid's span)."""
    vdd = runner.vdd
    step = vdd / 35

    # One deck a coarse step, as the operating point of all four together
    # takes sixteen times as long.
    def sweep(coarse):
        first, second = bits(coarse, 2)
        levels = "vmid vlow vhigh"
        body = [f"vsupply vdd 0 {vdd}", "vforce force 0 0",
                f"xbias force vdd {first} {second} 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p {levels} vqlow vqhigh vdd 0 bias_generator",
                "vup force up 0", "vdn force dn 0",
                f"xup vdd 0 0 vdd up vcp_n vcp_p vdd 0 0 0 {levels} vdd 0 charge_pump",
                f"xdn 0 vdd vdd 0 dn vcp_n vcp_p vdd 0 0 0 {levels} vdd 0 charge_pump"]

        # Idle pumps get their own bias generator so that its vctrl gate leaks into the measured node.
        for state, enable in (("on", "vdd"), ("off", "0")):
            names = " ".join(f"{net}_{state}" for net in ("vbn", "vbp", "vcp_n", "vcp_p", "vmid", "vlow", "vhigh", "vqlow", "vqhigh"))
            body += [f"vleak_{state} force idle_{state} 0",
                     f"xbias_{state} idle_{state} vdd {first} {second} 0 0 0 0 0 vdd {names} vdd 0 bias_generator",
                     f"xidle_{state} 0 vdd 0 vdd idle_{state} vcp_n_{state} vcp_p_{state} {enable} 0 0 0 "
                     f"vmid_{state} vlow_{state} vhigh_{state} vdd 0 charge_pump"]
        path = runner.folder / f"pump_c{coarse}.txt"
        if path.exists():
            path.unlink()
        _, cpu = runner.run(f"pump_c{coarse}", "\n".join(body) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
                            f"dc vforce {grid[0]:.6f} {grid[-1] + step / 2:.6f} {step:.6f}\n"
                            f"wrdata {path.name} i(vup) i(vdn) i(vleak_on) i(vleak_off)\n.endc")
        return read_columns(path, 4), cpu

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(coarse_steps, pool.map(sweep, coarse_steps)))
    pump, leak_on, leak_off = pump_sweep({coarse: result[0] for coarse, result in results.items()}, grid)
    print(f"charge pump{runner.where}: DC sweeps of vctrl {grid[0]:.4g} to {grid[-1]:.4g} V in {step * 1e3:.1f} mV steps, pumps held up and dn and idle "
          f"with pump_en high and low, each coarse step on its own bias generator, "
          f"cpu {sum(result[1] for result in results.values()):.1f} s")
    return pump, leak_on, leak_off


# ----------------------------------------------------------------------------
# loop capacitance
# ----------------------------------------------------------------------------
def loop_capacitance(runner, levels):
    """Capacitance on vctrl of each band from a small-signal analysis at vmid: the loop capacitor, and once the
    pump, the bias generator's input and the vctrl wire."""
    vdd = runner.vdd
    vmid = levels["vmid"]
    body = [f"vsupply vdd 0 {vdd}"]
    for band in BANDS:
        body += [f"vcap{band} cap{band} 0 dc {vmid:.6f} ac 1",
                 f"xcap{band} cap{band} {' '.join(bits(band))} 0 loop_capacitor"]
    for coarse in COARSE_STEPS:
        first, second = bits(coarse, 2)
        node = f"rest{coarse}"
        body += [f"vrest{coarse} {node} 0 dc {vmid:.6f} ac 1",
                 f"xbias{coarse} {node} vdd {first} {second} 0 0 0 0 0 vdd vbn{coarse} vbp{coarse} vcp_n{coarse} vcp_p{coarse} "
                 f"vmid{coarse} vlow{coarse} vhigh{coarse} vqlow{coarse} vqhigh{coarse} vdd 0 bias_generator",
                 f"xpump{coarse} 0 vdd 0 vdd {node} vcp_n{coarse} vcp_p{coarse} vdd 0 0 0 "
                 f"vmid{coarse} vlow{coarse} vhigh{coarse} vdd 0 charge_pump",
                 f"cw_{node} {node} 0 {{2.0f*cap_scale*wire_scale}}"]
    omega = 2 * math.pi * AC_HZ
    pairs = [(f"cap{band}", f"-imag(i(vcap{band}))/{omega:.9g}") for band in BANDS]
    pairs += [(f"rest{coarse}", f"-imag(i(vrest{coarse}))/{omega:.9g}") for coarse in COARSE_STEPS]
    text, cpu = runner.run("loop_capacitance", "\n".join(body) + f"\n.control\nset numdgt=12\nac lin 1 {AC_HZ:g} "
                           f"{AC_HZ:g}\n" + echo_lines(pairs) + ".endc")
    found = figures(text, [name for name, _ in pairs])
    rest = [found[f"rest{coarse}"] for coarse in COARSE_STEPS]
    capacitance = {band: found[f"cap{band}"] + float(np.mean(rest)) for band in BANDS}
    if any(value <= 0 for value in list(capacitance.values()) + rest):
        raise BlockError("a capacitance on vctrl is not positive")
    print(f"loop capacitance: AC at {AC_HZ / 1e6:.0f} MHz on vctrl at vmid, 16 bands, "
          f"{capacitance[0] * 1e15:.1f} to {capacitance[15] * 1e15:.1f} fF including "
          f"{np.mean(rest) * 1e15:.1f} fF of pump, bias input and wire (spread {np.ptp(rest) * 1e15:.2f} fF over "
          f"coarse steps), cpu {cpu:.1f} s")
    return capacitance


# ----------------------------------------------------------------------------
# bias lag
# ----------------------------------------------------------------------------
def bias_lag(runner, levels, powered=False):
    """First-order lag of vbn and vbp behind a vctrl step at vmid, with the line, detector and pump as their
    loads; the largest is returned. With powered the bench starts from the power-up at once, where the
    operating point is known to fail."""
    vdd = runner.vdd
    vmid = levels["vmid"]
    start = BIAS_SETTLE

    def copy(name, control, first, second):
        return [f"vcontrol_{name} vctrl_{name} 0 {control}",
                f"xbias_{name} vctrl_{name} vdd {first} {second} 0 0 0 0 0 vdd vbn_{name} vbp_{name} vcp_n_{name} vcp_p_{name} "
                f"vmid_{name} vlow_{name} vhigh_{name} vqlow_{name} vqhigh_{name} vdd 0 bias_generator",
                f"xline_{name} 0 tap0_{name} tap1_{name} tap2_{name} tap3_{name} tap4_{name} tap5_{name} tap6_{name} "
                f"tap7_{name} tap8_{name} vbn_{name} vbp_{name} 0 0 0 vdd vdd 0 delay_line",
                f"xdetector_{name} 0 0 0 vbn_{name} vbp_{name} 0 0 0 vdd up_{name} upb_{name} dn_{name} dnb_{name} "
                f"late_{name} window_{name} vdd 0 phase_detector",
                f"xpump_{name} 0 vdd 0 vdd vctrl_{name} vcp_n_{name} vcp_p_{name} vdd 0 0 0 vmid_{name} vlow_{name} "
                f"vhigh_{name} vdd 0 charge_pump",
                f"cw_vbn_{name} vbn_{name} 0 {{2.0f*cap_scale*wire_scale}}",
                f"cw_vbp_{name} vbp_{name} 0 {{2.0f*cap_scale*wire_scale}}"]

    def lag(coarse):
        first, second = bits(coarse, 2)
        low, high = vmid - BIAS_STEP, vmid + BIAS_STEP
        step = f"pwl(0 {low:.6f} {start * 1e12:.0f}p {low:.6f} {(start + EDGE) * 1e12:.0f}p {high:.6f})"
        probes = "v(vbn_step) v(vbp_step)"
        lines = [f"vsupply vdd 0 {vdd}", *copy("step", step, first, second), ".option method=trap",
                 ".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {BIAS_RUN:.4g} 0 100p"]
        started = powered or runner.corner in POWER_UP_CORNERS
        if started:
            print(f"bias lag: coarse {coarse} from a power-up, as the operating point fails at {runner.corner}")
        else:
            try:
                _, cpu = runner.run(f"bias_lag_c{coarse}", "\n".join(lines + [f"wrdata bias_lag_c{coarse}.txt {probes}",
                                                                              ".endc"]), levels=["spice/delay_line.sp"])
            except BlockError as error:
                if "op failed" not in str(error).lower():
                    raise
                print(f"bias lag: no operating point at coarse {coarse}, run again from a power-up")
                started = True

        # Without an operating point (at ff with the detector as a load) the
        # bench powers up from zero, and a second copy without the step takes
        # out what is left of the power-up settling. The power-up runs at
        # BIAS_POWERED_STEP, as it stalled at 10 ps.
        if started:
            probes = "v(vbn_step)-v(vbn_still) v(vbp_step)-v(vbp_still)"
            most = f"{BIAS_POWERED_STEP:.3g}"
            lines = [f"vsupply vdd 0 pwl(0 0 0.5n {vdd})", *copy("step", step, first, second),
                     *copy("still", f"{low:.6f}", first, second), ".option method=trap",
                     ".control", "set wr_singlescale", "set wr_vecnames", f"tran {most} {BIAS_RUN:.4g} 0 {most} uic",
                     f"wrdata bias_lag_c{coarse}.txt {probes}", ".endc"]
            _, cpu = runner.run(f"bias_lag_c{coarse}", "\n".join(lines), levels=["spice/delay_line.sp"])
        time, vbn, vbp = read_columns(runner.folder / f"bias_lag_c{coarse}.txt", 2)
        for values in (vbn, vbp):
            settled_before(time, values, start, BIAS_SETTLE / 4)
        middle = start + EDGE / 2
        return first_order_tau(time, vbn, middle), first_order_tau(time, vbp, middle), cpu

    before = runner.cpu_s
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lag, BIAS_COARSE))
    for coarse, (tau_n, tau_p, _) in zip(BIAS_COARSE, results):
        print(f"bias lag: coarse {coarse}, vctrl step of {2 * BIAS_STEP * 1e3:.0f} mV at vmid: "
              f"vbn {tau_n * 1e12:.0f} ps, vbp {tau_p * 1e12:.0f} ps")
    print(f"bias lag: vctrl steps on coarse {', '.join(map(str, BIAS_COARSE))} with the line, detector and pump "
          f"as loads, cpu {runner.cpu_s - before:.1f} s")
    return worst([value for tau_n, tau_p, _ in results for value in (tau_n, tau_p)])


# ----------------------------------------------------------------------------
# activity detector
# ----------------------------------------------------------------------------
def activity_timeout(runner):
    """Time from the last reference edge to ref_lost, with the reference stopping high and stopping low."""
    vdd = runner.vdd
    period = 1e-9 / REF_GHZ_TIMEOUT
    first = 2e-9
    body = [
        # the detectors' operating point does not converge, so the supply ramps from zero
        f"vsupply vdd 0 pwl(0 0 1n {vdd})",
        f"vhigh source_high 0 pulse({vdd} 0 {first:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g} "
        f"{TIMEOUT_EDGES})",
        f"vlow source_low 0 pulse(0 {vdd} {first:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g} "
        f"{TIMEOUT_EDGES})",
    ]
    for kind in ("high", "low"):
        body += [f"rsource_{kind} source_{kind} ref_{kind} {SOURCE_OHMS}",
                 f"cw_ref_{kind} ref_{kind} 0 {{2.0f*cap_scale*wire_scale}}",
                 f"xactivity_{kind} ref_{kind} lost_{kind} vdd 0 activity_detector",
                 f"cl_{kind} lost_{kind} 0 {{5f+1.0f*cap_scale*wire_scale}}"]
    after = first + TIMEOUT_EDGES * period
    half = vdd / 2
    settled = first - 0.5e-9
    body += [f".meas tran last_high when v(ref_high)={half} rise={TIMEOUT_EDGES} td={settled:.4g}",
             f".meas tran lost_high when v(lost_high)={half} rise=1 td={after:.4g}",
             f".meas tran last_low when v(ref_low)={half} fall={TIMEOUT_EDGES} td={settled:.4g}",
             f".meas tran lost_low when v(lost_low)={half} rise=1 td={after:.4g}",
             ".option method=trap", f".tran 1p {after + 14e-9:.4g} 0 5p"]
    text, cpu = runner.run("activity", "\n".join(body))
    found = figures(text, ["last_high", "lost_high", "last_low", "lost_low"])
    stop_high = found["lost_high"] - found["last_high"]
    stop_low = found["lost_low"] - found["last_low"]
    if stop_high <= 0 or stop_low <= 0:
        raise BlockError("ref_lost rose before the last reference edge")
    print(f"activity detector: {TIMEOUT_EDGES} edges at {REF_GHZ_TIMEOUT} GHz through {SOURCE_OHMS} ohm, then a stop: "
          f"time-out {stop_high * 1e9:.2f} ns stopped high, {stop_low * 1e9:.2f} ns stopped low, cpu {cpu:.1f} s")
    return worst([stop_high, stop_low])


# ----------------------------------------------------------------------------
# first-edge canceller
# ----------------------------------------------------------------------------
CANCELLER_GHZ    = 1.2
CANCELLER_FIRST  = 1.0e-9    # first reference edge
CANCELLER_BEFORE = 2         # reference edges before arm
CANCELLER_EDGES  = 6         # reference edges from arm on
CANCELLER_ENTRY  = 40e-12    # line_in to tap 0 of the stand-in
CANCELLER_LINE   = 0.9       # tap 0 to tap 8 of the stand-in, in periods
CANCELLER_NAMES  = ["ref", "arm", "line_in", "tap0", "tap8", "ref_pd", "fb_pd"]


def rising_crossings(time, values, level):
    """Times at which a waveform rises through the level, interpolated between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def followers(causes, effects, span):
    """For each cause, whether an effect rises within the span after it; an effect with no cause is an error."""
    causes, effects = np.asarray(causes, float), np.asarray(effects, float)
    passed = [bool(np.any((effects > cause) & (effects < cause + span))) for cause in causes]
    for effect in effects:
        if not np.any((effect > causes) & (effect < causes + span)):
            raise BlockError(f"an edge at {effect * 1e9:.3f} ns follows no input edge")
    return passed


def dropped_then_passed(passed, what):
    """Number of leading False entries, with every later entry True."""
    if not any(passed):
        raise BlockError(f"{what}: no edge passes")
    first = passed.index(True)
    if not all(passed[first:]):
        raise BlockError(f"{what}: edges pass as {''.join('1' if flag else '0' for flag in passed)}, "
                         "not a run of dropped edges and then every edge")
    return first


def canceller_counts(time, waves, vdd, period):
    """Edges the canceller drops after arm: reference edges kept from line_in, tap-0 edges before ref_pd first
    rises and tap-8 edges before fb_pd first rises. waves maps each of CANCELLER_NAMES to its samples."""
    missing = [name for name in CANCELLER_NAMES if name not in waves]
    if missing:
        raise BlockError(f"canceller waveforms lack {', '.join(missing)}")
    half = vdd / 2
    edges = {name: rising_crossings(time, waves[name], half) for name in CANCELLER_NAMES}
    if len(edges["arm"]) != 1:
        raise BlockError(f"arm rises {len(edges['arm'])} times, not once")
    arm = edges["arm"][0]
    span = period / 4
    if np.any(edges["line_in"] < arm):
        raise BlockError("line_in rises before arm")
    for name in ("ref_pd", "fb_pd"):
        if np.any(edges[name] < arm):
            raise BlockError(f"{name} rises before arm")
    reference = edges["ref"][edges["ref"] > arm]
    taps = {name: edges[name][edges[name] > arm] for name in ("tap0", "tap8")}
    for name, found in [("ref", reference)] + list(taps.items()):
        if len(found) < 3:
            raise BlockError(f"{name} rises {len(found)} times after arm")

    line = dropped_then_passed(followers(reference, edges["line_in"], span), "line_in")
    tap0 = dropped_then_passed(followers(taps["tap0"], edges["ref_pd"], span), "ref_pd")
    tap8 = dropped_then_passed(followers(taps["tap8"], edges["fb_pd"], span), "fb_pd")

    # tap 0 of the stand-in follows the first reference edge after arm
    first_in = edges["line_in"][0]
    if not 0 < taps["tap0"][0] - first_in < span:
        raise BlockError(f"line_in first rises {(taps['tap0'][0] - first_in) * 1e12:.0f} ps before the stand-in's "
                         "tap 0, so the stand-in does not follow the line gate")
    return {"line": line, "tap0": tap0, "tap8": tap8}


def canceller_edges(runner):
    """The canceller alone, driven by a reference, arm and a tap-0/tap-8 stand-in made of sources: tap-0 edges
    dropped after arm before ref_pd first rises. The loop model passes every reference edge from arm on to the
    line and lets tap 8 through from the last dropped edge on, so other counts are an error."""
    vdd = runner.vdd
    period = 1e-9 / CANCELLER_GHZ
    high = period / 2 - EDGE

    # arm rises a quarter period after a reference edge, as the logic raises it
    arm = CANCELLER_FIRST + (CANCELLER_BEFORE - 1) * period + period / 4
    first_in = CANCELLER_FIRST + CANCELLER_BEFORE * period
    tap0 = first_in + CANCELLER_ENTRY
    tap8 = tap0 + CANCELLER_LINE * period
    stop = first_in + (CANCELLER_EDGES + 0.5) * period
    body = [f"vsupply vdd 0 {vdd}", "vlost ref_lost 0 0",
            f"vref ref 0 pulse(0 {vdd} {CANCELLER_FIRST:.4g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
            f"varm arm 0 pwl(0 0 {arm:.6g} 0 {arm + EDGE:.6g} {vdd})",
            f"vtap0 tap0 0 pulse(0 {vdd} {tap0:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g} {CANCELLER_EDGES})",
            f"vtap8 tap8 0 pulse(0 {vdd} {tap8:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g} {CANCELLER_EDGES})",
            "xcanceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd 0 first_edge_canceller",
            # dummy cell input on line_in, detector flip-flop clocks on ref_pd and fb_pd
            *[f"cl_{net} {net} 0 {{1f*cap_scale+1.0f*cap_scale*wire_scale}}" for net in ("line_in", "ref_pd", "fb_pd")],
            "cl_reset pd_reset_n 0 {2f*cap_scale}"]
    path = runner.folder / "canceller.txt"
    if path.exists():
        path.unlink()
    probes = " ".join(f"v({name})" for name in CANCELLER_NAMES)
    _, cpu = runner.run("canceller", "\n".join(body) + "\n.option method=trap\n.control\nset wr_singlescale\n"
                        f"set wr_vecnames\ntran 1p {stop:.6g} 0 2p\nwrdata {path.name} {probes}\n.endc")
    columns = read_columns(path, len(CANCELLER_NAMES))
    counts = canceller_counts(columns[0], dict(zip(CANCELLER_NAMES, columns[1:])), vdd, period)
    print(f"canceller: arm during a reference high time, {CANCELLER_EDGES} edges at {CANCELLER_GHZ} GHz with tap 0 and "
          f"tap 8 from sources: line_in drops {counts['line']}, ref_pd drops {counts['tap0']} tap-0 edges, "
          f"fb_pd drops {counts['tap8']} tap-8 edges, cpu {cpu:.1f} s")
    if counts["line"] != 0 or counts["tap8"] != max(counts["tap0"] - 1, 0):
        raise BlockError("the loop model's canceller passes every reference edge after arm and tap 8 from the last "
                         "dropped tap-0 edge on, which this canceller does not")
    return counts["tap0"]


# ----------------------------------------------------------------------------
# phase detector
# ----------------------------------------------------------------------------
def detector_sequence():
    """(ref_pd edge times, offsets, kinds) of the comparisons: the two pulse-limit cases and zero offset, then
    the fine sweeps outward from zero on each side, because the window samplers carry history."""
    times, offsets, kinds = [], [], []
    edge = DETECTOR_FIRST
    for offset in (-LIMIT_OFFSET, LIMIT_OFFSET, 0.0):
        times.append(edge)
        offsets.append(offset)
        kinds.append("limit")
        edge += LIMIT_PERIOD
    for sign in (1, -1):
        for offset in (0.0,) + FINE_OFFSETS:
            times.append(edge)
            offsets.append(sign * offset)
            kinds.append("fine" if offset else "restore")
            edge += FINE_PERIOD
    return np.array(times), np.array(offsets), kinds


def pulse_points(edges, vdd, high, edge_time=DETECTOR_EDGE):
    """PWL points of a pulse train from 0 V: a pulse of high seconds at each edge, with edge_time corners
    centred on the edge and on its fall, on whole picoseconds."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{(edge - edge_time / 2) * 1e12:.0f}p 0", f"{(edge + edge_time / 2) * 1e12:.0f}p {vdd}",
                   f"{(edge + high - edge_time / 2) * 1e12:.0f}p {vdd}",
                   f"{(edge + high + edge_time / 2) * 1e12:.0f}p 0"]
    return " ".join(points)


def detector_deck(vdd, vbn, vbp, band):
    """One detector on ideal bias sources set to the bias generator's operating point, driven with ref_pd and
    fb_pd edges at the offsets of detector_sequence."""
    times, offsets, kinds = detector_sequence()

    def pulses(edges):
        return pulse_points(edges, vdd, HIGH_TIME)

    lines = [
        # The operating point fails at ff, so the detector powers up from zero
        # and pd_reset_n clears it while its starved stages settle.
        f"vsupply vdd 0 pwl(0 0 0.5n {vdd})",
        f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + EDGE:.4g} {vdd})",
        f"vbias_n vbn 0 {vbn:.9f}", f"vbias_p vbp 0 {vbp:.9f}",
        f"vref sref 0 pwl({pulses(times)})", f"vfb sfb 0 pwl({pulses(times + offsets)})",
        f"rref sref ref_pd {GATE_OHMS}", f"rfb sfb fb_pd {GATE_OHMS}",
        "cw_ref ref_pd 0 {1.0f*cap_scale*wire_scale}", "cw_fb fb_pd 0 {1.0f*cap_scale*wire_scale}",
        f"xdetector ref_pd fb_pd reset_n vbn vbp {' '.join(bits(band))} up upb dn dnb late window vdd 0 phase_detector",
        # pump switch drive gates on the outputs, sampler fan-out on late and window
        *[f"cl_{net} {net} 0 {{1.15f*cap_scale}}" for net in ("up", "upb", "dn", "dnb")],
        *[f"cl_{net} {net} 0 {{2.0f*cap_scale}}" for net in ("late", "window")],
    ]
    half = vdd / 2
    for index, (edge, kind) in enumerate(zip(times, kinds)):
        if kind == "limit":
            start = edge - 0.45e-9
            for output in ("up", "dn"):
                lines += [f".meas tran {output}{index} trig v({output}) val={half} td={start:.6e} rise=1 "
                          f"targ v({output}) val={half} td={start:.6e} fall=1",
                          f".meas tran {output}{index}_at when v({output})={half} td={start:.6e} rise=1"]
        else:
            sample = edge + 0.6 * FINE_PERIOD
            lines += [f".meas tran late{index} find v(late) at={sample:.6e}",
                      f".meas tran window{index} find v(window) at={sample:.6e}"]

    # Steps above 2 ps end in 'timestep too small' after the reset release.
    lines += [".option method=trap", f".tran 1p {times[-1] + FINE_PERIOD:.6e} 0 {DETECTOR_STEP:.3g} uic"]
    return "\n".join(lines)


def detector_reduce(text, vdd):
    """Pulse limit, overlap, late offset and window of one detector run."""
    times, offsets, kinds = detector_sequence()
    limit_cases = [index for index, kind in enumerate(kinds) if kind == "limit"]
    found = figures(text, [f"{output}{index}{suffix}" for index in limit_cases for output in ("up", "dn")
                           for suffix in ("", "_at")])

    # each pulse must start from its own input edge, or a lost edge would pass for a short pulse
    for index in limit_cases:
        for output, edge in (("up", times[index]), ("dn", times[index] + offsets[index])):
            delay = found[f"{output}{index}_at"] - edge
            if not 0 < delay < MAX_PULSE_DELAY:
                raise BlockError(f"{output} of comparison {index} rose {delay * 1e12:.0f} ps after its input edge")
    early_dn, early_up, zero = limit_cases
    limit = 0.5 * (found[f"dn{early_dn}"] + found[f"up{early_up}"])
    overlap = float(np.mean([found[f"up{early_dn}"], found[f"dn{early_up}"], found[f"up{zero}"], found[f"dn{zero}"]]))
    if limit > LIMIT_OFFSET + overlap - 5e-12:
        raise BlockError(f"the early pulse ({limit * 1e12:.0f} ps) ends with the late edge, so no pulse limit "
                         f"acts below {LIMIT_OFFSET * 1e12:.0f} ps")

    fine = [index for index, kind in enumerate(kinds) if kind != "limit"]
    readings = figures(text, [f"{kind}{index}" for index in fine for kind in ("late", "window")])
    late = dict(zip(fine, levels_to_flags([readings[f"late{index}"] for index in fine], vdd)))
    window = dict(zip(fine, levels_to_flags([readings[f"window{index}"] for index in fine], vdd)))

    # late over both sweeps in offset order; the two zero-offset readings can differ by history
    signed = sorted((index for index in fine if offsets[index] != 0), key=lambda index: offsets[index])
    try:
        late_offset = threshold(offsets[signed], [late[index] for index in signed])
    except BlockError as error:
        raise BlockError(f"late over {offsets[signed][0] * 1e12:.0f} to {offsets[signed][-1] * 1e12:.0f} ps: {error}")

    half = len(fine) // 2
    sides = []
    for block in (fine[:half], fine[half:]):
        readings = [window[index] for index in block]
        try:
            sides.append(threshold(offsets[block], readings))
        except BlockError as error:
            raise BlockError(f"window from 0 to {offsets[block][-1] * 1e12:.0f} ps reads "
                             f"{''.join(map(str, readings))}: {error}")
    return {"limit": limit, "overlap": overlap, "late": late_offset, "window": 0.5 * (sides[0] - sides[1]),
            "sides": tuple(sides)}


def window_edges(sides):
    """(late, early) window edges as positive offsets from the flips of the late sweep (tap 8 later, positive) and
    the early sweep (negative), in that order."""
    try:
        late_flip, early_flip = (float(side) for side in sides)
    except (TypeError, ValueError):
        raise BlockError(f"window sides {sides!r} are not two numbers") from None
    if not (math.isfinite(late_flip) and math.isfinite(early_flip)):
        raise BlockError("a window side is not finite")
    if not (late_flip > 0 > early_flip):
        raise BlockError(f"window edges {late_flip * 1e12:+.1f}/{early_flip * 1e12:+.1f} ps do not enclose zero")
    return late_flip, -early_flip


def along_delay(measured, delay):
    """A detector figure at a cell delay, linear between the measured codes' cell delays and held beyond them."""
    known = sorted(measured)
    return float(np.interp(delay, known, [measured[key] for key in known]))


def search_code(delays, low, middle, period):
    """(coarse, band) that the band search settles on for a period: the fastest coarse step whose band 14 at
    vlow is late, then the band whose delay at vmid is nearest the period."""
    for coarse in sorted(delays, reverse=True):
        if CELLS_IN_LINE * delays[coarse][14][low] > period:
            band = int(np.argmin(np.abs(CELLS_IN_LINE * np.asarray(delays[coarse])[:, middle] - period)))
            return coarse, band
    raise BlockError(f"no coarse step reaches a period of {period * 1e12:.0f} ps")


def detector(runner, grid, bias, delays, levels, codes=None):
    """Detector figures at vmid on the given codes, or else on the codes that lock at the fastest and slowest
    reference; the pulse limit and window of every other code follow its cell delay, as the detector's starved
    stages are built to."""
    middle = int(np.argmin(np.abs(grid - levels["vmid"])))
    low = int(np.argmin(np.abs(grid - levels["vlow"])))
    if codes is None:
        codes = [search_code(delays, low, middle, 1e-9 / ghz) for ghz in DETECTOR_GHZ]

    def one(code):
        coarse, band = code
        vbn, vbp = bias[coarse][middle]
        text, cpu = runner.run(f"detector_c{coarse}_b{band}", detector_deck(runner.vdd, vbn, vbp, band))
        try:
            result = detector_reduce(text, runner.vdd)
        except BlockError as error:
            raise BlockError(f"detector at coarse {coarse}, band {band}, vmid: {error}") from None
        result["cpu"] = cpu
        return result

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(codes, pool.map(one, codes)))
    ratio, late, early = {}, {}, {}
    for (coarse, band), result in results.items():
        cell = float(delays[coarse][band][middle])
        ratio[cell] = result["limit"] / cell
        try:
            late[cell], early[cell] = window_edges(result["sides"])
        except BlockError as error:
            raise BlockError(f"detector at coarse {coarse}, band {band}: {error}") from None
        print(f"detector: coarse {coarse}, band {band:2d} at vmid (T {CELLS_IN_LINE * cell * 1e12:.0f} ps): "
              f"pulse limit {result['limit'] * 1e12:.1f} ps ({ratio[cell]:.2f} of T/8), "
              f"overlap {result['overlap'] * 1e12:.1f} ps, window +{result['sides'][0] * 1e12:.1f}/"
              f"{result['sides'][1] * 1e12:.1f} ps, late offset {result['late'] * 1e12:+.2f} ps")
    print(f"detector: {len(results)} transients of {len(detector_sequence()[0])} comparisons, "
          f"cpu {sum(r['cpu'] for r in results.values()):.1f} s")

    limit = {(c, b): np.array([along_delay(ratio, d) * d for d in delays[c][b]]) for c in COARSE_STEPS for b in BANDS}
    windows = {side: {(c, b): along_delay(edges, float(delays[c][b][middle])) for c in COARSE_STEPS for b in BANDS}
               for side, edges in (("late", late), ("early", early))}
    return {"limit": limit, "window_late": windows["late"], "window_early": windows["early"],
            "overlap": float(np.mean([r["overlap"] for r in results.values()])),
            "late": float(np.mean([r["late"] for r in results.values()]))}


# ----------------------------------------------------------------------------
# fine code
# ----------------------------------------------------------------------------
def fine_bias(runner, coarse_steps, vmid):
    """vbn and vbp at vmid of each coarse step at each of FINE_CODES, {(coarse, fine): (vbn, vbp)}, from a DC sweep
    of vctrl that ends on vmid."""
    vdd = runner.vdd
    body = [f"vsupply vdd 0 {vdd}", "vcontrol vctrl 0 0"]
    probes = []
    for coarse in coarse_steps:
        first, second = bits(coarse, 2)
        for fine in FINE_CODES:
            name = f"c{coarse}f{fine}"
            body.append(f"xbias_{name} vctrl vdd {first} {second} {' '.join(bits(fine, 6))} vbn_{name} vbp_{name} "
                        f"vcp_n_{name} vcp_p_{name} vmid_{name} vlow_{name} vhigh_{name} vqlow_{name} vqhigh_{name} "
                        "vdd 0 bias_generator")
            probes += [f"v(vbn_{name})", f"v(vbp_{name})"]
    step = vmid / 10
    path = runner.folder / "fine_bias.txt"
    if path.exists():
        path.unlink()
    runner.run("fine_bias", "\n".join(body) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
               f"dc vcontrol 0 {vmid + step / 2:.6f} {step:.6f}\nwrdata {path.name} {' '.join(probes)}\n.endc")
    columns = read_columns(path, len(probes))
    readings = [float(at_grid(columns[0], column, [vmid])[0]) for column in columns[1:]]
    keys = [(coarse, fine) for coarse in coarse_steps for fine in FINE_CODES]
    return {key: (readings[2 * index], readings[2 * index + 1]) for index, key in enumerate(keys)}


def fine_slope(codes, delays):
    """Fine step, percent a code: the line's speed (one over its delay) against the code is fitted with a straight
    line through the middle code, as the starver current follows the code. Returns the step, positive when a higher
    code is faster, and the largest departure of the delays from that line, percent. The delay must fall at every
    higher code."""
    codes = np.asarray(codes, float)
    delays = np.asarray(delays, float)
    if codes.shape != delays.shape or codes.size < 3 or FINE_MIDDLE not in codes:
        raise BlockError("the fine step needs the middle code and two others, one delay each")
    order = np.argsort(codes)
    if np.any(np.diff(delays[order]) >= 0):
        raise BlockError("the line delay does not fall at every higher fine code: "
                         + ", ".join(f"{code:.0f}: {delay * 1e12:.2f} ps" for code, delay in zip(codes[order], delays[order])))
    middle = delays[codes == FINE_MIDDLE][0]
    speed = middle / delays - 1
    offset = codes - FINE_MIDDLE
    step = float(np.sum(speed * offset) / np.sum(offset * offset))
    departure = float(np.max(np.abs(middle / (1 + step * offset) / delays - 1)))
    if departure > FINE_DEPARTURE:
        raise BlockError(f"the line delay departs {100 * departure:.2f}% from one step a code")
    return 100 * step, 100 * departure


def fine_step(runner, levels, codes, cell_delays):
    """Fine step (percent a code) of each coarse step, {coarse: step}, the mean over its codes at vmid: the bias
    of each fine code from a DC sweep, then one chain of driving, measured and load cells for each code and fine
    code. cell_delays holds each code's cell delay at vmid, which sets the run's length."""
    codes = sorted(set(codes))
    bias = fine_bias(runner, sorted({coarse for coarse, _ in codes}), levels["vmid"])
    biases = {f"_c{coarse}f{fine}": value for (coarse, fine), value in bias.items()}
    chains = [(f"c{coarse}b{band}f{fine}", f"_c{coarse}f{fine}", band) for coarse, band in codes for fine in FINE_CODES]
    stop = LINE_START + EDGE + 2.0 * 1.3 * max(cell_delays[code] for code in codes) + 50e-12
    text, cpu = runner.run("fine_step", chains_deck(runner.vdd, biases, chains, stop))
    found = figures(text, [f"d{label}" for label, _, _ in chains])
    steps = {}
    for coarse, band in codes:
        delays = [found[f"dc{coarse}b{band}f{fine}"] for fine in FINE_CODES]
        try:
            steps[(coarse, band)] = fine_slope(FINE_CODES, delays)
        except BlockError as error:
            raise BlockError(f"fine step at coarse {coarse}, band {band}: {error}") from None
    means = {coarse: float(np.mean([step for (c, _), (step, _) in steps.items() if c == coarse]))
             for coarse in sorted({c for c, _ in codes})}
    print(f"fine step{runner.where}: chains at vmid on fine codes {', '.join(map(str, FINE_CODES))}: " + ", ".join(
        f"coarse {c} band {b} {step:.3f}% a code (off a straight line by {off:.2f}%)" for (c, b), (step, off)
        in sorted(steps.items())) + "; " + ", ".join(f"coarse {c} {step:.3f}%" for c, step in means.items())
        + f", cpu {cpu:.1f} s")
    return means


def fine_codes(kept, reached):
    """Codes for the fine step: every kept code, and for each other coarse step in reached (codes that can be
    measured) band 8 where it is there, or else its lowest band."""
    codes = set(kept)
    for coarse in sorted({c for c, _ in reached} - {c for c, _ in kept}):
        bands = sorted(b for c, b in reached if c == coarse)
        codes.add((coarse, FINE_BAND if FINE_BAND in bands else bands[0]))
    return sorted(codes)


def fine_ramp(runner, levels, coarse):
    """Time constant with which the line current follows a step of the fine code, read on copies of the nmos and
    pmos starvers biased from vbn and vbp with vctrl held at vmid; the larger of the two is returned."""
    vdd = runner.vdd
    before, after = FINE_RAMP_CODES
    first, second = bits(coarse, 2)
    body = [f"vsupply vdd 0 {vdd}", f"vcontrol vctrl 0 {levels['vmid']:.6f}"]
    for bit, (low, high) in enumerate(zip(bits(before, 6), bits(after, 6))):
        start = vdd if low == "vdd" else 0
        end = vdd if high == "vdd" else 0
        body.append(f"vfine{bit} fine{bit} 0 pwl(0 {start} {FINE_RAMP_START:.4g} {start} "
                    f"{FINE_RAMP_START + EDGE:.4g} {end})")
    body += [f"xbias vctrl vdd {first} {second} {' '.join(f'fine{bit}' for bit in range(6))} vbn vbp vcp_n vcp_p "
             "vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator",
             "cw_vbn vbn 0 {2.0f*cap_scale*wire_scale}", "cw_vbp vbp 0 {2.0f*cap_scale*wire_scale}",
             "vsense_n vdd drain_n 0", "Ncopy_n drain_n vbn 0 0 nmos_lvt l=40n nfin=192",
             "vsense_p drain_p 0 0", "Ncopy_p drain_p vbp vdd vdd pmos_lvt l=40n nfin=288",
             ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {FINE_RAMP_STEP / 10:.3g} {FINE_RAMP_RUN:.4g} 0 {FINE_RAMP_STEP:.3g}",
             "wrdata fine_ramp.txt i(vsense_n) i(vsense_p)", ".endc"]
    path = runner.folder / "fine_ramp.txt"
    if path.exists():
        path.unlink()
    _, cpu = runner.run("fine_ramp", "\n".join(body))
    time, nmos, pmos = read_columns(path, 2)
    taus = []
    for values in (nmos, pmos):
        settled_before(time, values, FINE_RAMP_START, FINE_RAMP_START / 2)
        taus.append(first_order_tau(time, values, FINE_RAMP_START + EDGE / 2))
    print(f"fine ramp: fine code {before} to {after} at vmid, coarse {coarse}: starver current time constant "
          f"{taus[0] * 1e9:.1f} ns (nmos), {taus[1] * 1e9:.1f} ns (pmos), cpu {cpu:.1f} s")
    return worst(taus)


# ----------------------------------------------------------------------------
# drift monitor
# ----------------------------------------------------------------------------
MONITOR_EVENTS = ("high_on", "high_off", "low_on", "low_off")


def monitor_deck(vdd, levels, up_file, down_file):
    """The drift monitor on ideal vqlow and vqhigh sources at the ladder's levels, with vctrl swept in DC from
    below vqlow to above vqhigh and back. Each sweep starts from the point before it, so the comparators keep
    their state and show their hysteresis; a transient through the switching ran into 'timestep too small'."""
    low, high = levels["vqlow"] - MONITOR_WINDOW, levels["vqhigh"] + MONITOR_WINDOW
    lines = [f"vsupply vdd 0 {vdd}", f"vlevel_low vqlow 0 {levels['vqlow']:.6f}",
             f"vlevel_high vqhigh 0 {levels['vqhigh']:.6f}", f"vcontrol vctrl 0 {low:.6f}",
             "xmonitor vctrl vqlow vqhigh drift_low drift_high vdd 0 drift_monitor",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vcontrol {low:.6f} {high + MONITOR_STEP / 2:.6f} {MONITOR_STEP:.6g}",
             f"wrdata {up_file} v(drift_low) v(drift_high)",
             f"dc vcontrol {high:.6f} {low - MONITOR_STEP / 2:.6f} {-MONITOR_STEP:.6g}",
             f"wrdata {down_file} v(drift_low) v(drift_high)", ".endc"]
    return "\n".join(lines)


def monitor_reduce(up, down, vdd):
    """Switching levels of the monitor, {high_on, high_off, low_on, low_off} in volts, from the sweeps up and down:
    each a (vctrl, drift_low, drift_high) triple of arrays, in the order swept. Each flag must switch once in each
    sweep and rise on its outer side of where it falls."""
    result = {}
    for name, sweep, events in (("up", up, {"low": "low_off", "high": "high_on"}),
                                ("down", down, {"low": "low_on", "high": "high_off"})):
        volts, low, high = (np.asarray(column, float) for column in sweep)
        if not (volts.shape == low.shape == high.shape) or volts.size < 2:
            raise BlockError(f"the monitor sweep {name} needs equal columns of two points or more")
        steps = np.diff(volts)
        if not (np.all(steps > 0) if name == "up" else np.all(steps < 0)):
            raise BlockError(f"the monitor sweep {name} does not run {name}")
        for flag, readings in (("low", low), ("high", high)):
            try:
                result[events[flag]] = threshold(volts, levels_to_flags(readings, vdd))
            except BlockError as error:
                raise BlockError(f"drift_{flag} over the sweep {name}: {error}") from None
    if not (result["low_on"] < result["low_off"] and result["high_off"] < result["high_on"]):
        raise BlockError("a monitor flag rises on the inner side of its release: "
                         + ", ".join(f"{event} {result[event]:.4f} V" for event in MONITOR_EVENTS))
    return result


def monitor_levels(runner, levels):
    """Switching levels of the drift monitor on this condition's vqlow and vqhigh."""
    files = [runner.folder / f"drift_monitor_{name}.txt" for name in ("up", "down")]
    for path in files:
        if path.exists():
            path.unlink()
    _, cpu = runner.run("drift_monitor", monitor_deck(runner.vdd, levels, files[0].name, files[1].name))
    result = monitor_reduce(read_columns(files[0], 2), read_columns(files[1], 2, falling=True), runner.vdd)
    print(f"drift monitor{runner.where}: DC sweeps of vctrl up and down in {MONITOR_STEP * 1e3:.1f} mV steps on vqlow "
          f"{levels['vqlow']:.4f} V and vqhigh {levels['vqhigh']:.4f} V: drift_high on {result['high_on']:.4f} V, "
          f"off {result['high_off']:.4f} V; drift_low on {result['low_on']:.4f} V, off {result['low_off']:.4f} V; "
          f"cpu {cpu:.1f} s")
    return result


# ----------------------------------------------------------------------------
# supply and temperature extremes
# ----------------------------------------------------------------------------
EXTREME_FRACTIONS = GRID_FRACTIONS[1:-1]   # of the supply: around vlow and vhigh of every extreme
SEARCH_TIE        = 0.005                  # a comparison this near the period may go either way
ESTIMATE_TIE      = 0.01                   # the same on a delay estimated from the corner's curve
PROBE_BANDS       = (8, 14)


def search_visits(delay, period):
    """The codes the band search can visit for a period and those it can keep, as two sets of (coarse, band).
    delay(coarse, band, level) gives a code's line delay and its tie, with level 'vlow', 'vmid' or 'vhigh' as
    the search presets it. A comparison within tie of the period can go either way, so both ways are followed:
    the coarse trial on band 14 at vlow from the fastest step down, the binary search at vmid, then the window
    check at vhigh and vlow, which moves one band at a time and never back."""
    visited, kept = set(), set()

    def late(code, level):
        visited.add(code)
        value, tie = delay(*code, level)
        return (True, False) if abs(value / period - 1) < tie else (value > period,)

    def check(coarse, band, last):
        for slow_at_fast in late((coarse, band), "vhigh"):
            if slow_at_fast:
                if band > 0 and last != "up":
                    check(coarse, band - 1, "down")
                continue
            for slow in late((coarse, band), "vlow"):
                if slow:
                    kept.add((coarse, band))
                elif band < BANDS[-1] and last != "down":
                    check(coarse, band + 1, "up")

    def bands(coarse, band, mask):
        for slow in late((coarse, band), "vmid"):
            work = band & ~mask if slow else band
            if mask == 1:
                check(coarse, work, None)
            else:
                bands(coarse, work | mask >> 1, mask >> 1)

    def trial(coarse):
        for slow in late((coarse, 14), "vlow"):
            if slow:
                bands(coarse, 8, 8)
            elif coarse > COARSE_STEPS[0]:
                trial(coarse - 1)

    trial(COARSE_STEPS[-1])
    return visited, kept


def condition_codes(delays, grid, levels):
    """The codes the search keeps at each of SEARCH_GHZ at one condition, {ghz: (coarse, band)}."""
    low = int(np.argmin(np.abs(grid - levels["vlow"])))
    middle = int(np.argmin(np.abs(grid - levels["vmid"])))
    return {ghz: search_code(delays, low, middle, 1e-9 / ghz) for ghz in SEARCH_GHZ}


def band_text(codes):
    """Codes as 'coarse 3 bands 4, 6-15', one group a coarse step."""
    groups = []
    for coarse in sorted({c for c, _ in codes}):
        found = sorted(b for c, b in codes if c == coarse)
        runs, start = [], found[0]
        for previous, band in zip(found, found[1:] + [None]):
            if band != previous + 1:
                runs.append(f"{start}" if start == previous else f"{start}-{previous}")
                start = band
        groups.append(f"coarse {coarse} band{'s' if len(found) > 1 else ''} {', '.join(runs)}")
    return "; ".join(groups)


def extreme_runner(env, folder, vdd, temp):
    """A runner at one supply and temperature on the corner's process and passive scales, in its own folder."""
    name = conditions.extreme_name(vdd, temp)
    sub = Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    try:
        header = conditions.header_at(Path(env["SIGNOFF_HEADER"]).read_text(), vdd, temp)
    except (OSError, conditions.ConditionError) as error:
        raise BlockError(f"corner header at {name}: {error}") from None
    (sub / "header.spice").write_text(header)
    runner = Runner({**env, "SIGNOFF_HEADER": str(sub / "header.spice"), "SIGNOFF_VDD": f"{vdd:g}"}, sub)
    runner.where = f" at {name}"
    return runner


def code_cells(runner, grid, bias, codes, estimate, points=None, tag="codes"):
    """Cell delays of the given codes at the grid points, {code: array}, one transient of a chain a code at each
    point on that point's bias of each coarse step. estimate(code, volts) is a cell delay that sets the run's
    length, which doubles while a chain has not switched by the end."""
    codes = sorted(codes)
    points = range(len(grid)) if points is None else points

    def one(point):
        biases = {f"_c{coarse}": bias[coarse][point] for coarse in sorted({c for c, _ in codes})}
        chains = [(f"c{c}b{b}", f"_c{c}", b) for c, b in codes]
        stop = LINE_START + EDGE + 2.0 * 1.3 * max(estimate(code, grid[point]) for code in codes) + 50e-12
        for attempt in range(4):
            try:
                text, _ = runner.run(f"{tag}_p{point:02d}", chains_deck(runner.vdd, biases, chains, stop))
                break
            except BlockError as error:
                if "out of interval" not in str(error) or attempt == 3:
                    raise
                stop *= 2
        found = figures(text, [f"d{label}" for label, _, _ in chains])
        return {(c, b): found[f"dc{c}b{b}"] for c, b in codes}

    before = runner.cpu_s
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(points, pool.map(one, points)))
    if any(delay <= 0 for result in results.values() for delay in result.values()):
        raise BlockError(f"a cell delay{runner.where} is not positive")
    print(f"line cells{runner.where}: {band_text(codes)} at {len(results)} control voltages, "
          f"cpu {runner.cpu_s - before:.1f} s")
    return {code: np.array([results[point][code] for point in points]) for code in codes}


def extremes(env, folder, corner, points=conditions.EXTREMES, also=()):
    """At each supply and temperature extreme on the corner's process and passive scales: the ladder levels, the
    line curves of the codes the search can visit there and of every code it keeps at any extreme (a kept code is
    held through the ramp to each other one), the pump currents of their coarse steps, the fine step on the codes
    kept there and the monitor's switching levels. Codes not yet measured at an extreme are estimated from the
    corner's curves, scaled by probes at vmid, with a wider tie. corner holds the corner's cell delays, grid and
    levels, and also holds codes measured at every condition as if kept there. Returns one parameter-file section
    a condition."""
    runners = {conditions.extreme_name(vdd, temp): (extreme_runner(env, folder, vdd, temp), vdd, temp)
               for vdd, temp in points}
    grids = {name: np.array([vdd * fraction for fraction in EXTREME_FRACTIONS]) for name, (_, vdd, _) in runners.items()}
    levels, bias, ratio, measured = {}, {}, {}, {name: {} for name in runners}
    corner_vdd = corner["grid"][-1] / GRID_FRACTIONS[-1]

    def corner_cell(code, volts, vdd):
        return float(np.interp(volts / vdd * corner_vdd, corner["grid"], corner["delays"][code[0]][code[1]]))

    # a coarse step without a probe takes the nearest probed step's scale
    def estimate(name):
        vdd = runners[name][1]

        def cell(code, volts):
            scale = ratio[name][min(ratio[name], key=lambda probed: abs(probed - code[0]))]
            return scale * corner_cell(code, volts, vdd)
        return cell

    # One bias deck a coarse step, as the operating point of the lower steps can fail at an extreme that the
    # search never takes them to.
    def ensure_bias(name, coarse_steps):
        runner = runners[name][0]
        for coarse in sorted(set(coarse_steps) - set(bias.get(name, {}))):
            found, table = bias_table(runner, grids[name], [coarse], f"bias_levels_c{coarse}")
            if name in levels and any(abs(found[level] - levels[name][level]) > 1e-3 for level in LEVELS):
                raise BlockError(f"ladder levels{runner.where} differ by more than 1 mV between coarse steps")
            levels.setdefault(name, found)
            bias.setdefault(name, {}).update(table)

    # The probes scale the corner's curves to each extreme on the coarse steps the corner's search reaches.
    def corner_delay(coarse, band, level):
        volts = corner["levels"][level]
        return CELLS_IN_LINE * float(np.interp(volts, corner["grid"], corner["delays"][coarse][band])), ESTIMATE_TIE

    reached = sorted({coarse for ghz in SEARCH_GHZ for coarse, _ in search_visits(corner_delay, 1e-9 / ghz)[0]})

    def probe(name):
        runner, vdd, _ = runners[name]
        ensure_bias(name, reached)
        middle = int(np.argmin(np.abs(grids[name] - levels[name]["vmid"])))
        codes = [(coarse, band) for coarse in reached for band in PROBE_BANDS]
        found = code_cells(runner, grids[name], bias[name], codes, lambda code, volts: 1.5 * corner_cell(code, volts, vdd),
                           [middle], "probe")
        ratio[name] = {coarse: float(np.mean([found[(coarse, band)][0] / corner_cell((coarse, band), levels[name]["vmid"], vdd)
                                              for band in PROBE_BANDS])) for coarse in reached}

    def searched(name):
        grid = grids[name]

        def delay(coarse, band, level):
            volts = levels[name][level]
            if (coarse, band) in measured[name]:
                return CELLS_IN_LINE * float(np.interp(volts, grid, measured[name][(coarse, band)])), SEARCH_TIE
            return CELLS_IN_LINE * estimate(name)((coarse, band), volts), ESTIMATE_TIE

        found = {ghz: search_visits(delay, 1e-9 / ghz) for ghz in SEARCH_GHZ}
        return set().union(*(visited for visited, _ in found.values())), {ghz: kept for ghz, (_, kept) in found.items()}

    with ThreadPoolExecutor(len(runners)) as pool:
        list(pool.map(probe, runners))

    # Each round measures what the search can reach on the curves known so far.
    for _ in range(8):
        searches = {name: searched(name) for name in runners}
        kept = set(also).union(*(codes for _, by_ghz in searches.values() for codes in by_ghz.values()))
        missing = {name: (visited | kept) - set(measured[name]) for name, (visited, _) in searches.items()}
        if not any(missing.values()):
            break

        def measure_missing(name):
            runner = runners[name][0]
            ensure_bias(name, {coarse for coarse, _ in missing[name]})
            measured[name].update(code_cells(runner, grids[name], bias[name], missing[name], estimate(name)))

        with ThreadPoolExecutor(len(runners)) as pool:
            list(pool.map(measure_missing, [name for name in runners if missing[name]]))
    else:
        raise BlockError("the codes the search can reach at the extremes did not settle in 8 rounds")

    def rest(name):
        runner = runners[name][0]
        grid = grids[name]
        kept_here = sorted(set(also).union(*searches[name][1].values()))
        middle = int(np.argmin(np.abs(grid - levels[name]["vmid"])))
        steps = sorted({coarse for coarse, _ in measured[name]})
        pump, _, _ = pump_curves(runner, grid, steps)
        codes = fine_codes(kept_here, measured[name])
        step = fine_step(runner, levels[name], codes, {code: float(measured[name][code][middle]) for code in codes})
        monitor = monitor_levels(runner, levels[name])
        return {"pump": pump, "fine_step": step, "monitor": monitor, "steps": steps}

    with ThreadPoolExecutor(len(runners)) as pool:
        results = dict(zip(runners, pool.map(rest, runners)))

    sections = []
    for name, (runner, vdd, temp) in runners.items():
        found = results[name]
        by_ghz = searches[name][1]
        values = [(level, None, None, levels[name][level]) for level in LEVELS]
        values += [("fine_step_pct", coarse, None, step) for coarse, step in found["fine_step"].items()]
        values += [(f"drift_{event}_v", None, None, found["monitor"][event]) for event in MONITOR_EVENTS]
        codes = sorted(measured[name])
        curves = [("delay_ps", c, b, CELLS_IN_LINE * measured[name][(c, b)] * 1e12) for c, b in codes]
        for coarse in found["steps"]:
            curves += [("iup_ua", coarse, None, found["pump"][coarse][0] * 1e6),
                       ("idn_ua", coarse, None, found["pump"][coarse][1] * 1e6)]
        kept_text = ", ".join(f"{ghz:g} GHz " + (band_text(by_ghz[ghz]) if by_ghz[ghz] else "none")
                              for ghz in SEARCH_GHZ)
        sections.append({"name": name, "vdd": vdd, "temp": temp, "grid": grids[name], "values": values,
                         "curves": curves,
                         "comments": [f"{name}: {vdd:g} V, {temp:g} C on the corner's process and passive scales",
                                      f"line curves of {band_text(codes)}, the codes the search can visit here and "
                                      "every code it keeps at an extreme; pump curves of those coarse steps",
                                      f"the search keeps {kept_text}",
                                      "fine_step_pct on the codes kept here, or else on one code a coarse step, the "
                                      "drift_* levels on this condition's vqlow and vqhigh"]
                                     + ([f"also measured as if kept: {band_text(sorted(also))}"] if also else [])})
        print(f"extreme {name}: {len(codes)} codes measured, the search keeps {kept_text}, cpu {runner.cpu_s:.1f} s")
    return sections


# ----------------------------------------------------------------------------
# measurement run
# ----------------------------------------------------------------------------
def write_params(env, folder, needs="model", path=None, command=None, points=conditions.EXTREMES, also=()):
    """Measures every block at the corner of the run and writes the model parameter file; returns its path.
    needs 'model' adds the supply and temperature conditions of points (the four extremes unless given) and the
    whole-line check, which feeds no parameter. Codes in also are measured at every condition as if the search
    kept them there."""
    if needs not in ("model", "loop"):
        raise BlockError(f"unknown needs '{needs}' (model or loop)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(env, folder)
    vdd = runner.vdd
    grid = np.array([vdd * fraction for fraction in GRID_FRACTIONS])

    levels, bias = bias_table(runner, grid)
    delays = line_cells(runner, grid, bias, step=CELL_STEPS.get(runner.corner, LINE_STEP))
    if needs == "model":
        line_check(runner, grid, delays, levels, bias)
    pump, leak_on, leak_off = pump_curves(runner, grid)
    capacitance = loop_capacitance(runner, levels)
    tau = bias_lag(runner, levels)
    timeout = activity_timeout(runner)
    dropped = canceller_edges(runner)
    found = detector(runner, grid, bias, delays, levels)

    # fine code and drift monitor at the corner, then the extremes
    middle = int(np.argmin(np.abs(grid - levels["vmid"])))
    codes = condition_codes(delays, grid, levels)

    # The loop closes only on the coarse steps the search keeps and on the loop bench's, so only they are swept.
    import pump_charge as charge  # pump_charge.py builds on this module
    kept = charge.swept_coarse(delays, grid, levels, {coarse for coarse, _ in codes.values()})
    charges, carried = charge.records(charge.measure(runner, levels, capacitance, pump, grid, found, kept), pump, grid)
    every = fine_codes(codes.values(), [(coarse, band) for coarse in COARSE_STEPS for band in BANDS])
    fine = fine_step(runner, levels, every, {(c, b): float(delays[c][b][middle]) for c, b in every})
    fine_tau = fine_ramp(runner, levels, codes[SEARCH_GHZ[len(SEARCH_GHZ) // 2]][0])
    monitor = monitor_levels(runner, levels)
    sections = []
    if needs == "model":
        sections = extremes(env, folder, {"delays": delays, "grid": grid, "levels": levels}, points, also)

    # leakage with the pump enabled and idle, as between pulses in the closed loop
    leak = leak_on[worst(COARSE_STEPS, key=lambda coarse: abs(leak_on[coarse][middle]))]
    print("leakage into vctrl at vmid: " + ", ".join(
        f"coarse {c} {leak_on[c][middle] * 1e9:+.3f} nA (pump_en low {leak_off[c][middle] * 1e9:+.3f} nA)"
        for c in COARSE_STEPS))

    values = [("vdd", None, None, vdd), ("vlow", None, None, levels["vlow"]), ("vmid", None, None, levels["vmid"]),
              ("vhigh", None, None, levels["vhigh"]), ("tau_b_ps", None, None, tau * 1e12),
              ("timeout_ns", None, None, timeout * 1e9),
              ("late_offset_ps", None, None, found["late"] * 1e12), ("overlap_ps", None, None, found["overlap"] * 1e12),
              ("tap0_dropped", None, None, dropped)]
    values += [(level, None, None, levels[level]) for level in ("vqlow", "vqhigh")]
    values += [("fine_step_pct", coarse, None, step) for coarse, step in fine.items()]
    values += [("fine_tau_ns", None, None, fine_tau * 1e9)]
    values += [(f"drift_{event}_v", None, None, monitor[event]) for event in MONITOR_EVENTS]
    values += [("c_loop_ff", None, band, capacitance[band] * 1e15) for band in BANDS]
    curves = []
    for coarse in COARSE_STEPS:
        curves += [("delay_ps", coarse, band, CELLS_IN_LINE * delays[coarse][band] * 1e12) for band in BANDS]
    for coarse in COARSE_STEPS:
        curves += [("iup_ua", coarse, None, pump[coarse][0] * 1e6), ("idn_ua", coarse, None, pump[coarse][1] * 1e6)]
    curves.append(("leak_na", None, None, leak * 1e9))
    starts = [("line_start_pct", None, None, [0.0]), ("tap0_start_ps", None, None, [0.0])]
    for coarse in COARSE_STEPS:
        curves += [("pulse_limit_ps", coarse, band, found["limit"][(coarse, band)] * 1e12) for band in BANDS]
    for side in ("early", "late"):
        edges = found[f"window_{side}"]
        for coarse in COARSE_STEPS:
            curves += [(f"window_{side}_ps", coarse, band, np.full(len(grid), edges[(coarse, band)] * 1e12))
                       for band in BANDS]
    for coarse in COARSE_STEPS:
        narrow = [min(found["window_early"][(coarse, band)], found["window_late"][(coarse, band)]) for band in BANDS]
        curves += [("window_ps", coarse, band, np.full(len(grid), narrow[band] * 1e12)) for band in BANDS]

    comments = [f"Halm loop model parameters at {env['SIGNOFF_CORNER']}, generated by benches/loop/blocks.py"
                + (f" ({command})" if command else ""),
                f"corner {env['SIGNOFF_CORNER']} at {vdd} V, schematic cells",
                "delay_ps is 8 cell delays, each cell measured between a driving and a load cell",
                "pulse_limit_ps and the window edges are measured at vmid on the codes the search picks at "
                f"{' and '.join(map(str, DETECTOR_GHZ))} GHz; other codes follow their cell delay",
                "pulse_limit_ps is the cell delay times the measured limit ratio, the window edges are held over the grid",
                "window_early_ps and window_late_ps are the edge offsets (tap 8 early and late) at which window "
                "falls, window_ps the narrower of the two for readers that take one symmetric window",
                "c_loop_ff includes the pump, the bias generator input and the vctrl wire",
                "line_start_pct and tap0_start_ps, the excess delays of the first edges after arm, are not measured "
                "here and are 0",
                "fine_step_pct of a coarse step is the line speed change a fine code at vmid, from chains at fine "
                f"codes {', '.join(map(str, FINE_CODES))} on the codes the search keeps at "
                f"{', '.join(f'{ghz:g}' for ghz in SEARCH_GHZ)} GHz, or band {FINE_BAND}; a higher code is faster",
                f"fine_tau_ns is the starver current's time constant after a fine step from {FINE_RAMP_CODES[0]} to "
                f"{FINE_RAMP_CODES[1]} at vmid, measured here only and used at every condition",
                "drift_*_v are the vctrl levels at which the drift monitor's flags rise (on) and fall (off), from "
                "DC sweeps up and down on this condition's vqlow and vqhigh",
                "charge is the charge in fC that the detector and pump put on the loop capacitor for one comparison "
                "at each of charge_errors (ps, tap 8 late positive), from a transient at vmid with the leakage "
                "between comparisons taken out; iup_ua and idn_ua times the pulse widths are the DC estimate",
                "charge is swept on coarse " + ", ".join(map(str, kept)) + ", the steps the search keeps at "
                + ", ".join(f"{ghz:g}" for ghz in SEARCH_GHZ) + " GHz and the loop bench's"
                + ("; " + ", ".join(carried) if carried else "")]
    comments.append("each condition below holds what was measured at that supply and temperature; every other "
                    "parameter is the corner's own" if sections else
                    "no supply and temperature extremes are measured for this file")
    target = Path(path) if path else folder / "params.txt"
    write_file(target, comments, env["SIGNOFF_CORNER"], grid, values, curves, starts, sections, charges)
    print(f"parameter file: {target}, block measurements at the corner cpu {runner.cpu_s:.1f} s")
    return target


# ----------------------------------------------------------------------------
# loop bench parameter file
# ----------------------------------------------------------------------------
def line_file(env, folder, fractions, comments):
    """Ladder levels and the line curves of every code on a grid of fractions of the supply that spans vlow to
    vhigh, written as a parameter file of those records alone. Returns its path and what was measured, for
    loop_params."""
    runner = Runner(env, folder)
    grid = np.array([runner.vdd * fraction for fraction in fractions])
    levels, bias = bias_table(runner, grid)
    if not (grid[0] < levels["vlow"] and levels["vhigh"] < grid[-1]):
        raise BlockError(f"vlow {levels['vlow']:.4f} V and vhigh {levels['vhigh']:.4f} V lie outside the grid "
                         f"{grid[0]:.4f} to {grid[-1]:.4f} V")
    delays = line_cells(runner, grid, bias)
    values = [("vdd", None, None, runner.vdd)] + [(name, None, None, levels[name]) for name in ("vlow", "vmid", "vhigh")]
    curves = [("delay_ps", coarse, band, CELLS_IN_LINE * delays[coarse][band] * 1e12)
              for coarse in COARSE_STEPS for band in BANDS]
    starts = [("line_start_pct", None, None, [0.0]), ("tap0_start_ps", None, None, [0.0])]
    path = write_file(Path(folder) / "params.txt", comments, env["SIGNOFF_CORNER"], grid, values, curves, starts)
    print(f"parameter file: {path}, ladder levels and line curves, cpu {runner.cpu_s:.1f} s")
    return path, {"runner": runner, "grid": grid, "levels": levels, "bias": bias, "delays": delays}


def loop_params(path, measured, coarse, band, powered=False):
    """The loop bench's block measurements at the corner's own condition, for the step on one code, added to
    the line file at path (whose curves and starts are kept): pump currents, loop capacitance, bias lag,
    activity time-out, canceller, the detector on that code, fine step, fine ramp and drift monitor. With
    powered the bias lag and the charge sweep start from a power-up, where their operating points fail."""
    runner, grid, levels, bias, delays = (measured[name] for name in ("runner", "grid", "levels", "bias", "delays"))
    before = runner.cpu_s
    middle = int(np.argmin(np.abs(grid - levels["vmid"])))

    pump, leak_on, _ = pump_curves(runner, grid)
    capacitance = loop_capacitance(runner, levels)
    tau = bias_lag(runner, levels, powered)
    timeout = activity_timeout(runner)
    dropped = canceller_edges(runner)
    found = detector(runner, grid, bias, delays, levels, codes=[(coarse, band)])
    codes = fine_codes([(coarse, band)], [(c, b) for c in COARSE_STEPS for b in BANDS])
    fine = fine_step(runner, levels, codes, {(c, b): float(delays[c][b][middle]) for c, b in codes})
    fine_tau = fine_ramp(runner, levels, coarse)
    monitor = monitor_levels(runner, levels)
    import pump_charge as charge  # pump_charge.py builds on this module
    charges, carried = charge.records(charge.measure(runner, levels, capacitance, pump, grid, found, [coarse],
                                                     powered=powered), pump, grid)

    # records
    records = read_params(path)
    kept = [(name, record_code(c), record_code(b), x) for (name, c, b), x in records["value"].items()]
    values = kept + [(level, None, None, levels[level]) for level in ("vqlow", "vqhigh")]
    values += [("tau_b_ps", None, None, tau * 1e12), ("timeout_ns", None, None, timeout * 1e9),
               ("late_offset_ps", None, None, found["late"] * 1e12), ("overlap_ps", None, None, found["overlap"] * 1e12),
               ("tap0_dropped", None, None, dropped), ("fine_tau_ns", None, None, fine_tau * 1e9)]
    values += [("fine_step_pct", c, None, step) for c, step in fine.items()]
    values += [(f"drift_{event}_v", None, None, monitor[event]) for event in MONITOR_EVENTS]
    values += [("c_loop_ff", None, b, capacitance[b] * 1e15) for b in BANDS]
    curves = [(name, record_code(c), record_code(b), x) for (name, c, b), x in records["curve"].items()]
    for c in COARSE_STEPS:
        curves += [("iup_ua", c, None, pump[c][0] * 1e6), ("idn_ua", c, None, pump[c][1] * 1e6)]
    curves.append(("leak_na", None, None, leak_on[coarse] * 1e9))
    for c in COARSE_STEPS:
        for b in BANDS:
            curves.append(("pulse_limit_ps", c, b, found["limit"][(c, b)] * 1e12))
            for side in ("early", "late"):
                curves.append((f"window_{side}_ps", c, b, np.full(len(grid), found[f"window_{side}"][(c, b)] * 1e12)))
    starts = [(name, record_code(c), record_code(b), x) for (name, c, b), x in records["start"].items()]
    comments = records["comments"] + [
        f"the blocks below were measured for the step on coarse {coarse} band {band}, at the corner's own condition",
        f"pulse_limit_ps and the window edges are measured at vmid on coarse {coarse} band {band}; other codes "
        "follow their cell delay",
        "c_loop_ff includes the pump, the bias generator input and the vctrl wire; leak_na is that of coarse "
        f"{coarse} with the pump enabled and idle",
        f"fine_step_pct of a coarse step is from chains at vmid on fine codes {', '.join(map(str, FINE_CODES))}, on "
        f"coarse {coarse} band {band} or band {FINE_BAND} of another coarse step; fine_tau_ns is that of coarse {coarse}",
        f"charge is the charge in fC a comparison at each of charge_errors (ps), swept at vmid on coarse {coarse}"
        + ("; " + ", ".join(carried) if carried else "")]
    write_file(path, comments, records["corner"], records["grid"], values, curves, starts, charge=charges)
    print(f"parameter file: {path}, block measurements of the step, cpu {runner.cpu_s - before:.1f} s")
    return Path(path)


def record_code(word):
    return None if word == "*" else word
