* abocfia super-source-follower loops: current step at s, read at m2's source
.include benches/fixture.sp
.include benches/blocks.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0

* 0.2 ua steps with 1 ns edges into each p-side s node
Iinj_in 0 xgm_in.sp pwl(0 0 100n 0 101n 0.2u)
Iinj_fb 0 xgm_fb.sp pwl(0 0 800n 0 801n 0.2u)

.control
set wr_singlescale
set wr_vecnames
save i(vm_in) i(vm_fb)
tran 0.2n 1.3u 0 0.2n
wrdata ssf.dat i(vm_in) i(vm_fb)
.endc
.end
