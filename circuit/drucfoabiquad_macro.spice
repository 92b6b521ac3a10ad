* drucfoabiquad with its trim register, hand-written top level

* the register is logic/trim_reg.sv compiled into build/logic/trim_reg.vvp and run in icarus through d_cosim;
* the deck holds its model, trim_reg_cosim, because the compiled file's path depends on the run
* the register takes no edge from a level held from time zero, so RSTN must fall after the run starts,
* and the codes read 0 until it does
* the bridges switch at the corner's parameter vddd, not at the VDDD pin, with ground as their reference

.subckt drucfoabiquad_macro IN LP BP HP BR VREF PD AP IMODE OMODE IIN IOUT RSTN SCK SDI CSB SDO VDDD VDD VSS

* serial port, one threshold at half the core supply
* between two thresholds the bridge gives an unknown level, and icarus takes 0 to x and x to 1 as two edges
aport [RSTN SCK SDI CSB] [rstn_d sck_d sdi_d csb_d] core_input
.model core_input adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* trim register, vector ports msb first
areg [rstn_d sck_d sdi_d csb_d]
+ [sdo_d ftrim5_d ftrim4_d ftrim3_d ftrim2_d ftrim1_d ftrim0_d
+ ltrim4_d ltrim3_d ltrim2_d ltrim1_d ltrim0_d btrim4_d btrim3_d btrim2_d btrim1_d btrim0_d] trim_reg_cosim

* core gates, each line from its own 1 kOhm as the benches drive the code lines
aline [sdo_d ftrim0_d ftrim1_d ftrim2_d ftrim3_d ftrim4_d ftrim5_d
+ ltrim0_d ltrim1_d ltrim2_d ltrim3_d ltrim4_d btrim0_d btrim1_d btrim2_d btrim3_d btrim4_d]
+ [sdo_g ftrim0_g ftrim1_g ftrim2_g ftrim3_g ftrim4_g ftrim5_g
+ ltrim0_g ltrim1_g ltrim2_g ltrim3_g ltrim4_g btrim0_g btrim1_g btrim2_g btrim3_g btrim4_g] core_output
.model core_output dac_bridge out_low=0 out_high={vddd}
rsdo sdo_g SDO 1k
rft0 ftrim0_g ftrim0 1k
rft1 ftrim1_g ftrim1 1k
rft2 ftrim2_g ftrim2 1k
rft3 ftrim3_g ftrim3 1k
rft4 ftrim4_g ftrim4 1k
rft5 ftrim5_g ftrim5 1k
rlt0 ltrim0_g ltrim0 1k
rlt1 ltrim1_g ltrim1 1k
rlt2 ltrim2_g ltrim2 1k
rlt3 ltrim3_g ltrim3 1k
rlt4 ltrim4_g ltrim4 1k
rbt0 btrim0_g btrim0 1k
rbt1 btrim1_g btrim1 1k
rbt2 btrim2_g btrim2 1k
rbt3 btrim3_g btrim3 1k
rbt4 btrim4_g btrim4 1k

* analog core
xcore IN LP BP HP BR VREF PD AP IMODE OMODE IIN IOUT ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 btrim0 btrim1 btrim2 btrim3 btrim4 VDDD VDD VSS drucfoabiquad

* wire estimates of the serial port
ccw_rstn RSTN VSS 20f
ccw_sck SCK VSS 20f
ccw_sdi SDI VSS 20f
ccw_csb CSB VSS 20f
ccw_sdo SDO VSS 20f

.ends
