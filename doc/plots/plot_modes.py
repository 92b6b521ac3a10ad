#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.benches import RX_PER_R  # noqa: E402
from measure.reader import read_scalars, read_table  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/drucfoabiquad/spec/filter_modes")
    figure, (magnitude, phase, current) = plt.subplots(1, 3, figsize=(12, 3.6))
    for corner in CORNERS:
        folder = root / corner
        f_stop = read_scalars(folder / "filter_modes_scalars.txt", ("f_stop",))["f_stop"]
        f, ap = read_table(folder / "modes_ap.txt", "frequency", ("in", "bp", "br"), f_stop, complex_values=True)
        _, cm = read_table(folder / "modes_cm.txt", "frequency", ("iout",), f_stop, complex_values=True)
        _, cm_ap = read_table(folder / "modes_cm_ap.txt", "frequency", ("iout",), f_stop, complex_values=True)
        allpass = ap["br"] / ap["in"]
        line, = magnitude.semilogx(f / 1e6, 20 * np.log10(np.abs(allpass)), label=corner)
        phase.semilogx(f / 1e6, np.degrees(np.unwrap(np.angle(allpass))), color=line.get_color())

        # current gain against its stated value, notch solid and all-pass dashed
        stated = 1 / (1 + 2 * RX_PER_R)
        current.semilogx(f / 1e6, 20 * np.log10(np.abs(cm["iout"]) / stated), color=line.get_color())
        current.semilogx(f / 1e6, 20 * np.log10(np.abs(cm_ap["iout"]) / stated), color=line.get_color(),
                         linestyle="--")

    magnitude.set_title("all-pass at BR, AP high")
    magnitude.set_ylabel("BR / IN (dB)")
    magnitude.set_ylim(-3, 1)
    magnitude.legend(loc="lower left")
    phase.set_title("all-pass phase")
    phase.set_ylabel("degrees")
    current.set_title("IOUT / IIN against r/(r + 2 Rx)")
    current.set_ylabel("dB")
    current.set_ylim(-45, 3)
    for axis in (magnitude, phase, current):
        axis.set_xlabel("frequency (MHz)")
        axis.set_xlim(0.1, 100)
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("modes.png"), dpi=90)


if __name__ == "__main__":
    main()
