.subckt cfoa Y X Z W REF PD IBP IBN B BW VDD VSS

* bias inputs and mirrors
XMN0 IBN IBN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ takes 20u from the bias cell
XMP0 IBP IBP VDD VDD sg13_hv_pmos w=12u l=1u ng=2 $ gives 20u to the bias cell
XMNS1 B IBN VSS VSS sg13_hv_nmos w=8u l=1u ng=2 $ 40u y shifter sink
XMPS1 a IBP VDD VDD sg13_hv_pmos w=24u l=1u ng=4 $ 40u y shifter source
XMNS2 BW IBN VSS VSS sg13_hv_nmos w=8u l=1u ng=2 $ 40u w shifter sink
XMPS2 aw IBP VDD VDD sg13_hv_pmos w=24u l=1u ng=4 $ 40u w shifter source

* cascode bias
XMPC1 vcn IBP VDD VDD sg13_hv_pmos w=12u l=1u ng=2 $ 20u into the cascode diode
XMNC1 vcn vcn VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ weak diode keeps the nmos mirror out of triode
XMNC2 vcp IBN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ 20u out of the cascode diode
XMPC2 vcp vcp VDD VDD sg13_hv_pmos w=1.5u l=1u ng=1 $ small diode keeps the pmos mirror out of triode

* y to x diamond
XM1 m1d Y a a sg13_hv_pmos w=24u l=0.4u ng=4 $ y shifter, own well on its source
XM3 m3d Y B B sg13_hv_nmos w=6u l=0.45u ng=2 $ y shifter, isolated well on its source
XM2 d2 a X X sg13_hv_nmos w=24u l=0.45u ng=8 $ 4x xm3, x branch near 130u at tt
XM4 d4 B X X sg13_hv_pmos w=96u l=0.4u ng=16 $ 4x xm1

* x to z mirrors
XMPA pa1 d2 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ wide so d2 leaves xm2 room at 3.0 V
XMPB d2 vcp pa1 VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ low-voltage cascode
XMPC pa2 d2 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ 1:1 copy to z
XMPD Z vcp pa2 VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ output cascode
XMNA na1 d4 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=4 $ wide so d4 leaves xm4 room
XMNB d4 vcn na1 VSS sg13_hv_nmos w=16u l=0.5u ng=4 $ low-voltage cascode
XMNC na2 d4 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=4 $ 1:1 copy to z
XMND Z vcn na2 VSS sg13_hv_nmos w=16u l=0.5u ng=4 $ output cascode

* z to w diamond
XM1W m1wd Z aw aw sg13_hv_pmos w=24u l=0.4u ng=4 $ w shifter, own well on its source
XM3W m3wd Z BW BW sg13_hv_nmos w=6u l=0.45u ng=2 $ w shifter, isolated well
XM2W VDD aw W W sg13_hv_nmos w=24u l=0.45u ng=8 $ w output near 140u at tt, rw near 300 ohm
XM4W VSS BW W W sg13_hv_pmos w=96u l=0.4u ng=16 $ 4x xm1w

* power down
XMIP pdb PD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ pd inverter, gate sees the full supply
XMIN pdb PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ pd inverter
XMPDN IBN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ nmos mirror gates to vss
XMPDP IBP pdb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ pmos mirror gates to vdd
XMPDA a PD X VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ holds xm2 at zero vgs wherever x is pulled
XMPDB B pdb X VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ holds xm4 at zero vgs
XMPDAW aw PD W VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ holds xm2w at zero vgs so w floats
XMPDBW BW pdb W VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ holds xm4w at zero vgs so w floats
XMPDCN vcn PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ cascode gate to vss
XMPDCP vcp pdb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ cascode gate to vdd
XMPDD2 d2 pdb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ pmos mirror gate to vdd
XMPDD4 d4 PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ nmos mirror gate to vss
XMSW1 m1d pdb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ opens xm1 in pd
XMSW3 m3d PD VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 $ opens xm3 in pd
XMSW1W m1wd pdb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ opens xm1w in pd
XMSW3W m3wd PD VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 $ opens xm3w in pd
XMZN Z PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks z on ref
XMZP Z pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks z on ref

* compensation
XCC Z REF cap_cmim w=13u l=13u $ 0.25p, gain-2 bandwidth near 170 MHz at tt with no peaking
.ends
