drucfoabiquad modesw
.include $ROOT/build/xschem/modesw.spice

.csparam vsup={vdd}

vdd vdd 0 {vdd}
vap ap 0 0
vimode imode 0 0
vomode omode 0 0

xs ap imode omode in inr iin x1 brw brf z4 iout ysn t3 t2 y4 vdd 0 modesw

* terminals
* each path's near side sits at the swept level and its far side at that level plus vstep. every
* terminal has its own zero-volt source, which reads its current and takes the ac drive
vmid mid 0 {vref}
vsw sw mid 0
vstep step 0 0
efar far sw step 0 1

vinr inr sw 0 ac 0
vx1 x1 sw 0 ac 0
vbrf brf sw 0 ac 0
vz4 z4 sw 0 ac 0
vy4 y4 sw 0 ac 0
vin in far 0 ac 0
viin iin far 0 ac 0
vbrw brw far 0 ac 0
viout iout far 0 ac 0
vysn ysn far 0 ac 0
vt3 t3 far 0 ac 0
vt2 t2 far 0 ac 0

.control
set num_threads=1
option numdgt=7

* running figures are control variables, because every analysis opens a new plot
set in_gate_ohm = 0
set in_gate_spread_ohm = 0
set fb_gate_ohm = 0
set fb_gate_spread_ohm = 0
set iin_gate_ohm = 0
set iout_gate_ohm = 0
set y4_select_ohm = 0
set decode_errors = 0
set select_supply_na = 0

* every combination of AP, IMODE and OMODE
foreach combo 0 1 2 3 4 5 6 7
  let ap_high = floor($combo / 4)
  let imode_high = floor($combo / 2) - 2 * ap_high
  let omode_high = $combo - 2 * floor($combo / 2)
  let level = ap_high * vsup
  alter vap dc = $&level
  let level = imode_high * vsup
  alter vimode dc = $&level
  let level = omode_high * vsup
  alter vomode dc = $&level

  * path resistance from the step of 2 mV across each path, so that junction leakage cancels
  dc vsw -0.3 0.3 0.05 vstep -1m 1m 2m

  * pin states again, in the new plot
  let ap_high = floor($combo / 4)
  let imode_high = floor($combo / 2) - 2 * ap_high
  let omode_high = $combo - 2 * floor($combo / 2)
  let n = length(v(sw)) / 2
  let last = 2 * n - 1
  let r_in = 2m / abs(i(vin)[n, last] - i(vin)[0, n - 1])
  let r_iin = 2m / abs(i(viin)[n, last] - i(viin)[0, n - 1])
  let r_fb = 2m / abs(i(vbrw)[n, last] - i(vbrw)[0, n - 1])
  let r_iout = 2m / abs(i(viout)[n, last] - i(viout)[0, n - 1])
  let r_ysn = 2m / abs(i(vysn)[n, last] - i(vysn)[0, n - 1])
  let r_t3 = 2m / abs(i(vt3)[n, last] - i(vt3)[0, n - 1])
  let r_t2 = 2m / abs(i(vt2)[n, last] - i(vt2)[0, n - 1])

  * IIN and IOUT over VREF +-0.2 V
  let first_near = 0
  let last_near = n - 1
  let swept = v(sw)[0, n - 1] - v(mid)[0, n - 1]
  while swept[first_near] lt -0.2001
    let first_near = first_near + 1
  end
  while swept[last_near] gt 0.2001
    let last_near = last_near - 1
  end
  let r_iin_near = r_iin[first_near, last_near]
  let r_iout_near = r_iout[first_near, last_near]

  * an on gate above 1 kOhm, an on tap above 10 kOhm or any off path below 100 MOhm is an error
  let due_in = 1 - imode_high
  let due_iin = imode_high
  let due_fb = 1 - omode_high
  let due_iout = omode_high
  let due_ysn = 1 - ap_high
  let due_t3 = ap_high * (1 - omode_high)
  let due_t2 = ap_high * omode_high
  let wrong = due_in * (vecmax(r_in) gt 1k) + (1 - due_in) * (vecmin(r_in) lt 100meg)
  let wrong = wrong + due_iin * (vecmax(r_iin) gt 1k) + (1 - due_iin) * (vecmin(r_iin) lt 100meg)
  let wrong = wrong + due_fb * (vecmax(r_fb) gt 1k) + (1 - due_fb) * (vecmin(r_fb) lt 100meg)
  let wrong = wrong + due_iout * (vecmax(r_iout) gt 1k) + (1 - due_iout) * (vecmin(r_iout) lt 100meg)
  let wrong = wrong + due_ysn * (vecmax(r_ysn) gt 10k) + (1 - due_ysn) * (vecmin(r_ysn) lt 100meg)
  let wrong = wrong + due_t3 * (vecmax(r_t3) gt 10k) + (1 - due_t3) * (vecmin(r_t3) lt 100meg)
  let wrong = wrong + due_t2 * (vecmax(r_t2) gt 10k) + (1 - due_t2) * (vecmin(r_t2) lt 100meg)
  let errors = $decode_errors + (wrong gt 0)
  set decode_errors = $&errors

  * worst on-resistance and its spread
  let worst = max($in_gate_ohm, due_in * vecmax(r_in))
  set in_gate_ohm = $&worst
  let worst = max($in_gate_spread_ohm, due_in * (vecmax(r_in) - vecmin(r_in)))
  set in_gate_spread_ohm = $&worst
  let worst = max($fb_gate_ohm, due_fb * vecmax(r_fb))
  set fb_gate_ohm = $&worst
  let worst = max($fb_gate_spread_ohm, due_fb * (vecmax(r_fb) - vecmin(r_fb)))
  set fb_gate_spread_ohm = $&worst
  let worst = max($iin_gate_ohm, due_iin * vecmax(r_iin_near))
  set iin_gate_ohm = $&worst
  let worst = max($iout_gate_ohm, due_iout * vecmax(r_iout_near))
  set iout_gate_ohm = $&worst
  let worst = max($y4_select_ohm, due_ysn * vecmax(r_ysn))
  let worst = max(worst, due_t3 * vecmax(r_t3))
  let worst = max(worst, due_t2 * vecmax(r_t2))
  set y4_select_ohm = $&worst

  * static supply current at VREF
  let supply_na = -1e9 * (i(vdd)[(n - 1) / 2] + i(vdd)[n + (n - 1) / 2]) / 2
  let worst = max($select_supply_na, supply_na)
  set select_supply_na = $&worst
