Mode-select gates, first cut
============================

Failure of the modesw leaf in its first cut, found in the modesw testbench
before any signoff run.

Tap nets shorted to the decoding
--------------------------------

The decoding's outputs for the T3 and T2 selector paths were first named t3
and t2. ngspice reads node names without regard to case, so both nets were
the ports T3 and T2, and each decoding inverter drove its tap directly. At
tt the testbench read 169 uA of static supply current and a decoding error
in every one of the eight select combinations.

The internal nets are now tap3, tap3b, tap2 and tap2b. With them the
testbench reads no decoding error and a static supply current of 6 pA at
tt and 1.3 nA at ff, 3.6 V and 85 C. No internal net of the cell may differ
from a port name by case alone.
