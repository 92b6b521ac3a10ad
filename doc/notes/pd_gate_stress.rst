Gate stress of the X and W devices in PD
========================================

With PD high at 3.6 V, the pd_stress testbench found 16 devices whose gate saw
3.6 V against their drain while shorter than the kit allows for that voltage
(0.6 um NMOS, 0.5 um PMOS): XM2, XM4, XM2W and XM4W in every CFOA.

Cause
-----

Their gates were parked on the far rail (a and aw to VSS, b and bw to VDD)
while the mirror gates d2 and d4, on their drains, went to the other rail.

Fix
---

The four gate nodes are parked on REF instead. The devices are still off,
because X and W float near VREF, and no gate now sees more than about 1.8 V.
The same testbench reports no violation at any corner. Drain-source voltages
of 3.6 V remain on 64 off devices and are listed in the datasheet.
