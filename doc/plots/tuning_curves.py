# ----------------------------------------------------------------------------
# tuning_curves.py  Output frequency against vctrl, every band and corner
# ----------------------------------------------------------------------------
# usage: tuning_curves.py RUNS_FOLDER OUTPUT_PNG
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "tuning"))
import curves  # noqa: E402
from curves import LEVELS, TuningError  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = ["tab:purple", "tab:blue", "tab:green", "tab:orange"]


def main(runs, target):
    loaded = []
    for corner in CORNERS:
        try:
            loaded.append((corner, *curves.read_curves(Path(runs) / corner / "curves.txt")))
        except TuningError as error:
            sys.exit(f"tuning_curves: {error}")

    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(8, 3), dpi=90)
    for axis, (corner, volts, table) in zip(axes, loaded):
        for (coarse, band), delays in sorted(table.items()):
            axis.plot(volts, [4 / delay / 1e9 for delay in delays], color=COLOURS[coarse], linewidth=0.6,
                      label=f"coarse {coarse}" if band == 0 else None)
        for limit in (3.2, 4.8):
            axis.axhline(limit, color="black", linewidth=0.8, linestyle="--")
        for level in ("vlow", "vhigh"):
            axis.axvline(volts[LEVELS.index(level)], color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{corner}, tuning bench, schematic", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("4 / D (GHz)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tuning_curves.py RUNS_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
