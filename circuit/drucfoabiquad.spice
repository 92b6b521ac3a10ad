* drucfoabiquad universal biquad, hand-written top level

.param r_sum_l=30.6u $ 4.0k summing resistors
.param r1_l=24.9u $ r1 near 3.3k, centres f0 at 5.0 MHz with rx, cz and the w gains into the summing resistors
.param rlead_l=0.8u $ about 130 ohm lead in series with c1 and c2 against the integrators' own lag
.param cf_w=17u $ 0.43p across the bp and lp summing resistors, sets the notch midway between its places at 1 pF and 5 pF loads
.param rout_l=1.8u $ about 260 ohm, with the buffer's own 1.2k gives unity lp gain into 10 kOhm and damps a capacitive load
.param r1c1_typ_ns=16.261 $ r1 c1 of the filter_ac replicas at tt
.param ftrim_reset=29 $ f0 code at reset, 5.0 MHz at tt, and the code each levelup powers up in through its p tie
.param ltrim_reset=0 $ lp offset code at reset, no trim current
.param btrim_reset=0 $ br offset code at reset, no trim current

.subckt cfoa_wells Y X Z W REF PD IBP IBN VDD VSS
* the drawn cfoa holds no isolbox, its isolated p-wells are joined here, sized as drawn
xcore Y X Z W REF PD IBP IBN B BW VDD VSS cfoa
xdi1 B VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3
xdi2 X VDD VSS isolbox w=10.86u l=7.74u $ x device xm2
xdi3 BW VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3w
xdi4 W VDD VSS isolbox w=10.86u l=7.74u $ w device xm2w
* source-tied n-wells to the substrate, sized as drawn
* a and aw are no ports of the drawn cfoa, so their diodes reach them by ngspice's flattened names
xdw1 xcore.a VSS ddnwpsub ab=52.1664p pb=29.68u $ y follower xm1
xdw2 X VSS ddnwpsub ab=137.5296p pb=48.4u $ x device xm4
xdw3 W VSS ddnwpsub ab=137.5296p pb=48.4u $ w device xm4w
xdw4 xcore.aw VSS ddnwpsub ab=52.1664p pb=29.68u $ z follower xm1w
.ends

.subckt drucfoabiquad IN LP BP HP BR VREF PD AP IMODE OMODE IIN IOUT FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ LTRIM0 LTRIM1 LTRIM2 LTRIM3 LTRIM4 BTRIM0 BTRIM1 BTRIM2 BTRIM3 BTRIM4 VDDD VDD VSS

* bias
xbias PD ibp1 ibp2 ibp3 ibp4 ibn1 ibn2 ibn3 ibn4 VREF ysh ysn VDD VSS pg bias

* hp summer
x1 ysh x1 z1 hpw VREF PD ibp1 ibn1 VDD VSS cfoa_wells
xrin inr x1 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrbp1 bpw x1 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrlp1 lpw x1 VSS rppd w=2u l={r_sum_l} b=0 m=1
xcf1 bpw x1 cap_cmim w={cf_w} l={cf_w} m=1
xcf2 lpw x1 cap_cmim w={cf_w} l={cf_w} m=1
xrhp1 hpw x1 VSS rppd w=2u l={r_sum_l} b=0 m=1

* integrator 1
x2 hpw x2 z2 bpw VREF PD ibp2 ibn2 VDD VSS cfoa_wells
xr1 x2 VREF VSS rppd w=2u l={r1_l} b=0 m=1
xcb1 z2 c1b ft0 ft1 ft2 ft3 ft4 ft5 VSS capbank
xrl1 c1b VREF VSS rppd w=2u l={rlead_l} b=0 m=1

* integrator 2, r2 is two r1 in series
x3 bpw x3 z3 lpw VREF PD ibp3 ibn3 VDD VSS cfoa_wells
xr2a x3 r2m VSS rppd w=2u l={r1_l} b=0 m=1
xr2b r2m VREF VSS rppd w=2u l={r1_l} b=0 m=1
xcb2 z3 c2b ft0 ft1 ft2 ft3 ft4 ft5 VSS capbank
xrl2 c2b VREF VSS rppd w=2u l={rlead_l} b=0 m=1

