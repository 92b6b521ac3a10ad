drucfoabiquad code_write
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc

vdd vdd 0 {vdd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid dc 0.2
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* the code steps from the reset code to 0, to 63 and back, each bit from a core gate's 1 kOhm with 1 ns edges
.param write1=2u write2=6u write3=10u t_stop=14u
vvddd vddd 0 {vddd}
.param reset0={vddd*(floor(ftrim_reset/1) - 2*floor(ftrim_reset/2))}
.param reset1={vddd*(floor(ftrim_reset/2) - 2*floor(ftrim_reset/4))}
.param reset2={vddd*(floor(ftrim_reset/4) - 2*floor(ftrim_reset/8))}
.param reset3={vddd*(floor(ftrim_reset/8) - 2*floor(ftrim_reset/16))}
.param reset4={vddd*(floor(ftrim_reset/16) - 2*floor(ftrim_reset/32))}
.param reset5={vddd*(floor(ftrim_reset/32) - 2*floor(ftrim_reset/64))}
vft0 ft0src 0 pwl(0 {reset0} {write1} {reset0} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset0})
vft1 ft1src 0 pwl(0 {reset1} {write1} {reset1} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset1})
vft2 ft2src 0 pwl(0 {reset2} {write1} {reset2} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset2})
vft3 ft3src 0 pwl(0 {reset3} {write1} {reset3} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset3})
vft4 ft4src 0 pwl(0 {reset4} {write1} {reset4} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset4})
vft5 ft5src 0 pwl(0 {reset5} {write1} {reset5} {write1+1n} 0 {write2} 0 {write2+1n} {vddd} {write3} {vddd} {write3+1n} {reset5})
rft0 ft0src ftrim0 1k
rft1 ft1src ftrim1 1k
rft2 ft2src ftrim2 1k
rft3 ft3src ftrim3 1k
rft4 ft4src ftrim4 1k
rft5 ft5src ftrim5 1k
* offset codes held at their reset codes, sign and magnitude lines
.param lsize={ltrim_reset < 0 ? -ltrim_reset - 1 : ltrim_reset}
.param bsize={btrim_reset < 0 ? -btrim_reset - 1 : btrim_reset}
vlt0 lt0src 0 {vddd*(floor(lsize/1) - 2*floor(lsize/2))}
rlt0 lt0src ltrim0 1k
vlt1 lt1src 0 {vddd*(floor(lsize/2) - 2*floor(lsize/4))}
rlt1 lt1src ltrim1 1k
vlt2 lt2src 0 {vddd*(floor(lsize/4) - 2*floor(lsize/8))}
rlt2 lt2src ltrim2 1k
vlt3 lt3src 0 {vddd*(floor(lsize/8) - 2*floor(lsize/16))}
rlt3 lt3src ltrim3 1k
vlt4 lt4src 0 {vddd*(ltrim_reset < 0 ? 1 : 0)}
rlt4 lt4src ltrim4 1k
vbt0 bt0src 0 {vddd*(floor(bsize/1) - 2*floor(bsize/2))}
rbt0 bt0src btrim0 1k
vbt1 bt1src 0 {vddd*(floor(bsize/2) - 2*floor(bsize/4))}
rbt1 bt1src btrim1 1k
vbt2 bt2src 0 {vddd*(floor(bsize/4) - 2*floor(bsize/8))}
rbt2 bt2src btrim2 1k
vbt3 bt3src 0 {vddd*(floor(bsize/8) - 2*floor(bsize/16))}
rbt3 bt3src btrim3 1k
vbt4 bt4src 0 {vddd*(btrim_reset < 0 ? 1 : 0)}
rbt4 bt4src btrim4 1k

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

* the write times, read back in the control section
vwrite1 write1 0 {write1}
vwrite2 write2 0 {write2}
vwrite3 write3 0 {write3}
vstop stop 0 {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(lp) v(mid) v(write1) v(write2) v(write3) v(stop)
tran 2n 14u 0 2n
let lp = v(lp) - v(mid)
wrdata code_write.txt lp
let write1 = v(write1)[0]
let write2 = v(write2)[0]
let write3 = v(write3)[0]
let t_stop = v(stop)[0]
print t_stop write1 write2 write3 > code_write_scalars.txt
.endc
.end
