.subckt bias PD IBP1 IBP2 IBP3 IBP4 IBN1 IBN2 IBN3 IBN4 REF YSH YSN VDD VSS

XMINVP pdb PD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ pd inverter, full-swing gate
XMINVN pdb PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ pd inverter, full-swing gate

XMN1 ngate ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 $ core diode, unit device
XMN2 pgate ngate nres VSS sg13_hv_nmos w=32u l=2u ng=4 $ 4:1 beta multiplier
XMP1 ngate pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ core mirror, matches XMP2
XMP2 pgate pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ core diode, low vsg for output headroom
XR1 nres VSS VSS rppd w=2u l=53u b=0 $ sets gm = 1/R, same rppd as filter

XMST pgate kick inject VSS sg13_hv_nmos w=1u l=2u ng=1 $ start-up injector, long to limit the kick
XMSTPD inject pdb ngate VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ opens the injector in pd
XMSDET kick ngate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ quarter of XMN1, ends the kick once the core runs
XMSPRE kick pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ presets the kick in pd for a fast wake
XMSUP1 kick ncas sup1 VDD sg13_hv_pmos w=0.5u l=40u ng=1 $ weak pull-up, ncas cuts it to tens of nA once started
XMSUP2 sup1 ncas sup2 VDD sg13_hv_pmos w=0.5u l=40u ng=1 $ weak pull-up
XMSUP3 sup2 ncas sup3 VDD sg13_hv_pmos w=0.5u l=40u ng=1 $ weak pull-up
XMSUP4 sup3 ncas VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 $ weak pull-up

XMNCS ncas pgate VDD VDD sg13_hv_pmos w=12u l=2u ng=1 $ half of XMP2, sets the wake of ncas
XMNCT ncas ncas nstack VSS sg13_hv_nmos w=4u l=1u ng=1 $ half of sink cascode
XMNCB nstack nstack VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ half of XMN1, sink vds equals core vds
XMPCS pcas ngate VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ half of XMN1, sets the wake of pcas
XMPCT pcas pcas pstack VDD sg13_hv_pmos w=12u l=1u ng=1 $ half of source cascode
XMPCB pstack pstack VDD VDD sg13_hv_pmos w=12u l=2u ng=1 $ half of XMP2, source vds equals core vds

XMPDN1 ngate PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ pd clamp, full-swing gate
XMPDN2 ncas PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ pd clamp, full-swing gate
XMPDP1 pgate pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pd clamp, full-swing gate
XMPDP2 pcas pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pd clamp, full-swing gate

XMSNK1 nmid1 ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 $ 1:1 copy of XMN1
XMSNKC1 IBP1 ncas nmid1 VSS sg13_hv_nmos w=8u l=1u ng=1 $ cascode, pd stack
XMSNK2 nmid2 ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 $ 1:1 copy of XMN1
XMSNKC2 IBP2 ncas nmid2 VSS sg13_hv_nmos w=8u l=1u ng=1 $ cascode, pd stack
XMSNK3 nmid3 ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 $ 1:1 copy of XMN1
XMSNKC3 IBP3 ncas nmid3 VSS sg13_hv_nmos w=8u l=1u ng=1 $ cascode, pd stack
XMSNK4 nmid4 ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 $ 1:1 copy of XMN1
XMSNKC4 IBP4 ncas nmid4 VSS sg13_hv_nmos w=8u l=1u ng=1 $ cascode, pd stack

XMSRC1 pmid1 pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ 1:1 copy of XMP2
XMSRCC1 IBN1 pcas pmid1 VDD sg13_hv_pmos w=24u l=1u ng=2 $ cascode, pd stack
XMSRC2 pmid2 pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ 1:1 copy of XMP2
XMSRCC2 IBN2 pcas pmid2 VDD sg13_hv_pmos w=24u l=1u ng=2 $ cascode, pd stack
XMSRC3 pmid3 pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ 1:1 copy of XMP2
XMSRCC3 IBN3 pcas pmid3 VDD sg13_hv_pmos w=24u l=1u ng=2 $ cascode, pd stack
XMSRC4 pmid4 pgate VDD VDD sg13_hv_pmos w=24u l=2u ng=2 $ 1:1 copy of XMP2
XMSRCC4 IBN4 pcas pmid4 VDD sg13_hv_pmos w=24u l=1u ng=2 $ cascode, pd stack

