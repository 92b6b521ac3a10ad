drucfoabiquad startup
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc
.param core_on=0

* the mid-rail reference ramps with the supply, as a divider from vdd would
vdd vdd 0 pwl(0 {vdd*core_on} 10u {vdd})
vmid mid 0 pwl(0 {vref*core_on} 10u {vref})
rref mid vref 50
vin src mid dc 0
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

xf in lp bp hp br vref pd ap imode omode iin iout ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 btrim0 btrim1 btrim2 btrim3 btrim4 vddd vdd 0 drucfoabiquad

clp lp mid 1p
rlp lp mid 10k
cbp bp mid 1p
rbp bp mid 10k
chp hp mid 1p
rhp hp mid 10k
cbr br mid 1p
rbr br mid 10k

* zero while the supply ramps, the core's running levels in the companion
.ic v(xf.xbias.ng)={0.9*core_on} v(xf.pg)={(vdd-1.0)*core_on}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vdd) @n.xf.xbias.xmst.nsg13_hv_nmos[ids]

* the figures are mean currents over the last 5 us; a 100 ns step ceiling gave the same figures to five
* digits at tt, ss and ff as 20 ns did, in about 60% of the time
tran 5n 20u 0 100n
let idd = -i(vdd)
let istart = @n.xf.xbias.xmst.nsg13_hv_nmos[ids]
wrdata startup.txt idd istart
let t_stop = 20u
let t_from = 15u
let t_to = 20u
print t_stop t_from t_to > startup_scalars.txt

alterparam core_on=1
reset
tran 5n 20u 0 100n
let idd = -i(vdd)
let istart = @n.xf.xbias.xmst.nsg13_hv_nmos[ids]
wrdata startup_ref.txt idd istart
.endc
.end
