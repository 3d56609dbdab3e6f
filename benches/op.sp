* abocfia operating point, follower conductance and supply current by block
.include benches/fixture.sp
.include benches/blocks.sp
.param servo=0 g40=1

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0

* ac probes into the p-side s nodes, one at a time
Iprobe_in 0 xgm_in.sp dc 0 ac 1
Iprobe_fb 0 xgm_fb.sp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(xgm_in.sp) v(xgm_in.dp) v(xgm_in.gp) v(f1) v(xgm_fb.sp) v(xgm_fb.dp) v(xgm_fb.gp) v(f2) v(o) v(out) i(vdd_bias) i(vdd_in) i(vdd_fb) i(vdd_sum) i(vdd_out) i(vdd_dac) i(vdd_ctrl) i(vsup)

* saturation margin of the d path, p side of each block: |vds| - |vdsat|
let sat_in_m1 = abs(@m.xgm_in.xm1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm_in.xm1p.msky130_fd_pr__pfet_01v8[vdsat])
let sat_in_m1c = abs(@m.xgm_in.xm1cp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm_in.xm1cp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_in_cascode = @m.xgm_in.xscp.msky130_fd_pr__nfet_01v8[vds] - @m.xgm_in.xscp.msky130_fd_pr__nfet_01v8[vdsat]
let sat_in_sink = @m.xgm_in.xsp.msky130_fd_pr__nfet_01v8[vds] - @m.xgm_in.xsp.msky130_fd_pr__nfet_01v8[vdsat]
let sat_fb_m1 = abs(@m.xgm_fb.xm1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm_fb.xm1p.msky130_fd_pr__pfet_01v8[vdsat])
let sat_fb_m1c = abs(@m.xgm_fb.xm1cp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm_fb.xm1cp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_fb_cascode = @m.xgm_fb.xscp.msky130_fd_pr__nfet_01v8[vds] - @m.xgm_fb.xscp.msky130_fd_pr__nfet_01v8[vdsat]
let sat_fb_sink = @m.xgm_fb.xsp.msky130_fd_pr__nfet_01v8[vds] - @m.xgm_fb.xsp.msky130_fd_pr__nfet_01v8[vdsat]
wrdata op_sat.dat sat_in_m1 sat_in_m1c sat_in_cascode sat_in_sink sat_fb_m1 sat_fb_m1c sat_fb_cascode sat_fb_sink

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
