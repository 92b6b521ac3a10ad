#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.reader import read_scalars, read_table  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
OUTPUTS = ("lp", "bp", "hp", "br")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/drucfoabiquad/spec/filter_ac")
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = root / corner
        f_stop = read_scalars(folder / "filter_ac_scalars.txt", ("f_stop",))["f_stop"]
        f, v = read_table(folder / "filter_ac.txt", "frequency", ("in",) + OUTPUTS, f_stop, complex_values=True)
        for name in OUTPUTS:
            axis.semilogx(f / 1e6, 20 * np.log10(np.abs(v[name])), label=name.upper())
        axis.set_title(f"{corner}, extracted CFOA")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-60, 5)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("filter_response.png"), dpi=90)


if __name__ == "__main__":
    main()
