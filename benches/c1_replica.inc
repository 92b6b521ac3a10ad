* c1 replica is the bank at the reset code
vc1 c1a 0 dc 0 ac 1
xc1rep c1a 0 rep0 rep1 rep2 rep3 rep4 rep5 0 capbank
vrep0 rep0 0 {vdd*(floor(ftrim_reset/1) - 2*floor(ftrim_reset/2))}
vrep1 rep1 0 {vdd*(floor(ftrim_reset/2) - 2*floor(ftrim_reset/4))}
vrep2 rep2 0 {vdd*(floor(ftrim_reset/4) - 2*floor(ftrim_reset/8))}
vrep3 rep3 0 {vdd*(floor(ftrim_reset/8) - 2*floor(ftrim_reset/16))}
vrep4 rep4 0 {vdd*(floor(ftrim_reset/16) - 2*floor(ftrim_reset/32))}
vrep5 rep5 0 {vdd*(floor(ftrim_reset/32) - 2*floor(ftrim_reset/64))}
