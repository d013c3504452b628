# ----------------------------------------------------------------------------
# lock_transient.py  Plot of phase error against cycles, each part
# ----------------------------------------------------------------------------
# usage: lock_transient.py ERRORS_TXT OUTPUT_PNG [TITLE]
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TITLES = {0: "acquisition from vmid", 1: "period +12 ps", 2: "period restored"}


def main(source, target, title):
    data = np.loadtxt(source, skiprows=1, ndmin=2)
    if data.shape[1] not in (3, 4, 5) or len(data) < 2:
        sys.exit(f"{source}: expected columns cycle, error_ps, vctrl_v and optionally model_error_ps and part")
    cycle, error = data[:, 0], data[:, 1]
    model = data[:, 3] if data.shape[1] >= 4 else np.full(len(data), np.nan)
    part = data[:, 4].astype(int) if data.shape[1] == 5 else np.zeros(len(data), int)
    parts = sorted(set(part.tolist()))

    # one panel a part, each counted from its own first comparison
    figure, axes = plt.subplots(1, len(parts), figsize=(2.6 * len(parts) + 0.6, 3.0), dpi=100,
                                squeeze=False)
    for axis, number in zip(axes[0], parts):
        inside = part == number
        count = cycle[inside] - cycle[inside][0]
        axis.plot(count, error[inside], marker=".", markersize=3, color="tab:blue", label="transistors")
        if np.any(np.isfinite(model[inside])):
            axis.plot(count, model[inside], linestyle="--", color="tab:orange", label="model")
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_title(TITLES.get(number, f"part {number}"), fontsize=8)
        axis.set_xlabel("comparison in the part", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("tap8(k) - tap0(k+1) (ps)", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)

    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: lock_transient.py ERRORS_TXT OUTPUT_PNG [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Lock transient")
