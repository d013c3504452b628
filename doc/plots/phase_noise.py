# ----------------------------------------------------------------------------
# phase_noise.py  Estimated phase noise of clk_out by source
# ----------------------------------------------------------------------------
# usage: phase_noise.py RUN_FOLDER OUTPUT_PNG [TITLE]
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "noise"))
import random_jitter  # noqa: E402
from random_jitter import NoiseError  # noqa: E402

LABELS = {"line_thermal": "line thermal", "line_flicker": "line flicker", "pump": "charge pump",
          "bias": "bias generator", "combiner": "combiner latch", "driver": "output driver", "total": "total"}


def main(run, target, title):
    try:
        frequency, curves = random_jitter.read_results(Path(run) / "phase_noise.txt")
    except NoiseError as error:
        sys.exit(f"phase_noise: {error}")
    missing = [name for name in LABELS if name not in curves]
    if missing:
        sys.exit(f"phase_noise: no column {', '.join(missing)} in {Path(run) / 'phase_noise.txt'}")

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in LABELS.items():
        total = name == "total"
        axis.semilogx(frequency, curves[name], label=label, color="black" if total else None,
                      linewidth=2.0 if total else 1.0)
    # a class that dies away (flicker above its corner) would otherwise stretch the axis down
    top = max(float(values.max()) for values in curves.values())
    axis.set_ylim(float(curves["total"].min()) - 50, top + 5)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: phase_noise.py RUN_FOLDER OUTPUT_PNG [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else
         "Phase noise of clk_out at 4.8 GHz, noise bench at tt, schematic (estimate from kicks and .noise)")
