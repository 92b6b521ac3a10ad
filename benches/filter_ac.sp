drucfoabiquad filter_ac
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc
.include $ROOT/benches/trim_codes.inc


* supplies and sources
vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0 ac 1
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

xf in lp bp hp br vref pd ap imode omode iin iout ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 btrim0 btrim1 btrim2 btrim3 btrim4 vddd vdd 0 drucfoabiquad

* output loads
clp lp mid 1p
rlp lp mid 10k
cbp bp mid 1p
rbp bp mid 10k
chp hp mid 1p
rhp hp mid 10k
cbr br mid 1p
rbr br mid 10k

* r1 and c1 replicas
vr1 r1a 0 dc 0 ac 1
xr1rep r1a 0 0 rppd w=2u l={r1_l} b=0 m=1
.include $ROOT/benches/c1_replica.inc
vtyp typ 0 {r1c1_typ_ns}
rtyp typ 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(in) v(mid) v(hp) v(bp) v(lp) v(br) v(xf.z2) v(xf.z3) v(typ) i(vr1) i(vc1)

op
let typ = v(typ)

* 100 points a decade: the peak, notch and -3 dB points come from fits across samples, and against
* 200 a decade at the three corners the notch moved by at most 0.4 dB and 0.01% of f0
ac dec 100 100k 100meg
let in = v(in) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
let z2 = v(xf.z2) - v(mid)
let z3 = v(xf.z3) - v(mid)
wrdata filter_ac.txt in hp bp lp br z2 z3
let r1 = 1 / abs(real(i(vr1)[0]))
let c1 = abs(imag(i(vc1)[0])) / (2 * pi * frequency[0])
let r1c1_ns = real(r1 * c1 * 1e9)
let r1c1_ratio = r1c1_ns / op1.typ
let f_start = 100e3
let f_stop = 100e6
print f_start f_stop r1c1_ratio > filter_ac_scalars.txt
print r1c1_ns r1c1_ratio

* outputs without their 10 kOhm loads
alter rlp = 1e9
alter rbp = 1e9
alter rhp = 1e9
alter rbr = 1e9
ac dec 100 100k 100meg
let in = v(in) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
let z2 = v(xf.z2) - v(mid)
let z3 = v(xf.z3) - v(mid)
wrdata filter_ac_open.txt in hp bp lp br z2 z3

* loads back, vref source at 0 ohm
alter rlp = 10k
alter rbp = 10k
alter rhp = 10k
alter rbr = 10k
alter rref = 1e-3
ac dec 100 100k 100meg
let in = v(in) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
let z2 = v(xf.z2) - v(mid)
let z3 = v(xf.z3) - v(mid)
wrdata filter_ac_vref0.txt in hp bp lp br z2 z3

* 5 pF on every output, 10 kOhm kept, vref source back at 50 ohm
alter rref = 50
alter clp = 5p
alter cbp = 5p
alter chp = 5p
alter cbr = 5p
ac dec 100 100k 100meg
let in = v(in) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
let z2 = v(xf.z2) - v(mid)
let z3 = v(xf.z3) - v(mid)
wrdata filter_ac_5pf.txt in hp bp lp br z2 z3

.endc
.end
