#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from trim.search import reset_code  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/trim_sweep")
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        path = root / corner / "spec" / "trim_sweep" / corner / "sweep.csv"
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        if data.shape != (64, 2) or not np.array_equal(data[:, 0], np.arange(64)):
            sys.exit(f"plot_trim: {path} does not hold codes 0 to 63")
        axis.plot(data[:, 0], data[:, 1], ".-", markersize=3, label=f"{corner}, extracted CFOA")
    axis.axhspan(4.95, 5.05, color="0.85", label="5.0 MHz +-1 %")
    reset = reset_code()
    axis.axvline(reset, color="0.5", linestyle=":", label=f"reset code {reset}")
    axis.set_xlabel("f0 code")
    axis.set_ylabel("BP peak frequency (MHz)")
    axis.set_xlim(0, 63)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("trim_curve.png"), dpi=90)


if __name__ == "__main__":
    main()
