drucfoabiquad datasheet
=======================

drucfoabiquad is a second-order continuous-time filter with simultaneous
low-pass, band-pass, high-pass and notch outputs at 5.0 MHz and Q of 0.707,
for IHP SG13G2 at 3.0 to 3.6 V. It consists of four CMOS current-feedback
op-amps, a constant-gm bias with start-up, two offset replicas with a tap
ladder, four output buffers, and rppd and cap_cmim passives. A high level on
PD turns every current off and floats the outputs. One CFOA with its PD
switches is drawn in Magic (101 um by 82 um) and its extracted netlist fills
the four slots. Each table below names the run it comes from and whether the
CFOA in it is extracted or schematic. The bias cell and the output buffers
are schematics with estimated wire loads in every run. The figures of the
Model section come from the Verilog-A model, and no other figure does.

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
       Floats in PD (about 950 kOhm at 2 MHz)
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
impedance enters the filter. At 50 Ohm f0 is about 0.4% higher than at
0 Ohm. Over the three corners the notch seen against the external mid-rail
source is 43.1 dB or deeper with 50 Ohm and 35.7 dB or deeper with 0 Ohm.
The source impedance must not exceed 50 Ohm.

The external load is outside the loop, so it moves neither f0 nor the notch
by its resistance. The gain into the load is set by the buffer's output
resistance (about 1.2 kOhm) plus the 260 Ohm rppd against the load. It is
near 0 dB for LP into 10 kOhm, about 0.5 dB lower for BP and BR, whose
internal followers see a lighter load, and about 1.2 dB higher with the
10 kOhm removed. The maximum load is 5 pF in parallel with 10 kOhm. A load
capacitance forms a pole with the output resistance (about 22 MHz at 5 pF),
which pulls the BP peak down by about 2% at 5 pF and limits HP above
15 MHz, so the notch sits about 1% below the BP peak at 1 pF and about 1%
above it at 5 pF.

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
     - 4.993
     - 4.999
     - 5.008
     - filter_ac
   * - f0 without normalisation
     - 
     - 4.993
     - 4.174
     - 6.110
     - filter_ac
   * - Q
     - 0.62 to 0.85
     - 0.699
     - 0.699
     - 0.700
     - filter_ac
   * - BP peak gain into 10 kOhm
     - 
     - -0.49 dB
     - -0.61 dB
     - -0.35 dB
     - filter_ac
   * - notch depth, nominal
     - at least 26 dB
     - 46.7
     - 43.1
     - 59.1
     - filter_ac
   * - notch depth, 30 mismatch samples at tt
     - at least 26 dB
     - 43.5 (worst)
     - 
     - 
     - filter_ac
   * - notch against the BP peak frequency
     - -2 to +2%
     - -1.13%
     - -0.94%
     - -1.42%
     - filter_ac
   * - the same, 30 mismatch samples at tt
     - -2 to +2%
     - -1.46 to -0.79%
     - 
     - 
     - filter_ac
   * - the same with VREF at 0 Ohm
     - -2 to +2%
     - -1.29%
     - -1.08%
     - -1.54%
     - filter_ac
   * - f0_norm without output loads
     - 4.7 to 5.3 MHz
     - 4.991
     - 4.998
     - 5.007
     - filter_ac
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3 MHz
     - 4.974
     - 4.980
     - 4.983
     - filter_ac
   * - notch depth with VREF at 0 Ohm
     - at least 26 dB
     - 36.5
     - 35.7
     - 37.5
     - filter_ac
   * - f0_norm, 5 pF and 10 kOhm on every output
     - 4.7 to 5.3 MHz
     - 4.886
     - 4.915
     - 4.873
     - filter_ac
   * - Q, 5 pF
     - 0.62 to 0.85
     - 0.736
     - 0.729
     - 0.745
     - filter_ac
   * - notch depth, 5 pF
     - at least 26 dB
     - 46.9
     - 43.3
     - 59.3
     - filter_ac
   * - notch against the BP peak, 5 pF
     - -2 to +2%
     - +1.04%
     - +0.75%
     - +1.32%
     - filter_ac
   * - HP gain above the input, 5 pF
     - at most 2 dB
     - -0.52 dB
     - -0.51 dB
     - -0.51 dB
     - filter_ac
   * - LP gain at 1 MHz
     - -0.5 to +0.5 dB
     - +0.02 dB
     - -0.09 dB
     - +0.11 dB
     - tran
   * - LP gain at 25 MHz
     - at most -26 dB (tt)
     - -33.6 dB
     - -38.9 dB
     - -28.3 dB
     - tran
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 dBc (stretch, tt)
     - -79.3 dBc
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
     - 178.0
     - 142.6
     - 222.6
     - cfoa_cell_gain2
   * - wake, 1% of the LP step
     - at most 1 us
     - 0.326 us
     - 0.465 us
     - 0.271 us
     - wake
   * - active supply current
     - at most 4 mA (tt)
     - 3.06 mA
     - 2.20 mA
     - 4.26 mA
     - supply
   * - PD supply current, IN at VREF
     - at most 1 uA
     - 0.98 nA
     - 0.59 nA
     - 7.6 nA
     - supply
   * - PD supply current, IN at VSS or VDD
     - 
     - 0.94 nA
     - 0.65 nA
     - 10.3 nA
     - supply
   * - supply current after a 10 us ramp over forced start
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - startup
   * - LP difference, model against transistors, 100 kHz to 10 MHz
     - at most 0.5 dB
     - 0.068 dB
     - 0.087 dB
     - 0.055 dB
     - model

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
     - +7.9 mV
     - +36.2 mV
     - -27.1 mV
   * - BP
     - +1.3 mV
     - -38.4 mV
     - +44.4 mV
   * - HP
     - -0.2 mV
     - -42.1 mV
     - +44.0 mV
   * - BR
     - -8.0 mV
     - -17.1 mV
     - +5.1 mV

