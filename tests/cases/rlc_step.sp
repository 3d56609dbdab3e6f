* series rlc step, zeta 0.5, for the overshoot measurement
* l = 1 uh, c = 1 nf, r = 2 * zeta * sqrt(l / c) = 31.6228 ohm
Vstep in 0 pwl(0 0 100n 0 101n 1)
R1 in a 31.6228
L1 a b 1u
C1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 1n
wrdata rlc_step.dat v(b)
.endc
.end
