drucfoabiquad mode_settle
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/trim_codes.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0.2
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* each select pin raised and lowered in turn, 2 us apart
vap ap 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0)
vimode imode 0 pwl(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)
vomode omode 0 pwl(0 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0)

* iin driven as in is, 200 mV through r, and iout held on the mid-rail
viin iinsrc mid dc 0.2
riin iinsrc iin 4k
viout iout mid 0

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
save v(lp) v(br) v(mid) i(viout)
tran 1n 14u 0 10n
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
let iout = i(viout)
wrdata mode_settle.txt lp br iout
let t_stop = 14u
let first_edge = 2u
let window = 2u
print t_stop first_edge window > mode_settle_scalars.txt
.endc
.end
