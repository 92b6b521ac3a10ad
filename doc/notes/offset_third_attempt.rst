Offsets, third attempt
======================

After the second attempt the LP offset still spread by about 51 mV one
sigma over 30 mismatch samples at tt, and several samples lay outside the
project's 80 mV. The review of the extracted design put about 33 mV of that
on the integrators' Z mirrors, whose 2.3% current error drives a DC current
through R1 and R2, about 28 mV on the YSH tap's own spread gained by 3.8, and
about 13 mV on the HP summer's Y to X offset. None of these shrinks by
sizing within the drawn CFOA, so the third attempt trims the outputs instead.

Where the trim enters
---------------------

The plan put a 5-bit current trim on each of the YSH and YSN taps. A DC
current source of 1 uA added in a copy of the filter_dc deck at tt showed
that the taps are not independent.

.. list-table::
   :header-rows: 1

   * - 1 uA into
     - YSH
     - YSN
     - LP
     - BR
   * - the YSH tap
     - +16.4 mV
     - +13.3 mV
     - +61.0 mV
     - -23.4 mV
   * - the YSN tap
     - +13.3 mV
     - +15.2 mV
     - +49.3 mV
     - -7.5 mV
   * - X4
     - 0
     - 0
     - 0
     - -3.7 mV

The ladder's ends, YS and ys2, are diode-connected replica followers of 7 to
11 kOhm, so most of a tap current lifts the whole ladder. A current into YSN
mostly moves LP, and with LP held it moves BR by only 11 mV per uA, so two
5-bit codes solved together would leave BR up to about 10 mV out. A current
into X4, the notch summer's summing node, moves BR alone. The LP trim
therefore feeds YSH and the BR trim feeds X4, and the search trims LP first.

The DAC
-------

The first cut was two's complement, with bits 0 to 3 sourcing 1 to 8 PMOS
units and bit 4 switching an NMOS sink of 16. Its sink first came out at
21.5 units and then 15.2, and had to be sized by simulation. The review of
the change (O3 in the design review), run on a sketch of the same DAC, found
the NMOS to PMOS ratio moving from 14.8 to 16.8 units over the corners, a
non-monotonic step from -1 to 0 at ss, and 50 uA at X4 at code -1, where both
halves run against each other. offtrim now takes sign and magnitude. The
magnitude units are steered into the output directly or through a 1:1 NMOS
mirror, and a negative code adds one unit, so the register's two's
complement code maps onto -16 to +15 units with no current at code 0. The
register sends the lines in that form. The negative slope is 1.018 to 1.024
of the positive one over the corners, the mirror's own error.

A PMOS unit of 0.3 um by 5.3 um gives about 125 nA at tt, and the BR copy is
the LP copy with m=12. The first cut's failures are in doc/notes, Offset
trim, first cut.

Results
-------

The offset bench (``python3 -m trim.offset``) weighs each code at +8 and -8
in one transient, chooses the codes, and reads the offsets from a second
transient at the chosen codes. In ``signoff run signoff/drucfoabiquad.toml``
with the extracted CFOA, LP and BR are within +-10 mV at every corner and
in all 30 samples (rows lp_offset_trim, lp_offset_trim_mismatch,
br_offset_trim, br_offset_trim_mismatch). The datasheet's Offset trim section
gives the figures.

The rows lp_offset_mismatch and cfoa_offset judge the untrimmed circuit at
the reset codes, and stay pending. The trim corrects the filter's outputs,
not a lone CFOA's Y to X offset, and the untrimmed LP spread keeps its Z
mirror and tap shares until the CFOA is drawn again with longer Z mirror
devices and the replica is made full size.
