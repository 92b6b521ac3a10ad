drucfoabiquad filter_dc
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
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

.control
set num_threads=1
option numdgt=7
save v(lp) v(bp) v(hp) v(br) v(mid)
tran 5n 4u 0 20n
let last = length(time) - 1
let lp_offset_mv = (v(lp)[last] - v(mid)[last]) * 1e3
let bp_offset_mv = (v(bp)[last] - v(mid)[last]) * 1e3
let hp_offset_mv = (v(hp)[last] - v(mid)[last]) * 1e3
let br_offset_mv = (v(br)[last] - v(mid)[last]) * 1e3
print lp_offset_mv bp_offset_mv hp_offset_mv br_offset_mv
.endc
.end
