Phase lead overshoot
====================

The first phase lead, about 410 Ohm of rppd in series with C1 and C2, sized
from the plan's 0.06 rad, gave Q of 0.67 and a notch of only 27 dB at tt.
Larger leads made both worse (15 dB at 1 kOhm).

Cause
-----

Part of the HP summer's lag is already offset by the loss of the integrators
(finite Z resistance) and by the W followers' loaded gains, so the full lead
over-compensated the loop.

Fix
---

The lead resistor was cut to about 190 Ohm (l = 1.2 um), which put the notch
above 44 dB and Q at 0.69 in the same sweep. The filter_ac testbench prints
each stage's excess phase at 5 MHz.
