#!/usr/bin/env python3
"""Datasheet plot: the LP output after PD falls (wake bench) at the three corners.

Reads the run folders of the wake bench that `signoff run signoff/drucfoabiquad.toml` writes,
by default build/signoff/drucfoabiquad/spec/wake, and writes wake.png beside this script.
The dashed lines are each corner's settled LP from the bench's second run (PD held low).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.benches import wake_traces  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/drucfoabiquad/spec/wake")
    figure, (output, control) = plt.subplots(2, 1, figsize=(8, 4.4), sharex=True,
                                             gridspec_kw={"height_ratios": (3, 1)})
    for corner in CORNERS:
        t, v, t0, final = wake_traces(root / corner)
        line, = output.plot((t - t0) * 1e6, v["lp"] * 1e3, label=corner)
        output.axhline(final * 1e3, color=line.get_color(), linewidth=0.8, linestyle="--")
        control.plot((t - t0) * 1e6, v["pd"], color=line.get_color())
    output.set_ylabel("LP - VREF (mV)")
    output.legend(loc="lower right")
    control.set_ylabel("PD (V)")
    control.set_xlabel("time after PD falls (us)")
    output.set_xlim(-0.2, 1.5)
    for axis in (output, control):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Wake from PD with 0.2 V DC on IN, LP output, extracted CFOA")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("wake.png"), dpi=90)


if __name__ == "__main__":
    main()
