drucfoabiquad datasheet
=======================

drucfoabiquad is a second-order continuous-time filter with simultaneous
low-pass, band-pass, high-pass and notch outputs at 5.0 MHz and Q of 0.707,
for IHP SG13G2 at 3.0 to 3.6 V. It consists of four CMOS current-feedback
op-amps, a constant-gm bias with start-up, two offset replicas with a tap
ladder, and rppd and cap_cmim passives. A high level on PD turns every
current off. One CFOA with its PD switches is drawn in Magic (101 um by
82 um) and its extracted netlist fills the four slots. Each table below names
the run it comes from and whether the CFOA in it is extracted or schematic.
The bias cell is a schematic with estimated wire loads in every run, and no
figure comes from a model yet.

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

Then f0 = 1/(2 pi sqrt(tau1 tau2)) and Q = sqrt(tau1/tau2). R2 is two R1 in
series and C1 equals C2, so tau2 is near 2 tau1. A 0.6 pF cap_cmim across
each of the HP summer's BP and LP resistors cancels the summer's lag, so the
notch falls on the band-pass peak, and an rppd of about 130 Ohm in series
with C1 and C2 offsets the integrators' own lag.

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
     - against VREF, each rated for 1 pF in parallel with 10 kOhm. In PD the
       W stage is off, but the pin stays on the 4 kOhm summing network
   * - VREF
     - input
     - mid-rail reference, VDD/2, source impedance at most 50 Ohm
   * - PD
     - input
     - VDD-level CMOS, high powers the macro down
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, -40 to 85 C

Operating conditions
--------------------

The outputs are referred to VREF, but the VREF pin is not a common-mode node.
R1, R2, C1 and C2 return their signal currents into it, so its source
impedance enters the filter. At 50 Ohm f0 is about 0.5% higher than at
0 Ohm. The return currents of R1 and C1 add in phase in VREF, which then
carries about 2.4% of IN at 5 MHz, so the notch seen against the external
mid-rail source is 46.6 dB or deeper at 0 Ohm and 34.2 dB or deeper at
50 Ohm over the three corners. The source impedance must not exceed 50 Ohm.

The W followers of the integrators drive BP and LP open loop, so the external
load is part of g1 and g2. f0 is centred with 1 pF and 10 kOhm on every
output. With the 10 kOhm loads removed, f0 rises by 3% (5.133 to
5.154 MHz after normalisation over the three corners), still inside the
window. Heavier loads than 10 kOhm lower f0. With 5 pF on every output the
notch falls to about 21 dB and HP peaks by 6.5 dB at ff, so the outputs must
not be loaded beyond 1 pF until output isolation is added.

Characteristics
---------------

