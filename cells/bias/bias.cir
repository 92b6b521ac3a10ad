.subckt bias PD IBP1 IBP2 IBP3 IBP4 IBN1 IBN2 IBN3 IBN4 REF YS VDD VSS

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
XMR1 YS YS ar ar sg13_hv_pmos w=5u l=0.4u ng=1 $ near a quarter of the cfoa y shifter xm1, trimmed for zero offset at tt
XMR3 YS YS br br sg13_hv_nmos w=1.8u l=0.45u ng=1 $ near a quarter of the cfoa y shifter xm3, trimmed for zero offset at tt
XDR2 REF VDD VSS isolbox w=8u l=6u $ isolated well of xmr2
XDR3 br VDD VSS isolbox w=8u l=6u $ isolated well of xmr3
XMRPA ar PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks the replica on ref in pd so no well floats
XMRPB br pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks the replica on ref in pd
XMYSN YS PD REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ parks ys on ref in pd
XMYSP YS pdb REF VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ parks ys on ref in pd

.ends