* notch summer
x4 y4 x4 z4 brw VREF PD ibp4 ibn4 VDD VSS cfoa_wells
xrhp4 hpw x4 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrlp4 lpw x4 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrbr4 brf x4 VSS rppd w=2u l={r_sum_l} b=0 m=1

* all-pass taps from bp to vref in eleven units of r: t2 at 6/11 and t3 at 4/11, 12/11 of a half and a third,
* which makes up the droop of cfoa4's closed loop and of the br buffer at f0; each section's cmim makes the
* divider flat against the selector and y4 capacitance on the taps, 16 ns in every section
xrd1 bpw td1 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd2 td1 td2 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd3 td2 td3 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd4 td3 td4 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd5 td4 t2 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd6 t2 td5 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd7 td5 t3 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd8 t3 td6 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd9 td6 td7 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd10 td7 td8 VSS rppd w=2u l={r_sum_l} b=0 m=1
xrd11 td8 VREF VSS rppd w=2u l={r_sum_l} b=0 m=1
xcd1 bpw t2 cap_cmim w=23.09u l=23.09u m=1 $ 0.8p across five units
xcd2 t2 t3 cap_cmim w=36.51u l=36.51u m=1 $ 2.0p across two units
xcd3 t3 VREF cap_cmim w=25.82u l=25.82u m=1 $ 1.0p across four units

xms AP IMODE OMODE IN inr IIN x1 brw brf z4 IOUT ysn t3 t2 y4 VDD VSS modesw

* f0 code, one for both banks, each shifter tied to power up in its bit of ftrim_reset
xlu0 FTRIM0 ft0 VDD VDDD VDD VSS levelup
xlu1 FTRIM1 ft1 VSS VDDD VDD VSS levelup
xlu2 FTRIM2 ft2 VDD VDDD VDD VSS levelup
xlu3 FTRIM3 ft3 VDD VDDD VDD VSS levelup
xlu4 FTRIM4 ft4 VDD VDDD VDD VSS levelup
xlu5 FTRIM5 ft5 VSS VDDD VDD VSS levelup

* offset trims, lp through the ysh tap, br through the notch summer's summing node, sign and magnitude lines
* the ysn tap would move ysh by 0.87 of its own step through the ladder's high-impedance ends, and lp with it
xotl lt0 lt1 lt2 lt3 lt4 pg ysh VDD VSS offtrim
xotb bt0 bt1 bt2 bt3 bt4 pg x4 VDD VSS offtrim m=12
xll0 LTRIM0 lt0 VSS VDDD VDD VSS levelup
xll1 LTRIM1 lt1 VSS VDDD VDD VSS levelup
xll2 LTRIM2 lt2 VSS VDDD VDD VSS levelup
xll3 LTRIM3 lt3 VSS VDDD VDD VSS levelup
xll4 LTRIM4 lt4 VSS VDDD VDD VSS levelup
xlb0 BTRIM0 bt0 VSS VDDD VDD VSS levelup
xlb1 BTRIM1 bt1 VSS VDDD VDD VSS levelup
xlb2 BTRIM2 bt2 VSS VDDD VDD VSS levelup
xlb3 BTRIM3 bt3 VSS VDDD VDD VSS levelup
xlb4 BTRIM4 bt4 VSS VDDD VDD VSS levelup

* output buffers from each z node, outside every feedback loop, then the output resistors
xbhp z1 hpb PD ibp1 ibn1 VDD VSS outbuf
xbbp z2 bpb PD ibp2 ibn2 VDD VSS outbuf
xblp z3 lpb PD ibp3 ibn3 VDD VSS outbuf
xbbr z4 brb PD ibp4 ibn4 VDD VSS outbuf
xrohp hpb HP VSS rppd w=2u l={rout_l} b=0 m=1
xrobp bpb BP VSS rppd w=2u l={rout_l} b=0 m=1
xrolp lpb LP VSS rppd w=2u l={rout_l} b=0 m=1
xrobr brb BR VSS rppd w=2u l={rout_l} b=0 m=1

