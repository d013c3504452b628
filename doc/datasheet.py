# ----------------------------------------------------------------------------
# datasheet.py  Specification tables of the datasheet
# ----------------------------------------------------------------------------
# usage: datasheet.py LIMITS_TOML PENDING VALUES_CSV RUN OUT_RST
import fnmatch
import re
import shlex
import sys
import tomllib
from pathlib import Path

from wire_loads import WireLoadError, margin, read_values

# Source of each bench's figures. A bench missing here stops the generator, so
# that a new bench never appears under the wrong source.
BENCH_SOURCES = {
    "tuning":   "schematic",
    "loop":     "schematic",
    "mismatch": "schematic",
    "offset":   "schematic",
    "noise":    "schematic",
    "supply":   "schematic",
    "gate":     "schematic",
    "model":    "model",
    "logic":    "RTL",
    "flow":     "routed logic",
}

PENDING_KEY = re.compile(r"[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*-]+){0,2}")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def read_limits(path):
    """Corner names and the [[spec]] rows of a limits file, each row with its bounds and corners."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"limits unreadable: {error}") from None

    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")

    rows = []
    for number, spec in enumerate(limits.get("spec", []), start=1):
        name = spec.get("name", f"[[spec]] {number}")
        for key in ("name", "figure"):
            if not isinstance(spec.get(key), str):
                raise DatasheetError(f"{path}: {name} has no {key}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: {name} has neither min nor max")
        bench = spec["figure"].split(".")[0]
        if bench not in BENCH_SOURCES:
            raise DatasheetError(f"{path}: {name} comes from bench {bench}, whose source is not known")
        try:
            low = float(spec["min"]) if "min" in spec else None
            high = float(spec["max"]) if "max" in spec else None
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {name} has a limit that is not a number") from None
        rows.append({"name": spec["name"], "figure": spec["figure"], "min": low, "max": high,
                     "unit": spec.get("unit", ""), "corners": spec.get("corners", corners),
                     "at": spec.get("at", {}), "stretch": bool(spec.get("stretch", False)),
                     "about": spec.get("about", "")})
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return corners, rows


def read_pending(path):
    """Entries of signoff/pending: (key, kind, reason, row pattern or None)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"pending list unreadable: {error}") from None

    entries = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2 or not PENDING_KEY.fullmatch(fields[0]):
            raise DatasheetError(f"{path}:{number}: not a key and a reason")
        key, reason = fields
        parts = key.split(":")
        if len(parts) == 1:
            entries.append((key, "part", reason, None))
        elif parts[1] == "spec":
            entries.append((key, "row", reason, parts[2] if len(parts) == 3 else "*"))
        else:
            entries.append((key, "check", reason, None))
    return entries


def read_run_values(path, rows=None):
    try:
        values = read_values([path], rows)
    except WireLoadError as error:
        raise DatasheetError(str(error)) from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
def row_margin(value, row):
    """Distance to the nearer limit, positive while the row is met."""
    sides = []
    if row["min"] is not None:
        sides.append(margin(value, ("min", row["min"])))
    if row["max"] is not None:
        sides.append(margin(value, ("max", row["max"])))
    return min(sides)


def share_of_limit(distance, row):
    """Margin as a percentage of a one-sided limit; None where that reads oddly
    (two-sided or zero limits, percentages, counts and flags)."""
    if (row["min"] is None) == (row["max"] is None):
        return None
    bound = row["min"] if row["min"] is not None else row["max"]
    if bound == 0 or row["unit"] == "%" or (row["unit"] == "" and bound == int(bound)):
        return None
    return 100 * distance / abs(bound)


def source(row):
    name = BENCH_SOURCES[row["figure"].split(".")[0]]
    settings = ", ".join(f"{key} {value:g}" if isinstance(value, (int, float)) else f"{key} {value}"
                         for key, value in row["at"].items())
    return f"{name}, {settings}" if settings else name


def pending_reason(row, pending):
    reasons = [reason for _, kind, reason, pattern in pending
               if kind == "row" and fnmatch.fnmatchcase(row["name"], pattern)]
    return "; ".join(reasons)


