Offset trim, first cut
======================

Failures of the offtrim leaf and its search in their first cut, each found in a
single-bench run before the signoff run.

Instance multiplier
-------------------

The BR trim is the LP trim with m=12 on its instance. In the first cut the
bits were single devices with m=2, 4 and 8, and the BR copy's bit 3 gave 1.9 uA
where 12 uA was due. ngspice hands an instance's m to every device inside in
place of the device's own m, so each bit had become 12 units. Every device in
offtrim now has m=1, with the bits as arrays of unit devices, and the
multiplier is exact.

Unit current
------------

A PMOS unit of 0.3 um by 4.2 um, sized by its W/L ratio to the 24 um by 2 um
reference for 125 nA, gave 158 nA, so LP moved 9.7 mV a code. The unit is
now 5.3 um long, for 125 nA and 7.6 mV a code at tt. The two's complement
sink of that cut, sized the same way, came out at 21.5 units; the sign and
magnitude DAC that replaced it has no sink to match.

Gate stress
-----------

The switches were first 0.45 um long. An off unit switch has VDD on its
drain, from the unit above it, and 0 V on its gate, and MNZ has VDD across
gate and source, so at ff, 3.6 V the pd_stress testbench counted 12 devices
beyond the kit's rule for that voltage (0.6 um for an hv NMOS with more than
3.3 V on its gate). The unit switches and MNZ are now 0.6 um long, and the
same testbench counts none. The two sign switches never see more than about
2.8 V and keep 0.45 um. With them at 0.6 um too, the wake testbench's second
transient at ff had not finished after 30 minutes, against 2.5 minutes at
0.45 um.

Floating mirror gate
--------------------

With a positive code the negative path's mirror had no current, and its
gate hung between an off switch and a diode that conducts only leakage. At
tt, 3.3 V and -40 C, a corner that the locked corners do not visit, filter_dc
then found no operating point: gmin and source stepping failed and the
transient operating point stopped with a timestep too small. The same bench
before the trim converged there (LP +37.3 mV). MNZ, switched by the inverted
sign, now holds the mirror's gate at VSS for a positive code, and filter_dc
at tt and -40 C gives LP +37.3 mV again.

Operating point at a negative code
----------------------------------

With MNZ in place, an operating point found directly at LP and BR codes of
-1 failed at tt, 3.3 V and 27 C (gmin and source stepping, then the
transient operating point), where the same codes reached from the reset
codes within a transient settle normally. The offset search therefore finds
its operating point at the reset codes and writes the chosen codes into the
running circuit, as the register does.

Edges in the offset search
--------------------------

The offset search steps every code line in one transient. With 1 ns edges
one mismatch sample stopped with a timestep too small where the BR sign and
all four magnitude lines switched together, and the search's edges became
10 ns. In the last clean-clone run, with 10 ns edges, sample 20's check
transient stopped the same way at its one edge. Edges of 50 ns, with a retry
at 200 ns, made it worse: the weights transient then stopped at the BR sign
change in 25 of 30 samples, in the isolbox diode of the bias cell's REF
replica. The search went back to 10 ns.

A run of sample 20's check deck by hand, saving every node, showed the stop
4.8 ns after the edge, while the level shifters' outputs were still
crossing mid-rail and the drains of the switched-off unit sources were
pumped about 0.1 V above VDD through the switches' gate overlap. Every other
timing of the same edges passed there: 5 ns or 20 ns edges, the sign lines
100 ns before the magnitude lines or after them, and BR's lines 100 ns after
LP's. No rshunt of 1 TOhm and no default abstol helped. BR's lines 100 ns
after LP's as the only timing stopped sample 16 instead (in its weights
run, at BR's sign change), so a stop of this kind is numerical and follows
the exact instant of the edges, not one circuit state.

Fix: the edges stay at 10 ns on every line at once, and a transient that
ngspice stops with a timestep too small is taken again once with BR's lines
100 ns after LP's, the order of the calibration's frames; any other failure
is not taken again. The bench prints offset_retries. In a run of the offset
bench at the three corners and over the 30 samples at tt (signoff sim,
offset, 30 samples) one transient was taken again, and every sample was
trimmed: LP -3.67 to +3.52 mV, BR -2.74 to +2.63 mV.
