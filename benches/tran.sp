drucfoabiquad tran
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0 sin(0 0.1 1meg)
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
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(in) v(lp) v(mid)

* a step ceiling of 100 points a cycle at 1 MHz reads the fundamental to 0.001 dB of the 2 ns run
tran 2n 7u 0 10n
let in = v(in) - v(mid)
let lp = v(lp) - v(mid)
wrdata tran_1mhz.txt in lp

* the filter settles in under 0.5 us, so 1 us of the 25 MHz tone, 25 cycles, is enough; a 1 ns step
* ceiling moved its figure by 0.16 dB at tt against this run's 0.5 ns, so this one keeps 0.5 ns
alter @vin[sin] = [ 0 0.1 25meg ]
tran 0.5n 2u 0 0.5n
let in = v(in) - v(mid)
let lp = v(lp) - v(mid)
wrdata tran_25mhz.txt in lp

let f_low = 1e6
let t_from_low = 2u
let t_stop_low = 7u
let f_high = 25e6
let t_from_high = 1u
let t_stop_high = 2u
print f_low t_from_low t_stop_low f_high t_from_high t_stop_high > tran_scalars.txt
.endc
.end
