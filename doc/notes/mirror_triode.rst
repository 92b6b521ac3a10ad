Z mirrors in triode
===================

The first CFOA reached a gain of only 1.91 at non-inverting gain 2, which puts
Z's resistance near 100 kOhm instead of the megaohms a cascode mirror gives.

Cause
-----

The cascode gate voltages vcn and vcp came from quarter-size diodes that left
the mirror devices XMNC and XMPC with less than their saturation voltage
(XMPC 0.24 V against 0.29 V, XMNC 0.26 V against 0.22 V at tt).

Fix
---

Weaker diodes: XMNC1 went from 1u/1u to 1u/2u and XMPC2 from 3u/1u to
1.5u/1u. Both mirrors now sit in saturation at the three corners.
