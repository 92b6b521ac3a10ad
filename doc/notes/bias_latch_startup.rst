Bias start-up stuck during a slow supply ramp
=============================================

The first start-up circuit of the bias cell was a latch that drew no current
once set. With VDD ramped from zero in 10 us and PD low, the core stayed off:
the supply current after the ramp was 4% of that of a run whose core was set
into conduction by .ic.

Cause
-----

The latch settled in the state that left the injector off before the core
had enough supply to conduct.

Fix
---

The kick node is pulled up by four long, weak PMOS in series whose gates are
on the cascode bias ncas. They inject until the core runs and then pass only
5 to 50 nA. The startup testbench gives a ratio of 1.000 at every corner and
crossing run.
