* cfoa_wells with the isolbox of W left at its old length

.subckt cfoa_wells Y X Z W REF PD IBP IBN VDD VSS
xcore Y X Z W REF PD IBP IBN B BW VDD VSS cfoa
xdi1 B VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3
xdi2 X VDD VSS isolbox w=10.86u l=7.74u $ x device xm2
xdi3 BW VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3w
xdi4 W VDD VSS isolbox w=10.86u l=6u $ w device xm2w
.ends