end

let in_gate_ohm = $in_gate_ohm
let in_gate_spread_ohm = $in_gate_spread_ohm
let fb_gate_ohm = $fb_gate_ohm
let fb_gate_spread_ohm = $fb_gate_spread_ohm
let iin_gate_ohm = $iin_gate_ohm
let iout_gate_ohm = $iout_gate_ohm
let y4_select_ohm = $y4_select_ohm
let decode_errors = $decode_errors
let select_supply_na = $select_supply_na
print in_gate_ohm in_gate_spread_ohm fb_gate_ohm fb_gate_spread_ohm iin_gate_ohm iout_gate_ohm
print y4_select_ohm decode_errors select_supply_na

* capacitance at 5 MHz with the other terminals held, select pins all low, all high, and AP alone high
alter vsw dc = 0
alter vstep dc = 0
foreach combo 0 7 4
  let level = floor($combo / 4) * vsup
  alter vap dc = $&level
  let level = (floor($combo / 2) - 2 * floor($combo / 4)) * vsup
  alter vimode dc = $&level
  let level = ($combo - 2 * floor($combo / 2)) * vsup
  alter vomode dc = $&level
  if $combo eq 0
    set pins = low
    set terminals = ( in inr iin x1 brw brf z4 iout ysn t3 t2 y4 )
  end
  if $combo eq 7
    set pins = high
    set terminals = ( in inr iin x1 brw brf z4 iout ysn t3 t2 y4 )
  end
  if $combo eq 4
    set pins = ap
    set terminals = ( t3 y4 )
  end
  foreach terminal $terminals
    alter @v{$terminal}[acmag] = 1
    ac lin 1 5meg 5meg
    let c_ff = abs(imag(i(v{$terminal}))) / (2 * pi * 5meg) * 1e15
    echo "c_{$terminal}_{$pins}_ff = $&c_ff"
    alter @v{$terminal}[acmag] = 0
  end
end

* leakage of the off IOUT gate with 0.2 V across it, and of the off YSN path
alter vap dc = 0
alter vimode dc = 0
alter vomode dc = 0
set iout_off_leak_pa = 0
set z4_off_leak_pa = 0
foreach step -0.2 0.2
  alter vstep dc = $step
  op
  let leak = max($iout_off_leak_pa, abs(i(viout)) * 1e12)
  set iout_off_leak_pa = $&leak
  let leak = max($z4_off_leak_pa, abs(i(vz4)) * 1e12)
  set z4_off_leak_pa = $&leak
end
let level = vsup
alter vap dc = $&level
set ysn_off_leak_pa = 0
foreach step -0.2 0.2
  alter vstep dc = $step
  op
  let leak = max($ysn_off_leak_pa, abs(i(vysn)) * 1e12)
  set ysn_off_leak_pa = $&leak
end
let iout_off_leak_pa = $iout_off_leak_pa
let z4_off_leak_pa = $z4_off_leak_pa
let ysn_off_leak_pa = $ysn_off_leak_pa
print iout_off_leak_pa z4_off_leak_pa ysn_off_leak_pa
.endc
.end
