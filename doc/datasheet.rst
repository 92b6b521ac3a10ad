drucfoabiquad datasheet
=======================

drucfoabiquad is a second-order continuous-time filter with simultaneous
low-pass, band-pass, high-pass and notch outputs at 5.0 MHz and Q of 0.707,
for IHP SG13G2 at 3.0 to 3.6 V. It consists of four CMOS current-feedback
op-amps, a constant-gm bias with start-up, two offset replicas with a tap
ladder, four output buffers, and rppd and cap_cmim passives. Capacitor banks
trim f0 and two current DACs trim the LP and BR offsets, on codes held by a
serial trim register in the chip's 1.2 V core domain. Three select pins
turn the notch output into an all-pass and the filter into its
transimpedance, transconductance and current-mode forms, with a current
input IIN and a current output IOUT. A high level on PD turns every current
off and floats the outputs. One CFOA with its PD
switches is drawn in Magic (101 um by 82 um) and its extracted netlist fills
the four slots. Each table below names the run it comes from and whether the
CFOA in it is extracted or schematic. The bias cell and the output buffers
are schematics with estimated wire loads in every run. The figures of the
Model section and the model row of the characteristics table come from the
Verilog-A model, and no other figure does.

Block diagram
-------------

::

                          +-----------------------------------------------+
       PD  -------------->| bias: constant-gm core on rppd, start-up,     |--> IBP1..4, IBN1..4
       VREF ------------->| PD switches, two offset replicas of the Y-X   |--> YSH (REF - 3/2 Vos)
                          | stage and a tap ladder                        |--> YSN (REF - 4/3 Vos)
                          +-----------------------------------------------+

                r               CFOA1 HP summer        CFOA2 integrator 1         CFOA3 integrator 2
       IN ---/\/\---+------ X                W ---+---> Y        W ---+-------> Y        W ---+---> LP
                    |  YSH - Y   Z (open)         |     X -R1- VREF   |         X -R2- VREF   |
                    +-- r --------- HP -----------+     Z -C1+Rl- VREF+---> BP  Z -C2+Rl- VREF|
                    +-- r||Cf ----- BP                                                        |
                    +-- r||Cf ----- LP <------------------------------------------------------+

                                CFOA4 notch summer: X <- r from HP, r from LP, r from W4 through the feedback gate
                                Y4 <- YSN (AP low), 4/11 of BP (AP high), 6/11 of BP (AP and OMODE high)

       AP IMODE OMODE --> modesw: IN gate (IMODE low), IIN gate to X1 (IMODE high),
                                  feedback gate (OMODE low), Z4 to IOUT (OMODE high), Y4 selector

       Z of CFOA1..4 --> outbuf (quarter-scale Z-W follower) --/\/\ 260 Ohm--> pins HP, BP, LP, BR

       RSTN SCK SDI CSB --> trim_reg (core cells, VDDD) --> SDO
                                 | FTRIM0..5 --> levelup x6 --> ft0..5 --> capbank of C1 and capbank of C2
                                 | LTRIM0..4 --> levelup x5 --> offtrim into YSH
                                 | BTRIM0..4 --> levelup x5 --> offtrim x12 into X4

Each CFOA is a CCII+ (a class-AB diamond follower from Y to X and cascode
mirrors that copy both X device currents to Z) followed by an identical
diamond from Z to W. Rl is the passive phase lead and Cf a 0.43 pF cap_cmim.
All seven summing resistors r are 4 kOhm. A divider of eleven units of r
from BP to VREF gives the all-pass taps (Modes, below). C1 and C2 are capacitor banks on
one 6-bit code (f0 trim below).

Transfer functions
------------------

With tau1 = (R1 + Rx)(C1 + Cz)/g1 and tau2 = (R2 + Rx)(C2 + Cz)/g2, where Rx
is the CFOA's X resistance, Cz the capacitance on its Z node and g1, g2 the
loaded gains of the integrators' W followers, and
D = s^2 + s/tau1 + 1/(tau1 tau2):

.. list-table::
   :header-rows: 1

   * - output
     - transfer function from IN, against VREF
   * - HP
     - -s^2 / D
   * - BP
     - -(s/tau1) / D
   * - LP
     - -(1/(tau1 tau2)) / D
   * - BR
     - (s^2 + 1/(tau1 tau2)) / D
   * - BR with AP high
     - (s^2 - s/tau1 + 1/(tau1 tau2)) / D

Then f0 = 1/(2 pi sqrt(tau1 tau2)) and Q = sqrt(tau1/tau2). R2 is two R1 in
series and C1 equals C2, so tau2 is near 2 tau1. A 0.4 pF cap_cmim across
each of the HP summer's BP and LP resistors cancels most of the summer's lag,
and an rppd of about 130 Ohm in series with C1 and C2 offsets the
integrators' own lag. The loop nodes drive no pin. Each pin is driven by its
own buffer, a quarter-scale copy of the CFOA's Z to W follower fed from that
CFOA's Z node, through an rppd of about 260 Ohm.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - IN
     - input
     - signal around VREF, 100 mV amplitude for the rows below, 0.6 Vpp at
       3.3 V for the HD3 figure
   * - LP, BP, HP, BR
     - output
     - against VREF, each rated for up to 5 pF in parallel with 10 kOhm.
       Floats in PD (705 to 735 kOhm at 2 MHz)
   * - VREF
     - input
     - mid-rail reference, VDD/2, source impedance at most 50 Ohm
   * - PD
     - input
     - VDD-level CMOS, high powers the macro down
   * - AP, IMODE, OMODE
     - input
     - VDD-level CMOS mode selects (Modes, below), must not float
   * - IIN
     - input
     - current input in transimpedance and current modes, sits near VREF
   * - IOUT
     - output
     - current output in transconductance and current modes, must be held
       within 0.2 V of VREF
   * - RSTN, SCK, SDI, CSB, SDO
     - core level
     - trim register's reset and serial port (Trim register, below)
   * - VDDD
     - supply
     - core supply of the trim register and of the code lines' level
       shifters, 1.08 to 1.32 V
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, -40 to 85 C

