#!/usr/bin/env python3
"""Datasheet plot: one CFOA at a non-inverting gain of 2 (cfoa_gain2 bench) at the three corners.

Reads the run folders of the cfoa_gain2 bench that `signoff run signoff/drucfoabiquad.toml` writes,
by default build/signoff/drucfoabiquad/spec/cfoa_gain2, and writes cfoa_gain2.png beside this script.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.reader import read_scalars, read_table  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/drucfoabiquad/spec/cfoa_gain2")
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=(10, 3.6))
    for corner in CORNERS:
        folder = root / corner
        f_stop = read_scalars(folder / "cfoa_gain2_scalars.txt", ("f_stop",))["f_stop"]
        f, v = read_table(folder / "cfoa_gain2.txt", "frequency", ("out",), f_stop, complex_values=True)
        out = v["out"]
        magnitude.semilogx(f / 1e6, 20 * np.log10(np.abs(out)), label=corner)
        phase.semilogx(f / 1e6, np.degrees(np.unwrap(np.angle(out))), label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-20, 12)
    phase.set_ylabel("phase (degrees)")
    for axis in (magnitude, phase):
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", alpha=0.3)
    magnitude.axhline(20 * np.log10(2), color="grey", linewidth=0.8, linestyle="--")
    magnitude.legend(loc="lower left")
    figure.suptitle("CFOA at gain 2 (4 kOhm rppd feedback and gain resistors, 1 pF and 10 kOhm load), extracted CFOA")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("cfoa_gain2.png"), dpi=90)


if __name__ == "__main__":
    main()
