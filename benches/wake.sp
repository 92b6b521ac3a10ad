drucfoabiquad wake
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc
.param pd_high={vdd}

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0.2
rin src in 50
* pd rises after an active start and falls again once every pd node has reached its rail
vpd pdsrc 0 pwl(0 0 0.5u 0 0.501u {pd_high} 5.5u {pd_high} 5.501u 0)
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
save v(lp) v(mid) v(pd) v(vdd)

* a 10 ns step ceiling reads the settling time to about 1% of the 0.6 us figure: at tt it gave 0.6197 us
* against 0.6189 us with 5 ns and 0.6183 us with 1 ns, in a third of the 1 ns run's time
tran 1n 8.5u 1u 10n
let lp = v(lp) - v(mid)
let pd = v(pd)
wrdata wake.txt lp pd
let t_stop = 8.5u
let vdd = vecmax(v(vdd))
print t_stop vdd > wake_scalars.txt

alterparam pd_high=0
reset
* this run gives only the settled level of its last tenth
tran 1n 8.5u 1u 20n
let lp = v(lp) - v(mid)
wrdata wake_final.txt lp
.endc
.end