These are the pins of drucfoabiquad_macro. The analog core, the subcircuit
drucfoabiquad, has the code lines FTRIM0 to FTRIM5, LTRIM0 to LTRIM4 and
BTRIM0 to BTRIM4 at VDDD level in place of the serial port, and each shifter
holds its reset bit until they are driven.

Modes
-----

Three VDD-level pins choose the mode. IMODE takes the input from IIN in
place of IN, OMODE takes the notch summer's output as a current at IOUT in
place of its feedback, and AP turns the notch into an all-pass. Every mode
keeps the same f0 and Q, and the f0 code and offset codes stay in force.

.. list-table::
   :header-rows: 1

   * - AP
     - IMODE
     - OMODE
     - mode
     - input
     - outputs
     - gain
   * - 0
     - 0
     - 0
     - voltage
     - IN
     - LP, BP, HP, BR
     - 1
   * - 1
     - 0
     - 0
     - voltage, all-pass
     - IN
     - LP, BP, HP, all-pass at BR
     - 1
   * - 0
     - 1
     - 0
     - transimpedance
     - IIN
     - LP, BP, HP, BR
     - r, 4.0 kOhm
   * - 0 or 1
     - 0
     - 1
     - transconductance
     - IN
     - notch or all-pass at IOUT
     - 1/(r + 2 Rx), 0.21 mS at tt
   * - 0 or 1
     - 1
     - 1
     - current
     - IIN
     - notch or all-pass at IOUT
     - r/(r + 2 Rx), 0.852 (-1.39 dB)

With AP high the notch summer's Y input takes BP from a divider in place of
the YSN tap, and BR becomes BR + BP, the all-pass of the table above. The
divider runs from BP to VREF in eleven units of r and stays connected in
every mode, so BP's load does not change with AP. Its taps are 4/11 for the
voltage output and 6/11 for the current output, 12/11 of the ideal third and
half, which makes up the droop of the notch summer's closed loop and of the
BR buffer at f0 (1/3 gave 0.87 dB of ripple). A cap_cmim across each section
keeps the taps flat against the capacitance of the selector and of Y4. With
the rated 5 pF on BR the output pole takes the all-pass ripple above 0.5 dB.

With OMODE high the notch summer's feedback resistor is cut at its BR end
and Z4 drives IOUT, so the X4 current (HP + LP - 2 Y4)/(r + 2 Rx) leaves at
IOUT. Rx is the CFOA's X resistance, 347 Ohm at tt, and follows rppd, so the
current gain holds within 0.05 dB over the corners. The transimpedance and
the transconductance follow r itself, 3.63 to 4.35 kOhm over the corners.
The BR pin follows Z4 and stays near VREF while IOUT is held there.

.. list-table::
   :header-rows: 1

   * - filter_modes and mode_settle
     - tt
     - ss
     - ff
     - limit
   * - all-pass ripple at BR, 0.1 to 10 MHz, into 1 pF and 10 kOhm
     - 0.30 dB
     - 0.32 dB
     - 0.26 dB
     - at most 0.5
   * - all-pass phase at the BP peak, against the ideal
     - -11.8 deg
     - -11.1 deg
     - -12.8 deg
     - -10 to +10, not met
   * - notch with AP low and the divider in place
     - 47.8 dB
     - 44.4 dB
     - 59.6 dB
     - at least 26
   * - f0_norm in transimpedance mode
     - 4.894 MHz
     - 4.906 MHz
     - 4.902 MHz
     - 4.7 to 5.3
   * - Q in transimpedance mode
     - 0.690
     - 0.692
     - 0.688
     - 0.62 to 0.85
   * - LP transimpedance against r
     - +0.04 dB
     - -0.06 dB
     - +0.13 dB
     - -0.5 to +0.5
   * - current-mode notch depth
     - 35.4 dB
     - 35.0 dB
     - 36.2 dB
     - at least 26
   * - current gain against r/(r + 2 Rx)
     - -0.21 dB
     - -0.23 dB
     - -0.19 dB
     - -0.5 to +0.5
   * - transconductance against 1/(r + 2 Rx)
     - -0.26 dB
     - -0.29 dB
     - -0.23 dB
     - -0.5 to +0.5
   * - current-mode all-pass ripple, 0.1 to 10 MHz
     - 0.41 dB
     - 0.41 dB
     - 0.38 dB
     - at most 0.5
   * - IIN impedance at 1 MHz
     - 27.7 Ohm
     - 37.4 Ohm
     - 22.9 Ohm
     - at most 100
   * - IOUT impedance at 1 MHz
     - 350 kOhm
     - 337 kOhm
     - 362 kOhm
     - at least 100
   * - IOUT DC current held at VREF, reset offset codes
     - -1.88 uA
     - -1.97 uA
     - -0.93 uA
     -
   * - settling after a select pin toggles
     - 0.14 us
     - 0.16 us
     - 0.12 us
     - at most 1 us

From the filter_modes and mode_settle testbenches in the signoff run of the
CI, extracted CFOA. The gains are taken at 100 kHz, where the notch lies 0.004 dB below its
passband. In transimpedance mode f0 lies 1.4% below that of voltage mode,
and the f0 code found in voltage mode leaves it there. Whether the IIN gate's
capacitance on X1 or the summer's lower noise gain moves it was not
separated. The
all-pass phase row is not met (see the pending list). The settling row
toggles AP, IMODE and OMODE up and down in turn with 200 mV on IN and the
same current into IIN, and waits for the selected output (BR, LP or IOUT)
to stay within 1% of its settled level.

