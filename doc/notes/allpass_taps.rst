All-pass taps
=============

The first divider for the all-pass ran from BP to VREF in six units of r,
with taps at exactly 1/3 and 1/2 as the plan has them. In filter_modes at tt
the all-pass at BR rippled 0.87 dB from 100 kHz to 10 MHz and the current-mode
all-pass 1.04 dB, against 0.5 dB, and the phase at the BP peak was -10.1 deg.

Cause: the all-pass is the BP term alone at f0, and only there does the
output pass through the notch summer at a non-inverting gain of 3. A run
with the internal nodes saved showed BR's loop node at 0.96 of
3 Y4 - HP - LP at 5 MHz (the summer's closed loop) and the BR buffer a
further 3% down against its low-frequency gain, so the output dipped around
f0. Scaling Y4 in post-processing of that run put the lowest ripple near 1.09 times the
tap. The divider's own lag then mattered: at eleven units of r the taps sit
behind about 10 kOhm, and the selector and Y4 capacitance took the ripple
only to 0.58 dB.

Fix: eleven units of r with taps at 4/11 and 6/11 (12/11 of the ideal
ratios, in units of r so that they hold by matching), and a cap_cmim across
each section of the divider (0.8 pF across five units, 2.0 pF across two,
1.0 pF across four), 16 ns in each, which makes the divider flat. Ripple is
0.26 to 0.32 dB at BR and 0.38 to 0.41 dB at IOUT over the corners. The
phase at the BP peak stays at -11 to -13 deg, and that row is pending.

A second trap on the way: the filter_modes testbench first held IOUT on the
mid-rail through 1 mOhm, and the operating point at tt did not converge
(gmin and source stepping and the transient operating point all failed).
With 1 Ohm it converges, and 1 Ohm against 350 kOhm does not move the
figures.

Re-centring R1 with the divider in place
----------------------------------------

The divider's load lowered f0 by 0.6% at tt, and R1 was shortened from
24.9 um to 24.74 um to take it back to 4.992 MHz. In the CI run that
followed, the operating point failed (gmin stepping, source stepping and
the transient operating point) in seven testbenches: at tt in supply, tran,
hd3, model and macro, at ff in filter_ac, and in one mismatch sample.
With 24.9 um every operating point had converged in the run before. The
0.6% change of R1 moves the bias and offset nodes very little, so the
failure is ngspice's homotopy path, not a circuit state, but it is not
understood. R1 is back at 24.9 um, and the reset code gives 4.963 MHz at
tt, which the f0 trim takes back.
