* the top level's wiring with meters: each block on its own supply, and the p-side outputs
Vdd_bias vdd vdd_bias 0
Vdd_in vdd vdd_in 0
Vdd_fb vdd vdd_fb 0
Vdd_sum vdd vdd_sum 0
Vdd_out vdd vdd_out 0
Vdd_dac vdd vdd_dac 0
Vdd_ctrl vdd vdd_ctrl 0
xbias vdd_bias 0 ibias ib_in ib_fb ib_sum ib_out ib_dac bias
xgm_in vdd_in 0 inp inn f1_in f2 ib_in gm_in
Vm_in f1_in f1 0
xgm_fb vdd_fb 0 sense ref f2_fb f1 g40 g40b ib_fb gm_fb
Vm_fb f2_fb f2 0
xsummer vdd_sum 0 f1 f2 o ib_sum summer
xoutstage vdd_out 0 o out g40b ib_out outstage
xtrim vdd_dac 0 f1 f2 sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1 magb0 ib_dac trim_dac
xctrl range trim4 trim3 trim2 trim1 trim0 g40 g40b sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1
+ magb0 vdd_ctrl 0 ctrl

* sense follows out at dc and holds over a short run
Lhold out sense 1e6
Chold sense 0 1