.. figure:: plots/modes.png
   :width: 100%

   All-pass magnitude and phase at BR with AP high, and IOUT against IIN in
   current mode (notch solid, all-pass dashed, each against r/(r + 2 Rx)),
   at tt, ss and ff, drawn by doc/plots/plot_modes.py from the run folders
   of the filter_modes testbench.

Application notes
-----------------

VREF source
~~~~~~~~~~~

The outputs are referred to VREF, but the VREF pin is not a common-mode node.
R1, R2, C1 and C2 return their signal currents into it, so its source
impedance enters the filter. At 50 Ohm f0 is 0.25 to 0.35% higher than at
0 Ohm. Over the three corners the notch seen against the external mid-rail
source is 44.3 dB or deeper with 50 Ohm and 36.3 dB or deeper with 0 Ohm.
The source impedance must not exceed 50 Ohm. VREF must be able to sink and
source the signal currents of R1, R2, C1 and C2 (tens of uA at the peak of
a 100 mV signal) at a low impedance across the filter's band, so a resistive
divider alone is not a VREF source. The benches drive VREF from an ideal
source through 50 Ohm, and with 0 Ohm in the rows marked VREF at 0 Ohm.

Output load
~~~~~~~~~~~

The external load is outside the loop, so it moves neither f0 nor the notch
by its resistance. The gain into the load is set by the buffer's output
resistance (about 1.2 kOhm) plus the 260 Ohm rppd against the load. It is
near 0 dB for LP into 10 kOhm, about 0.5 dB lower for BP and BR, whose
internal followers see a lighter load, and about 1.2 dB higher with the
10 kOhm removed. The maximum load is 5 pF in parallel with 10 kOhm. A load
capacitance forms a pole with the output resistance (about 22 MHz at 5 pF),
which pulls the BP peak down by about 2% at 5 pF and limits HP above
15 MHz, so the notch sits about 1% below the BP peak at 1 pF and about 1%
above it at 5 pF. Loads beyond 5 pF were not simulated with the buffers in
place, and the macro is not rated for them.

PD and wake
~~~~~~~~~~~

PD is a CMOS input at VDD level and must not float. With PD high the macro
draws at most 10.3 nA from VDD and VDDD together at ff with IN at VREF
(17.4 nA with IN at VSS), and the
four pins float: each shows 705 to 735 kOhm at 2 MHz over the corners, and
a 0.3 V sine on IN reaches no pin above -115.8 dB into 10 kOhm and 1 pF to the
mid-rail. A following stage that must hold a level in
PD needs its own bias. After PD falls, the bias restarts and LP is within
1% of its final value 0.62 us later at tt, 0.74 us at ss and 0.55 us at
ff, and within 0.56 to 0.71 us over the crossings. Allow 0.8 us before
using the outputs. The offset trim's BR copy loads the bias mirror gate and
makes up about half of that time (Design review, O8). On the
way LP moves away from its final value, to +307 mV above VREF at ss for a
final -160 mV and about +300 mV at tt and ff (wake plot under Power-down).
From a
VDD ramp with PD low the bias starts by itself (supply current equal to that
of a forced start at every corner and crossing), more slowly than after PD
falls, so the wake time above applies from PD falling and not from power-up.
IN may sit anywhere between the rails in PD, but it still sees r and the
all-pass divider to VREF, tens of kOhm, so an IN held away from VREF drives a
current through the VREF source.

Offset
~~~~~~

The outputs carry a DC offset against VREF. Its systematic part is within
-27.1 to +36.2 mV at LP and within +-44.8 mV at BP and HP over the three
corners, and within -44.8 to +61.3 mV at LP and +-114 mV at BP and HP over
the crossings (DC offsets below). Over 30 mismatch samples at tt the LP
offset has 51.3 mV one sigma and spans -84.6 to +97.5 mV, 3 samples outside
the project's budget of 80 mV. A DC-coupled stage after the filter must
take the LP offset's spread, about 160 mV three sigma from mismatch around a
systematic part of up to 61 mV, and more at BP and HP. Where that is too
much, a coupling capacitor or an offset trim downstream is needed; the macro
itself has no offset trim.

Current input and output
~~~~~~~~~~~~~~~~~~~~~~~~

IIN drives X1, the HP summer's summing node, through a transmission gate, so
it sits near VREF and shows 23 to 37 Ohm at 1 MHz. Drive it from a current source or through a resistor. With IMODE low
its gate is open, and an unused IIN is best tied to VREF. In transimpedance
mode the LP offset moves by X1's offset from VREF, and in PD with IMODE high
IIN sees tens of kOhm to VREF through r and the divider (estimate).

