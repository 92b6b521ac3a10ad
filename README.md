# drucfoabiquad

drucfoabiquad is a power-gated, continuous-time universal biquad macro for IHP SG13G2. Four CMOS current-feedback op-amps (CFOAs) form a loop of two integrators and two summers and give low-pass (LP), band-pass (BP), high-pass (HP) and notch (BR) outputs at once, at a 5.0 MHz pole frequency with Q of 0.707. A constant-gm bias feeds the CFOAs, and the PD pin turns the whole macro off between bursts. C1 and C2 each carry a 6-bit capacitor bank on one code, which trims the absolute f0 to within 1% of 5.0 MHz at the temperature and supply where the code is found, and two signed current DACs trim the LP and BR offsets to within 10 mV. Three select pins turn the notch output into an all-pass (AP) and the filter into its transimpedance (IMODE, current input IIN), transconductance (OMODE, current output IOUT) and current-mode forms, the four modes of the mixed-mode biquad in section 4.2 of "Design of a CMOS-compatible CFOA and its application in linear and non-linear circuits". The three codes are held by trim_reg, a serial register in the chip's 1.2 V core domain, written in SystemVerilog and placed and routed with the kit's standard cells by the stock OpenROAD flow. Every device is sg13_hv MOS, rppd or cap_cmim, for 3.0 to 3.6 V and -40 to 85 C.

The design absorbs its parasitics instead of fighting them. Each integrator's time constant contains the CFOA's X resistance, the capacitance on its Z node and the loaded gain of its W follower, so the drawn R1, R2, C1 and C2 sit below their nominal values and f0 is centred on the loaded loop. The bias is a beta multiplier on rppd, the same material as R1 and R2, and every follower sits in its own well with its bulk on its source, free of body effect. Rx and the W output resistance therefore track R1 over process and temperature (Rx/R1 stays within 0.102 to 0.109 over the three corners), and f0 follows R1C1. Two replicas of the CFOA input diamond in the bias cell give the summers' Y inputs taps at REF - 3/2 Vos and REF - 4/3 Vos, which null the systematic offset at LP and BR. Lead capacitors across the HP summer's BP and LP resistors cancel most of its lag. The loop nodes drive no pin: each output has its own buffer, a quarter-scale copy of the CFOA's Z to W follower fed from that CFOA's Z node, so the resistance of a load of up to 5 pF in parallel with 10 kOhm moves neither f0 nor the notch, while 5 pF lowers the BP peak at the pin by about 2%, and in PD the pins float.

## Block diagram

```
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
   all-pass divider: BP to VREF in 11 units of r, taps at 6/11 and 4/11, each section bridged by cap_cmim

   Z of CFOA1..4 --> outbuf (quarter-scale Z-W follower) --/\/\ 260 Ohm--> pins HP, BP, LP, BR

   RSTN SCK SDI CSB --> trim_reg (core cells, VDDD) --> SDO
                          | FTRIM0..5 --> levelup x6 (to VDD, powers up in code 29) --> ft0..5 --> capbank C1 and capbank C2
                          | LTRIM0..4 --> levelup x5 (powers up in 0) --> offtrim, unit 125 nA, into YSH
                          | BTRIM0..4 --> levelup x5 (powers up in 0) --> offtrim x12 into X4
   capbank: 3.73 pF fixed + 63 x 42 fF units in binary bits, each bit switched to the lead node
   offtrim: 1, 2, 4, 8 PMOS units from the bias mirror, steered into the output or through a 1:1 NMOS mirror by the sign
```

Each CFOA is a CCII+ (a class-AB diamond follower from Y to X and cascode mirrors that copy both X device currents to Z) followed by an identical diamond from Z to W. Rl is the passive phase lead, an rppd of about 130 Ohm in series with C1 and C2, and Cf a 0.43 pF cap_cmim. All seven summing resistors r are 4 kOhm, R2 is two R1 in series, and C1 equals C2 at every code. At the reset code 29 each bank equals the former 5.0 pF cap_cmim. One CFOA with its PD switches is drawn in Magic and its extracted netlist fills the four slots.

![Layout of the CFOA leaf, 101 x 82 um](doc/plots/cfoa_layout.png)

## Results

