Design review
=============

The plan was reviewed before design work, and again after the first circuit
changed it (the offset replica in the bias cell, the PD parking of the output
devices' gates, the passive lead and the Z compensation). The first circuit
was then reviewed with short simulations, and the repairs and the drawn CFOA
that followed were reviewed once more. Each review worked
concrete cases by hand and with short simulations, and reported only faults
that it could show. The tables below keep every fault, its fix and the run
that covers it. Figures in the first three tables come from the schematic in
``signoff run signoff/drucfoabiquad.toml`` unless another run is named. The
last two tables take theirs from the same run with the extracted CFOA in the
four slots and the bias cell as schematic, at tt (3.3 V, 27 C),
ss (3.0 V, -40 C) and ff (3.6 V, 85 C). Crossing runs come from ``make
crossings``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - ss, 3.0 V, -40 C: body effect on a substrate-bulk NMOS follower leaves
       the upper level-shifter source no headroom at VREF + 0.2 V.
     - high
     - Every follower in its own well with its bulk on its source.
     - cfoa_dc, rows cfoa_headroom_y and cfoa_headroom_x at Y = VREF + 0.2 V:
       shifter source 236 / 426 / 602 mV and X device 120 / 319 / 502 mV
       (ss / tt / ff). Met.
   * - DR2
     - ss and ff: body effect unbalances the translinear loop, so the X
       current swings by ten and Rx by 75%.
     - high
     - The same isolated followers, so the loop balances on same-type pairs.
     - cfoa_dc: X current 90 / 132 / 190 uA, Rx 387 / 347 / 303 Ohm, Rx/R1
       0.108 / 0.105 / 0.101 (rows cfoa_x_current, cfoa_rx_tracking).
       f0_norm 5.02 / 5.03 / 5.07 MHz (ss / tt / ff). Met.
   * - DR3
     - tt: the W followers' loaded gains lower f0 by 12% and a model without
       Rw misses LP by 2 dB.
     - high
     - f0 centred on the loaded loop. The model carries Rw.
     - filter_ac prints BP/Z2 0.862 and LP/Z3 0.798 at 1 MHz (tt), and f0 is
       centred at 5.03 MHz. cfoa_dc prints Rw 304 Ohm (tt). The model is not
       built yet and is pending.
   * - DR4
     - tt: the HP summer at noise gain 4 adds about 0.07 rad at 5 MHz, which
       lifts Q and f0.
     - high
     - Passive lead of kit parts, an rppd of about 190 Ohm in series with C1
       and C2.
     - filter_ac, run with VREF at 0 Ohm: summer lag 71 mrad, integrator
       leads 6 and 12 mrad at tt (83, 9, 16 at ss; 59, 4, 9 at ff). Q 0.696 to
       0.697. tran: LP at 25 MHz -35.1 dB at tt. Met.
   * - DR5
     - tt: returns through the 50 Ohm VREF source limit the notch and move
       BP.
     - high
     - C1 and C2 return to VREF. Outputs are measured against the bench's
       mid-rail source.
     - filter_ac: notch 54.5 dB with VREF at 50 Ohm and 37.6 dB at 0 Ohm at
       tt. They differ by 17 dB, not within the 1 dB asked for, but both stay
       above 26 dB at every corner (row notch_depth_vref0, 35.6 dB worst at
       ss). See also S3.
   * - DR6
     - every corner: non-dominant poles add 0.043 rad per integrator and the
       notch falls to 25 dB.
     - high
     - Poles well above f0 and the passive lead.
     - filter_ac: integrator excess phase is a lead of 4 to 16 mrad at 5 MHz
       at the three corners. Notch over 30 mismatch samples at tt at least
       50.1 dB. cfoa_gain2 peaking 0 dB at every corner. Met.
   * - DR7
     - ss, wake: the four CFOAs' systematic offsets add at LP as
       4 Vos1 + Vos2 + Vos3.
     - medium
     - Offset replica in the bias cell for the summers (see S1).
     - cfoa_dc: per-CFOA offset -3 / +37 / -43 mV (tt / ss / ff), over the
       10 mV budget at ss and ff (row cfoa_offset, pending). filter_dc: LP
       offset -32 / +65 / -140 mV, over 80 mV at ff (row lp_offset, pending).
       Over 30 mismatch samples at tt the LP offset spans -141 to +67 mV (row
       lp_offset_mismatch, pending).
   * - DR8
     - any corner, wake: a dead bias reads as settled, and C1 and C2 start
       from whatever the solver leaves.
     - medium
     - Z parked on REF in PD. The final value comes from a companion run, and
       a wake run that never reaches it reports its whole window.
     - wake 0.271 / 0.374 / 0.202 us. Planted fault startup_gate_grounded_wake
       (start-up injector gate on VSS) fails wake_settle. Caught.
   * - DR9
     - any corner: LP gain after a ramp cannot show a wrong start.
     - medium
     - bias_startup compares the supply current after a 10 us ramp with a run
       whose core is set into conduction by .ic.
     - startup: ratio 1.000 at the three corners and at every crossing. The
       injector carries under 1e-18 uA once started. Planted fault
       startup_gate_grounded fails bias_startup (4e-6 at ss). Caught.
   * - DR10
     - measurement: a peak picked from coarse samples is 6% off and a notch
       sampled 1% away reads shallow.
     - medium
     - Dense sweeps, peak and notch refined by fits, Q from interpolated
       -3 dB points.
     - ``make test``: analytic responses sampled at the benches' density give
       f0 within 0.2% and notch depth within 0.1 dB. Passed.
   * - DR11
     - ff, 3.6 V, PD: lone devices hold the full supply.
     - low
     - Gates parked so that no short device sees more than 3.3 V, and the
       datasheet lists every device above 3.3 V.
     - pd_stress, row pd_gate_stress: no gate over 3.3 V on a short device at
       any corner. Largest Vds 3.60 V on 64 off devices at ff, listed in the
       datasheet.
   * - DR12
     - wording of the current conveyor's sign and of the notch row's netlist.
     - low
     - Wording fixed.
     - None.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - S1
     - fs, 3.0 V, -40 C: the diamond offset Vsg(P) - Vgs(N) does not track
       between device types and the filter multiplies it by six.
     - high
     - Offset replica: a quarter-size copy of the input diamond in the bias
       cell, run backwards with its X on REF, gives YS = REF - Vos for the
       summers' Y inputs.
     - Held before the fix: at fs, 3.0 V, -40 C each CFOA's offset is
       +110 mV, LP sat 0.66 V high and f0 fell to 2.1 MHz (crossing run).
       After it, f0_norm 5.07 MHz, Q 0.70 and wake 0.36 us there. Fixed for
       the filter. The remaining LP offset (+220 mV there) stays listed under
       DR7.
   * - S2
     - f0 is centred with 10 kOhm on every output, and a user may leave an
       output unloaded.
     - medium
     - Rows bp_f0_open and bp_q_open hold f0 and Q with the loads removed.
       The datasheet states that f0 depends on the load.
     - filter_ac without the 10 kOhm loads: f0_norm 5.184 / 5.179 / 5.212 MHz
       (tt / ss / ff), 3.1% above the loaded value and inside the window.
       Already handled.
   * - S3
     - The VREF pin is not common mode: its source impedance moves f0 and a
       stage after the macro sees a shallower notch.
     - medium
     - Outputs are measured against the bench's mid-rail source. VREF source
       impedance is specified at 50 Ohm at most. Rows bp_f0_vref0 and
       notch_depth_vref0 hold the 0 Ohm case.
     - filter_ac: f0_norm 4.955 / 4.949 / 4.986 MHz at 0 Ohm against 5.029 /
       5.016 / 5.070 at 50 Ohm (1.5%), notch at 0 Ohm 37.6 / 35.6 / 40.8 dB.
       Fixed.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - ff, 3.6 V, 85 C, PD with IN held at VSS: gates parked on REF let the X
       device conduct once X moves 0.6 V away, 150 uA against 1 uA.
     - medium
     - Output-device gates parked on their own source (X or W), and a series
       PD switch in the drain of every level shifter.
     - supply, IN pulled to VSS and to VDD in PD: 8.1 and 6.5 nA at ff.
       Fixed.
   * - R2
     - LP offset still over the 80 mV budget, because the replica corrects
       the summers only.
     - medium
     - Taps at REF - 1.5 Vos for CFOA1 and REF - 4/3 Vos for CFOA4 on a
       second replica, which null LP and BR to first order (see P4).
     - filter_dc: -140 mV at ff before the taps, +13 / +41 / -20 mV after
       them (extracted CFOA). Row lp_offset met.
   * - R3
     - The quarter-size replica doubles the summers' random offset.
     - low
     - None. A full-size replica cut the LP spread only from 53.5 to 51.2 mV
       one sigma at tt, because the CFOAs' own random offset dominates.
     - filter_dc over 30 samples. Row lp_offset_mismatch, pending.
   * - R4
     - The replica's residual reaches -12 mV at ff, 3.0 V, 85 C, and its
       cascodes sit in triode at ss.
     - low
     - None. The residual is -3 to -7 mV at the three corners. The cascodes
       stay as the PD stack.
     - cfoa_dc prints ys_residual_mv. Crossing runs.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - C1
     - tt: the notch sits 4.5% below f0 (band-pass peak 5.012 MHz, notch
       4.786 MHz), so BR rejects only 22.7 dB at the band-pass peak. The HP
       summer's lag is only partly offset by the rppd lead.
     - high
     - A 0.6 pF cap_cmim across each of the BP and LP summing resistors into
       X1 cancels the summer's lag in its own loop. R1 re-centred, lead rppd
       cut to about 130 Ohm. Project rows notch_at_f0 and notch_at_f0_vref0,
       each also over 30 samples.
     - filter_ac: notch against the band-pass peak +0.19 / +0.43 / -0.15%
       at 50 Ohm and -0.07 / +0.20 / -0.39% at 0 Ohm (tt / ss / ff), -0.16 to
       +0.52% and -0.43 to +0.26% over 30 samples. BR at the band-pass peak
       36.9 / 38.8 / 34.2 dB. Met.
   * - C2
     - The CFOA's source-tied n-wells and the replica wells had no junction,
       and the bias cell no wire loads. Estimated junctions moved Q at tt
       from 0.696 to 0.693.
     - low
     - The extracted CFOA carries its own wells, with the isolbox junctions
       one level up. Wire estimates on 16 bias nets and junction capacitors
       on the replica wells.
     - filter_ac on the extracted CFOA: Q 0.701 / 0.702 / 0.701. Met.
   * - C3
     - ngspice output cut inside its last value, or an axis in the wrong
       unit, still gave figures.
     - medium
     - The reader requires the final newline and checks each axis against
       the start and stop that the testbench prints. The three filter_ac
       sweeps must share one axis.
     - ``make test``: cut-short, wrong-unit and differing-sweep cases in
       test_measure_reader.py and test_measure_cli.py fail as they must.
       Passed.
   * - C4
     - test_measure_pd_stress.py skipped when build/ held no pd_stress run.
     - low
     - The test reads its own input under tests/cases/pd_stress.
     - ``make test``: no test skips. Passed.
   * - C5
     - A bias transient testbench with its own model lines sat outside the
       configuration.
     - low
     - Removed. The start-up and wake testbenches cover the bias cell.
     - None needed.

Review of the repairs and the drawn CFOA
----------------------------------------

The review covered the lead capacitors of C1, the YSH and YSN taps of the
second offset attempt, and the drawn CFOA leaf with its isolated wells joined
one level up.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - P1
     - The 1.35 pF capacitors on YSH and YSN were in the bias cell's device
       list but not in the committed schematic, so the filter figures were
       simulated without them. With them the notch moves by 1% of f0 at tt.
     - high
     - Schematic typed out again and the lead re-centred (cf_w 20 um). The
       schematics are now drawn in xschem and are their own source, so no
       device list can drift from them.
     - .ci/run netlists the drawn schematics. The figures of C1 include the
       capacitors. Fixed.
   * - P2
     - 5 pF in parallel with 10 kOhm on every output: the notch sits -3.4 /
       -2.6 / -4.2% from the band-pass peak and is only 21.9 / 23.4 /
       20.5 dB deep, and HP peaks by 6.5 dB at ff, 2.8 dB of it from the lead
       capacitors on X1.
     - high
     - Fixed by the output buffers (C6 below). A series rppd alone damped
       the peaking but left the lag.
     - filter_ac 5 pF pass, rows bp_f0_5pf, bp_q_5pf, notch_depth_5pf,
       notch_at_f0_5pf and hp_peaking_5pf.
   * - P3
     - With the summer's lag cancelled, the notch at VREF 50 Ohm is 37.1 /
       40.2 / 34.2 dB against 54.5 dB at tt before. The R1 and C1 return
       currents add in phase in VREF, which then carries 2.4% of IN at
       5 MHz.
     - medium
     - None in the circuit. The datasheet states the depth at 0 and 50 Ohm.
     - notch_depth over 30 samples at tt, 36.2 dB worst, and
       notch_depth_vref0, 46.6 dB worst at ff. Met.
   * - P4
     - fs, 3.0 V, -40 C: the ladder's current loads ys2, so the taps sit at
       1.42 to 1.44 of the replica's offset instead of 1.5, and LP reaches
       +94 mV.
     - medium
     - Five equal segments with the taps at two and three fifths of the
       loaded span. The loading share tracks rppd through the constant-gm
       bias.
     - cfoa_dc: YSH at 1.53 / 1.53 / 1.50 of YS (tt / ss / ff) and 1.50 at
       fs. filter_dc: LP +13 / +41 / -20 mV, +61 mV at fs. Met.

Review of the output buffers
----------------------------

A series rppd of about 260 Ohm on each output, the fix that the plan named
for C6, was built first and measured with the filter_ac testbench at 5 pF.
It cut the HP peaking at ff from 5.5 to 1.65 dB, but the notch stayed at
22.0 / 25.0 / 23.5 dB (ff / ss / tt) and 3.2% below the band-pass peak at ff,
because Rw times the load still lags BP and LP inside the loop at 5 MHz. Each
pin is now driven by its own buffer (outbuf), a quarter-scale copy of the
CFOA's Z to W diamond, driven from that CFOA's Z node and followed by the
260 Ohm rppd. That change was reviewed with short simulations of a copy of
the design.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - C6
     - 5 pF in parallel with 10 kOhm on every output: the gain-2 CFOA peaks
       by 3.0 dB at ss and 4.95 dB at ff, and the filter's notch falls to
       24.8 dB at tt and 23.0 dB at ff.
     - medium
     - Output buffers from the Z nodes, outside every loop, with the 260 Ohm
       rppd after each. R1 re-centred (r1_l 24.9 um), cf_w 16 um.
     - filter_ac 5 pF pass in signoff run, rows bp_f0_5pf, bp_q_5pf,
       notch_depth_5pf, notch_at_f0_5pf and hp_peaking_5pf at every corner.
   * - C7
     - With PD high and a 0.3 V 2 MHz sine on IN at ff, LP followed IN at
       -9.2 dB, because every output stayed on the summing network.
     - low
     - The buffers' output devices are held off in PD, so each pin floats
       behind its rppd.
     - pd_outputs bench: rows pd_feedthrough_lp/bp/hp/br (at most -60 dB)
       and pd_output_impedance_lp/hp (at least 100 kOhm at 2 MHz).
   * - B1
     - The buffer existed only as a netlist under build/, so a clean clone
       had no outbuf and every testbench of the top level failed.
     - high
     - Drawn in xschem as cells/outbuf and added to the Makefile's cells.
     - .ci/run on a clean clone builds it.
   * - B2
     - crossings/crossings.toml listed only cfoa and bias, so every crossing
       run of the top level stopped on the unknown outbuf.
     - medium
     - outbuf added to that configuration's cells.
     - ``make -j4 crossings`` after the change: all 45 runs finished, and
       their figures are in the datasheet's characteristics table.
   * - B3
     - The notch_at_f0 rows lost margin. At tt with 1 pF the offset went from
       +0.23% to -1.13%. Over 12 samples at ff with VREF at 0 Ohm the worst
       was -1.88% (mean -1.52%, sigma 0.18%). The buffer's 1.46 kOhm output
       resistance with 5 pF forms a pole near 22 MHz, which pulls the BP
       pin's peak down, and cf_w centres the notch between the 1 pF and
       5 pF cases.
     - medium
     - None yet. A lower output resistance would let the notch be centred
       on 1 pF, but it raises the LP gain into 10 kOhm (below).
     - notch_at_f0 rows over 30 samples at tt in signoff run. The ff
       mismatch case is not a row.
   * - B4
     - HP bandwidth into a capacitive load: at ff with 5 pF and 10 kOhm the
       HP pin is -0.8 dB at 15 MHz and -5.2 dB at 40 MHz. With 20 pF it is
       -10 dB at 20 MHz.
     - low
     - None. The datasheet states the maximum load of 5 pF.
     - No row.
   * - B5
     - The gain from each internal W node to its pin differs by output,
       because the internal W followers see different loads (two 4 kOhm
       summing resistors for LP and HP, one for BP and BR). At ff into
       10 kOhm and 1 pF: LP +0.13 dB, BR -0.59 dB, BP peak -0.51 dB. With
       the 10 kOhm load removed the pins rise by about 1.2 dB.
     - low
     - None. The datasheet gives the gains into 10 kOhm.
     - main_passband rows (LP at 1 MHz) in signoff run.
   * - B6
     - filter_ac took 57 s against 50 s at tt and wake 443 s against 304 s
       at ss, both with two jobs on the machine.
     - low
     - None.
     - CI time of .ci/run.

Review of the extracted design
------------------------------

The landed design (extracted CFOA in all four slots, bias and output buffers
as schematics, CI run of main before the trim) was reviewed with short
simulations that reused CI's corner headers and extracted netlist. E1 is
recorded here and left for the offset trim that comes with the trim
register.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - E1
     - tt, 30 samples: LP offset one sigma 53.5 mV, range -76.9 to
       +118.8 mV against the project's +-80 mV. The shares at LP are about
       33 mV from the Z mirrors, 28 mV from the YSH tap and 13 mV from
       CFOA1's own offset. In a current-output mode the same offsets would
       drive up to about 30 uA into IOUT.
     - medium
     - The offset trim (Review of the offset trim, below): LP through the
       YSH tap and BR into X4, codes in the trim register, found by the
       offset bench at every corner and sample. Longer Z mirror devices
       when the CFOA is next drawn are not built.
     - offset bench in signoff run: LP and BR within +-10 mV at tt, ss, ff
       and in all 30 samples (LP -3.5 to +3.9 mV, BR -2.4 to +2.7 mV in the
       CI run with the modes); a
       run that ngspice stops with a timestep too small is taken again once
       with BR's lines 100 ns after LP's (doc/notes, Offset trim, first
       cut). lp_offset_mismatch, the untrimmed row, stays pending with
       its three attempts.
   * - E2
     - Every corner: the source-tied n-wells of the diamond PMOS (X and W,
       137.5 um2 and 48.4 um each; a and aw, 52.2 um2 and 29.7 um) had no
       junction in the extracted netlist, about 18 fF missing on X and W
       and 10 fF on a and aw, and the output buffers' wells none either.
     - low
     - A ddnwpsub diode on each of the four wells in cfoa_wells, sized from
       the drawn wells that the layout script prints (build/gds/
       cfoa_nwell.txt), and an isolbox used as a diode on each of the two
       source-tied wells of outbuf.
     - tests/test_cfoa_wells.py compares the diode sizes with the printed
       wells. filter_ac before and after the diodes, on the design before
       the banks: notch 46.7 to 42.6 dB at tt, 43.1 to 40.6 dB at ss,
       59.1 to 47.3 dB at ff, every row still met; cfoa_gain2 bandwidth
       178 to 182 MHz.
   * - E3
     - Outside CI: the model record drew Rx and Cz uniformly over the
       corners' range, independent of the rppd draw, losing the Rx to R1
       tracking.
     - low
     - Each draw takes Rx and Cz from one corner's fit, scales Rx with the
       drawn rppd sheet over that corner's sheet and moves Cz with the
       drawn cap_cmim; the record and the datasheet say that no CFOA
       mismatch is drawn.
     - ``make model-record`` after the signoff run, 300 draws: f0_norm 4.889
       to 5.105 MHz (median 4.992 MHz), Q 0.692 to 0.707, no draw outside
       the bp_f0 or bp_q window.
   * - E4
     - Fresh clone, empty HOME: ``make test`` failed two tests that need
       build/gds/cfoa.gds, and ``make signoff`` built neither the layout
       nor the model.
     - medium
     - test, sim and signoff depend on the netlists, the layout and (sim,
       signoff) the model; the layout is a file target, so two make
       commands side by side draw it once.
     - ``make test`` alone on a fresh clone with an empty HOME: 194 passed;
       then ``make signoff CONFIG=signoff/cfoa.toml`` alone on a fresh clone
       with an empty HOME: SIGNOFF PASS. .ci/run on a clean clone runs the
       test command first.
   * - E5
     - signoff labels every figure of the macro's configuration
       "schematic", while the CFOA in those runs is extracted.
     - low
     - Stated in the README and the datasheet's Characteristics.
     - None; it resolves once every listed leaf is drawn.

Review of the revision for trim
-------------------------------

The plan's revision for trim, logic and modes was reviewed before design
work (M1 to M9); the trim (M1, M2, M5, M6, M7) is built here, and M3, M4,
M8 and M9 come with the modes and the register. The first cut of the trim
was then reviewed with short simulations of a copy of the design (T1 to
T3). Trim figures at tt, ss and ff come from the trim bench of ``signoff run
signoff/drucfoabiquad.toml``, those at the crossings from ``make crossings``
(trim bench of crossings/crossings.toml, VDDD at 1.08 V).

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - M1
     - With one code for both banks f0 goes as 1/(C + Cz); an 80 fF step
       moves f0 by 1.2 to 2.0%.
     - high
     - 6-bit banks of 42.2 fF units, one step 0.6 to 1.0% of f0.
     - trim bench, step_pct at most 1.0: 0.80 / 0.97 / 0.65% at tt / ss /
       ff, met. Crossings: 0.63 to 0.97%, and 1.004% at ss, 3.0 V, 85 C,
       a miss (doc/notes, Trim range at the crossings).
   * - M2
     - The 5-bit range was centred on the reset code, but the need is
       lopsided; bcs passives at -40 C need 1.24 times the capacitance.
     - high
     - 6-bit banks, fixed part 3.73 pF, reset code 29 (5.0 MHz at tt), at
       least four codes spare at each end.
     - trim bench: codes 29 / 8 / 57, spares 29 and 34 / 8 and 55 / 57 and
       6 at tt / ss / ff, met. Crossings: spare_low 4 at ss, 3.0 V, 85 C
       (code 4), spare_high 4 at ss, 3.0 V, -40 C with bcs passives (code
       59), and 2 at ff, 3.0 V, -40 C (code 61), a miss. Six bits with a 1%
       step allow an f0 ratio of about 1.55 between the slowest and the
       fastest crossing, and the crossings need 1.554; recorded with its
       three attempts in the pending list.
   * - M5
     - VDD ramps while VDDD is 0 V: the shifters' latches settle by
       mismatch, so the code is anything from 0 to 63.
     - medium
     - Each levelup has a capacitor from its latch to a preset tie, and the
       ties hold the reset code's bits.
     - powerup bench (VDD in 10 us, VDDD at 0 V): code 29 and no wrong bit
       at tt, ss, ff and at the nine crossings with VDDD held at 0 V, every
       gate at least 1.5 V from half VDD. tests/test_reset_code.py
       checks the ties against ftrim_reset, and the planted fault
       preset_tie_swapped is caught by powerup_code.
   * - M6
     - An off bit's bottom plate rests at 0.2 to 1.4 V, not VREF; switching
       the MSB with PD low puts a step on BP and LP.
     - low
     - A settling budget for code writes, and the datasheet's write
       procedure (write in PD, or wait the settling time).
     - code_write bench at tt: LP within 1% after 0.080 us (code 29 to 0),
       0.310 us (0 to 63) and 0.099 us (63 to 29).
   * - M7
     - The switches' worst on-resistance is at ss, 3.0 V, 85 C; sized cold,
       the MSB's Ron C reaches 36% of the lead.
     - low
     - Switches of 2^k fingers of 2.1 um (bit 0 two of 1.05 um) at L 0.45 um,
       sized at ss, 3.0 V,
       85 C: Ron C 0.125 ns in every bit, 0.137 ns with wcs capacitors,
       about 17.5% of the lead there.
     - trim bench at the crossing ss, 3.0 V, 85 C: f0 5.015 MHz, Q 0.698,
       notch 48.4 dB at -1.81% from f0, met.
   * - T1
     - The first cut's range had no margin: at ss, 3.0 V, 85 C the search
       chose code 3 (spare 3, step 1.014%, notch offset -1.81%), at bcs
       -40 C code 58.
     - high
     - Fixed part one unit smaller (3.78 to 3.73 pF) and reset code 29.
       Both ends then sit at their limit; see M1 and M2 for what is still
       missed.
     - trim bench at every crossing, as under M1 and M2.
   * - T2
     - Carry steps: an off bit keeps a share of its capacitance that fell
       from 11% of bit 0 to 5% of bit 5, so at ss the step from 7 to 8 was
       1.09 units and the trimmed step 1.01%.
     - medium
     - Bottom-plate wire estimates of 0.25 fF a unit and bit 0's switch of
       two fingers, so every bit keeps the same share (doc/notes, Trim
       bank carries).
     - trim bench at ss: 0.97% at code 8. ``make trim-sweep``: every carry
       within 2.4% of its neighbouring steps (31 to 32: 1.012 / 0.977 /
       1.024 of them at tt / ss / ff).
   * - T3
     - crossings/sweep.toml printed the sweep without judging it, so a
       non-monotonic code could pass unseen.
     - low
     - A row on the sweep's count of rises (at most 0), and the trim rows
       in crossings/crossings.toml.
     - ``make trim-sweep``: no rise in f0 over the 64 codes at tt, ss and
       ff; largest step 1.02% from code 0 to 1, below every trimmed code.

The trim review found no fault in the shifters' writes at VDDD 1.08 V and
-40 C, in power-up ramps from 10 us to 10 ms, in VDDD rising before VDD, in
the PD current with the shifters at ff (0.0082 uA), or in the trim search's
bisection.

The revision's M9 comes with the register:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - M9
     - One wrong SDI bit in a frame of the right length is accepted, and a
       wrong top code bit moves f0 by a third.
     - low
     - Bit 15 of the frame is even parity over bits 14 to 0, bits 12 to 6
       must be zero and address 3 is no register, so a single wrong bit
       always discards the frame. SDO shifts the addressed register out
       during the next frame, in the frame's format, for a read-back.
     - logic bench (``python3 -m logic.bench``): a single wrong bit in each
       of the 16 positions, every address written and read back over SDO,
       failures = 0. The planted fault parity_skips_bit0 (parity over bits
       14 to 1) is caught by logic_bench.

Review of the offset trim
-------------------------

The plan put the offset trim on the YSH and YSN taps. Runs with a DC
current added at the taps (doc/notes, Offsets, third attempt) showed the
taps coupled through the ladder's high-impedance ends, and the BR trim was
moved to X4. That change was reviewed by working concrete cases on sketches
of the trim hung on the real bias mirrors in copies of the filter_dc and
filter_ac decks (O1 to O7). The offset figures come from the offset bench
of ``signoff run signoff/drucfoabiquad.toml``, extracted CFOA.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - O1
     - Codes found at 27 C and held: nominal LP at +38.2 and -43.6 mV at
       -40 and 85 C, up to +49 and -59 mV in two samples. Most is the
       untrimmed drift (+37.3 to -27.7 mV), and the trim's step moves with
       the bias current (7.4 to 9.4 mV a code at LP), which in a constant-gm
       bias goes as about 1/(mu R) and does not track rppd.
     - high
     - Stated in the datasheet: a trim holds at the temperature where it was
       found, with the held-code drift. A unit current from a voltage
       across rppd and a smaller Y to X drift are not built.
     - ``make offset-drift`` (outside CI, tt, built design): codes -1 and
       -1 found at 27 C and held give LP +29.9, +0.0 and -36.2 mV and BR
       -9.3, +0.7 and +13.8 mV at -40, 27 and 85 C.
   * - O2
     - ss with mismatch: a sample at +126.7 mV untrimmed is left at
       +22.2 mV at code -16, and about 190 mV of range would be needed at
       three sigma.
     - high
     - Not built: a sixth bit, which the frame's five-bit offset field does
       not carry. The datasheet states the range. The rows judge the
       samples at tt, where the range covers them.
     - offset bench, 30 samples at tt: all 30 trimmed within +-4 mV. The
       ss range is stated, not run with samples.
   * - O3
     - Two's complement DAC: the NMOS sink against 16 PMOS units moved from
       14.8 to 16.8 units over the corners, the step from -1 to 0 was not
       monotonic at ss, and at code -1 both halves ran, 50 uA at X4.
     - medium
     - Sign and magnitude: the magnitude units steered into the output or
       through a 1:1 NMOS mirror, a negative code adding one unit; the
       register sends the lines in that form.
     - offset bench: negative against positive slope 1.018 to 1.024 at
       tt, ss and ff; logic bench checks the lines against the held codes;
       tests/test_reset_code.py checks the line levels of the reset codes.
   * - O4
     - With AP high (a later mode) Y4 leaves YSN, and the all-pass output
       shifts by the BP offset less 27.8 mV: -26.4 mV at tt, -65.6 to
       +20.0 mV over 30 samples (estimate).
     - medium
     - Left for the all-pass mode, which is not built: its own code, or the
       offset stated.
     - None yet.
   * - O5
     - With OMODE high (a later mode) about 0.84 of the X4 trim current
       reaches IOUT, and the BR code removes most of IOUT's DC current,
       leaving Y4's own offset.
     - low
     - Left for the current-output mode, which is not built: IOUT's
       residual after trim to be stated.
     - None yet.
   * - O6
     - An offset code written with PD low: LP settles within 1% in 198 ns
       for a -132.7 mV step, BR in 305 ns for +96.9 mV with 25.7 mV of
       overshoot (sketch).
     - low
     - The datasheet recommends writing in PD, as for the f0 code.
     - macro bench at tt: codes written with PD low, LP within 0.5 mV
       0.30 us after the last write.
   * - O7
     - The plan's unit of 0.5 um by 7 um gives 135.8 nA, not 125 nA, and the
       corner BR values were listed out of order.
     - low
     - Unit of 0.3 um by 5.3 um, 125 nA at tt in the built DAC; figures
       taken from the runs.
     - offset bench: LP step 7.56 mV, BR step 5.52 mV a code at tt.

A run of the built design added one more:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - O8
     - Wake at tt rose from 0.33 us to 0.62 us (0.55 to 0.74 us over the
       corners, 0.56 to 0.71 us at the crossings), because the BR copy's 192
       PMOS units load the bias mirror gate. With the BR copy at m=1 the same
       bench gave 0.38 us.
     - low
     - Not built: a BR DAC with its own smaller unit, or a buffered gate
       for it. The wake row (at most 1 us) still holds.
     - wake bench in signoff run and at the crossings.

The review found no fault in the search order (the BR code moves LP, HP and
BP by at most 0.003 mV, and the LP code moves BR by -0.381 to -0.386 of the
LP move), in BR's linearity up to 35 uA at X4, in the switches' headroom at
ss, 3.0 V, -40 C, in the notch with 200 fF more on X4 (42.6 to 43.0 dB
against 43.1 dB, still -1.07 to -1.10% from the BP peak), or in the noise at
BR (462.1 uV at code 0, 465.2 uV at -1, 463.6 uV at 15, 10 kHz to 20 MHz).
HD3 at BR, the PD current with codes set and power-up were checked by
reading and hand estimates only.

Review of the modes
-------------------

The all-pass and the current modes follow the plan's sections on the all-pass
select pin and on current-mode operation, with the plan's faults M3, M4 and
M8. Before the modes were built the plan was worked against concrete cases:
short AC and operating-point runs of the filter with the plan's divider of
six units and sized transmission gates at tt, ss and ff (extracted CFOA,
ideal decoding, no mismatch samples), and hand estimates for HD3, the mode
transients, PD current and floating pins. The built design was then run in
the filter_modes, mode_settle, modesw and supply testbenches, at tt, ss and
ff, in the signoff run of the CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 22 37

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - M3
     - A divider from BP to YSN that stays connected puts part of BP on Y4
       with AP low, and the notch is lost.
     - high
     - The divider runs from BP to VREF and the selector at Y4 chooses
       YSN or a tap.
     - filter_modes, notch with AP low: 47.8 / 44.4 / 59.6 dB at tt / ss /
       ff; filter_ac over 30 samples (row notch_ap_low_mismatch).
   * - M4
     - With OMODE high X4 carries signal current through Rx, so the current
       gain is r/(r + 2 Rx), not 1.
     - medium
     - Gains stated as r/(r + 2 Rx) and 1/(r + 2 Rx), Rx taken as 0.0867 r
       from the cfoa_dc figure at tt.
     - filter_modes: current gain -0.21 / -0.23 / -0.19 dB and
       transconductance -0.26 / -0.29 / -0.23 dB against the stated values.
   * - M8
     - With IOUT open Z4 and BR run to a rail, and terminated the offsets
       leave IOUT as DC current.
     - low
     - IOUT's termination, compliance and DC current stated in the
       datasheet.
     - filter_modes: 1.9 / 2.0 / 0.9 uA into IOUT held at VREF, reset
       offset codes.
   * - A1
     - With the taps at 1/3 and 1/2 the all-pass ripple was 0.87 dB at tt
       (0.79 to 0.90 dB over the corners) and the current-mode all-pass
       1.04 dB, against 0.5 dB. The notch summer's closed loop at a
       non-inverting gain of 3 droops 4% at f0 and the BR buffer a further
       3%, and the tap lags behind the selector and Y4 capacitance. The
       phase at the BP peak was -10.1 deg at tt.
     - high
     - Taps at 4/11 and 6/11 in a divider of eleven units of r (12/11 of
       the ideal ratios), and a cap_cmim across each section (0.8, 2.0 and
       1.0 pF) so that the divider is flat. Not built for the phase: a
       faster notch summer or a lead in the BR buffer.
     - filter_modes: ripple 0.30 / 0.32 / 0.26 dB, current-mode 0.41 /
       0.41 / 0.38 dB; phase -11.8 / -11.1 / -12.8 deg, pending.
   * - A2
     - With AP high Y4 leaves YSN, so the all-pass output carries three
       times CFOA4's Y to X offset and BP's offset: -13.1 mV at tt (run),
       about +78 mV at ss and -110 mV at ff (derived), near or past the end
       of the BR code's range.
     - high
     - Not built: the divider's foot on a replica at 3/2 of YSN's offset,
       or a BR code searched in AP mode with a wider range. Stated in the
       datasheet.
     - The review's operating points at three corners, first divider.
   * - A3
     - The transimpedance and the transconductance follow r itself, +-8%
       over the corners.
     - medium
     - The rows compare each with a replica of r at its own corner, and
       the datasheet gives r's spread.
     - filter_modes: r 3.99 / 4.35 / 3.63 kOhm, transimpedance against r
       +0.04 / -0.06 / +0.13 dB.
   * - A4
     - IMODE moves f0 1.3 to 1.5% below voltage mode and shifts LP's offset
       by X1's offset from VREF.
     - medium
     - Stated in the datasheet. The cause (the IIN gate on X1 or the
       noise gain) was not separated.
     - filter_modes: transimpedance f0_norm 4.894 / 4.906 / 4.902 MHz,
       voltage mode 4.963 / 4.971 / 4.977 MHz.
   * - A5
     - IOUT's DC current with the voltage-mode offset codes is CFOA4's Y to X
       offset over r, up to about 4 uA at ss and ff (derived).
     - medium
     - Stated in the datasheet, with a BR code searched in OMODE as the
       remedy (about 1.3 uA a step). Not built as a bench.
     - filter_modes prints the current at the reset codes.
   * - A6
     - With OMODE high the notch is 33 to 34 dB and 1.5 to 2.1% below the
       BP peak, about 10 dB shallower than in voltage mode.
     - low
     - The current-mode notch row holds at 26 dB. Stated.
     - filter_modes: current-mode notch 35.4 / 35.0 / 36.2 dB.
   * - A7
     - The IN, IIN and IOUT gates see a rail on one side in PD, so 0.45 and
       0.4 um devices would carry 3.6 V across the oxide.
     - medium
     - Those gates use 0.6 um NMOS and 0.5 um PMOS.
     - modesw cell as drawn; pd_stress in the CI run.
   * - A8
     - "Settles to 1% in 1 us" had no reference level.
     - medium
     - mode_settle holds 200 mV on IN and the same current into IIN and
       takes 1% of the selected output's settled level.
     - mode_settle: slowest edge 0.14 / 0.16 / 0.12 us.
   * - A9
     - A floating select pin turns on both devices of its first inverter,
       tens of uA (estimate).
     - low
     - The datasheet says the select pins must not float.
     - Estimate only.
   * - A10
     - An IOUT gate sized like the 40 Ohm gates would put 0.4 pF on Z4.
     - low
     - IOUT gate of 6 um and 20 um, 34 fF at Z4.
     - modesw: IOUT gate 593 / 821 / 507 Ohm.
   * - A11
     - The divider's load moved f0 -0.74% before re-centring and shifted
       the notch against the BP peak.
     - low
     - Cf 0.4 to 0.43 pF, which took the notch offsets back between the
       1 pF and 5 pF cases. R1 is not re-centred: at 24.74 um (f0 back at
       4.992 MHz) the operating point failed in gmin and source stepping in
       seven testbenches of a CI run, so R1 stays at 24.9 um and f0 at the
       reset code sits 0.6% low at tt, inside one trim step.
     - filter_ac: f0_norm 4.963 MHz at tt at the reset code; a run before
       the Cf change had one sample at -2.06% with VREF at 0 Ohm.
   * - A12
     - With IOUT open in OMODE Z4 stops where its mirror saturates and the
       BR pin sits 0.5 to 0.7 V from VREF.
     - low
     - Stated in the datasheet. Recovery not run.
     - The review's operating points.
   * - A13
     - In PD with IMODE high IIN has a DC path to VREF, and with OMODE high
       IOUT is held on VREF through Z4's park switch.
     - low
     - Stated in the datasheet.
     - Reading only.
   * - D1
     - Five document statements read wider than their runs: all-pass ripple
       and PD feedthrough without load, held f0 code, PD current and IN,
       power-up time.
     - low
     - Conditions named in the README and datasheet.
     - Documents only; no project bench covers them.

The review found no fault in the IN gate's non-linearity (HD3 estimated near
-90 dBc at tt), in the feedback gate's place at the BR end (it scales BR,
HP and LP alike, so the notch holds and BR's gain moves 0.09 dB), or in the
IIN impedance (estimated 36 to 51 Ohm, the built gate gives 23 to 37 Ohm).
