Notch below the band-pass peak
==============================

In the first circuit the notch minimum sat 4.5% below f0. At tt the
band-pass peak was at 5.012 MHz and the notch at 4.786 MHz, so BR rejected
only 22.7 dB at the band-pass peak. The notch_depth row still passed,
because it takes the minimum wherever it falls.

Cause
-----

BR is the sum of HP and LP, which cancel where the two integrators' gains
multiply to -1, the loop's natural frequency. The HP summer runs at a noise
gain of four and lagged by 71 mrad at 5 MHz (tt). The rppd lead in series
with C1 and C2 took out only part of that lag, and the rest lifted the
band-pass peak above the natural frequency. The notch fell near 4.73 MHz with
VREF at 0 Ohm. The deeper notch at 50 Ohm (54.5 dB against 37.6 dB at 0 Ohm)
came from the reference's own drop cancelling part of this error.

Fix
---

The lag is cancelled inside the summer's own loop. A cap_cmim of about
0.6 pF (20 um by 20 um) is placed across each of the BP and LP summing
resistors into X1, which puts a zero near the summer's closed-loop pole. R1
was then re-centred on the natural frequency (r1_l = 23.85 um) and the lead
rppd cut to about 130 Ohm. The HP summer's excess phase at 5 MHz is now -6,
+16 and -31 mrad at tt, ss and ff on the extracted CFOA.

The project rows notch_at_f0 and notch_at_f0_vref0 hold the notch frequency
within 2% of the band-pass peak at every corner and over 30 mismatch samples
at tt, with VREF at 50 Ohm and at 0 Ohm. Single runs of filter_ac on the
extracted CFOA give +0.19, +0.43 and -0.15% at 50 Ohm and -0.07, +0.20 and
-0.39% at 0 Ohm (tt, ss, ff). The notch depth at 50 Ohm fell to 37.1, 40.2
and 34.2 dB, because the reference's drop no longer cancels an error, and the
depth at 0 Ohm rose to 57.3, 55.8 and 46.6 dB.
