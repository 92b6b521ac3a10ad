* select pins at vdd level, low unless a bench raises them; pwl so that a transient can step them
.param ap_level=0
.param imode_level=0
.param omode_level=0
vap ap 0 dc {vdd*ap_level} pwl(0 {vdd*ap_level})
vimode imode 0 dc {vdd*imode_level} pwl(0 {vdd*imode_level})
vomode omode 0 dc {vdd*omode_level} pwl(0 {vdd*omode_level})

* unused current pins held on the bench's mid-rail
viin iin mid 0
viout iout mid 0
