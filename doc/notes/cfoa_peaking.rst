CFOA peaking before Z compensation
==================================

The first CFOA had only its own device and wire capacitance on Z, about 0.1 pF.
At non-inverting gain 2 with 4 kOhm feedback it peaked by 12.8 dB near 300 MHz
at tt (a design run of the gain-2 testbench).

Cause
-----

With so little Cz the closed-loop pole, near 1/(2 pi (Rf + G Rx) Cz), moved up
among the level-shifter, mirror and W-stage poles, which then set the phase
margin.

Fix
---

A 0.25 pF cap_cmim from Z to REF (XCC) sets the pole. The gain-2 bandwidth is
now 137 to 214 MHz over the three corners with no peaking (cfoa_gain2).
