# ----------------------------------------------------------------------------
# test_crossings.py  Log reading and summary of the crossing runs
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "crossings"))
import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

LOG = """\
  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vlow = 0.2394
preset_settle_vmid_from_0.665 = 5.75857E-09
delay_rise_ps       =  1.234000e+01
pin_charge          = -2.500000e-16 from=  3.600000e-10 to=  6.800000e-10
preset level 0.5 of vdd from 0 V error_mv = 1.25 release_step_mv = -0.4
span_v = 0.2128 0.4522
final = 0.36
final = 0.35
meas tran late failed!
 meas tran rise_first when v(clk_out)=vexprint1 rise=1 from=1.8e-08 failed!
Total analysis time (seconds) = 0.37
Total DRAM available = 24103.863 MB.
Stack = 0 bytes.
"charge_cycles_fc = 0.85 0.87"
"""


# ----------------------------------------------------------------------------
# log reading
# ----------------------------------------------------------------------------
def test_figures_as_printed():
    found = {label: value for _, label, value in crossings.figures(LOG)}
    assert found["vlow"] == "0.2394"
    assert found["delay_rise_ps"] == "1.234000e+01"
    assert found["pin_charge"] == "-2.500000e-16"
    assert found["preset level 0.5 of vdd from 0 V error_mv"] == "1.25"
    assert found["preset level 0.5 of vdd from 0 V release_step_mv"] == "-0.4"
    assert found["span_v"] == "0.2128 0.4522"
    assert found["charge_cycles_fc"] == "0.85 0.87"


def test_echoed_cards_and_measure_bounds_are_no_figures():
    names = {label.split()[-1] for _, label, _ in crossings.figures(LOG)}
    assert not names & {"type", "version", "TEMP", "TNOM", "from", "to", "time", "rise", "available", "Stack"}
    assert len(crossings.figures(LOG)) == 10


def test_keys_line_up_across_supplies_and_repeats():
    cold = crossings.figures(LOG)
    hot = crossings.figures(LOG.replace("from_0.665", "from_0.735"))
    assert [key for key, _, _ in cold] == [key for key, _, _ in hot]
    keys = [key for key, _, _ in cold]
    assert "final [1]" in keys and "final [2]" in keys
    values = {key: value for key, _, value in cold}
    assert (values["final [1]"], values["final [2]"]) == ("0.36", "0.35")


def test_fail_words_kept_as_printed():
    assert crossings.words(LOG)[0] == "meas tran late failed!"
    assert crossings.words(LOG + "meas tran late failed!\nError: Transient op failed\n")[0] == \
        "meas tran late failed! (2 times)"
    assert crossings.words("compliance_failures = 0\n") == []


@pytest.mark.parametrize("first, second", [("analysis", "elapsed"), ("elapsed", "analysis")])
def test_the_last_printed_time_is_kept(first, second):
    text = f"Total {first} time (seconds) = 0.687001\n\nTotal {second} time (seconds) = 12.5 \n"
    assert crossings.printed_time(LOG + text) == (second, 12.5)
    assert crossings.printed_time(LOG) == ("analysis", 0.37)


def test_the_cpu_time_of_ngrun_comes_last_and_adds_up():
    text = LOG + "Total elapsed time (seconds) = 80.2 \nngrun: ngspice took 61.250 s user and 2.125 s system CPU time\n"
    assert crossings.printed_time(text) == ("ngrun", 63.375)


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = soon\n",
                                  "Total elapsed time: 0.700 seconds.\n", "rusage time\n",
                                  "ngrun: ngspice took 61.2 s user CPU time\n"])
def test_a_missing_or_garbled_time_is_none(text):
    assert crossings.printed_time(text) is None


# ----------------------------------------------------------------------------
# runs and summary
# ----------------------------------------------------------------------------
def run_of(tmp_path, corner, text, returncode=0):
    log = tmp_path / f"{corner}.log"
    if text is not None:
        log.write_text(text)
    return crossings.record("bench_tb", corner, log, returncode, [], 1.0)


