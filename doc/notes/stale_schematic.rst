Figures taken from a stale schematic
====================================

The two 1.35 pF capacitors that hold YSH and YSN to REF were added to the
bias cell's device list, but the committed bias.sch and its netlist had been
typed out before. Every filter figure of that change was simulated without
them. With the capacitors the notch moved by +1.0% of f0 at tt (from -0.32 to
+0.71% of the band-pass peak) and deepened from 32.5 to 36.6 dB.

Cause
-----

The schematic rule in the Makefile compares time stamps. A checkout gives the
device list and its schematic the same time stamp, so make kept the old
schematic.

Fix
---

bias.sch was typed out again and the notch lead was re-centred with the
capacitors in place (cf_w from 21 um to 20 um). CI types out every schematic
from its device list and fails when the result differs from what is
committed, which catches this before a run is trusted.
