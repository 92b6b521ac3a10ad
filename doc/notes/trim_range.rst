Trim range at the crossings
===========================

The first capbank (fixed part 3.78 pF, reset code 28) met the trim rows at
tt, ss and ff, but at the crossing ss, 3.0 V, 85 C with wcs passives the
trim search chose code 3, one code short of the four spare codes the plan
asks for at each end, with a step of 1.01%.

Cause
-----

The code range is set by the six bits and the 1% step together. The step is
largest where the bank is smallest: at code c it is one unit over the
capacitance at code c - 1. The crossing that needs the least capacitance is
the one with the slowest R1C1 (wcs passives, 85 C, ss), and the one that
needs the most has the fastest (bcs passives, -40 C, ff). The trim searches
give f0 at code 0 as 5.222 MHz at ss, 3.0 V, 85 C and 8.118 MHz at ff,
3.0 V, -40 C, a ratio K of 1.554 (1.558 at code 63). With the total
capacitance at code 0 equal to x units, the slow crossing sits at code 4 or
above with a step within 1% only if x + 3 is at least 100, and the fast one
at code 59 or below only if K (x + 4) is at most x + 59, that is x at most
94.9. No fixed part and unit meet both. A 1% step and four spare codes at
each end allow a K of about 1.55 with six bits.

Fix
---

The fixed part was made one unit smaller (3.73 pF, 49.85 um square) and the
reset code moved to 29, which still gives 5.0 MHz at tt. That moves the slow
crossing to code 4 and splits the shortfall: ss, 3.0 V, 85 C now has its
four spare codes and a step of 1.004%, and ff, 3.0 V, -40 C chooses code 61,
two spare codes above. Both stay misses, recorded in the pending list.
Meeting both needs a smaller K (the rppd's +170 ppm/K gives about 2.1% of
the 3.96% between -40 C and 85 C at ff with bcs passives, and the rest,
about 1.8%, comes from the CFOAs and the capacitors) or a seventh bit;
neither is built.

A third attempt was worked by hand from the kit's resistor corners and
temperature coefficients and not built: R1 and R2 made 6.9% of rhigh
(-2300 ppm/K) in series with rppd (+170 ppm/K) would null their temperature
coefficient, but rhigh's corners are +-25% against rppd's +-10%, and at the
two crossings that set K (wcs at 85 C, bcs at -40 C) the composite's ratio is
1.2486 against rppd's 1.2484. The process spread that rhigh adds cancels
what its coefficient removes, so K does not fall.