IOUT is the notch summer's Z node, a current output of about 350 kOhm at
1 MHz. The load must hold it within 0.2 V of VREF, for example a
transimpedance stage referred to VREF. That leaves room for the signal
current: in a DC sweep run by hand at ss, 3.0 V, -40 C with IN at VREF,
IOUT's current moved by less than 0.2 uA from 0.7 V below VREF to 0.8 V
above it, and the knees lay near -0.9 V and +1.0 V. Left open with OMODE high, Z4 runs
to the limit of its mirrors, and the BR pin follows it to a rail's side of
VREF (0.5 to 0.7 V away in the design review's operating points, A12). With
IN at VREF and the reset offset codes, 1.9 uA flows into IOUT at tt, 2.0 uA
at ss and 0.9 uA at ff. The offset codes found in voltage mode take HP's and
LP's offsets out of that current and leave CFOA4's own Y to X offset over r,
up to about 4 uA at ss and ff (Design review, A5, derived), so a BR code
searched with IOUT held at VREF serves a DC-coupled current output better
(about 1.3 uA a step). With OMODE low IOUT is open, and an unused IOUT is best tied to VREF.
With OMODE high in PD, IOUT is held on VREF through Z4's park switch.

With AP high the all-pass output carries CFOA4's offset three times over and
BP's offset, which the BR offset code found with AP low does not remove:
about -14 mV at tt and, derived, up to +78 mV at ss and -110 mV at ff
(Design review, A2, with the first divider), which can reach the end of the
BR code's range.

Select pins
~~~~~~~~~~~

AP, IMODE and OMODE are static CMOS inputs at VDD level and must not float.
A pin at mid-supply turns on both devices of its first inverter, tens of uA
(estimate). Toggled with PD low, the selected output settles within 1% in
the time the table above gives. With every select pin high in PD the macro
draws 11.8 nA at ff with IN at VREF (supply).

f0 trim
-------

C1 and C2 are each a capacitor bank, capbank: a fixed 3.73 pF cap_cmim and
a binary bank of 63 equal 42.2 fF cap_cmim units in six bits, every unit its
own instance. The bottom plates of bit k are switched to the lead node by one
hv NMOS of 2^k fingers of 2.1 um (bit 0 two of 1.05 um), so every bit has the
same on-resistance times capacitance, 0.125 ns at ss, 3.0 V and 85 C, the
switches' worst case, against the lead's 0.65 ns. An off bit's plates float
and keep about 2.6% of its capacitance, the same share in every bit, so the
code stays monotonic and the carries match the other steps. Both banks take
one code, so C1 equals C2 and Q holds at every code. f0 then goes as
1/(C + Cz), at tt from 1.30 times its reset value at code 0 to 0.79 times at
code 63, in steps of 0.63 to 1.0% of f0 at the trimmed codes.

Each code line passes a level shifter, levelup, from VDDD to VDD: a
cross-coupled hv latch set by hv NMOS whose gates see the core level, with no
static current. A capacitor from the latch to a preset tie sets the state
that the shifter takes while VDD rises and VDDD is still off. The ties hold
the reset code 29, which gives 4.96 MHz at tt, so the macro powers up at its
untrimmed f0 until the code lines are driven.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - untrimmed f0 (code 29)
     - 4.963 MHz
     - 4.156 MHz
     - 6.063 MHz
   * - trimmed code
     - 28
     - 8
     - 56
   * - f0 at the trimmed code
     - 5.002 MHz
     - 4.984 MHz
     - 5.001 MHz
   * - Q at the trimmed code
     - 0.700
     - 0.701
     - 0.700
   * - notch depth at the trimmed code, and its offset from f0
     - 48.1 dB at -0.83%
     - 54.7 dB at -1.11%
     - 45.9 dB at -0.61%
   * - f0 step to the neighbouring codes
     - 0.80%
     - 0.96%
     - 0.66%
   * - codes spare below and above
     - 28, 35
     - 8, 55
     - 56, 7
   * - f0 at code 0 and at code 63
     - 6.437, 3.915 MHz
     - 5.394, 3.277 MHz
     - 7.861, 4.785 MHz

These come from the trim bench of ``signoff run signoff/drucfoabiquad.toml``
with the extracted CFOA, the untrimmed f0 from its filter_ac bench. The
trim bench searches the code nearest 5.0 MHz by
bisection with short AC sweeps around the band-pass peak, then runs the whole
response at that code. The code curve below comes from ``make trim-sweep``,
which sweeps all 64 codes at each corner: f0 falls at every code at tt, ss
and ff, and the largest step is 1.02%, from code 0 to code 1, below every
code that the search chooses.

A held f0 code does not follow temperature or supply. Held from 27 C and
3.3 V, f0 leaves the 1% window at -40 C and at 85 C, so where 1% must hold in
use the code is found again at the temperature of use.

.. figure:: plots/trim_curve.png
   :width: 70%

   Band-pass peak frequency against the code at tt, ss and ff (extracted
   CFOA), drawn by doc/plots/plot_trim.py from the run folders of ``make
   trim-sweep``.

Writing a code
~~~~~~~~~~~~~~

The code is best written while PD is high, and in any case before the
outputs are used. Written with PD low, a code change moves the bottom plates
of the switched bits between the lead node and their rest level (0.2 to
1.4 V, which is not VREF), and LP leaves its 1% band for a while. In the
code_write bench at tt, with IN 200 mV above VREF, LP settles within 1% of its
final value 0.080 us, 0.310 us and 0.099 us after the code steps from 29 to 0, from 0 to 63 and
from 63 back to 29. A code written in PD takes effect at wake-up, which then
settles as given under PD and wake.

The codes that the search finds at each corner and crossing are given above
and under Corner crossings, and the procedure under Calibration.

Offset trim
-----------

The LP and BR offsets are trimmed by two copies of offtrim, a signed current
DAC fed from the bias cell's PMOS mirror gate. Bits 0 to 3 switch 1, 2, 4 and
8 PMOS units of about 125 nA, and the sign steers their sum into the output
directly or through a 1:1 NMOS mirror that sinks it. A negative code adds one
more unit, so the register's code c gives c units for c of 0 or more and
-c units below, from -16 to +15, with no current at code 0 and none through
two halves that cancel. The LP trim feeds the YSH tap of the offset ladder,
which moves LP by about 7.6 mV a code at tt. The BR trim, twelve times
larger, feeds X4, the notch summer's summing node, which moves BR by about
5.5 mV a code and leaves LP, BP and HP alone. The YSN tap is no BR trim,
because the ladder's ends are replica followers of 7 to 11 kOhm, so a
current into YSN moves YSH by 0.87 of its own shift and LP far more than BR.
The LP code moves BR by about -0.38 of its LP step, so LP is trimmed first.
In PD the mirror gate is at VDD and the trims draw nothing. Each line passes
a levelup tied to power up at 0, the reset code of both trims.

.. list-table::
   :header-rows: 1

   * - figure, IN at VREF
     - tt
     - ss
     - ff
   * - untrimmed LP and BR
     - +7.8, -8.0 mV
     - +36.2, -17.2 mV
     - -27.1, +5.1 mV
   * - LP and BR codes
     - -1, -1
     - -5, -1
     - +3, -1
   * - trimmed LP and BR
     - -0.0, +0.8 mV
     - +1.5, +1.7 mV
     - -1.1, +1.7 mV
   * - trimmed BP and HP
     - +1.5, +0.1 mV
     - -38.2, -41.0 mV
     - +44.5, +43.1 mV
   * - LP step and BR step, a code
     - 7.55, 5.55 mV
     - 6.81, 5.17 mV
     - 8.68, 6.28 mV
   * - negative against positive step
     - 1.022
     - 1.018
     - 1.024

These come from the offset bench of ``signoff run signoff/drucfoabiquad.toml``
(``python3 -m trim.offset``, extracted CFOA, reset f0 code). The bench steps
the code lines in one transient to weigh each code at +8 and at -8, chooses
LP's code and then BR's from those slopes, and reads both offsets from a
second transient at the chosen codes, trying the neighbours of a code left
more than half a step away. The offsets are DC, where the capacitor banks
carry no current, so the f0 code does not move them and the bench keeps the
reset f0 code. BP and HP carry the integrators' own offsets, which the trim
does not reach. Over 30 mismatch samples at tt the untrimmed LP offset
spans -91.8 to +89.1 mV. In all 30 the trimmed LP offset lies within
-3.5 to +3.9 mV and BR within -2.4 to +2.7 mV. A transient that ngspice
stops with a timestep too small is taken again once with BR's code lines
100 ns after LP's (none in the last CI run, one of the 33 runs in the run
before the modes were added). The macro bench's offsets at f0 code
22 equal those at the reset f0 code to 0.1 uV.