The main rows of the datasheet's characteristics table. Typ is the figure at tt (3.3 V, 27 C). Min and max are taken over the three corners of `signoff run signoff/drucfoabiquad.toml` (tt; ss at 3.0 V and -40 C with rppd and cap_cmim at their high corner; ff at 3.6 V and 85 C with both at their low corner), over its 30 fixed-seed mismatch samples at tt where the bench has them, and over the nine corner crossings of `make -j4 crossings` (outside CI) where that target runs the bench; the over column says which. The bench column names the bench of the run. The source column says which CFOA it holds: the extracted CFOA (drawn by cells/cfoa/cfoa_layout.tcl, extracted by signoff) in all four slots, with the bias cell, the output buffers, the capacitor banks and the level shifters as schematics with estimated wire loads; the drawn cell alone (`signoff run signoff/cfoa.toml`); or the Verilog-A model against the extracted CFOA, which no other row uses. signoff judges each limit at the three corners and over the samples where the row has them; a limit marked (tt) is judged at tt only. signoff's own tables (spec/table.md and spec/values.csv of a run) label every figure of signoff/drucfoabiquad.toml "schematic", because the bias cell, the output buffers, the capacitor banks and the level shifters are schematics; the CFOA in those runs is the extracted one in every bench except cfoa_dc.