``signoff run signoff/drucfoabiquad.toml`` with the extracted CFOA in all
four slots, at tt (3.3 V, 27 C), ss (3.0 V, -40 C, passives at their high
corner) and ff (3.6 V, 85 C, passives at their low corner). f0_norm is the
band-pass peak frequency times the corner's R1C1 over that at tt, measured by
replicas in the testbench. The CFOA cell row comes from ``signoff run
signoff/cfoa.toml``, the drawn cell alone.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - bench
   * - f0_norm
     - 4.7 to 5.3 MHz
     - 4.987
     - 4.980
     - 5.020
     - filter_ac
   * - f0 without normalisation
     -
     - 4.987
     - 4.158
     - 6.124
     - filter_ac
   * - Q
     - 0.62 to 0.85
     - 0.701
     - 0.702
     - 0.701
     - filter_ac
   * - BP peak gain
     -
     - 0.07 dB
     - 0.03 dB
     - 0.13 dB
     - filter_ac
   * - notch depth, nominal
     - at least 26 dB
     - 37.1
     - 40.2
     - 34.2
     - filter_ac
   * - notch depth, 30 mismatch samples at tt
     - at least 26 dB
     - 36.2 worst
     -
     -
     - filter_ac
   * - notch against the BP peak frequency
     - within 2% (own)
     - +0.19%
     - +0.43%
     - -0.15%
     - filter_ac
   * - the same, 30 mismatch samples at tt
     - within 2% (own)
     - -0.16 to +0.52%
     -
     -
     - filter_ac
   * - the same with VREF at 0 Ohm
     - within 2% (own)
     - -0.07%
     - +0.20%
     - -0.39%
     - filter_ac
   * - f0_norm without output loads
     - 4.7 to 5.3 MHz (own)
     - 5.133
     - 5.134
     - 5.154
     - filter_ac
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3 MHz (own)
     - 4.966
     - 4.958
     - 4.993
     - filter_ac
   * - notch depth with VREF at 0 Ohm
     - at least 26 dB (own)
     - 57.3
     - 55.8
     - 46.6
     - filter_ac
   * - LP gain at 1 MHz
     - -0.5 to 0.5 dB
     - -0.07
     - -0.07
     - -0.06
     - tran
   * - LP gain at 25 MHz
     - at most -26 dB at tt
     - -35.4
     - -42.8
     - -29.2
     - tran
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 dBc at tt (stretch)
     - -80.9
     -
     -
     - hd3
   * - CFOA bandwidth, gain 2, Rf 4 kOhm
     - at least 60 MHz
     - 178.0
     - 142.6
     - 222.6
     - cfoa_gain2
   * - CFOA peaking at gain 2
     - at most 2 dB
     - 0.0
     - 0.0
     - 0.0
     - cfoa_gain2
   * - drawn CFOA cell alone, bandwidth at gain 2
     - at least 60 MHz
     - 177.9
     - 142.5
     - 222.6
     - cfoa_cell_gain2
   * - wake, 1% of the LP step
     - at most 1 us
     - 0.323
     - 0.472
     - 0.268
     - wake
   * - active supply current
     - at most 4 mA at tt
     - 2.82
     - 2.02
     - 3.93
     - supply
   * - PD supply current, IN at VREF
     - at most 1 uA
     - 0.0008
     - 0.0004
     - 0.0068
     - supply
   * - PD supply current, IN at VSS or VDD
     - at most 1 uA (own)
     - 0.0013
     - 0.0006
     - 0.0076
     - supply
   * - supply current after a 10 us ramp over forced start
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - startup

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
     - 0.111
     - 0.114
     - 0.107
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

DC offsets
----------

.. list-table::
   :header-rows: 1

   * - output, IN at VREF
     - tt
     - ss
     - ff
   * - LP
     - +13 mV
     - +41 mV
     - -20 mV
   * - BP
     - +7 mV
     - -36 mV
     - +52 mV
   * - HP
     - +5 mV
     - -38 mV
     - +49 mV
   * - BR
     - -3 mV
     - -13 mV
     - +9 mV

From the filter_dc testbench in the same run, extracted CFOA. Over 30
mismatch samples at tt the LP offset spans -86.8 to +99.5 mV (49.5 mV one
sigma), and 4 samples lie outside the project's own budget of 80 mV (see the
pending list).

Power-down
----------

With PD high every bias node is held at a rail, the Z nodes and the replica
outputs (YS, ys2 and through the ladder YSH and YSN) are parked on VREF, the
gates of each diamond's output devices are parked on their own source so
that X and W float whatever pulls them, and a series switch opens every
level shifter. Supply current in PD is 6.8 nA at ff with IN at VREF, and
7.6 nA with IN pulled to VSS (supply, same run).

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

Corner crossings
----------------

``make -j4 crossings`` runs the CFOA, start-up, wake, AC and DC testbenches
with the extracted CFOA at ss and ff at 3.0 V and 85 C, ff at 3.0 V and
-40 C, ss at 3.0 V and -40 C with low passives, ff at 3.6 V and 85 C with
high passives, and sf and fs at 3.0 V, -40 C and at 3.6 V, 85 C. Every
crossing starts up and wakes within 0.41 us. f0_norm stays between 4.88 and
5.05 MHz (5.04 to 5.18 MHz without the output loads), Q between 0.700 and
0.703, the notch at 34.8 dB or deeper and within -0.23 to +0.43% of the
band-pass peak (-0.58 to +0.17% with VREF at 0 Ohm). The LP offset stays
within -35 to +61 mV.

Two of the project's own CFOA rows are missed there, in a lone CFOA of the
cfoa_dc testbench. At fs, 3.0 V, -40 C the NMOS X device keeps only 44 mV of
saturation margin with Y at VREF + 200 mV against 50 mV, because the CFOA's
own offset lifts X by 110 mV. In the filter the summers' X nodes are held
near VREF by the taps, and the integrators' X nodes by R1 and R2. At ss,
3.0 V, 85 C Rx over R1 reaches 0.119 against 0.115, and f0_norm there is
4.88 MHz, inside its window. Both are listed in the pending list. These
figures come from one run of ``make -j4 crossings`` on the present circuit.
The crossings are not part of CI.