A trim holds at the temperature where it was found. The untrimmed LP offset
itself is +7.9 mV at tt and 27 C and +37.3 mV at -40 C (filter_dc), mostly
through the CFOAs' Y to X offset, and the trim's step moves with the bias
current, which in a constant-gm bias goes as about 1/(mu R). Codes found at
27 C (-1 and -1) and held gave the LP and BR offsets in the table below
(``make offset-drift``, tt, extracted CFOA). A trim at the temperature of
use, or a retrim, is needed where the drift matters.

.. list-table::
   :header-rows: 1

   * - codes held from 27 C
     - -40 C
     - 27 C
     - 85 C
   * - LP
     - +29.9 mV
     - +0.0 mV
     - -36.2 mV
   * - BR
     - -9.3 mV
     - +0.7 mV
     - +13.8 mV

With mismatch at ss the LP range of about -109 to +102 mV can fall short.
A sample whose untrimmed LP lies near three sigma at tt (about 150 mV) plus
the ss offset of +36 mV needs about 190 mV. A sixth bit would cover it, but
the frame carries five bits for each offset code.

Trim register
-------------

trim_reg holds the three codes in the chip's 1.2 V core domain. It is
SystemVerilog, hardened with the kit's standard cells through the stock
OpenROAD flow, and is written over a 4-wire serial port. The macro's own
subcircuit, drucfoabiquad_macro in circuit/drucfoabiquad_macro.spice, joins
it with the analog core, whose code lines are ports.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDDD
     - supply
     - core supply of the register and of the level shifters' inputs, 1.08
       to 1.32 V
   * - RSTN
     - input
     - low sets every register to its reset code, asynchronously
   * - SCK, SDI, CSB
     - input
     - serial write, SDI sampled on rising SCK while CSB is low
   * - SDO
     - output
     - the addressed register, shifted out during the next frame, 0 while
       CSB is high

.. list-table::
   :header-rows: 1

   * - address
     - register
     - code
     - reset code
   * - 0
     - f0 code
     - bits 5 to 0, 0 to 63, a higher code gives a lower f0
     - 29
   * - 1
     - LP offset code
     - bits 4 to 0, two's complement, -16 to +15
     - 0
   * - 2
     - BR offset code
     - bits 4 to 0, two's complement, -16 to +15
     - 0
   * - 3
     - none
     - a frame to it is discarded
     -

A frame is 16 bits, MSB first. Bit 15 is even parity over bits 14 to 0,
bits 14 and 13 the address, bits 12 to 6 zero and bits 5 to 0 the code. Bit 5
of an offset frame should repeat bit 4, as it does in the read-back. A frame
is taken when CSB rises after exactly 16 bits with a valid address, zero
bits 12 to 6 and good parity. Any other frame is discarded and every held
code kept, so a single wrong bit cannot move f0. The held codes change only
as CSB rises, so the code lines never pass through other codes while bits
are shifted. During the next frame SDO shifts out the register that the last
frame of 16 bits with a valid address named, in the same format, so a host
can compare each write with its read-back. Bit 15 appears when CSB falls and
each further bit after a rising SCK. The register keeps its codes through PD
while VDDD stays up, so wake-up starts at the trimmed f0 and offsets.

.. list-table::
   :header-rows: 1

   * - timing at the pins
     - min
     - max
   * - SCK frequency
     -
     - 50 MHz
   * - SDI and CSB set-up to rising SCK
     - 10 ns
     -
   * - SDI and CSB hold after rising SCK
     - 2.4 ns
     -
   * - SDO valid after rising SCK
     -
     - 15.3 ns
   * - CSB rising after the last rising SCK
     - 20 ns
     -
   * - code lines settled after CSB rises
     -
     - 20 ns

SCK must stay low while CSB is high, and RSTN must be released while SCK is
idle and CSB is high. These are the constraints under which the flow closed.
At the slow corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C), each
with a 5% on-chip-variation derate, the routed block has a worst set-up slack of 2.94 and 4.02 ns and a worst hold
slack of 0.37 and 0.12 ns (flow bench of the same run), and
detailed routing left no violation. The block is 139.6 um by 139.6 um with
a core of 10,631 um2, and holds 242 standard cells (41 flip-flops) besides
fill. Its function is checked by a self-checking Icarus testbench (every
address written and read back, random frames, a single wrong bit in every
position, frames of 15 and 17 bits, a bad address, nonzero bits 12 to 6, CSB
rising mid-frame, RSTN during a frame, and a monitor on every held code),
and by a reset test that finds no unknown output after reset or after any
frame on the RTL and on the flow's final netlist with the kit's cell models.

