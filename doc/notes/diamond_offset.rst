Diamond offset over temperature and skewed process
==================================================

The CFOA's Y to X offset is Vsg of the PMOS level shifter XM1 less Vgs of the
NMOS X device XM2. Sizing nulls it at tt (-3 mV), but it moves with
temperature by about -0.7 mV/K (+37 mV at ss, 3.0 V, -40 C and -43 mV at ff,
3.6 V, 85 C) and with a skewed process (+110 mV at fs, 3.0 V, -40 C and
-115 mV at sf, 3.6 V, 85 C), from the cfoa_dc testbench.

Cause
-----

The PMOS level shifter runs in weak to moderate inversion with a steep
negative temperature coefficient, while XM2 sits near its zero-temperature
point, and the two device types shift apart in a skewed lot. The filter
multiplies the offset by six at LP (4 Vos1 + Vos2 + Vos3). At fs, 3.0 V,
-40 C the LP output sat about 0.66 V above its ideal level, the W stage of
the second integrator ran out of headroom, and f0 fell to 2.1 MHz.

Fix
---

A quarter-size replica of the input diamond in the bias cell, run backwards
with its X held on REF, gives YS = REF - Vos. YS drives the Y inputs of both
summers, so their X nodes sit on VREF and the LP offset falls to about
Vos2 + Vos3. At fs, 3.0 V, -40 C the filter now centres at 5.07 MHz with Q of
0.70. The per-CFOA offset itself is unchanged and stays listed.
