* cells of the measure tests
.subckt stage A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1u l=1u
XMP1 Y g VDD VDD sg13_hv_pmos w=2u l=0.4u
XMP2 Y g VDD VDD sg13_hv_pmos w=2u l=500n
.ends stage
