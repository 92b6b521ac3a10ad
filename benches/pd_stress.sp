drucfoabiquad pd_stress
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0.2
rin src in 50
vpd pdsrc 0 pwl(0 0 1u 0 1.001u {vdd})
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
set wr_singlescale
set wr_vecnames
option numdgt=12

* keep only the last points, long after pd rose
tran 5n 20u 19.98u 20n
wrdata pd_stress_nodes.txt all
let t_stop = 20u
let vdd = vecmax(v(vdd))
print t_stop vdd > pd_stress_scalars.txt
.endc
.end
