Transient time axis written with too few digits
===============================================

After the measurement reader began to reject a time axis that does not
increase, the supply testbench failed at every corner. Its data file held
pairs of equal time stamps.

Cause
-----

The testbenches wrote their vectors with ``option numdgt=7``. Around the PD
edges ngspice places breakpoints a few picoseconds apart, and seven
significant digits of a time near 10 us cannot tell them apart, so two
samples carried the same stamp. The reader was right to refuse the file,
because an interpolation over such an axis divides by zero.

Fix
---

Every transient testbench (supply, wake, startup, tran, hd3 and pd_stress)
now writes with ``option numdgt=12``. The frequency sweeps keep seven digits,
because their points are spaced by a fixed ratio.
