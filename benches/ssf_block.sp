* super-source-follower loop of one drawn transconductor, the other blocks as schematics
.include ip/bias.spice
.include ip/gm_in.spice
.include ip/gm_fb.spice
.include ip/summer.spice
.include ip/outstage.spice
.include ip/trim_dac.spice
.include benches/fixture.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0

* range and trim pins as ctrl drives them at code 16: SGN high, MAG zero
Erangeb rangeb_src 0 vdd 0 {1-g40}
Rrangeb rangeb_src rangeb 1k
Esgn sgn_src 0 vdd 0 1
Rsgn sgn_src sgn 1k
Emagb magb_src 0 vdd 0 1
Rmagb magb_src magb 1k

xbias vdd 0 ibias ib_in ib_fb ib_sum ib_out ib_dac bias
xgm_in vdd 0 inp inn f1_in f2 ib_in gm_in
Vm_in f1_in f1 0
xgm_fb vdd 0 sense ref f2_fb f1 range rangeb ib_fb gm_fb
Vm_fb f2_fb f2 0
xsummer vdd 0 f1 f2 o ib_sum summer
xoutstage vdd 0 o out rangeb ib_out outstage
xtrim vdd 0 f1 f2 sgn 0 0 0 0 0 magb magb magb magb ib_dac trim_dac

* sense follows out at dc and holds over a short run
Lhold out sense 1e6
Chold sense 0 1

* 0.2 ua steps with 1 ns edges into the p-side s node of each transconductor
Iinj_in 0 xgm_in.sp pwl(0 0 100n 0 101n 0.2u)
Iinj_fb 0 xgm_fb.sp pwl(0 0 800n 0 801n 0.2u)

* a 1 Tohm shunt at every node lets the transient start from the extracted gm_fb at sf_cold in the
* 40 dB range, where it stopped with too small a timestep at 3 ps; it draws 1 pA per volt
.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save i(vm_in) i(vm_fb)
tran 0.2n 1.3u 0 0.2n
wrdata ssf.dat i(vm_in) i(vm_fb)
.endc
.end