<!-- results table: made by doc/tables/characteristics.py; edit that script, not the table -->
| figure | limit | min | typ | max | unit | over | bench | source |
|---|---|---|---|---|---|---|---|---|
| f0_norm, BP peak times R1C1(corner)/R1C1(tt) | 4.7 to 5.3 | 4.902 | 4.963 | 5.036 | MHz | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| Q | 0.62 to 0.85 | 0.691 | 0.700 | 0.709 |  | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| notch depth | at least 26 | 40.1 | 47.8 | 59.3 | dB | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| notch against the BP peak frequency | -2 to +2 | -1.37 | -0.81 | -0.02 | % | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| f0_norm, 5 pF and 10 kOhm on every output | 4.7 to 5.3 | 4.796 | 4.858 | 4.945 | MHz | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| notch depth, 5 pF | at least 26 | 40.3 | 48.0 | 59.4 | dB | 3 corners, 30 samples, 9 crossings | filter_ac, crossings | extracted CFOA |
| f0 at the trimmed code | 4.95 to 5.05 | 4.984 | 5.002 | 5.017 | MHz | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| Q at the trimmed code | 0.62 to 0.85 | 0.697 | 0.700 | 0.701 |  | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| notch depth at the trimmed code | at least 26 | 38.7 | 48.1 | 54.7 | dB | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| LP gain at 25 MHz, AC, trimmed | at most -26 | -34.1 | -33.4 | -32.5 | dB | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| f0 step to the neighbouring codes, trimmed | at most 1.0 | 0.632 | 0.801 | 1.004 | % | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| codes spare below the trimmed code | at least 4 | 4 | 28 | 61 |  | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| codes spare above the trimmed code | at least 4 | 2 | 35 | 59 |  | 3 corners, 9 crossings | trim, crossings | extracted CFOA |
| code bits wrong after VDD rises with VDDD at 0 V | 0 | 0 | 0 | 0 |  | 3 corners, 9 crossings | powerup, crossings | extracted CFOA |
| LP settling after an f0 code write, PD low | at most 1 (tt) | 0.311 | 0.311 | 0.311 | us | tt only | code_write | extracted CFOA |
| LP gain at 1 MHz, transient | -0.5 to +0.5 | -0.15 | -0.03 | 0.07 | dB | 3 corners | tran | extracted CFOA |
| LP gain at 25 MHz, transient | at most -26 (tt) | -39.0 | -33.7 | -28.5 | dB | 3 corners | tran | extracted CFOA |
| LP HD3, 0.6 Vpp at 500 kHz | at most -55 (stretch, tt) | -79.4 | -79.4 | -79.4 | dBc | tt only | hd3 | extracted CFOA |
| CFOA bandwidth at gain 2, 4 kOhm feedback | at least 60 | 146.3 | 181.8 | 225.5 | MHz | 3 corners | cfoa_gain2 | extracted CFOA |
| CFOA peaking at gain 2 | at most 2 | 0 | 0 | 0.05 | dB | 3 corners | cfoa_gain2 | extracted CFOA |
| drawn CFOA cell alone, bandwidth at gain 2 | at least 60 | 146.3 | 181.8 | 225.5 | MHz | 3 corners | cfoa_cell_gain2 | drawn CFOA cell, extracted |
| wake, LP within 1% of its step | at most 1 | 0.555 | 0.622 | 0.741 | us | 3 corners, 9 crossings | wake, crossings | extracted CFOA |
| active supply current | at most 4 (tt) | 2.20 | 3.06 | 4.26 | mA | 3 corners | supply | extracted CFOA |
| PD supply current, IN at VREF | at most 1000 | 0.59 | 0.87 | 10.32 | nA | 3 corners | supply | extracted CFOA |
| supply current after a 10 us ramp over forced start | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 |  | 3 corners, 9 crossings | startup, crossings | extracted CFOA |
| LP DC offset, IN at VREF | -80 to +80 | -91.8 | 7.8 | 89.1 | mV | 3 corners, 30 samples, 9 crossings | filter_dc, crossings | extracted CFOA |
| LP DC offset after the offset trim | -10 to +10 | -3.9 | 0 | 3.9 | mV | 3 corners, 30 samples, 9 crossings | offset, crossings | extracted CFOA |
| BR DC offset after the offset trim | -10 to +10 | -2.5 | 0.8 | 2.7 | mV | 3 corners, 30 samples, 9 crossings | offset, crossings | extracted CFOA |
| trim register testbench failures | 0 | 0 | 0 | 0 |  | one run | logic | RTL in Icarus |
| trim register outputs unknown after reset or a frame | 0 | 0 | 0 | 0 |  | one run | logic | RTL and final netlist in Icarus |
| trim register set-up slack, slow corner, 5% derate | at least 0 | 2.94 | 2.94 | 2.94 | ns | one run | flow | routed register, stock flow |
| trim register hold slack, slow corner | at least 0 | 0.37 | 0.37 | 0.37 | ns | one run | flow | routed register, stock flow |
| trim register set-up slack, fast corner | at least 0 | 4.02 | 4.02 | 4.02 | ns | one run | flow | routed register, stock flow |
| trim register hold slack, fast corner | at least 0 | 0.12 | 0.12 | 0.12 | ns | one run | flow | routed register, stock flow |
| trim register routing violations | 0 | 0 | 0 | 0 |  | one run | flow | routed register, stock flow |
| f0 move written over SCK, SDI and CSB, against the AC search | -0.3 to +0.3 (tt) | -0.19 | -0.19 | -0.19 | % | tt only | macro | extracted CFOA with the RTL in Icarus |
| LP move written over the serial port, against the offset search | -2 to +2 (tt) | 0 | 0 | 0 | mV | tt only | macro | extracted CFOA with the RTL in Icarus |
| wrong code bits at the switch gates after the writes | 0 (tt) | 0 | 0 | 0 |  | tt only | macro | extracted CFOA with the RTL in Icarus |
| all-pass ripple at BR with AP high, 0.1 to 10 MHz, into 1 pF and 10 kOhm | at most 0.5 | 0.26 | 0.30 | 0.32 | dB | 3 corners | filter_modes | extracted CFOA |
| all-pass phase at the BP peak against the ideal | -10 to +10 | -12.8 | -11.8 | -11.1 | deg | 3 corners | filter_modes | extracted CFOA |
| f0_norm in transimpedance mode, IIN to BP | 4.7 to 5.3 | 4.894 | 4.894 | 4.906 | MHz | 3 corners | filter_modes | extracted CFOA |
| current-mode notch depth, IOUT against IIN | at least 26 | 35.0 | 35.4 | 36.2 | dB | 3 corners | filter_modes | extracted CFOA |
| current gain against r/(r + 2 Rx) | -0.5 to +0.5 | -0.23 | -0.21 | -0.19 | dB | 3 corners | filter_modes | extracted CFOA |
| current-mode all-pass ripple, 0.1 to 10 MHz | at most 0.5 | 0.38 | 0.41 | 0.41 | dB | 3 corners | filter_modes | extracted CFOA |
| IIN impedance at 1 MHz | at most 100 | 22.9 | 27.7 | 37.4 | Ohm | 3 corners | filter_modes | extracted CFOA |
| IOUT impedance at 1 MHz | at least 100 | 337 | 350 | 362 | kOhm | 3 corners | filter_modes | extracted CFOA |
| settling after a select pin toggles, slowest edge | at most 1 | 0.118 | 0.138 | 0.162 | us | 3 corners | mode_settle | extracted CFOA |
| LP difference, model against transistors, 0.1 to 10 MHz | at most 0.5 | 0.041 | 0.055 | 0.076 | dB | 3 corners | model | model against extracted CFOA |
<!-- end of results table -->

