Floating replica wells stop the wake run
========================================

At fs, 3.0 V, -40 C the wake testbench stopped with a time step too small one
nanosecond after PD rose, in the reverse-leakage diode of the isolbox under
the replica's XMR2 and, with that removed, under XMR3.

Cause
-----

In PD the replica's current source and sink are off, so nodes ar and br, and
with them the isolated wells on them, floated and were pushed by the PD edge
through the cascode gates.

Fix
---

XMRPA and XMRPB park ar and br on REF in PD, so every replica device rests at
zero gate-source voltage and no well floats. The wake run at that crossing now
settles in 0.36 us, and the three corners are unchanged.

A second case followed at tt in the supply testbench, in the same isolbox
diodes, the moment PD rose: with a 1 pF cap_cmim from YS to REF and the
transmission gate that parks YS on REF switching on across it, ngspice could
not find a time step. Removing either part cleared it. The cap was dropped,
because YS is a low-impedance node (about 1/gm of the replica) and the
summers' Y gates couple little signal into it. The supply and wake
testbenches pass again at the three corners and at fs, 3.0 V, -40 C.
