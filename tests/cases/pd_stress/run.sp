pd_stress netlist of the measure tests
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=3.6
.include cells.spice

* two stages and a pair of power-down switches
.subckt core IN OUT PD VDD VSS
xa IN mid VDD VSS stage
xb IN OUT VDD VSS stage
XMN1 n1 PD VSS VSS sg13_hv_nmos w=1u
+ l=0.45u ng=1 m=1
XMN2 n1 PD VSS VSS sg13_hv_nmos w = 1u l=0.6u $ shortest length for the full gate voltage
xr1 IN mid VSS rppd w=2u l=10u b=0 m=1
c1 OUT VSS 10f
.ends core

vdd vdd 0 {vdd}
vpd pd 0 3.4
vin in 0 0.5
xc in out pd vdd 0 core

.control
set wr_singlescale
set wr_vecnames
tran 5n 20u 19.98u 20n
wrdata pd_stress_nodes.txt all
let t_stop = 20u
let vdd = vecmax(v(vdd))
print t_stop vdd > pd_stress_scalars.txt
.endc
.end