The offset lines leave the register in sign and magnitude, as the trims take
them: the sign, and the magnitude less one for a negative code.

The macro bench runs the whole macro, drucfoabiquad_macro, in one transient
at tt, with the register's RTL in Icarus inside ngspice (d_cosim) and its
pins on bridges at VDDD levels with 1 ns edges. After RSTN it writes the f0
code 22, the LP offset code -5 and the BR offset code +4 over SCK, SDI and
CSB at 20 MHz with PD low, reads the BR register back over SDO, and measures
f0 from the band-pass step response and the offsets with IN at VREF, before
and after the writes, through the transistor level shifters.

.. list-table::
   :header-rows: 1

   * - macro bench, tt
     - in the transient
     - predicted
   * - f0 move, code 29 to 22
     - +5.66%
     - +5.86% (AC peaks)
   * - LP move
     - -38.82 mV
     - -38.82 mV (offset search)
   * - BR move
     - -7.22 mV
     - -7.22 mV (offset search)
   * - wrong bits at the switch gates, wrong SDO bits
     - 0, 0
     - 0, 0

The f0 move is read from the first zero crossing of BP's step response,
which runs about 0.14% short of the AC peaks' ratio at 0.25 ns steps, so
the row allows 0.3%, well below the 0.8% of one code. LP settled within
0.5 mV 0.30 us after the last write.

Calibration
-----------

With VDD, VDDD and VREF up, hold RSTN low and release it, then:

#. With PD low and a known input, find the f0 code whose band-pass peak lies
   nearest 5.0 MHz (f0 falls with every code, so bisection works), and write
   it to address 0, at the temperature of use, since a held code does not
   follow temperature or supply (f0 trim, above).
#. With IN at VREF, write LP offset codes to address 1 and keep the one that
   leaves LP nearest VREF. One code moves LP by about 7.6 mV.
#. Then write BR offset codes to address 2 and keep the one that leaves BR
   nearest VREF. BR's code does not move LP.
#. Read each register back over SDO and compare.

Codes are best written in PD, since a code written with PD low disturbs
the outputs for up to about 0.3 us (Writing a code, above).

Characteristics
---------------

Typ is the figure at tt (3.3 V, 27 C). Min and max are taken over the three
corners of ``signoff run signoff/drucfoabiquad.toml``: tt, ss (3.0 V, -40 C,
rppd and cap_cmim at their high corner) and ff (3.6 V, 85 C, both at their
low corner); over the 30 fixed-seed mismatch samples at tt where the bench
has them (filter_ac and filter_dc); and over the nine corner crossings of
``make -j4 crossings`` where that target runs the bench (cfoa_dc, startup,
wake, filter_ac and filter_dc). The over column names which of these a row
holds. signoff judges the limits at the three corners and, for the rows that
have them, over the samples; the crossings run outside CI and are described
below. A limit marked (tt) is judged at tt only, and its min and max take in
ss and ff for information. Every other min or max outside its limit is named
in the pending list: the LP offset over the samples, the CFOA's Y to X
offset, the NMOS X device margin at one crossing, and the trim step and the
spare codes at the two crossings that bound the trim range.

The source column says which CFOA the bench holds. "extracted CFOA" is the
drawn CFOA's extracted netlist in all four slots, with the bias cell and the
output buffers as schematics with estimated wire loads. "schematic CFOA" is
the cfoa_dc testbench, which probes devices by name. "drawn CFOA cell,
extracted" is ``signoff run signoff/cfoa.toml``, the cell alone. "model
against extracted CFOA" is the model bench described under Model.
f0_norm is the band-pass peak frequency times the corner's R1C1 over that at
tt, measured by replicas in the testbench, where the C1 replica is the bank
at the reset code. signoff's own tables label every figure of the macro's
configuration "schematic", because the bias cell, the output buffers, the
capacitor banks and the level shifters are schematics; the CFOA in those runs
is the extracted one, except in cfoa_dc. The table is written by
doc/tables/characteristics.py from the run folders of the CI run and of
``make crossings`` named under Corner crossings.

.. include:: characteristics.rst

.. figure:: plots/filter_response.png
   :width: 100%

   The four outputs at tt, ss and ff into 1 pF and 10 kOhm (filter_ac,
   extracted CFOA), drawn by doc/plots/plot_response.py from the run folders
   of the CI run.

Above about 40 MHz the LP output stops falling and rests near -35 dB, where
signal passes through the CFOAs' own capacitances.

CFOA
----

From the cfoa_dc testbench in the same run, one CFOA fed by the bias cell.
This testbench probes devices by name, so its CFOA is the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - X branch current
     - 132 uA
     - 90 uA
     - 190 uA
   * - Rx
     - 347 Ohm
     - 387 Ohm
     - 303 Ohm
   * - Rx over R1
     - 0.107
     - 0.109
     - 0.102
   * - W output resistance
     - 304 Ohm
     - 324 Ohm
     - 272 Ohm
   * - Y to X offset
     - -3.2 mV
     - +37.2 mV
     - -42.8 mV
   * - Z to W offset
     - +4.8 mV
     - +45.2 mV
     - -34.5 mV

.. figure:: plots/cfoa_gain2.png
   :width: 100%

   One CFOA at a non-inverting gain of 2 with 4 kOhm rppd feedback and gain
   resistors, into 1 pF and 10 kOhm, at tt, ss and ff (cfoa_gain2, extracted
   CFOA), drawn by doc/plots/plot_cfoa_gain2.py. The low-frequency gain is
   1.93 rather than 2 because Rx adds to the gain resistor.

