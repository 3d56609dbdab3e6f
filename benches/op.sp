* abocfia operating point, follower conductance and supply current by block
.include benches/fixture.sp
.param servo=0 g40=1

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0

* the top level's wiring, each block on its own supply meter
Vdd_bias vdd vdd_bias 0
Vdd_in vdd vdd_in 0
Vdd_fb vdd vdd_fb 0
Vdd_sum vdd vdd_sum 0
Vdd_out vdd vdd_out 0
Vdd_dac vdd vdd_dac 0
Vdd_ctrl vdd vdd_ctrl 0
xbias vdd_bias 0 ibias ib_in ib_fb ib_sum ib_out ib_dac bias
xgm_in vdd_in 0 inp inn f1 f2 ib_in gm_in
xgm_fb vdd_fb 0 sense ref f2 f1 g40 g40b ib_fb gm_fb
xsummer vdd_sum 0 f1 f2 o ib_sum summer
xoutstage vdd_out 0 o out ib_out outstage
xtrim vdd_dac 0 f1 f2 sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1 magb0 ib_dac trim_dac
xctrl range trim4 trim3 trim2 trim1 trim0 g40 g40b sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1
+ magb0 vdd_ctrl 0 ctrl

* sense follows out at dc and holds at 1 khz
Lhold out sense 1e6
Chold sense 0 1

* ac probes into the p-side s nodes, one at a time
Iprobe_in 0 xgm_in.sp dc 0 ac 1
Iprobe_fb 0 xgm_fb.sp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(xgm_in.sp) v(xgm_in.dp) v(xgm_in.gp) v(f1) v(xgm_fb.sp) v(xgm_fb.dp) v(xgm_fb.gp) v(f2) v(o) v(out) i(vdd_bias) i(vdd_in) i(vdd_fb) i(vdd_sum) i(vdd_out) i(vdd_dac) i(vdd_ctrl) i(vsup)
ac lin 1 1k 1k
wrdata op_zin.dat v(xgm_in.sp)
alter @iprobe_in[acmag] = 0
alter @iprobe_fb[acmag] = 1
ac lin 1 1k 1k
wrdata op_zfb.dat v(xgm_fb.sp)

* feedback top source against sense over the output swing, 40 dB range, read at the mirror
* because the cascode above it works near triode there
save v(sense) v(xgm_fb.sp) @m.xgm_fb.xtp1.msky130_fd_pr__pfet_01v8[id]
dc Vsig_p -1.5m 1.5m 1.5m
wrdata op_top.dat v(sense) v(xgm_fb.sp) @m.xgm_fb.xtp1.msky130_fd_pr__pfet_01v8[id]
.endc
.end
