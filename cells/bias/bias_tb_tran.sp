bias block transient: output currents, wake, power-down and start-up
.param vsup=3.3 tc=27
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include diodes.lib
.include ../../build/xschem/bias.spice
.option method=gear reltol=1e-4 temp={tc}

* cfoa bias inputs, with 0.2 pF of wire on each pin
.subckt loads ibp1 ibp2 ibp3 ibp4 ibn1 ibn2 ibn3 ibn4 vdd vss
xlp1 lp1 lp1 vdd vdd sg13_hv_pmos w=6u l=1u
xlp2 lp2 lp2 vdd vdd sg13_hv_pmos w=6u l=1u
xlp3 lp3 lp3 vdd vdd sg13_hv_pmos w=6u l=1u
xlp4 lp4 lp4 vdd vdd sg13_hv_pmos w=6u l=1u
vmp1 lp1 ibp1 0
vmp2 lp2 ibp2 0
vmp3 lp3 ibp3 0
vmp4 lp4 ibp4 0
xln1 ln1 ln1 vss vss sg13_hv_nmos w=2u l=1u
xln2 ln2 ln2 vss vss sg13_hv_nmos w=2u l=1u
xln3 ln3 ln3 vss vss sg13_hv_nmos w=2u l=1u
xln4 ln4 ln4 vss vss sg13_hv_nmos w=2u l=1u
vmn1 ibn1 ln1 0
vmn2 ibn2 ln2 0
vmn3 ibn3 ln3 0
vmn4 ibn4 ln4 0
cp1 ibp1 vss 0.2p
cp2 ibp2 vss 0.2p
cp3 ibp3 vss 0.2p
cp4 ibp4 vss 0.2p
cn1 ibn1 vss 0.2p
cn2 ibn2 vss 0.2p
cn3 ibn3 vss 0.2p
cn4 ibn4 vss 0.2p
.ends

* pd released at 1 us, asserted again at 6 us
vdd vdd 0 {vsup}
vddl vddl 0 {vsup}
vss vss 0 0
vpd pdsrc 0 pulse({vsup} 0 1u 1n 1n 5u 100u)
rpd pdsrc pd 1k
xbias pd ibp1 ibp2 ibp3 ibp4 ibn1 ibn2 ibn3 ibn4 vdd vss bias
xl ibp1 ibp2 ibp3 ibp4 ibn1 ibn2 ibn3 ibn4 vddl 0 loads

* supply ramp with pd low
vddr vddr 0 pwl(0 0 10u {vsup})
rpdr pdr 0 1k
xramp pdr rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 vddr 0 bias
xlr rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 vddr 0 loads

* same cell with the core set into conduction
vddf vddf 0 {vsup}
rpdf pdf 0 1k
xforce pdf fp1 fp2 fp3 fp4 fn1 fn2 fn3 fn4 vddf 0 bias
xlf fp1 fp2 fp3 fp4 fn1 fn2 fn3 fn4 vddf 0 loads
.ic v(xforce.ngate)=0.93 v(xforce.pgate)=2.30

.control
set num_threads=1
save time i(vdd) i(vss) i(vddr) i(vddf) v(xbias.ngate) v(xbias.pgate) v(xbias.ncas) v(xbias.pcas)
+ i(v.xl.vmn1) i(v.xl.vmn2) i(v.xl.vmn3) i(v.xl.vmn4) i(v.xl.vmp1) i(v.xl.vmp2) i(v.xl.vmp3) i(v.xl.vmp4)
+ @n.xbias.xmst.nsg13_hv_nmos[ids] @n.xbias.xmsup1.nsg13_hv_pmos[ids]
tran 1n 15u 0 2n

* sample points: end of the active window and late in pd
let on = floor(mean(time le 5.9u) * length(time) - 0.5)
let off = length(time) - 1
let idd_on = -i(vdd)[$&on]
let ibn = vector(4)
let ibp = vector(4)
let ibn[0] = i(v.xl.vmn1)[$&on]
let ibn[1] = i(v.xl.vmn2)[$&on]
let ibn[2] = i(v.xl.vmn3)[$&on]
let ibn[3] = i(v.xl.vmn4)[$&on]
let ibp[0] = i(v.xl.vmp1)[$&on]
let ibp[1] = i(v.xl.vmp2)[$&on]
let ibp[2] = i(v.xl.vmp3)[$&on]
let ibp[3] = i(v.xl.vmp4)[$&on]

* wake: last time any output is outside 1% of its final value
let window = (time gt 1u) * (time lt 5.9u)
let wake = 0
foreach pin vmn1 vmn2 vmn3 vmn4 vmp1 vmp2 vmp3 vmp4
  let current = i(v.xl.$pin)
  let final = current[$&on]
  let outside = abs(current - final) gt 0.01 * abs(final)
  let wake = max(wake, vecmax(time * outside * window) - 1u - 0.5n)
end

let ibn1_ua = ibn[0] * 1e6
let ibp1_ua = ibp[0] * 1e6
let spread_pct = 100 * (max(vecmax(ibn), vecmax(ibp)) - min(vecmin(ibn), vecmin(ibp))) / mean(ibn + ibp) * 2
let cell_ua = (idd_on - ibn[0] - ibn[1] - ibn[2] - ibn[3]) * 1e6
let startup_ua = (abs(@n.xbias.xmst.nsg13_hv_nmos[ids][$&on]) + abs(@n.xbias.xmsup1.nsg13_hv_pmos[ids][$&on])) * 1e6
let startup_pct = 100 * startup_ua / cell_ua
let wake_ns = wake * 1e9
let pd_ua = -i(vdd)[$&off] * 1e6
let pd_vss_ua = i(vss)[$&off] * 1e6
let ramp_ua = -i(vddr)[$&off] * 1e6
let forced_ua = -i(vddf)[$&off] * 1e6
let ramp_ratio = ramp_ua / forced_ua
let ngate_v = v(xbias.ngate)[$&on]
let pgate_v = v(xbias.pgate)[$&on]
print ibn1_ua ibp1_ua spread_pct cell_ua startup_ua startup_pct wake_ns pd_ua pd_vss_ua ramp_ua forced_ua ramp_ratio ngate_v pgate_v
.endc
.end