The offset moves with temperature by about -0.7 mV/K, and between device
types in a skewed lot (+110 mV at fs, 3.0 V, -40 C). Over 30 mismatch samples
at tt its one sigma is 3.1 mV from Y to X and 4.6 mV from Z to W. The taps
YSH and YSN remove the summers' share from the filter.

The drawn cell passes the kit's DRC with zero errors and matches its
schematic in LVS. Its extraction adds 582 fF of wiring capacitance. The
project's own measurement of the GDS (cells/kit_rules.py) gives a worst
LU.b distance of 11.5 um against 20 um and no wide-metal spacing violation.
The drawn leaf holds no isolbox, because signoff's LVS cannot read it. Its
isolated p-wells (B, X, BW, W) are pins, and the top level joins them to
isolbox instances of the drawn nBuLay sizes (5.88 by 7.74 um for B and BW,
10.86 by 7.74 um for X and W).

.. figure:: plots/cfoa_layout.png
   :width: 70%

   The drawn CFOA leaf, 101 by 82 um, drawn by doc/plots/plot_layout.py from
   build/gds/cfoa.gds.

DC offsets
----------

.. list-table::
   :header-rows: 1

   * - output, IN at VREF
     - tt
     - ss
     - ff
   * - LP
     - +7.8 mV
     - +36.2 mV
     - -27.1 mV
   * - BP
     - +1.4 mV
     - -38.6 mV
     - +44.8 mV
   * - HP
     - -0.2 mV
     - -42.1 mV
     - +44.1 mV
   * - BR
     - -8.0 mV
     - -17.2 mV
     - +5.1 mV

From the filter_dc testbench in the same run, extracted CFOA. Each buffer
copies its CFOA's W stage, so a pin sits within a few mV of its loop node.
Over 30 mismatch samples at tt the untrimmed LP offset spans -91.8 to
+89.1 mV, and 4 samples lie outside the project's own budget of 80 mV (see
the pending list). The offset trim below takes every sample within 4 mV.

Power-down
----------

With PD high every bias node is held at a rail, the Z nodes and the replica
outputs (YS, ys2 and through the ladder YSH and YSN) are parked on VREF, the
gates of each diamond's output devices are parked on their own source so
that X and W float whatever pulls them, and a series switch opens every
level shifter. The output buffers hold their output devices off in the same
way, so every pin floats behind its rppd. Supply current in PD, the current
of VDD and VDDD, is 10.3 nA at ff with IN at VREF (supply, same run).

.. list-table::
   :header-rows: 1

   * - pd_outputs, PD high
     - tt
     - ss
     - ff
   * - feedthrough of a 0.3 V 2 MHz sine on IN to LP
     - -116.1 dB
     - -116.4 dB
     - -115.9 dB
   * - the same to HP (worst pin)
     - -116.1 dB
     - -116.2 dB
     - -115.8 dB
   * - LP pin impedance at 2 MHz, load removed
     - 717 kOhm
     - 731 kOhm
     - 731 kOhm

These come from the pd_outputs testbench in the same run, at each corner. The testbench starts active and raises PD at 0.5 us, because
the operating point with PD high is undefined up to leakage.

No device shorter than 0.6 um (NMOS) or 0.5 um (PMOS) sees more than 3.3 V on
its gate in PD (pd_stress, same run). At ff, 3.6 V, 68 off devices hold about
3.6 V across a pair of terminals, above the kit's 3.3 V rating for sg13_hv
MOS. pd_stress lists them by instance in pd_stress_devices.txt. They are 11
devices in each extracted CFOA, which the extraction names by number, among
them its PD switches and inverter and the cascode-bias feeders (XMIP, XMIN,
XMPDN, XMPDP, XMPDD2, XMPDD4, XMPDCN, XMPDCP, XMPC1 and XMNC2 in the
schematic), and 24 in the bias cell: the output cascodes (XMSNKC1 to 4, XMSRCC1 to 4), the core
devices XMP1 and XMN2, the cascode-bias devices XMNCS and XMPCS, the
start-up devices XMSDET, XMSPRE and XMSUP1 to 4, and its PD switches and
inverter. None of them is stacked yet.

.. figure:: plots/wake.png
   :width: 90%

   LP after PD falls with 200 mV DC held on IN, at tt, ss and ff (wake,
   extracted CFOA), drawn by doc/plots/plot_wake.py from the run folders of
   the CI run. The dashed lines are each corner's settled LP from the same
   bench's second run with PD held low. LP is within 1% of its step after
   0.62 us at tt, 0.74 us at ss and 0.55 us at ff.

Model
-----

model/cfoa.va is a Verilog-A CFOA compiled by OpenVAF. Y drives X through a
follower of gain a with one pole fa, an offset vx and the output resistance
Rx. The X current is copied to Z with gain b and one pole fb, and Z sees Rz
in parallel with Cz to REF. Z drives W through a follower of gain c with one
pole fw, an offset vw and the output resistance Rw. The IBP and IBN pins load
the bias lines as the cell's own mirror inputs do. The model bench fits
these parameters at each corner from AC block simulations of one extracted
CFOA fed by the bias cell, then runs the whole filter twice from the one top
level, with the model and with the extracted CFOA in the four slots.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss
     - ff
   * - a
     - 0.964
     - 0.964
     - 0.964
   * - fa
     - 821 MHz
     - 773 MHz
     - 898 MHz
   * - vx
     - -3.2 mV
     - +37.2 mV
     - -42.9 mV
   * - Rx
     - 395 Ohm
     - 435 Ohm
     - 352 Ohm
   * - b
     - 1.003
     - 1.002
     - 1.002
   * - fb
     - 641 MHz
     - 579 MHz
     - 667 MHz
   * - Rz
     - 1.51 MOhm
     - 1.78 MOhm
     - 1.24 MOhm
   * - Cz
     - 307 fF
     - 333 fF
     - 282 fF
   * - c
     - 0.967
     - 0.967
     - 0.966
   * - fw
     - 890 MHz
     - 848 MHz
     - 967 MHz
   * - vw
     - +5.0 mV
     - +46.9 mV
     - -35.8 mV
   * - Rw
     - 352 Ohm
     - 373 Ohm
     - 321 Ohm
   * - largest LP difference, model against transistors, 100 kHz to 10 MHz
     - 0.068 dB
     - 0.087 dB
     - 0.055 dB

