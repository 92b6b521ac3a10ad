* core supply and the f0 code lines at ftrim_code, each bit from a core gate's 1 kOhm
.param ftrim_code={ftrim_reset}
vvddd vddd 0 {vddd}
vft0 ft0src 0 {vddd*(floor(ftrim_code/1) - 2*floor(ftrim_code/2))}
vft1 ft1src 0 {vddd*(floor(ftrim_code/2) - 2*floor(ftrim_code/4))}
vft2 ft2src 0 {vddd*(floor(ftrim_code/4) - 2*floor(ftrim_code/8))}
vft3 ft3src 0 {vddd*(floor(ftrim_code/8) - 2*floor(ftrim_code/16))}
vft4 ft4src 0 {vddd*(floor(ftrim_code/16) - 2*floor(ftrim_code/32))}
vft5 ft5src 0 {vddd*(floor(ftrim_code/32) - 2*floor(ftrim_code/64))}
rft0 ft0src ftrim0 1k
rft1 ft1src ftrim1 1k
rft2 ft2src ftrim2 1k
rft3 ft3src ftrim3 1k
rft4 ft4src ftrim4 1k
rft5 ft5src ftrim5 1k
