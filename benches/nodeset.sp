* starting point of the whole circuit near its operating point at the corner
* Without it every operating point of the follower loops falls back to gmin stepping, which takes
* twenty to fifty times as many iterations. The corners pair the slow pMOS with cold and the fast
* pMOS with hot, so the sign of the kit's pMOS threshold shift stands in for the temperature, which
* a parameter cannot read. vgs_pmos is |Vgs| of M1 at 10 uA, within 30 mV at the five locked corners.
.param shift_pmos = {sw_vth0_sky130_fd_pr__pfet_01v8}
.param vgs_pmos = {0.748 - 0.205*sgn(shift_pmos) - shift_pmos}
.param vsg_mirror = {0.493 + 0.73*vgs_pmos}
.param vsg_driver = {0.398 + 0.796*vgs_pmos}
.nodeset v(xdut.xgm_in.sp)={vcm+vgs_pmos} v(xdut.xgm_in.sn)={vcm+vgs_pmos}
+ v(xdut.xgm_in.cp)={vcm+vgs_pmos-0.14} v(xdut.xgm_in.cn)={vcm+vgs_pmos-0.14}
+ v(xdut.xgm_in.dp)=0.55 v(xdut.xgm_in.dn)=0.55 v(xdut.xgm_in.bn)=0.2
+ v(xdut.xgm_fb.sp)={0.35+vgs_pmos} v(xdut.xgm_fb.sn)={0.35+vgs_pmos}
+ v(xdut.xgm_fb.ssp)={0.35+vgs_pmos} v(xdut.xgm_fb.ssn)={0.35+vgs_pmos}
+ v(xdut.xgm_fb.cp)={0.21+vgs_pmos} v(xdut.xgm_fb.cn)={0.21+vgs_pmos}
+ v(xdut.xgm_fb.dp)=0.55 v(xdut.xgm_fb.dn)=0.55 v(xdut.xgm_fb.bn)=0.2
+ v(xdut.xsummer.bn)=0.77 v(xdut.xsummer.cn)=0.89 v(xdut.xsummer.g)={vdd-vsg_mirror}
+ v(xdut.xsummer.cp)={vdd-vsg_mirror-0.05} v(xdut.o)={vdd-vsg_driver}
+ v(xdut.f1)=0.28 v(xdut.f2)=0.28 v(out)=0.35