* wire estimates between blocks
ccw_hp hpw VSS 40f
ccw_bp bpw VSS 40f
ccw_lp lpw VSS 40f
ccw_br brw VSS 20f
ccw_hpb hpb VSS 20f
ccw_bpb bpb VSS 20f
ccw_lpb lpb VSS 20f
ccw_brb brb VSS 20f
ccw_hpo HP VSS 20f
ccw_bpo BP VSS 20f
ccw_lpo LP VSS 20f
ccw_bro BR VSS 20f
ccw_x1 x1 VSS 30f
ccw_x2 x2 VSS 20f
ccw_x3 x3 VSS 20f
ccw_x4 x4 VSS 30f
ccw_z1 z1 VSS 20f
ccw_z2 z2 VSS 30f
ccw_z3 z3 VSS 30f
ccw_z4 z4 VSS 20f
ccw_vref VREF VSS 60f
ccw_in IN VSS 20f
ccw_ysh ysh VSS 30f
ccw_ysn ysn VSS 30f
ccw_y4 y4 VSS 20f
ccw_inr inr VSS 20f
ccw_brf brf VSS 20f
ccw_t2 t2 VSS 10f
ccw_t3 t3 VSS 10f
ccw_td1 td1 VSS 10f
ccw_td2 td2 VSS 10f
ccw_td3 td3 VSS 10f
ccw_td4 td4 VSS 10f
ccw_td5 td5 VSS 10f
ccw_td6 td6 VSS 10f
ccw_td7 td7 VSS 10f
ccw_td8 td8 VSS 10f
ccw_iin IIN VSS 20f
ccw_iout IOUT VSS 20f
ccw_ap AP VSS 20f
ccw_imode IMODE VSS 20f
ccw_omode OMODE VSS 20f
ccw_pd PD VSS 80f
ccw_c1b c1b VSS 10f
ccw_c2b c2b VSS 10f
ccw_r2m r2m VSS 10f
ccw_ibp1 ibp1 VSS 40f
ccw_ibp2 ibp2 VSS 40f
ccw_ibp3 ibp3 VSS 40f
ccw_ibp4 ibp4 VSS 40f
ccw_ibn1 ibn1 VSS 40f
ccw_ibn2 ibn2 VSS 40f
ccw_ibn3 ibn3 VSS 40f
ccw_ibn4 ibn4 VSS 40f
ccw_vddd VDDD VSS 40f
ccw_ftrim0 FTRIM0 VSS 20f
ccw_ftrim1 FTRIM1 VSS 20f
ccw_ftrim2 FTRIM2 VSS 20f
ccw_ftrim3 FTRIM3 VSS 20f
ccw_ftrim4 FTRIM4 VSS 20f
ccw_ftrim5 FTRIM5 VSS 20f
ccw_ft0 ft0 VSS 30f
ccw_ft1 ft1 VSS 30f
ccw_ft2 ft2 VSS 30f
ccw_ft3 ft3 VSS 30f
ccw_ft4 ft4 VSS 30f
ccw_ft5 ft5 VSS 30f
ccw_ltrim0 LTRIM0 VSS 20f
ccw_ltrim1 LTRIM1 VSS 20f
ccw_ltrim2 LTRIM2 VSS 20f
ccw_ltrim3 LTRIM3 VSS 20f
ccw_ltrim4 LTRIM4 VSS 20f
ccw_btrim0 BTRIM0 VSS 20f
ccw_btrim1 BTRIM1 VSS 20f
ccw_btrim2 BTRIM2 VSS 20f
ccw_btrim3 BTRIM3 VSS 20f
ccw_btrim4 BTRIM4 VSS 20f
ccw_lt0 lt0 VSS 20f
ccw_lt1 lt1 VSS 20f
ccw_lt2 lt2 VSS 20f
ccw_lt3 lt3 VSS 20f
ccw_lt4 lt4 VSS 20f
ccw_bt0 bt0 VSS 30f
ccw_bt1 bt1 VSS 30f
ccw_bt2 bt2 VSS 30f
ccw_bt3 bt3 VSS 30f
ccw_bt4 bt4 VSS 30f
ccw_pg pg VDD 60f

.ends
