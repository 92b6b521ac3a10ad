drucfoabiquad powerup
.include $ROOT/circuit/drucfoabiquad.spice
.include $ROOT/benches/mode_pins.inc

* vdd and the mid-rail rise in 10 us while the core side is still unpowered
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vref})
rref mid vref 50
vin src mid 0
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* core supply off, so every core gate holds its code line at 0 V through its 1 kOhm
vvddd vddd 0 0
rft0 ftrim0 vddd 1k
rft1 ftrim1 vddd 1k
rft2 ftrim2 vddd 1k
rft3 ftrim3 vddd 1k
rft4 ftrim4 vddd 1k
rft5 ftrim5 vddd 1k
rlt0 ltrim0 vddd 1k
rlt1 ltrim1 vddd 1k
rlt2 ltrim2 vddd 1k
rlt3 ltrim3 vddd 1k
rlt4 ltrim4 vddd 1k
rbt0 btrim0 vddd 1k
rbt1 btrim1 vddd 1k
rbt2 btrim2 vddd 1k
rbt3 btrim3 vddd 1k
rbt4 btrim4 vddd 1k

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

* the reset code, handed to the control section as an exact number
.csparam reset={ftrim_reset}

.control
set num_threads=1
option numdgt=7
save v(vdd) v(xf.ft0) v(xf.ft1) v(xf.ft2) v(xf.ft3) v(xf.ft4) v(xf.ft5)
tran 20n 15u 0 20n
let last = length(time) - 1
let half = v(vdd)[last] / 2

* code at the switch gates against the reset code, bit by bit
let bit0 = v(xf.ft0)[last] gt half
let bit1 = v(xf.ft1)[last] gt half
let bit2 = v(xf.ft2)[last] gt half
let bit3 = v(xf.ft3)[last] gt half
let bit4 = v(xf.ft4)[last] gt half
let bit5 = v(xf.ft5)[last] gt half
let powerup_code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5
let wrong0 = abs(bit0 - (floor(reset / 1) - 2 * floor(reset / 2)))
let wrong1 = abs(bit1 - (floor(reset / 2) - 2 * floor(reset / 4)))
let wrong2 = abs(bit2 - (floor(reset / 4) - 2 * floor(reset / 8)))
let wrong3 = abs(bit3 - (floor(reset / 8) - 2 * floor(reset / 16)))
let wrong4 = abs(bit4 - (floor(reset / 16) - 2 * floor(reset / 32)))
let wrong5 = abs(bit5 - (floor(reset / 32) - 2 * floor(reset / 64)))
let powerup_wrong_bits = wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5

* the weakest level among the six gates, as a margin from mid-supply
let gate_margin_v = abs(v(xf.ft0)[last] - half)
let m1 = abs(v(xf.ft1)[last] - half)
let m2 = abs(v(xf.ft2)[last] - half)
let m3 = abs(v(xf.ft3)[last] - half)
let m4 = abs(v(xf.ft4)[last] - half)
let m5 = abs(v(xf.ft5)[last] - half)
if m1 lt gate_margin_v
  let gate_margin_v = m1
end
if m2 lt gate_margin_v
  let gate_margin_v = m2
end
if m3 lt gate_margin_v
  let gate_margin_v = m3
end
if m4 lt gate_margin_v
  let gate_margin_v = m4
end
if m5 lt gate_margin_v
  let gate_margin_v = m5
end
print powerup_code powerup_wrong_bits gate_margin_v
.endc
.end
