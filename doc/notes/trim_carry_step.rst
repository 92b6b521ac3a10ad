Trim bank carries
=================

The first capbank gave a trimmed f0 step of 1.01% at ss (3.0 V, -40 C), where
the trim search chose code 7, against the project's limit of 1.0%. The step
from code 7 to code 8 was larger than its neighbours (0.92% and 0.89%).

Cause
-----

An off bit is not removed. Its units stay in series with the bottom-plate
wire and the switch's drain junction to VSS, which is an AC ground, so each
off bit keeps a share of its capacitance. The wire estimates were 2, 2, 3,
4, 6 and 10 fF for bits 0 to 5, so the share fell from about 11% of the
LSB to about 5% of the MSB while the switch junctions scale with the bit.
At a carry the bits that turn off lose more than their nominal weight
returns, and the new bit adds more. From single-bit AC runs at ss the
effective unit ran from 43.2 fF (bit 0) to 45.1 fF (bit 5), so the step from
7 to 8 was 1.09 units and from 31 to 32 1.15 units of the average.

Fix
---

The bottom-plate wire of a bit spans its units, so its estimate now scales
with them, 0.25 fF a unit (0.25 to 8 fF), and bit 0's switch is two fingers
of 1.05 um, so that its drain junction is in step with the other bits'.
Every bit then keeps the same share, about 2.6% at ss, and the effective
unit is 45.17 to 45.23 fF across the bits at ss. The carries come out at
1.00 units (7 to 8) and 0.98 units (31 to 32). The fixed part was changed
afterwards for the range (Trim range at the crossings), and the trim search
at ss now gives a step of 0.97% at code 8. A layout of the bank must keep
each bit's bottom-plate wire in proportion to its units.
