drucfoabiquad pd_outputs
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc

* starts active and raises pd at 0.5 us, because the operating point with pd high is undefined up to leakage
vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0 sin(0 0 2meg 3u)
rin src in 50
vpd pdsrc 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
rpd pdsrc pd 1k

xf in lp bp hp br vref pd ap imode omode iin iout ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 btrim0 btrim1 btrim2 btrim3 btrim4 vddd vdd 0 drucfoabiquad

* output loads, with a test current into each pin
clp lp mid 1p
rlp lp mid 10k
ilp mid lp dc 0 sin(0 0 2meg 3u)
cbp bp mid 1p
rbp bp mid 10k
ibp mid bp dc 0 sin(0 0 2meg 3u)
chp hp mid 1p
rhp hp mid 10k
ihp mid hp dc 0 sin(0 0 2meg 3u)
cbr br mid 1p
rbr br mid 10k
ibr mid br dc 0 sin(0 0 2meg 3u)

.control
set num_threads=1
option numdgt=7

* feedthrough of a 0.3 V 2 MHz sine on in, 10 kOhm || 1 pF loads
alter @vin[sin] = [ 0 0.3 2meg 3u ]
* a 10 ns step ceiling is 50 points a cycle of 2 MHz; at tt it moved the feedthrough by 0.08 dB and the
* impedance by 0.5% against 2 ns, in a third of the run time
tran 2n 8u 5u 10n
let fin = v(in) - v(mid)
meas tran in_pp pp fin from=6u to=8u
meas tran lp_pp pp v(lp) from=6u to=8u
meas tran bp_pp pp v(bp) from=6u to=8u
meas tran hp_pp pp v(hp) from=6u to=8u
meas tran br_pp pp v(br) from=6u to=8u
let lp_pd_feed_db = db(lp_pp / in_pp)
let bp_pd_feed_db = db(bp_pp / in_pp)
let hp_pd_feed_db = db(hp_pp / in_pp)
let br_pd_feed_db = db(br_pp / in_pp)
print lp_pd_feed_db bp_pd_feed_db hp_pd_feed_db br_pd_feed_db

* pin impedance at 2 MHz, bench loads removed, 0.1 uA into every pin and in quiet
alter @vin[sin] = [ 0 0 2meg 3u ]
alter @ilp[sin] = [ 0 0.1u 2meg 3u ]
alter @ibp[sin] = [ 0 0.1u 2meg 3u ]
alter @ihp[sin] = [ 0 0.1u 2meg 3u ]
alter @ibr[sin] = [ 0 0.1u 2meg 3u ]
alter rlp = 1e12
alter rbp = 1e12
alter rhp = 1e12
alter rbr = 1e12
alter clp = 1e-18
alter cbp = 1e-18
alter chp = 1e-18
alter cbr = 1e-18
tran 2n 8u 5u 10n
meas tran lp_zpp pp v(lp) from=6u to=8u
meas tran bp_zpp pp v(bp) from=6u to=8u
meas tran hp_zpp pp v(hp) from=6u to=8u
meas tran br_zpp pp v(br) from=6u to=8u
let lp_pd_z_kohm = lp_zpp / 2e-7 / 1e3
let bp_pd_z_kohm = bp_zpp / 2e-7 / 1e3
let hp_pd_z_kohm = hp_zpp / 2e-7 / 1e3
let br_pd_z_kohm = br_zpp / 2e-7 / 1e3
print lp_pd_z_kohm bp_pd_z_kohm hp_pd_z_kohm br_pd_z_kohm

.endc
.end
