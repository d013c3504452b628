# ----------------------------------------------------------------------------
# crossings.py  Block and tuning benches at the crossing corners
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "halm.limits.toml"
CONFIG = ROOT / "signoff" / "halm.toml"
CROSSINGS = Path(__file__).resolve().parent / "corners.toml"
NGRUN = ROOT / "scripts" / "ngrun"
BLOCKS = ROOT / "benches" / "blocks"
TUNING = ROOT / "benches" / "tuning"
LOOP = ROOT / "benches" / "loop"

# ----------------------------------------------------------------------------
# log reading
# ----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"([A-Za-z_][\w.]*)\s*=\s*({NUMBER}(?:[ \t]+{NUMBER})*)(?=[\s\"']|$)")
DECIMAL = re.compile(r"\d*\.\d+(?:[eE][-+]?\d+)?")
WORDS = re.compile(r"\b(pass|passed|fail|failed|fails|failure|failures)\b", re.I)

# ngspice echoes model cards, failed measures, the analysis temperature and its
# memory use in the same form as a figure
ANNOTATIONS = {"from", "to", "at", "targ", "trig", "with"}
CHATTER = re.compile(r"^\s*(\.|Doing analysis at|Warning|Note:|meas(ure)?\s|Total |DRAM |Maximum ngspice|"
                     r"Current ngspice|Shared ngspice|Text \(code\)|Stack =|Library pages)", re.I)
SOLVER = re.compile(r"^\s*(Error|Any of the following|Transient solution failed|DC solution failed)")
PROGRESS = re.compile(r"^\s*Reference value\s*:")

# ngspice prints wall-clock seconds under either name in this build, and a
# reset clears the analysis time. scripts/ngrun appends the CPU time itself.
TIMING = re.compile(rf"^\s*Total (analysis|elapsed|CPU) time \(seconds\)\s*=\s*({NUMBER})\s*$")
NGRUN_CPU = re.compile(rf"^ngrun: ngspice took ({NUMBER}) s user and ({NUMBER}) s system CPU time\s*$")


class CrossingError(Exception):
    pass


def figures(text):
    """Every `name = number` of a log as [key, label, value]. The label is the printed text
    before the name, less any earlier pair of its line. The key replaces decimals in the
    label (a supply echoed into a name) and counts repeats, so runs at two corners line up."""
    result = []
    seen = Counter()
    for line in text.splitlines():
        if CHATTER.match(line):
            continue
        done = []
        for match in PAIR.finditer(line):
            if match[1].lower() in ANNOTATIONS:
                continue
            before = line[:match.start(1)]
            for start, end in reversed(done):
                before = before[:start] + before[end:]
            label = " ".join((before + match[1]).split()).strip("\"'")
            base = DECIMAL.sub("#", label)
            seen[base] += 1
            result.append([f"{base} [{seen[base]}]", label, match[2].strip()])
            done.append(match.span())
    return result


def words(text):
    """Lines that carry a pass or fail word, as printed, each once with its count. The
    solver's own error lines are left to the failures."""
    found = Counter(line.strip() for line in text.splitlines()
                    if WORDS.search(line) and not SOLVER.match(line) and not line.lstrip().startswith("."))
    return [line if count == 1 else f"{line} ({count} times)" for line, count in found.items()]


def printed_time(text):
    """The last time printed in the log, as (kind, seconds), or None."""
    found = []
    for line in text.splitlines():
        if match := TIMING.match(line):
            found.append((match[1], float(match[2])))
        elif match := NGRUN_CPU.match(line):
            found.append(("ngrun", float(match[1]) + float(match[2])))
    return found[-1] if found else None