From the filter_dc testbench in the same run, extracted CFOA. Each buffer
copies its CFOA's W stage, so a pin sits within a few mV of its loop node.
Over 30 mismatch samples at tt the LP offset spans -76.9 to +118.8 mV
(52.6 mV one sigma), and 3 samples lie outside the project's own budget of
80 mV (see the pending list).

Power-down
----------

With PD high every bias node is held at a rail, the Z nodes and the replica
outputs (YS, ys2 and through the ladder YSH and YSN) are parked on VREF, the
gates of each diamond's output devices are parked on their own source so
that X and W float whatever pulls them, and a series switch opens every
level shifter. The output buffers hold their output devices off in the same
way, so every pin floats behind its rppd. Supply current in PD is 7.6 nA
at ff with IN at VREF (supply, same run).

.. list-table::
   :header-rows: 1

   * - pd_outputs, PD high
     - tt
     - ss
     - ff
   * - feedthrough of a 0.3 V 2 MHz sine on IN to LP
     - -118.2 dB
     - -118.4 dB
     - -117.9 dB
   * - the same to HP (worst pin)
     - -117.2 dB
     - -117.2 dB
     - -117.0 dB
   * - LP pin impedance at 2 MHz, load removed
     - 959 kOhm
     - 970 kOhm
     - 953 kOhm

These come from ``signoff sim signoff/drucfoabiquad.toml pd_outputs`` at
each corner. The testbench starts active and raises PD at 0.5 us, because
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
three corners above, an rppd sheet resistance and a cap_cmim area
capacitance drawn with 3.3% one sigma, and Rx and Cz drawn evenly across
their range over the corners. Over the 300 draws f0 spans 4.398 to
5.647 MHz, f0_norm 4.826 to 5.166 MHz (median 4.991 MHz) and Q 0.694 to
0.708, so no draw falls outside the bp_f0 or bp_q window. The run wrote
build/model_record/summary.md from the model bench's logs of one
``signoff sim`` run a corner.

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
The crossings are not part of CI, and they were run before the output
buffers were added.
