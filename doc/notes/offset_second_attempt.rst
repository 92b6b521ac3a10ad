Offsets, second attempt
=======================

The first offset replica held only the summers' X nodes on VREF. LP still
carried the integrators' offsets and four times the replica's residual, and
reached -140 mV at ff (3.6 V, 85 C) against the project's budget of 80 mV.
Over 30 mismatch samples at tt it spanned -141.5 to +67.2 mV.

Taps on a second replica
------------------------

To first order LP - VREF = 4 (YSH - VREF) + 6 Vos, where YSH is the Y input
of the HP summer and Vos the CFOAs' common Y to X offset, and BR needs its
own summer at REF - 4/3 Vos. A second replica, a copy of the first stacked
on YS, gives ys2 = REF - 2 Vos. A ladder of five 6 kOhm rppd from YS to ys2
gives YSN at two fifths and YSH at three fifths of the span. The ladder
current loads ys2 through the replica's diode-connected devices and takes
about a sixth off the span. That share holds over the corners, because the
constant-gm bias makes 1/gm track rppd, so the taps land at 4/3 and 3/2 of
YS (1.33 and 1.50 at fs, 3.0 V, -40 C in cfoa_dc). A first ladder of six
equal resistors with the taps at a half and a third gave only 1.42 to 1.44,
and LP reached +94 mV at that crossing. Two 1.35 pF cap_cmim hold YSH and
YSN to REF at signal frequencies. Without them Q rose to 0.714 and the notch
moved by 1% of f0.

The second replica and the ladder draw about 50 uA. Results from filter_dc
on the extracted CFOA (``signoff run signoff/drucfoabiquad.toml``):

.. list-table::
   :header-rows: 1

   * - LP offset
     - tt
     - ss
     - ff
     - fs, 3.0 V, -40 C
   * - first attempt
     - -32.4 mV
     - +64.9 mV
     - -139.8 mV
     - +220 mV
   * - second attempt
     - +13.3 mV
     - +41.0 mV
     - -20.5 mV
     - +61.1 mV

The fs figure comes from one filter_dc run at that crossing outside CI.

Random part
-----------

Over 30 mismatch samples at tt LP spans -86.8 to +99.5 mV with 49.5 mV one
sigma, and 4 samples lie outside 80 mV. The row lp_offset_mismatch stays
pending. The same samples give one sigma of 3.1 mV for one CFOA's Y to X
offset and 4.6 mV for its Z to W offset (cfoa_dc), 6.8 mV for YSH, and 30 mV
at BP and 18 mV at HP (filter_dc). An estimate of the shares at LP: 27 mV
from YSH (four times its spread), about 30 mV from the integrators, whose Z
mirror mismatch drives a DC current through R1 and R2, and about 13 mV from
the HP summer's own Y to X offset. The diamond's Y to X spread gives a
Pelgrom coefficient of about 7 mV um for the level shifter XM1 (24/0.4) and
the X device XM2 (24/0.45) together, so doubling both areas would take LP's
spread only from 49.5 to about 49 mV. A full-size replica would halve the
YSH share for about 250 uA more, and longer Z mirror devices in the drawn
CFOA would cut the integrators' share. Neither was built in this attempt.

Per-CFOA offset
---------------

The Y to X offset of one CFOA is unchanged at -3.2, +37.2 and -42.8 mV (tt,
ss, ff) against the project's 10 mV. A sizing sweep showed that no sizing
nulls both its value and its temperature coefficient. A 4x NMOS level
shifter and X device flattened the temperature coefficient but moved the
offset to +76 to +80 mV at all three corners, and a 2x PMOS shifter moved it
by -64 mV and steepened the coefficient. Holding it within 10 mV needs a
servo or a trim, and steering the diamond's bias split would take a current
swing of about 1.5 to 1. The row cfoa_offset stays pending, and the filter's
share is taken out by the taps instead.
