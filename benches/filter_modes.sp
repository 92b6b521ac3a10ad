drucfoabiquad filter_modes
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/trim_codes.inc
.param ap_level=0
.param imode_level=0
.param omode_level=0
.param rterm=1

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0 ac 1
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* select pins
vap ap 0 {vdd*ap_level}
vimode imode 0 {vdd*imode_level}
vomode omode 0 {vdd*omode_level}

* current into iin, and iout held on the mid-rail through its termination; 1 Ohm rather than a milliohm,
* with which the operating point at tt did not converge
iiin mid iin dc 0 ac 0
riin iin mid 1g
viout iout ioutr 0
rterm ioutr mid {rterm}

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

* r, r1 and c1 replicas
vr ra 0 dc 1
xrrep ra 0 0 rppd w=2u l={r_sum_l} b=0 m=1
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
save v(in) v(mid) v(iin) v(hp) v(bp) v(lp) v(br) v(typ) i(vr) i(vr1) i(vc1) i(viout)

* voltage mode, ap low, the divider in place
op
let typ = v(typ)
let r_ohm = 1 / abs(i(vr))
print r_ohm > modes_r.txt
ac dec 200 100k 100meg
let in = v(in) - v(mid)
let bp = v(bp) - v(mid)
let br = v(br) - v(mid)
wrdata modes_voltage.txt in bp br
let r1 = 1 / abs(real(i(vr1)[0]))
let c1 = abs(imag(i(vc1)[0])) / (2 * pi * frequency[0])
let r1c1_ratio = real(r1 * c1 * 1e9) / op1.typ
let f_start = 100e3
let f_stop = 100e6
print f_start f_stop r1c1_ratio > filter_modes_scalars.txt

* all-pass
alterparam ap_level=1
reset
ac dec 200 100k 100meg
let in = v(in) - v(mid)
let bp = v(bp) - v(mid)
let br = v(br) - v(mid)
wrdata modes_ap.txt in bp br

* transimpedance, 1 A into iin
alterparam ap_level=0
alterparam imode_level=1
reset
alter @vin[acmag] = 0
alter @iiin[acmag] = 1
ac dec 200 100k 100meg
let iin = v(iin) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
wrdata modes_tz.txt iin hp bp lp br

* current mode, notch and all-pass
alterparam omode_level=1
reset
alter @vin[acmag] = 0
alter @iiin[acmag] = 1
ac dec 200 100k 100meg
let iout = i(viout)
wrdata modes_cm.txt iout
alterparam ap_level=1
reset
alter @vin[acmag] = 0
alter @iiin[acmag] = 1
ac dec 200 100k 100meg
let iout = i(viout)
wrdata modes_cm_ap.txt iout

* transconductance, iout held at the mid-rail and then into 10 kOhm
alterparam ap_level=0
alterparam imode_level=0
reset
op
let iout_dc_ua = i(viout) * 1e6
print iout_dc_ua > modes_iout_dc.txt
ac dec 200 100k 100meg
let in = v(in) - v(mid)
let iout = i(viout)
wrdata modes_tc.txt in iout
* rterm here is the 10 kOhm that measure takes for the output impedance
alterparam rterm=10k
reset
ac dec 200 100k 100meg
let in = v(in) - v(mid)
let iout = i(viout)
wrdata modes_tc_load.txt in iout

.endc
.end
