* abocfia super-source-follower loops: current step at s, read at m2's source
.include benches/fixture.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0

* the top level's wiring, with meters on the p-side outputs
xbias vdd 0 ibias ib_in ib_fb ib_sum ib_out ib_dac bias
xgm_in vdd 0 inp inn f1_in f2 ib_in gm_in
Vm_in f1_in f1 0
xgm_fb vdd 0 sense ref f2_fb f1 g40 g40b ib_fb gm_fb
Vm_fb f2_fb f2 0
xsummer vdd 0 f1 f2 o ib_sum summer
xoutstage vdd 0 o out ib_out outstage
xtrim vdd 0 f1 f2 sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1 magb0 ib_dac trim_dac
xctrl range trim4 trim3 trim2 trim1 trim0 g40 g40b sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1
+ magb0 vdd 0 ctrl

* sense follows out at dc and holds during the steps
Lhold out sense 1e6
Chold sense 0 1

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