def results(rows, values, pending):
    """One entry a row and corner, in the order of the limits file."""
    known = {row["name"]: row for row in rows}
    for name, corner in values:
        if name not in known:
            raise DatasheetError(f"values.csv has row {name}, which the limits do not define")
        if corner not in known[name]["corners"]:
            raise DatasheetError(f"values.csv has {name} at {corner}, where the row does not run")

    entries = []
    for row in rows:
        reason = pending_reason(row, pending)
        for corner in row["corners"]:
            entry = {"row": row, "corner": corner, "value": values.get((row["name"], corner)),
                     "margin": None, "share": None, "note": reason}
            if entry["value"] is None:
                entry["status"] = "not measured"
                if not reason:
                    entry["note"] = "no value and no entry in signoff/pending"
            else:
                entry["margin"] = row_margin(entry["value"], row)
                entry["share"] = share_of_limit(entry["margin"], row)
                entry["status"] = "met" if entry["margin"] >= 0 else "missed"
            entries.append(entry)
    return entries


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
def escape(text):
    """Text safe in a table cell: no inline markup or link reference."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return with_unit(f"{number(row['min'])} to {number(row['max'])}", row["unit"])
    if row["max"] is not None:
        return with_unit(f"at most {number(row['max'])}", row["unit"])
    return with_unit(f"at least {number(row['min'])}", row["unit"])


def simple_table(header, lines):
    """reStructuredText simple table. The last column is unbounded, so its rule
    stays at the width of its title."""
    cells = [header] + [[escape(str(cell)) for cell in line] for line in lines]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header) - 1)]
    widths.append(len(header[-1]))
    rule = "  ".join("=" * width for width in widths)

    def layout(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, layout(cells[0]), rule] + [layout(line) for line in cells[1:]] + [rule]


def result_table(entries):
    lines, previous = [], (None, None)
    for entry in entries:
        row = entry["row"]
        measured = entry["value"] is not None
        note = "" if (row["name"], entry["note"]) == previous else entry["note"]
        previous = (row["name"], entry["note"])
        lines.append([row["name"], entry["corner"], source(row), limit_text(row),
                      with_unit(number(entry["value"]), row["unit"]) if measured else "none",
                      with_unit(number(entry["margin"]), row["unit"]) if measured else "",
                      f"{entry['share']:.3g} %" if entry["share"] is not None else "",
                      entry["status"], note])
    return simple_table(["Row", "Corner", "Source", "Limit", "Value", "Margin", "Of limit", "Status", "Note"],
                        lines)


def render(rows, entries, pending, run, command, values_path):
    binding = [entry for entry in entries if not entry["row"]["stretch"]]
    stretch = [entry for entry in entries if entry["row"]["stretch"]]
    text = [f".. Generated by doc/datasheet.py from the {run}; do not edit.",
            f"   Command: {command}",
            f"   Values: {values_path}",
            "",
            f"The figures in this section are from the {escape(run)}. A margin is the distance from the value "
            "to the nearer limit, positive where the row is met, in the row's unit. For a one-sided limit "
            "other than zero, in a physical unit or as a ratio, it is also given as a share of the limit.",
            "",
            "Each row of the specification is defined in the next table by the figure it reads "
            "(bench and name).",
            ""]
    text += simple_table(["Row", "Figure", "Description"],
                         [[row["name"], row["figure"], row["about"]] for row in rows])
    text += ["", "The binding rows are listed in the next table, one line for each corner at which they run.", ""]
    text += result_table(binding)
    if stretch:
        text += ["", "The stretch rows in the next table are reported and gate nothing.", ""]
        text += result_table(stretch)
    text += ["", "The rows and parts that are still open are listed in the next table with the reason "
             "that signoff/pending gives.", ""]
    if pending:
        text += simple_table(["Entry", "Kind", "Reason"],
                             [[pattern if kind == "row" else key, kind, reason]
                              for key, kind, reason, pattern in sorted(pending, key=lambda item: item[1] != "row")])
    else:
        text += ["Nothing is pending."]
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 6:
        raise DatasheetError("usage: datasheet.py LIMITS_TOML PENDING VALUES_CSV RUN OUT_RST")
    limits_path, pending_path, values_path, run, out_path = argv[1:]
    if not run.strip():
        raise DatasheetError("RUN must name the sign-off run, for example its commit")

    _, rows = read_limits(limits_path)
    pending = read_pending(pending_path)
    entries = results(rows, read_run_values(values_path, {row["name"] for row in rows}), pending)

    command = shlex.join([Path(argv[0]).as_posix()] + argv[1:])
    Path(out_path).write_text(render(rows, entries, pending, run, command, values_path))
    for entry in entries:
        if entry["status"] != "met":
            print(f"{entry['row']['name']} at {entry['corner']}: {entry['status']}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")