TABLE = {"ss": {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 105},
         "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40, "nearest": "ss"}}


@pytest.mark.parametrize("first, second", [("ss_cold", "ss"), ("ss", "ss_cold")])
def test_a_figure_absent_at_one_corner_is_missing(tmp_path, first, second):
    records = [run_of(tmp_path, first, "alpha = 1\nbeta = 2\n"), run_of(tmp_path, second, "alpha = 3\n")]
    benches = crossings.collect(records, ["ss_cold", "ss"])
    runs = benches["bench_tb"]["runs"]
    assert crossings.cell(runs[first], "beta [1]") == "2"
    assert crossings.cell(runs[second], "beta [1]") == "missing"
    text = crossings.summary(records, ["ss_cold", "ss"], TABLE)
    assert f"| bench_tb | {second}" in text.split("# Missing figures")[1].split("#")[0]


def test_failed_run_is_listed_and_never_a_value(tmp_path):
    failed = run_of(tmp_path, "ss_cold", "alpha = 1\n", returncode=1)
    assert failed["status"] == "failed"
    assert crossings.cell(failed, "alpha [1]") == "1 (run failed)"
    assert crossings.cell(failed, "beta [1]") == "failed"


def test_runs_table_shows_the_printed_time(tmp_path):
    timed = run_of(tmp_path, "ss_cold", "alpha = 1\nTotal elapsed time (seconds) = 61.43 \n")
    silent = run_of(tmp_path, "ss", "alpha = 2\n")
    assert timed["printed"] == ("elapsed", 61.43) and silent["printed"] is None
    runs = crossings.summary([timed, silent], ["ss_cold", "ss"], TABLE).split("# Runs")[1].split("#")[0]
    assert "| 61.4 (elapsed) |" in runs
    assert [line.split("|")[5].strip() for line in runs.splitlines() if "| bench_tb | ss " in line] == ["none"]


def test_missing_or_garbled_log_fails(tmp_path):
    assert run_of(tmp_path, "ss", None)["status"] == "failed"
    garbled = run_of(tmp_path, "ss_cold", "Circuit: deck\n\x00\x01 no figures here\n")
    assert garbled["status"] == "failed"
    assert "no name = number figures" in garbled["messages"][0]


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}
"""


def test_corner_table_and_order(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "corners.toml").write_text(
        '[[corner]]\nname = "tt_rc_high"\nnearest = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n'
        '[[corner]]\nname = "tt_rc_low"\nnearest = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n')
    table, known = crossings.corner_table(tmp_path / "limits.toml", tmp_path / "corners.toml")
    assert known == ["tt_rc_high", "tt_rc_low"]
    assert crossings.column_order(known, ["tt"], table) == ["tt_rc_high", "tt_rc_low", "tt"]
    assert ".temp 25" in crossings.header(table["tt_rc_low"], "/pdk")


@pytest.mark.parametrize("body", ['name = "tt"\nnearest = "tt"', 'name = "tt_cold"\nnearest = "nokit"'])
def test_bad_crossing_table_fails(tmp_path, body):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "corners.toml").write_text(f'[[corner]]\n{body}\nprocess = "tt"\nvdd = 0.7\ntemp = -40\n')
    with pytest.raises(CrossingError):
        crossings.corner_table(tmp_path / "limits.toml", tmp_path / "corners.toml")


def test_the_shipped_table_holds_the_four_crossings():
    table, known = crossings.corner_table()
    assert known == ["ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low"]
    assert (table["ss_cold"]["process"], table["ss_cold"]["temp"], table["ss_cold"]["vdd"]) == ("ss", -40, 0.665)
    assert (table["ff_hot"]["process"], table["ff_hot"]["temp"], table["ff_hot"]["vdd"]) == ("ff", 105, 0.665)
    assert table["tt_rc_high"]["params"]["res_scale"] == table["tt_rc_high"]["params"]["cap_scale"] == 1.2
    assert table["tt_rc_low"]["params"]["res_scale"] == table["tt_rc_low"]["params"]["cap_scale"] == 0.8


def test_progress_lines_leave_the_messages():
    stderr = [" Reference value :  0.00000e+00", " Reference value :  6.1e-11",
              "doAnalyses: TRAN:  Timestep too small; time = 6.4e-09", "tran simulation(s) aborted"]
    assert crossings.clean(stderr) == ["doAnalyses: TRAN:  Timestep too small; time = 6.4e-09",
                                       "tran simulation(s) aborted"]


def test_saved_run_is_read_again_from_its_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total DRAM available = 24103.863 MB.\n")
    entry = {"bench": "bench_tb", "corner": "ss", "status": "ok", "messages": [], "log": str(log),
             "cpu_s": 1.0, "figures": [["stale [1]", "stale", "1"]], "words": []}
    again = crossings.reread(entry)
    assert again["figures"] == [] and again["status"] == "failed"
    log.write_text("alpha = -2\nTotal analysis time (seconds) = 4.5\n")
    again = crossings.reread(entry)
    assert again["figures"] == [["alpha [1]", "alpha", "-2"]]
    assert again["printed"] == ("analysis", 4.5)


def test_decks_given_no_names_leave_the_block_benches_out(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert crossings.main(["--summary", "--corners", "--nearest", "tt", "--decks", "--out", str(tmp_path)]) == 1
    runs = (tmp_path / "summary.md").read_text().split("# Runs")[1].split("# Failures")[0]
    assert [line.split("|")[1].strip() for line in runs.splitlines()[4:] if line.startswith("|")] == ["tuning"]
    crossings.main(["--summary", "--corners", "--nearest", "tt", "--no-tuning", "--decks", "preset_tb",
                    "--out", str(tmp_path)])
    runs = (tmp_path / "summary.md").read_text().split("# Runs")[1].split("# Failures")[0]
    assert [line.split("|")[1].strip() for line in runs.splitlines()[4:] if line.startswith("|")] == ["preset_tb"]


def test_ngrun_adds_the_corner_header_and_the_cpu_time(tmp_path):
    """A plain deck with no header of its own gets the corner's, and its log ends with ngspice's CPU time."""
    environment = dict(os.environ, NGRUN_DIR=str(tmp_path), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run([str(crossings.NGRUN), "tt", "tests/cases/ngrun_divider.sp"], cwd=crossings.ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "ngrun_divider-tt-w1"
    assert (folder / "deck.sp").read_text().splitlines()[1] == ".include header.spice"
    log = (folder / "run.log").read_text()
    assert float(re.search(r"^v\(mid\) = (\S+)$", log, re.MULTILINE)[1]) == pytest.approx(0.35, rel=1e-6)
    assert crossings.printed_time(log)[0] == "ngrun"


# ----------------------------------------------------------------------------
# command benches
# ----------------------------------------------------------------------------
CONFIG = """\
[library]
schematic = "spice/{cell}.sp"

