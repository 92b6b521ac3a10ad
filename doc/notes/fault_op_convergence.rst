Wake testbench starting in PD
=============================

The wake testbench first started with PD high at time zero. Two runs then
gave no figure: with the planted start-up fault the operating point with PD
high did not converge, and once the level shifters had series PD switches the
same happened at ss with the real circuit. signoff also noted that the PD
operating point had only converged through ngspice's transient fallback.

Cause
-----

In PD several nodes sit between two off devices (the level shifters' drains,
the mirror midpoints, and in the faulty copy the injector's source), so the
operating point with PD high is undefined up to leakage.

Fix
---

The testbench now starts active, raises PD at 0.5 us, holds it for 5 us,
until every PD node has reached its rail and Z and YS are parked, and lets it
fall at 5.5 us. Only the data from 1 us on is written, so the measurement
sees one falling edge. The planted fault now fails wake_settle with a figure,
and the three corners settle in 0.21 to 0.38 us.