These come from ``signoff sim signoff/drucfoabiquad.toml model`` at each
corner with the extracted CFOA and the present top level. The limit on the
LP difference is 0.5 dB. The planted fault z_mirror_doubled draws both Z
mirror outputs of the layout at twice the fingers of their inputs, and the
model bench then fits b = 2.006 at tt, outside the project's row of 0.9 to
1.1.

``make model-record`` runs the model filter over 300 draws with a fixed seed
(20240611), outside CI. Each draw takes the model parameters of one of the
three corners above with that corner's MOS models, supply and temperature,
and draws the global rppd sheet resistance and cap_cmim area capacitance
with 3.3% one sigma; every resistor and capacitor of the filter also takes
its own mismatch from the kit's mismatch models. Rx is scaled by the drawn
rppd sheet resistance over the corner's own, so it tracks R1 as in the
circuit, and the compensation cap_cmim inside Cz moves with the drawn area
capacitance. The CFOAs carry no mismatch in the record. Over the 300 draws,
with both banks at the reset code, f0 spans 4.349 to 5.668 MHz, f0_norm
4.889 to 5.105 MHz (median 4.992 MHz) and Q 0.692 to 0.707, so no draw
falls outside the bp_f0 or bp_q window. The run wrote
build/model_record/summary.md from the model bench's logs of one
``signoff sim`` run a corner.

Corner crossings
----------------

``make -j4 crossings`` runs the CFOA, start-up, wake, AC, DC, trim and
power-up testbenches with the extracted CFOA and the core supply at 1.08 V
at ss and ff at 3.0 V and 85 C, ff at 3.0 V and -40 C, ss at 3.0 V and
-40 C with low passives, ff at 3.6 V and 85 C with high passives, and sf and
fs at 3.0 V, -40 C and at 3.6 V, 85 C, all but the trim bench at the reset
code. These figures come from the design before the offset trim, except
those of the offset search and the wake times, which were run again with the
offset trim in place (its switch lengths one step before the final ones).
Every crossing starts up, wakes within 0.41 us (0.56 to 0.71 us with the
offset trim, whose BR copy loads the bias mirror gate) and powers up in
the reset code. f0_norm stays between 4.906 and 5.039 MHz (4.905 to
5.037 MHz without the output loads, 4.803 to 4.948 MHz with 5 pF on every
output), Q between 0.696 and 0.699 (0.728 to 0.742 with 5 pF), the notch at
40.9 dB or deeper (34.3 dB with VREF at 0 Ohm) and within -1.39 to -0.91%
of the band-pass peak (-1.61 to -1.05% with VREF at 0 Ohm, +0.72 to +1.50%
with 5 pF). The LP offset stays within -44.8 to +61.3 mV; BP and HP reach
-106 and +113 mV in the skewed lots, where each CFOA's own offset is near
110 mV. Rx over R1 stays within 0.100 to 0.114.

The trim search reaches 4.981 to 5.016 MHz at every crossing, with Q 0.696
to 0.699, the notch at 39.3 dB or deeper and within -1.81 to -0.53% of f0,
and LP at 25 MHz at -32.5 dB or lower. Two of the plan's trim figures are
missed at the crossings that bound the range: at ss, 3.0 V, 85 C with wcs
passives the search chooses code 4 with a step of 1.004% (limit 1.0%), and
at ff, 3.0 V, -40 C with bcs passives code 61, two codes spare above
(four asked for). f0 at one code differs 1.554 times between these two
crossings, and six bits with a 1% step and four spare codes at each end
allow about 1.55. Both misses are in the pending list.

The offset search leaves LP within -3.9 to +2.9 mV and BR within -2.5 to
+1.8 mV at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f0 (MHz)
     - step (%)
     - spare below, above
   * - ss, 3.0 V, 85 C, wcs passives
     - 4
     - 5.015
     - 1.004
     - 4, 59
   * - ff, 3.0 V, 85 C, bcs passives
     - 55
     - 4.990
     - 0.657
     - 55, 8
   * - ff, 3.0 V, -40 C, bcs passives
     - 61
     - 4.998
     - 0.632
     - 61, 2
   * - ss, 3.0 V, -40 C, bcs passives
     - 59
     - 4.996
     - 0.640
     - 59, 4
   * - ff, 3.6 V, 85 C, wcs passives
     - 7
     - 5.000
     - 0.967
     - 7, 56
   * - sf, 3.0 V, -40 C
     - 31
     - 4.995
     - 0.784
     - 31, 32
   * - fs, 3.0 V, -40 C
     - 31
     - 4.981
     - 0.784
     - 31, 32
   * - sf, 3.6 V, 85 C
     - 28
     - 4.996
     - 0.805
     - 28, 35
   * - fs, 3.6 V, 85 C
     - 27
     - 5.016
     - 0.808
     - 27, 36

One of the project's own CFOA rows is missed there, in a lone CFOA of the
cfoa_dc testbench: at fs, 3.0 V, -40 C the NMOS X device keeps only 46 mV of
saturation margin with Y at VREF + 200 mV against 50 mV, because the CFOA's
own offset lifts X by 110 mV. In the filter the summers' X nodes are held
near VREF by the taps, and the integrators' X nodes by R1 and R2; the filter
at that crossing meets every row above. The miss is in the pending list, and
so is the CFOA's Y to X offset (-115 to +110 mV over the crossings against
the project's 10 mV). These figures come from one run of
``make -j4 crossings`` on the present circuit, with the capacitor banks,
the level shifters and the well diodes. The crossings are not part of CI;
their run folders under build/crossings feed the characteristics table.