[[bench]]
name    = "loop"
cell    = ["delay_cell", "bias_generator"]
command = "/usr/bin/python3 benches/loop/loop.py loop"

[[bench]]
name    = "flow"
command = "bash flow/run"
"""


def test_command_bench_cells_come_from_the_configuration(tmp_path):
    (tmp_path / "halm.toml").write_text(CONFIG)
    pattern, entry = crossings.bench_entry("loop", tmp_path / "halm.toml")
    assert pattern == "spice/{cell}.sp" and entry["command"].endswith("loop.py loop")
    assert crossings.bench_cells("loop", tmp_path / "halm.toml") == [
        crossings.ROOT / "spice" / "delay_cell.sp", crossings.ROOT / "spice" / "bias_generator.sp"]
    shipped = [path.name for path in crossings.bench_cells("loop")]
    assert len(shipped) == 13 and shipped[0] == "reference_receiver.sp" and "drift_monitor.sp" in shipped


@pytest.mark.parametrize("name", ["flow", "nokit", "bench"])
def test_a_bench_without_command_or_cells_fails(tmp_path, name):
    (tmp_path / "halm.toml").write_text(CONFIG)
    with pytest.raises(CrossingError):
        crossings.bench_cells(name, tmp_path / "halm.toml")


def test_command_environment_is_the_crossing(tmp_path):
    table, _ = crossings.corner_table()
    env = crossings.command_environment("loop", table["ss_cold"], tmp_path / "run", "/pdk")
    assert (env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == \
        ("ss_cold", "ss", "0.665", "-40")
    assert (env["SIGNOFF_RES_SCALE"], env["SIGNOFF_CAP_SCALE"], env["SIGNOFF_WIRE_SCALE"]) == ("1.2", "1.2", "1.0")
    assert env["SIGNOFF_DIR"] == str(tmp_path / "run") and env["SPICE_USERINIT_DIR"] == str(tmp_path / "run")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    assert "7nm_SS.pm" in header and ".temp -40" in header and ".param vdd=0.665" in header
    cells = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    assert ".subckt delay_cell" in cells and ".subckt drift_monitor" in cells
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_command_environment_of_an_unknown_bench_fails(tmp_path):
    table, _ = crossings.corner_table()
    with pytest.raises(CrossingError):
        crossings.command_environment("nokit", table["ff_hot"], tmp_path / "run", "/pdk")


def test_command_run_keeps_figures_and_stops(tmp_path):
    corner = {"name": "ff_hot"}
    done = crossings.run_command("loop", corner, tmp_path, dict(os.environ),
                                 "print('coarse = 2'); print('locked = 1')", [])
    assert done["status"] == "ok" and [entry[1:] for entry in done["figures"]] == [["coarse", "2"], ["locked", "1"]]
    stopped = crossings.run_command("loop", corner, tmp_path, dict(os.environ),
                                    "import sys; print('coarse = 2'); print('loop bench stopped: no lock'); "
                                    "sys.exit(1)", [])
    assert stopped["status"] == "failed" and stopped["messages"] == ["loop bench stopped: no lock"]
    silent = crossings.run_command("loop", corner, tmp_path, dict(os.environ), "print('nothing measured')", [])
    assert silent["status"] == "failed"


LOOP_BLOCKS = """\
import threading
PARALLEL = 2
NGSPICE_SLOTS = threading.BoundedSemaphore(PARALLEL)
"""
LOOP_SCRIPT = """\
import os, sys
sys.path.insert(0, os.path.dirname(__file__))
import blocks
print(f"parallel = {blocks.PARALLEL}")
print(f"slots = {blocks.NGSPICE_SLOTS._value}")
print(f"mode_{sys.argv[1]} = 1")
print(f"corner_temp = {os.environ['SIGNOFF_TEMP']}")
"""


def test_loop_runs_with_one_ngspice_at_the_crossing(tmp_path, monkeypatch):
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "blocks.py").write_text(LOOP_BLOCKS)
    (tmp_path / "loop" / "loop.py").write_text(LOOP_SCRIPT)
    monkeypatch.setattr(crossings, "LOOP", tmp_path / "loop")
    table, _ = crossings.corner_table()
    done = crossings.run_loop(table["ff_hot"], tmp_path / "out", "/pdk")
    assert done["status"] == "ok", done["messages"]
    assert {entry[1]: entry[2] for entry in done["figures"]} == {
        "parallel": "1", "slots": "1", "mode_loop": "1", "corner_temp": "105"}
    assert done["log"] == str(tmp_path / "out" / "loop" / "ff_hot" / "command.log")


def test_loop_run_of_another_command_fails(tmp_path, monkeypatch):
    (tmp_path / "halm.toml").write_text(CONFIG.replace("loop.py loop", "loop.py model"))
    monkeypatch.setattr(crossings, "CONFIG", tmp_path / "halm.toml")
    table, _ = crossings.corner_table()
    with pytest.raises(CrossingError):
        crossings.run_loop(table["ss_cold"], tmp_path / "out", "/pdk")


def test_loops_summary_holds_the_loop_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert crossings.main(["--summary", "--loops", "--corners", "ss_cold", "ff_hot", "--out", str(tmp_path)]) == 1
    runs = (tmp_path / "summary.md").read_text().split("# Runs")[1].split("# Failures")[0]
    rows = [[cell.strip() for cell in line.split("|")[1:4]] for line in runs.splitlines()[4:] if line.startswith("|")]
    assert rows == [["loop", "ss_cold", "not run"], ["loop", "ff_hot", "not run"]]
