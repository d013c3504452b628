# ----------------------------------------------------------------------------
# model_bench.py  Block measurements, then the loop model at one corner
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "halm_model"
FIGURES = {
    "grid": ["false_locks", "grid_points", "lock_time_us", "model_cycles_per_cpu_s"],
    "bandwidth": ["bandwidth_mhz", "loop_gain_min", "loop_gain_max"],
    "loss": ["loss_hold_periods", "loss_min_pulse_pct"],
    "drift": ["drift_restarts", "drift_margin_pct", "drift_fine_steps_max"],
    "restart": ["restart_out_en_falls", "restart_relock_us", "restart_cal_fail"],
}
DRIFT_LINES = ("drift condition", "drift run", "drift fine steps", "drift worst run", "drift trace")
LOSS_GHZ = {"tt": 1.2, "ss": 0.8, "ff": 1.2}   # reference of the loss cases at each corner
CPU_LINE = 7                                  # CPU-minutes a corner in the CI budget


class BenchError(Exception):
    pass




def child(command, log):
    """Runs one command to a log file; returns (exit code, its text, its CPU seconds)."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def model_figures(text, names):
    """The model's own 'name = value' lines, passed on as printed, and the model's words on each figure it
    left out; a figure printed twice or not as a number is an error."""
    found, missing = {}, {}
    for name in names:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(matches) > 1:
            raise BenchError(f"the model printed {name} {len(matches)} times")
        if not matches:
            said = re.findall(rf"(?m)^{name}\b.*$", text)
            missing[name] = said[-1].strip() if said else "nothing"
            continue
        try:
            float(matches[0])
        except ValueError:
            raise BenchError(f"the model printed {name} = {matches[0]}, not a number") from None
        found[name] = matches[0]
    return found, missing


def loss_timeouts(text):
    """Activity time-outs (ns) with the reference held high and held low, from the activity detector's log."""
    try:
        found = blocks.figures(text, ["last_high", "lost_high", "last_low", "lost_low"])
    except blocks.BlockError as error:
        raise BenchError(f"activity log: {error}") from None
    high = found["lost_high"] - found["last_high"]
    low = found["lost_low"] - found["last_low"]
    if high <= 0 or low <= 0:
        raise BenchError("activity log: ref_lost rose before the last reference edge")
    return high * 1e9, low * 1e9


def loss_options(folder, corner):
    if corner not in LOSS_GHZ:
        raise BenchError(f"no loss-case reference for corner {corner}")
    log = Path(folder) / "activity.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"no activity log: {error}") from None
    high, low = loss_timeouts(text)
    return ["--ref-ghz", f"{LOSS_GHZ[corner]}", "--timeout-high-ns", f"{high:.5f}", "--timeout-low-ns", f"{low:.5f}"]


def run_model(folder, params, corner):
    code, text, build_cpu = child(["make", "-s", "model"], folder / "model_build.log")
    if code:
        raise BenchError(f"make model failed with exit code {code}, see {folder / 'model_build.log'}")
    if not MODEL.is_file():
        raise BenchError(f"make model left no {MODEL}")
    print(f"model build: make -s model, cpu {build_cpu:.1f} s (not counted in cpu_s)")

    options = {"loss": loss_options(folder, corner), "drift": ["--trace", str(folder / "drift_trace.txt")]}
    figures, missing = {}, {}
    for mode, names in FIGURES.items():
        log = folder / f"model_{mode}.log"
        code, text, cpu = child([str(MODEL), mode, str(params)] + options.get(mode, []), log)
        print(f"model: halm_model {mode} {params.name}, exit code {code}, cpu {cpu:.1f} s, log {log.name}")
        if code:
            raise BenchError(f"halm_model {mode} failed with exit code {code}: "
                             + " | ".join(text.strip().split("\n")[-3:]))
        if mode == "loss":
            print("\n".join(line for line in text.split("\n") if line.startswith("loss case")))
        if mode == "drift":
            print("\n".join(line for line in text.split("\n") if line.startswith(DRIFT_LINES)))
        printed, left_out = model_figures(text, names)
        figures.update(printed)
        missing.update(left_out)
    return figures, missing, build_cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    arguments = sys.argv[2:] if argv is None else argv
    if arguments:
        print(f"model bench: no options are taken ({' '.join(arguments)})")
        return 2
    try:
        env = blocks.environment("model")
        folder = Path(env["SIGNOFF_DIR"])
        print(f"model bench at {env['SIGNOFF_CORNER']}: block measurements from {env['SIGNOFF_NETLIST']}")

        params = blocks.write_params(env, folder, "model")
        figures, missing, build_cpu = run_model(folder, params, env["SIGNOFF_CORNER"])
    except (BenchError, blocks.BlockError) as error:
        print(f"model bench stopped: {error}")
        return 1

    # A figure the model left out is not printed, so its row fails as not measured.
    for name, said in missing.items():
        print(f"the model gave no {name} (it printed: {said})")
    for name, value in figures.items():
        print(f"{name} = {value}")

    # every ngspice run and every model run, less the build
    cpu = children_cpu() - build_cpu
    print(f"cpu: {cpu / 60:.2f} CPU-minutes against a line of {CPU_LINE}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
