drucfoabiquad datasheet
=======================

drucfoabiquad is a second-order continuous-time filter with simultaneous
low-pass, band-pass, high-pass and notch outputs at 5.0 MHz and Q of 0.707,
for IHP SG13G2 at 3.0 to 3.6 V. It consists of four CMOS current-feedback
op-amps, a constant-gm bias with start-up, an offset replica, and rppd and
cap_cmim passives. A high level on PD turns every current off and floats the
outputs. All figures in this datasheet come from the schematic with estimated
wire loads. None comes from a layout or a model yet.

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
series and C1 equals C2, so tau2 is near 2 tau1. An rppd of about 190 Ohm in
series with C1 and C2 gives the phase lead that cancels the HP summer's lag.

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
     - against VREF, each rated for 1 pF in parallel with 10 kOhm, floating in
       PD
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
impedance enters the filter. At 50 Ohm f0 is 1.5% higher than at 0 Ohm and
the notch, seen against the external mid-rail source, is 35.6 dB or deeper
at 0 Ohm and 42.3 dB or deeper at 50 Ohm. The source impedance must not exceed
50 Ohm.

The W followers of the integrators drive BP and LP open loop, so the external
load is part of g1 and g2. f0 is centred with 1 pF and 10 kOhm on every
output. With the 10 kOhm loads removed, f0 rises by 3.1% (5.179 to
5.212 MHz after normalisation over the three corners), still inside the
window. Heavier loads than 10 kOhm lower f0 and are not characterised.

Characteristics
---------------

``signoff run signoff/drucfoabiquad.toml``, schematic, at tt (3.3 V, 27 C),
ss (3.0 V, -40 C, passives at their high corner) and ff (3.6 V, 85 C, passives
at their low corner). f0_norm is the band-pass peak frequency times the
corner's R1C1 over that at tt, measured by replicas in the testbench.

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
     - 5.029
     - 5.016
     - 5.070
     - filter_ac
   * - f0 without normalisation
     -
     - 5.029
     - 4.188
     - 6.184
     - filter_ac
   * - Q
     - 0.62 to 0.85
     - 0.696
     - 0.697
     - 0.696
     - filter_ac
   * - BP peak gain
     -
     - 0.49 dB
     - 0.43 dB
     - 0.55 dB
     - filter_ac
   * - notch depth, nominal
     - at least 26 dB
     - 54.5
     - 50.1
     - 42.3
     - filter_ac
   * - notch depth, 30 mismatch samples at tt
     - at least 26 dB
     - 50.1 worst
     -
     -
     - filter_ac
   * - f0_norm without output loads
     - 4.7 to 5.3 MHz (own)
     - 5.184
     - 5.179
     - 5.212
     - filter_ac
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3 MHz (own)
     - 4.955
     - 4.949
     - 4.986
     - filter_ac
   * - LP gain at 1 MHz
     - -0.5 to 0.5 dB
     - -0.08
     - -0.09
     - -0.07
     - tran
   * - LP gain at 25 MHz
     - at most -26 dB at tt
     - -35.1
     - -40.3
     - -29.4
     - tran
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 dBc at tt (stretch)
     - -79.3
     -
     -
     - hd3
   * - CFOA bandwidth, gain 2, Rf 4 kOhm
     - at least 60 MHz
     - 171
     - 137
     - 214
     - cfoa_gain2
   * - CFOA peaking at gain 2
     - at most 2 dB
     - 0.0
     - 0.0
     - 0.0
     - cfoa_gain2
   * - wake, 1% of the LP step
     - at most 1 us
     - 0.271
     - 0.374
     - 0.202
     - wake
   * - active supply current
     - at most 4 mA at tt
     - 2.77
     - 1.99
     - 3.86
     - supply
   * - PD supply current, IN at VREF
     - at most 1 uA
     - 0.0008
     - 0.0005
     - 0.0073
     - supply
   * - PD supply current, IN at VSS or VDD
     - at most 1 uA (own)
     - 0.0010
     - 0.0006
     - 0.0081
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
     - 0.105
     - 0.108
     - 0.101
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

From the cfoa_dc testbench, one CFOA fed by the bias cell. The offset moves
with temperature by about -0.7 mV/K, and between device types in a skewed
lot (+110 mV at fs, 3.0 V, -40 C). The offset replica removes the summers'
share from the filter.

DC offsets
----------

.. list-table::
   :header-rows: 1

   * - output, IN at VREF
     - tt
     - ss
     - ff
   * - LP
     - -32 mV
     - +65 mV
     - -140 mV
   * - BP
     - +7 mV
     - -36 mV
     - +51 mV
   * - HP
     - +5 mV
     - -38 mV
     - +49 mV
   * - BR
     - +11 mV
     - -34 mV
     - +60 mV

From the filter_dc testbench. Over 30 mismatch samples at tt the LP offset
spans -141 to +67 mV. The project's own budget of 80 mV is not met (see the
pending list).

Power-down
----------

With PD high every bias node is held at a rail, the Z nodes and the replica
output YS are parked on VREF, the gates of each diamond's output devices are
parked on their own source so that X and W float whatever pulls them, and a
series switch opens every level shifter. Supply current in PD is 7.3 nA at ff
with IN at VREF, and 8.1 nA with IN pulled to VSS.

No device shorter than 0.6 um (NMOS) or 0.5 um (PMOS) sees more than 3.3 V on
its gate in PD (pd_stress). At ff, 3.6 V, 64 off devices hold about 3.6 V
between drain and source, above the kit's 3.3 V rating for sg13_hv MOS. They
are, in each CFOA, the PD switches and inverter (XMIP, XMIN, XMPDN, XMPDP,
XMPDD2, XMPDD4, XMPDCN, XMPDCP) and the cascode-bias feeders XMPC1 and XMNC2,
and in the bias cell the output cascodes (XMSNKC1 to 4, XMSRCC1 to 4), the
core devices XMP1 and XMN2, the cascode-bias devices XMNCS and XMPCS, the
start-up devices XMSDET, XMSPRE and XMSUP1 to 4, and its PD switches and
inverter. Stacking these is left for the drawn cell.

Corner crossings
----------------

``make crossings`` runs the CFOA, start-up, wake, AC and DC benches at
ss and ff at 3.0 V and 85 C, ff at 3.0 V and -40 C, ss at 3.0 V and -40 C with
low passives, ff at 3.6 V and 85 C with high passives, and sf and fs at
3.0 V, -40 C and at 3.6 V, 85 C. Every crossing starts up, wakes within
0.36 us and keeps f0_norm between 4.90 and 5.11 MHz (5.07 to 5.25 MHz without
the output loads) with Q between 0.694 and 0.701 and a notch of at least
42 dB. The LP offset reaches +220 mV at fs, 3.0 V, -40 C and -287 mV at sf,
3.6 V, 85 C. At fs, 3.0 V, -40 C a lone CFOA with Y at VREF + 200 mV keeps
only 47 mV of saturation margin on its NMOS X device, because its own offset
lifts X by 110 mV. In the filter the summers' X nodes are held on VREF by the
replica, and the integrators' X nodes by R1 and R2. These figures come from one run of ``make crossings`` on the
present circuit. The crossings are not part of CI.
