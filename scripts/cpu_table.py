# ----------------------------------------------------------------------------
# cpu_table.py  CPU time of every bench run of a sign-off run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

LOGS = ("command.log", "run.log")
CPU = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)


class TableError(Exception):
    pass


def bench_cpu(folder):
    """{run folder relative to folder: CPU seconds, or None where the log printed none}, from the last
    cpu_s line of each bench log below folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no sign-off run folder {folder}")
    found = {}
    # a bench log lies in spec/BENCH/CORNER; a planted fault's rerun nests such a folder under faults/
    for log in sorted(path for name in LOGS for path in folder.rglob(name) if path.parent.parent.parent.name == "spec"):
        printed = CPU.findall(log.read_text(errors="replace"))
        where = str(log.parent.relative_to(folder))
        if where in found:
            raise TableError(f"{where} holds more than one bench log")
        if not printed:
            found[where] = None
            continue
        try:
            found[where] = float(printed[-1])
        except ValueError:
            raise TableError(f"{log}: cpu_s = {printed[-1]} is not a number") from None
        if found[where] < 0:
            raise TableError(f"{log}: negative cpu_s {printed[-1]}")
    if not found:
        raise TableError(f"no bench log ({' or '.join(LOGS)}) below {folder}")
    return found


def table(found, budget_minutes):
    width = max(len(where) for where in found)
    lines = [f"{'run':<{width}}  CPU-minutes"]
    for where, seconds in sorted(found.items()):
        lines.append(f"{where:<{width}}  " + (f"{seconds / 60:11.2f}" if seconds is not None else "not printed"))
    total = sum(seconds for seconds in found.values() if seconds is not None)
    missing = sum(seconds is None for seconds in found.values())
    lines.append(f"{'benches':<{width}}  {total / 60:11.2f} of a budget of {budget_minutes:g} for the whole of CI"
                 + (f", {missing} run{'s' if missing > 1 else ''} printed no cpu_s" if missing else ""))
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py RUN_FOLDER BUDGET_MINUTES")
        return 2
    try:
        budget = float(argv[1])
        print(table(bench_cpu(argv[0]), budget)[0])
    except (TableError, ValueError) as error:
        print(f"cpu_table: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