def clean(lines):
    """Messages without the transient progress lines that ngspice writes with carriage returns."""
    parts = [part.strip() for line in lines for part in line.splitlines()]
    return [part[:200] for part in parts if part and not PROGRESS.match(part)]


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
def corner_table(limits=LIMITS, crossings=CROSSINGS):
    with open(limits, "rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(crossings, "rb") as handle:
        extra = tomllib.load(handle)["corner"]
    for corner in extra:
        if corner["name"] in table:
            raise CrossingError(f"crossing {corner['name']} repeats a CI corner")
        if corner.get("nearest") not in table:
            raise CrossingError(f"crossing {corner['name']} names no CI corner as nearest")
        table[corner["name"]] = corner
    return table, [corner["name"] for corner in extra]


def header(corner, pdk):
    params = dict(corner.get("params", {}))
    return "\n".join([f"* {corner['name']}",
                      f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
                      ".option seed=1",
                      f".temp {corner['temp']}",
                      f".param vdd={corner['vdd']}",
                      *[f".param {key}={value}" for key, value in params.items()]]) + "\n"


def column_order(crossings, nearest, table):
    """Each group of crossings followed by the CI corner they share."""
    order = []
    for name in crossings:
        group = table[name]["nearest"]
        if any(table[done].get("nearest") == group for done in order):
            continue
        order += [other for other in crossings if table[other]["nearest"] == group]
        if group in nearest:
            order.append(group)
    return order + [name for name in nearest if name not in order]


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record(bench, corner, log, returncode, messages, cpu_s):
    text = log.read_text(errors="replace") if log.is_file() else None
    status = "ok"
    if text is None:
        status, messages = "failed", messages + [f"no log {log}"]
    elif returncode:
        status = "failed"
    found = figures(text) if text else []
    if status == "ok" and not found:
        status, messages = "failed", messages + ["no name = number figures in the log"]
    return {"bench": bench, "corner": corner, "status": status, "messages": messages,
            "log": str(log), "cpu_s": round(cpu_s, 1), "printed": printed_time(text or ""),
            "figures": found, "words": words(text or "")}


def reread(entry):
    """A saved run with its figures and words read again from its log, by this parser."""
    log = Path(entry["log"])
    if entry["status"] == "not run" or not log.is_file():
        return entry
    text = log.read_text(errors="replace")
    entry = dict(entry, figures=figures(text), words=words(text), printed=printed_time(text))
    if entry["status"] == "ok" and not entry["figures"]:
        entry["status"] = "failed"
        entry["messages"] = entry["messages"] + ["no name = number figures in the log"]
    return entry


def run_block(deck, corner, out):
    bench = deck.stem
    folder = out / "blocks"
    before = children_cpu()
    done = subprocess.run([str(NGRUN), corner, str(deck.relative_to(ROOT))], cwd=ROOT, text=True,
                          env=dict(os.environ, NGRUN_DIR=str(folder)), capture_output=True)
    messages = clean(done.stderr.splitlines())
    return record(bench, corner, folder / f"{bench}-{corner}-w1" / "run.log", done.returncode, messages,
                  children_cpu() - before)


def bench_entry(name, config=None):
    """The cell path pattern and the [[bench]] entry of a command bench in the sign-off configuration."""
    config = config or CONFIG
    with open(config, "rb") as handle:
        loaded = tomllib.load(handle)
    found = [bench for bench in loaded.get("bench", []) if bench.get("name") == name]
    if not found or "command" not in found[0] or not found[0].get("cell"):
        raise CrossingError(f"no command bench {name} with cells in {config}")
    return loaded["library"]["schematic"], found[0]


def bench_cells(name, config=None):
    pattern, entry = bench_entry(name, config)
    return [ROOT / pattern.format(cell=cell) for cell in entry["cell"]]


def command_environment(name, corner, folder, pdk):
    """Corner header, cell netlist, start-up file and the variables that signoff gives a command bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, pdk))
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n" + "\n".join(
        f"* {path.stem}\n{path.read_text()}" for path in bench_cells(name)))
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    params = corner.get("params", {})
    told = {"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "seed": "", "dir": folder, "netlist": folder / "cells.spice", "header": folder / "header.spice",
            **params}
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="asap7", OPENBLAS_NUM_THREADS="1",
                **{f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()})


def run_command(name, corner, folder, env, launcher, arguments):
    log = folder / "command.log"
    before = children_cpu()
    with open(log, "w") as handle:
        done = subprocess.run([sys.executable, "-c", launcher, *arguments], cwd=ROOT, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    messages = [line.strip() for line in text.splitlines()
                if re.search(r"failed|stopped|Traceback|no DC operating point", line)]
    return record(name, corner["name"], log, done.returncode, messages, children_cpu() - before)


def run_tuning(corner, out, pdk):
    """The tuning bench given what signoff would give it at this corner, one ngspice at a time."""
    folder = (out / "tuning" / corner["name"]).resolve()
    env = command_environment("tuning", corner, folder, pdk)

    # The bench starts two ngspice runs side by side. The crossings hold to one.
    launcher = ("import sys; sys.path.insert(0, sys.argv[1]); import tuning; tuning.PARALLEL = 1\n"
                "try:\n    tuning.main()\nexcept tuning.TuningError as error:\n"
                "    print(f'tuning bench failed: {error}', file=sys.stderr); sys.exit(1)\n")
    return run_command("tuning", corner, folder, env, launcher, [str(TUNING)])


def run_loop(corner, out, pdk):
    """The transistor loop (loop.py loop) at this corner, its block measurements one ngspice at a time."""
    folder = (out / "loop" / corner["name"]).resolve()
    env = command_environment("loop", corner, folder, pdk)
    _, entry = bench_entry("loop")
    if entry["command"].split()[-2:] != ["benches/loop/loop.py", "loop"]:
        raise CrossingError(f"bench loop runs '{entry['command']}', not benches/loop/loop.py loop")

    # blocks.py takes its ngspice slots at import, so both are replaced before loop.py is loaded
    launcher = ("import sys, runpy, threading; sys.path.insert(0, sys.argv[1]); import blocks\n"
                "blocks.PARALLEL = 1; blocks.NGSPICE_SLOTS = threading.BoundedSemaphore(1)\n"
                "sys.argv = [sys.argv[2], 'loop']; runpy.run_path(sys.argv[0], run_name='__main__')\n")
    return run_command("loop", corner, folder, env, launcher, [str(LOOP), str(LOOP / "loop.py")])


# ----------------------------------------------------------------------------
# summary
# ----------------------------------------------------------------------------
def collect(records, order):
    """Benches, each with its runs by corner and its figures by key, in first-printed order."""
    benches = {}
    for entry in records:
        bench = benches.setdefault(entry["bench"], {"runs": {}, "keys": {}})
        bench["runs"][entry["corner"]] = entry
    for bench in benches.values():
        for corner in order:
            for key, label, _ in bench["runs"].get(corner, {}).get("figures", []):
                bench["keys"].setdefault(key, label)

        # repeated names keep their count
        repeats = Counter(key.rsplit(" [", 1)[0] for key in bench["keys"])
        for key, label in bench["keys"].items():
            if repeats[key.rsplit(" [", 1)[0]] > 1:
                bench["keys"][key] = f"{label} [{key.rsplit(' [', 1)[1]}"
    return benches


def cell(run, key):
    """A figure as printed, or why there is none."""
    if run is None or run["status"] == "not run":
        return "not run"
    value = {entry[0]: entry[2] for entry in run["figures"]}.get(key)
    if value is not None:
        return value if run["status"] == "ok" else f"{value} (run failed)"
    return "failed" if run["status"] != "ok" else "missing"


def time_cell(run):
    """The time the run printed, with its ngspice name, or none."""
    found = run.get("printed")
    return f"{found[1]:.1f} ({found[0]})" if found else "none"


def table(rows, head):
    widths = [max(len(str(row[index])) for row in [head] + rows) for index in range(len(head))]
    lines = ["| " + " | ".join(str(text).ljust(width) for text, width in zip(row, widths)) + " |"
             for row in [head] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def summary(records, order, table_of_corners):
    benches = collect(records, order)
    lines = ["# Crossing corners", ""]
    lines += table([[name, table_of_corners[name]["process"], table_of_corners[name]["vdd"],
                     table_of_corners[name]["temp"],
                     table_of_corners[name].get("params", {}).get("res_scale"),
                     table_of_corners[name].get("params", {}).get("cap_scale"),
                     table_of_corners[name].get("nearest", "CI")] for name in order],
                   ["corner", "process", "vdd", "temp", "res_scale", "cap_scale", "nearest"])

    lines += ["", "# Runs", ""]
    rows, missing = [], []
    for name, bench in benches.items():
        for corner in order:
            run = bench["runs"].get(corner)
            if run is None:
                rows.append([name, corner, "not run", "", "", ""])
                continue
            rows.append([name, corner, run["status"], run["cpu_s"], time_cell(run), run["log"]])
            absent = [label for key, label in bench["keys"].items() if cell(run, key) == "missing"]
            missing += [[name, corner, label] for label in absent]
    lines += table(rows, ["bench", "corner", "status", "cpu_s", "printed_s", "log"])

    lines += ["", "# Failures and messages", ""]
    found = [f"- {entry['bench']} at {entry['corner']}: {message}" for entry in records for message in clean(entry["messages"])]
    lines += found or ["none"]

    lines += ["", "# Missing figures", ""]
    lines += table(missing, ["bench", "corner", "figure"]) if missing else ["none"]

    lines += ["", "# Pass and fail words as printed", ""]
    printed = [f"- {entry['bench']} at {entry['corner']}: {line}" for entry in records for line in entry["words"]]
    lines += printed or ["none"]

    for name, bench in benches.items():
        lines += ["", f"# {name}", ""]
        rows = [[label] + [cell(bench["runs"].get(corner), key) for corner in order]
                for key, label in bench["keys"].items()]
        lines += table(rows, ["figure"] + order) if rows else ["no figures"]

    total = sum(entry["cpu_s"] for entry in records)
    lines += ["", f"cpu_s = {total:.1f}"]
    return "\n".join(lines) + "\n"


def values_csv(records):
    rows = ["bench,corner,status,key,label,value"]
    for entry in records:
        for key, label, value in entry["figures"]:
            rows.append(",".join(f'"{text}"' for text in
                                 (entry["bench"], entry["corner"], entry["status"], key, label, value)))
    return "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="block and tuning benches at the crossing corners")
    parser.add_argument("--corners", nargs="*", help="crossings to run (default: every one in corners.toml)")
    parser.add_argument("--nearest", nargs="*", help="CI corners to run beside them (default: their nearest)")
    parser.add_argument("--decks", nargs="*", help="block benches to run (default: all, none if empty)")
    parser.add_argument("--no-tuning", action="store_true", help="leave the tuning bench out")
    parser.add_argument("--summary", action="store_true", help="rewrite the summary from the saved runs")
    parser.add_argument("--resume", action="store_true", help="skip the runs already saved")
    parser.add_argument("--loops", action="store_true",
                        help="run the transistor loop bench alone (CI corners only if --nearest names them)")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)

    table_of_corners, known = corner_table()
    crossings = known if args.corners is None else args.corners
    for name in crossings:
        if name not in known:
            raise CrossingError(f"no crossing {name} in {CROSSINGS}")
    if args.nearest is not None:
        nearest = args.nearest
    elif args.loops:
        nearest = []
    else:
        nearest = list(dict.fromkeys(table_of_corners[name]["nearest"] for name in crossings))
    for name in nearest:
        if name not in table_of_corners or name in known:
            raise CrossingError(f"no CI corner {name} in {LIMITS}")
    order = column_order(crossings, nearest, table_of_corners)
    out = (ROOT / args.out).resolve()
    saved = out / "runs"
    saved.mkdir(parents=True, exist_ok=True)

    # --decks with no names runs the tuning bench alone
    if args.loops:
        decks = []
    elif args.decks is None:
        decks = sorted(BLOCKS.glob("*_tb.sp"))
    else:
        decks = [BLOCKS / f"{name}.sp" for name in args.decks]
    for deck in decks:
        if not deck.is_file():
            raise CrossingError(f"no bench {deck}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CrossingError("PDK_ROOT unset")

    # crossings first, then the CI corners beside them
    if not args.summary:
        for corner in crossings + [name for name in nearest if name not in crossings]:
            if args.loops:
                runs = [("loop", lambda: run_loop(table_of_corners[corner], out, pdk))]
            elif args.no_tuning:
                runs = []
            else:
                runs = [("tuning", lambda: run_tuning(table_of_corners[corner], out, pdk))]
            runs += [(deck.stem, lambda deck=deck: run_block(deck, corner, out)) for deck in decks]
            for bench, run in runs:
                if args.resume and (saved / f"{bench}-{corner}.json").is_file():
                    continue
                entry = run()
                (saved / f"{entry['bench']}-{corner}.json").write_text(json.dumps(entry, indent=1))
                print(f"{entry['bench']:28s} {corner:11s} {entry['status']:7s} {entry['cpu_s']:8.1f} s", flush=True)

    if args.loops:
        wanted = {"loop"}
    else:
        wanted = {deck.stem for deck in decks} | (set() if args.no_tuning else {"tuning"})
    records = []
    for path in sorted(saved.glob("*.json")):
        entry = json.loads(path.read_text())
        if entry["bench"] in wanted and entry["corner"] in order:
            records.append(reread(entry))
    found = {(entry["bench"], entry["corner"]) for entry in records}
    for bench in sorted(wanted):
        for corner in order:
            if (bench, corner) not in found:
                records.append({"bench": bench, "corner": corner, "status": "not run", "messages": ["no saved run"],
                                "log": "", "cpu_s": 0.0, "figures": [], "words": []})
    records.sort(key=lambda entry: (entry["bench"], order.index(entry["corner"])))

    (out / "summary.md").write_text(summary(records, order, table_of_corners))
    (out / "values.csv").write_text(values_csv(records))
    failed = [entry for entry in records if entry["status"] != "ok"]
    print(f"summary: {out / 'summary.md'}")
    print(f"runs = {len(records)}")
    print(f"failed_runs = {len(failed)}")
    print(f"cpu_s = {sum(entry['cpu_s'] for entry in records):.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
