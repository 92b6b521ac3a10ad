* wrdata and print files of ngspice for the reader tests
v1 a 0 dc 0 ac 1 pulse(0 1 10n 1n 1n 50n 100n)
r1 a b 1k
c1 b 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 10 100k 10meg
let bp = v(b)
let lp = v(a) - v(b)
wrdata ngspice_ac.txt bp lp
tran 2n 60n
let lp = v(b)
let pd = v(a)
let t_stop = 60n
let f_stop = 10meg
wrdata ngspice_tran.txt lp pd
print f_stop t_stop > ngspice_scalars.txt
.endc
.end
