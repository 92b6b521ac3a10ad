drucfoabiquad supply
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
* in pd, in is pulled to each rail in turn, then every select pin is raised
vin src mid pwl(0 0 20u 0 20.001u {-vref} 30u {-vref} 30.001u {vdd-vref} 40u {vdd-vref} 40.001u 0)
rin src in 50
vpd pdsrc 0 pwl(0 0 5u 0 5.001u {vdd})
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

.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vdd) i(vvddd)
alter @vap[pwl] = [ 0 0 40u 0 40.001u $&supply ]
alter @vimode[pwl] = [ 0 0 40u 0 40.001u $&supply ]
alter @vomode[pwl] = [ 0 0 40u 0 40.001u $&supply ]
* the figures are window means of currents that change only at the pd and pin edges, and a 100 ns step
* ceiling lets the step control resolve those edges
tran 5n 50u 0 100n
* both supplies, so the level shifters' core side counts too
let idd = -i(vdd) - i(vvddd)
wrdata supply.txt idd
let t_stop = 50u
let active_from = 3u
let active_to = 5u
let pd_from = 15u
let pd_to = 20u
let pd_in_low_from = 25u
let pd_in_low_to = 30u
let pd_in_high_from = 35u
let pd_in_high_to = 40u
let pd_modes_high_from = 45u
let pd_modes_high_to = 50u
print t_stop active_from active_to pd_from pd_to pd_in_low_from pd_in_low_to pd_in_high_from pd_in_high_to pd_modes_high_from pd_modes_high_to > supply_scalars.txt
.endc
.end
