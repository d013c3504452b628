# ----------------------------------------------------------------------------
# lock_transient.py  Plot of phase error and vctrl against cycles
# ----------------------------------------------------------------------------
# usage: lock_transient.py ERRORS_TXT OUTPUT_PNG [TITLE]
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title):
    data = np.loadtxt(source, skiprows=1, ndmin=2)
    if data.shape[1] not in (3, 4) or len(data) < 2:
        sys.exit(f"{source}: expected columns cycle, error_ps, vctrl_v and optionally model_error_ps")
    cycle, error, vctrl = data[:, :3].T
    model = data[:, 3] if data.shape[1] == 4 else np.full(len(data), np.nan)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(cycle, error, marker=".", color="tab:blue", label="transistors")
    if np.any(np.isfinite(model)):
        top.plot(cycle, model, linestyle="--", color="tab:orange", label="model")
        top.legend(fontsize=8)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("tap8(k) - tap0(k+1) (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)

    bottom.plot(cycle, vctrl * 1e3, marker=".", color="tab:red")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle after the first comparison")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: lock_transient.py ERRORS_TXT OUTPUT_PNG [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Lock transient")
