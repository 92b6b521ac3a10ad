* cfoa_wells with the isolbox of W left at its old length and the well diode of W given the area of a's

.subckt cfoa_wells Y X Z W REF PD IBP IBN VDD VSS
xcore Y X Z W REF PD IBP IBN B BW VDD VSS cfoa
xdi1 B VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3
xdi2 X VDD VSS isolbox w=10.86u l=7.74u $ x device xm2
xdi3 BW VDD VSS isolbox w=5.88u l=7.74u $ level shifter xm3w
xdi4 W VDD VSS isolbox w=10.86u l=6u $ w device xm2w
xdw1 xcore.a VSS ddnwpsub ab=52.1664p pb=29.68u $ y follower xm1
xdw2 X VSS ddnwpsub ab=137.5296p pb=48.4u $ x device xm4
xdw3 W VSS ddnwpsub ab=52.1664p pb=48.4u $ w device xm4w
xdw4 xcore.aw VSS ddnwpsub ab=52.1664p pb=29.68u $ z follower xm1w
.ends