XMRS rsrc pgate VDD VDD sg13_hv_pmos w=48u l=2u ng=4 $ about 42u into the offset replica
XMRSC ar pcas rsrc VDD sg13_hv_pmos w=48u l=1u ng=4 $ cascode, pd stack
XMRK rsnk ngate VSS VSS sg13_hv_nmos w=16u l=2u ng=2 $ about 42u out of the offset replica
XMRKC br ncas rsnk VSS sg13_hv_nmos w=16u l=1u ng=2 $ cascode, pd stack
XMR2 ar ar REF REF sg13_hv_nmos w=6u l=0.45u ng=2 $ quarter of the cfoa x device xm2, source held on ref
XMR4 br br REF REF sg13_hv_pmos w=24u l=0.4u ng=4 $ quarter of the cfoa x device xm4, source held on ref
XMR1 YS YS ar ar sg13_hv_pmos w=6u l=0.4u ng=1 $ quarter of the cfoa y shifter xm1, so the replica tracks over temperature
XMR3 YS YS br br sg13_hv_nmos w=1.8u l=0.45u ng=1 $ 1.2 quarters of the cfoa y shifter xm3, centres the lp offset over the corners
XDR2 REF VDD VSS isolbox w=8u l=6u $ isolated well of xmr2
XDR3 br VDD VSS isolbox w=8u l=6u $ isolated well of xmr3
XMRPA ar PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks the replica on ref in pd so no well floats
XMRPB br pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks the replica on ref in pd
XMYSN YS PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks ys on ref in pd
XMYSP YS pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks ys on ref in pd

XMTS tsrc pgate VDD VDD sg13_hv_pmos w=48u l=2u ng=4 $ second replica, same 42u as the first
XMTSC at pcas tsrc VDD sg13_hv_pmos w=48u l=1u ng=4 $ cascode, pd stack
XMTK tsnk ngate VSS VSS sg13_hv_nmos w=16u l=2u ng=2 $ 42u out of the second replica
XMTKC bt ncas tsnk VSS sg13_hv_nmos w=16u l=1u ng=2 $ cascode, pd stack
XMT2 at at YS YS sg13_hv_nmos w=6u l=0.45u ng=2 $ copy of xmr2 with its source on ys, so ys2 = ys - vos
XMT4 bt bt YS YS sg13_hv_pmos w=24u l=0.4u ng=4 $ copy of xmr4
XMT1 ys2 ys2 at at sg13_hv_pmos w=6u l=0.4u ng=1 $ copy of xmr1
XMT3 ys2 ys2 bt bt sg13_hv_nmos w=1.8u l=0.45u ng=1 $ copy of xmr3
XDT2 YS VDD VSS isolbox w=8u l=6u $ isolated well of xmt2
XDT3 bt VDD VSS isolbox w=8u l=6u $ isolated well of xmt3
XMTPA at PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks the second replica on ref in pd
XMTPB bt pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks the second replica on ref in pd
XMY2N ys2 PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks ys2 on ref in pd
XMY2P ys2 pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks ys2 on ref in pd

XRT1 YS t1 VSS rppd w=2u l=45.6u b=0 $ ladder of five 6k from ys to ys2, its 1.2u at 36 mV of offset moves ys2 by about a sixth of vos, and the constant-gm bias keeps that share over the corners
XRT2 t1 YSN VSS rppd w=2u l=45.6u b=0 $ ysn, two fifths of the loaded span, is ref - 4/3 vos and nulls the notch summer's dc output
XRT3 YSN YSH VSS rppd w=2u l=45.6u b=0 $ ysh, three fifths of the loaded span, is ref - 3/2 vos and nulls lp, which carries 4 vos1 and both integrators' offsets
XRT4 YSH t4 VSS rppd w=2u l=45.6u b=0 $ ladder
XRT5 t4 ys2 VSS rppd w=2u l=45.6u b=0 $ ladder
XCYH YSH REF cap_cmim w=30u l=30u $ 1.35p holds ysh at 5 MHz, where the summer's y input draws current through its shifters
XCYN YSN REF cap_cmim w=30u l=30u $ 1.35p holds ysn

Ccw_ngate ngate VSS 40f $ wire estimate, gate line to eleven nmos mirrors
Ccw_pgate pgate VDD 40f $ wire estimate, gate line to eleven pmos mirrors
Ccw_ncas ncas VSS 30f $ wire estimate
Ccw_pcas pcas VDD 30f $ wire estimate
Ccw_nres nres VSS 10f $ wire estimate
Ccw_kick kick VSS 5f $ wire estimate
Ccw_inject inject VSS 5f $ wire estimate
Ccw_pdb pdb VSS 20f $ wire estimate
Ccw_ar ar VSS 10f $ wire estimate
Ccw_br br VSS 10f $ wire estimate
Ccw_ys YS VSS 10f $ wire estimate
Ccw_ys2 ys2 VSS 10f $ wire estimate
Ccw_ysh YSH VSS 30f $ wire estimate, runs to the hp summer
Ccw_ysn YSN VSS 30f $ wire estimate, runs to the notch summer
Ccw_at at VSS 10f $ wire estimate
Ccw_bt bt VSS 10f $ wire estimate
Cwell_at at VSS 8f $ n-well junction of xmt1
Cwell_ar ar VSS 8f $ n-well junction of xmr1, about 60 um2 at 0.1 fF/um2 plus its edge
Cwell_ref REF VSS 16f $ n-well junction of xmr4, about 130 um2 plus its edge
Cwell_ys YS VSS 16f $ n-well junction of xmt4
.ends