The drawn CFOA passes DRC with zero errors and matches its schematic in LVS (`signoff run signoff/cfoa.toml`, which ends in SIGNOFF PASS). The project's own latch-up and wide-metal measurement, cells/kit_rules.py, gives a worst LU.b distance of 11.5 um against 20 um and no spacing violation on build/gds/cfoa.gds.

![Magnitude of the four outputs at the three corners, extracted CFOA](doc/plots/filter_response.png)

The crossing columns come from `make -j4 crossings` run before the mode gates and the all-pass divider were added, with the offset trim in place and its switch lengths one step before the final ones (unit switches 0.45 um in most benches, all switches 0.6 um in the cfoa_dc, startup, wake and some filter_ac runs), except the trim search at ss 3.0 V 85 C and ff 3.0 V 85 C, run again with the offset trim final and before the modes. The offset rows there are met at every crossing. The mode rows have no crossing runs. The three-corner and sample columns come from the clean-clone run of .ci/run at the commit before this table was written, whose signoff run of drucfoabiquad ended SIGNOFF OPEN with only pending rows open. The logic and flow rows come from the logic and flow benches of the same signoff run, the macro rows from its macro bench, which runs the register's RTL in Icarus inside ngspice.

The response plot is drawn by doc/plots/plot_response.py from the filter_ac run folders of the same `signoff run`; the datasheet also holds the CFOA's gain-2 response, the wake transient and the all-pass and current-mode curves, drawn by doc/plots/plot_cfoa_gain2.py, doc/plots/plot_wake.py and doc/plots/plot_modes.py, the trim curve, drawn by doc/plots/plot_trim.py from the run folders of `make trim-sweep`, and the layout plot, drawn by doc/plots/plot_layout.py (`make plots`). The row limits are the specification's, except those of the trim rows, the power-up bits and the code-write settling, which are the project's own. Min and max of a row judged at tt only take in the other corners for information. The project's own rows (notch frequency, X current, Rx tracking, headroom, offsets, PD gate stress, f0 without output loads and with VREF at 0 Ohm, the filter with 5 pF on every output, the outputs in PD and the model's parameters) are in the datasheet. Rows still unmet and parts not yet built stand in `signoff/pending`, which CI prints.

## Pins

| pin | direction | description |
|---|---|---|
| IN | input | signal around VREF |
| LP, BP, HP, BR | output | each drives up to 5 pF in parallel with 10 kOhm through its own buffer; floats in PD (705 to 735 kOhm at 2 MHz over the corners, feedthrough from IN at most -115.8 dB into 10 kOhm and 1 pF to the mid-rail) |
| VREF | input | mid-rail reference, VDD/2, source impedance at most 50 Ohm |
| PD | input | high turns every current off |
| AP, IMODE, OMODE | input, VDD level | all-pass at BR (or IOUT), current input at IIN, current output at IOUT; must not float |
| IIN | input | current input to the HP summer's X node, near VREF, 23 to 37 Ohm at 1 MHz |
| IOUT | output | current output from the notch summer's Z node, about 350 kOhm at 1 MHz, to be held within 0.2 V of VREF |
| RSTN | input, VDDD level | low sets the f0 code to 29 and both offset codes to 0 |
| SCK, SDI, CSB | input, VDDD level | serial write of 16-bit frames, MSB first, SDI sampled on rising SCK while CSB is low, SCK at most 50 MHz |
| SDO | output, VDDD level | the addressed register, shifted out during the next frame |
| VDDD | supply | core supply of the trim register and of the level shifters' inputs, 1.08 to 1.32 V |
| VDD, VSS | supply | 3.0 to 3.6 V |

These are the pins of drucfoabiquad_macro (circuit/drucfoabiquad_macro.spice), which joins the analog core with the register. The analog core, drucfoabiquad in circuit/drucfoabiquad.spice, has the code lines FTRIM0 to FTRIM5, LTRIM0 to LTRIM4 and BTRIM0 to BTRIM4 at VDDD level in place of the serial port, and the benches drive them with the reset codes. The frame, the register map, the pin timing and the calibration procedure are in the datasheet.

## Tools and use

The project needs `signoff`, the project's sign-off command, which judges every row at every corner. Only a last line of `SIGNOFF PASS` from it is signed off. It also needs ngspice (with its d_cosim bridge to Icarus), xschem, Magic, OpenVAF, Icarus Verilog, make, and Python 3 with numpy, scipy, pytest and the klayout module (matplotlib only for the plots). The trim register is placed and routed by the stock OpenROAD flow taken from `$FLOW_HOME`, which needs OpenROAD, Yosys and KLayout. The IHP kit is taken from `$PDK_ROOT/ihp-sg13g2`.

| command | what it does |
|---|---|
| `make all` | netlists the hand-drawn xschem schematics into build/xschem, draws the CFOA leaf into build/gds/cfoa.gds and compiles the model |
| `make test` | the measurement tests (pytest); this is the test command |
| `make sim BENCH=filter_ac CORNER=tt_3v3_27c` | one bench at one corner |
| `make signoff` | `signoff run` on signoff/drucfoabiquad.toml (`CONFIG=signoff/cfoa.toml` for the drawn cell) |
| `make plots` | redraws the layout plot, and the response, CFOA gain-2 and wake plots from the run folders under `RUN` (default build/signoff) |
| `make tables` | rewrites doc/characteristics.rst and the results table above from the run folders under `RUN` and those of `make crossings` |
| `make model` | compiles model/cfoa.va into build/model/cfoa.osdi with OpenVAF |
| `make flow` | runs the trim register (logic/trim_reg.sv) through the stock OpenROAD flow into build/flow, which the flow bench reads; `make sim` and `make signoff` run it first |
| `make logic` | the trim register's self-checking testbench and its reset test on the RTL and on the flow's final netlist, in Icarus |
| `make cosim` | compiles the trim register's RTL into build/logic/trim_reg.vvp, which the macro bench runs in Icarus inside ngspice; `make all`, `make sim` and `make signoff` build it |
| `make model-record` | f0 and Q of the model filter over 300 seeded draws, outside CI |
| `make offset-drift` | offset codes found at tt and held at -40 and 85 C, outside CI |
| `make -j4 crossings` | the shortest benches and the trim search at the corner crossings, outside CI |
| `make -j3 trim-sweep` | f0 at every trim code at the three corners, outside CI; `make plots` then draws the trim curve |
| `bash .ci/run` | what CI runs |

## Layout of the repository

| path | contents |
|---|---|
| cells/cfoa, cells/bias, cells/outbuf, cells/capbank, cells/levelup, cells/offtrim | the xschem schematic of each leaf, drawn by hand with the reason for each size beside its device, and its symbol |
| cells/cfoa/cfoa_layout.tcl | the Magic script that draws the CFOA leaf |
| cells/kit_rules.py | the project's own LU.b and wide-metal spacing measurement of a GDS |
| circuit/drucfoabiquad.spice | hand-written analog top level, with cfoa_wells, which joins the drawn leaf with its four isolbox instances and the junction diodes of its four source-tied n-wells, and the reset codes ftrim_reset, ltrim_reset and btrim_reset |
| circuit/drucfoabiquad_macro.spice | hand-written macro, which joins the analog top level with the trim register through d_cosim, with the serial port on bridges at the core supply's levels |
| circuit/drucfoabiquad.sym | xschem symbol of the macro, for placing it in a testbench that includes the top level |
| logic/ | the trim register's RTL, its self-checking testbench, its reset test and the logic bench that runs both, its configuration and constraints for the stock OpenROAD flow (logic/flow), the flow script and the flow bench, which times the routed register at the slow and fast corners |
| model/ | the Verilog-A CFOA (cfoa.va), the model bench that fits it at each corner and compares the filter (bench.py, fit.py), and the long record (record.py) |
| benches/ | ngspice testbenches, one for each bench in the configuration |
| measure/ | Python measurements run after each bench (f0, Q, notch depth, settling, tone gain, HD3, PD stress) |
| trim/ | the trim searches, command benches that find the f0 code nearest 5.0 MHz (search.py, with the sweep of every code) and the LP and BR offset codes (offset.py) at each corner and sample, and the macro bench (macro.py), which writes the codes over the serial port in one transient of the macro |
| tests/ | pytest tests of the measurements, the trim search, the kit-rule script, the isolbox and well-diode sizes and the reset code's preset ties, with planted faults under tests/faults |
| signoff/ | the sign-off configurations (drucfoabiquad.toml for the whole macro, cfoa.toml for the drawn cell), the locked limits and the pending list |
| crossings/ | configurations of the corner crossings for `make crossings` and of the code sweep for `make trim-sweep` |
| doc/ | datasheet (with its characteristics table, doc/characteristics.rst), design review and notes on design failures |
| doc/plots, doc/tables | the scripts that draw the datasheet's plots and write its characteristics table from the run folders, and the plots |
