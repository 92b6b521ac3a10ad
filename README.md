# drucfoabiquad

drucfoabiquad is a power-gated, continuous-time universal biquad macro for IHP SG13G2. Four CMOS current-feedback op-amps (CFOAs) form a loop of two integrators and two summers and give low-pass (LP), band-pass (BP), high-pass (HP) and notch (BR) outputs at once, at a 5.0 MHz pole frequency with Q of 0.707. A constant-gm bias feeds the CFOAs, and the PD pin turns the whole macro off between bursts. Every device is sg13_hv MOS, rppd or cap_cmim, for 3.0 to 3.6 V and -40 to 85 C.

The design absorbs its parasitics instead of fighting them. Each integrator's time constant contains the CFOA's X resistance, the capacitance on its Z node and the loaded gain of its W follower, so the drawn R1, R2, C1 and C2 sit below their nominal values and f0 is centred on the loaded loop. The bias is a beta multiplier on rppd, the same material as R1 and R2, and every follower sits in its own well with its bulk on its source, free of body effect. Rx and the W output resistance therefore track R1 over process and temperature (Rx/R1 stays within 0.101 to 0.108 over the three corners), and f0 follows R1C1. A replica of the CFOA input diamond in the bias cell takes the summers' systematic offset out of the loop.

## Block diagram

```
                      +-----------------------------------------------+
   PD  -------------->| bias: constant-gm core on rppd, start-up,     |--> IBP1..4, IBN1..4
   VREF ------------->| PD switches, offset replica of the Y-X stage  |--> YS
                      +-----------------------------------------------+

            r               CFOA1 HP summer        CFOA2 integrator 1         CFOA3 integrator 2
   IN ---/\/\---+------ X                W ---+---> Y        W ---+-------> Y        W ---+---> LP
                |  YS - Y    Z (open)         |     X -R1- VREF   |         X -R2- VREF   |
                +-- r --------- HP -----------+     Z -C1+Rl- VREF+---> BP  Z -C2+Rl- VREF|
                +-- r --------- BP                                                        |
                +-- r --------- LP <-------------------------------------------------------+

                            CFOA4 notch summer: Y = YS, X <- r from HP, r from LP, r from BR, W = BR
```

Each CFOA is a CCII+ (a class-AB diamond follower from Y to X and cascode mirrors that copy both X device currents to Z) followed by an identical diamond from Z to W. Rl is the passive phase lead, an rppd of about 190 Ohm in series with C1 and C2. All seven summing resistors r are 4 kOhm, R2 is two R1 in series, and C1 equals C2.

## Results

Every figure below comes from the schematic (xschem netlists of cfoa and bias, the hand-written top level, kit junction areas and estimated wire loads) in `signoff run signoff/drucfoabiquad.toml`, from the bench named in the table. No figure comes from a layout or a model yet. Corners: tt at 3.3 V and 27 C; ss at 3.0 V and -40 C with rppd and cap_cmim at their high corner; ff at 3.6 V and 85 C with both at their low corner.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bp_f0, f0 times R1C1(corner)/R1C1(tt) | 4.7 to 5.3 MHz | 5.029 | 5.016 | 5.070 | filter_ac |
| bp_q | 0.62 to 0.85 | 0.696 | 0.697 | 0.696 | filter_ac |
| notch_depth, 30 mismatch samples at tt | at least 26 dB | 50.1 (worst sample) | | | filter_ac |
| cfoa_bw, gain 2, Rf 4 kOhm | at least 60 MHz | 171 | 137 | 214 | cfoa_gain2 |
| cfoa_peaking | at most 2 dB | 0.0 | 0.0 | 0.0 | cfoa_gain2 |
| wake_settle, IN at VREF + 200 mV | at most 1 us | 0.271 | 0.374 | 0.202 | wake |
| pd_current | at most 1 uA | 0.0008 | 0.0005 | 0.0073 | supply |
| active_current (tt only) | at most 4 mA | 2.77 | 1.99 | 3.86 | supply |
| main_stopband_typical, LP at 25 MHz (tt only) | at most -26 dB | -35.1 | -40.3 | -29.4 | tran |
| main_passband_corners, LP at 1 MHz | -0.5 to 0.5 dB | -0.08 | -0.09 | -0.07 | tran |
| bias_startup, 10 us ramp over forced start | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup |
| lp_hd3, 0.6 Vpp at 500 kHz (stretch, tt only) | at most -55 dBc | -79.3 | | | hd3 |
| model_agreement | at most 0.5 dB | not built | | | |

![Magnitude of the four outputs at the three corners, schematic](doc/plots/filter_response.png)

The plot is drawn by doc/plots/plot_response.py (which needs matplotlib) from the filter_ac runs of the same `signoff run`. The row limits are the specification's. Figures at ss and ff for rows judged at tt only are printed for information. The project's own rows (X current, Rx tracking, headroom, offsets, PD gate stress, f0 without output loads and with VREF at 0 Ohm) are listed in the datasheet. Rows still unmet stand in `signoff/pending`, which CI prints.

## Pins

| pin | direction | description |
|---|---|---|
| IN | input | signal around VREF |
| LP, BP, HP, BR | output | each drives 1 pF in parallel with 10 kOhm, floats in PD |
| VREF | input | mid-rail reference, VDD/2, source impedance at most 50 Ohm |
| PD | input | high turns every current off |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Tools and use

The project needs `signoff`, the project's sign-off command, which judges every row at every corner. Only a last line of `SIGNOFF PASS` from it is signed off. It also needs ngspice, xschem, make, and Python 3 with numpy, scipy and pytest. The IHP kit is taken from `$PDK_ROOT/ihp-sg13g2`.

| command | what it does |
|---|---|
| `make all` | types out the xschem schematics from their device lists and netlists them into build/xschem |
| `make test` | the measurement tests (pytest); this is the test command |
| `make sim BENCH=filter_ac CORNER=tt_3v3_27c` | one bench at one corner |
| `make signoff` | `signoff run` on signoff/drucfoabiquad.toml |
| `make crossings` | the shortest benches at the corner crossings, outside CI |
| `bash .ci/run` | what CI runs |

## Layout of the repository

| path | contents |
|---|---|
| cells/cfoa, cells/bias | device list (`.cir`, with the reason for each size), the xschem schematic and symbol typed out from it by cells/schgen.py |
| circuit/drucfoabiquad.spice | hand-written top level |
| benches/ | ngspice testbenches, one for each bench in the configuration |
| measure/ | Python measurements run after each bench (f0, Q, notch depth, settling, tone gain, HD3, PD stress) |
| tests/ | pytest tests of the measurements, with planted faults under tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | a configuration of the corner crossings for `make crossings` |
| doc/ | datasheet, design review and notes on design failures |
