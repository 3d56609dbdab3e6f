* abocfia top level: wires the leaf blocks, holds no device

.subckt abocfia VDD VSS INP INN OUT SENSE REF IBIAS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD VSS IBIAS ib_in ib_fb ib_sum ib_out ib_dac bias
xgm_in VDD VSS INP INN f1 f2 ib_in gm_in
xgm_fb VDD VSS SENSE REF f2 f1 g40 g40b ib_fb gm_fb
xsummer VDD VSS f1 f2 o ib_sum summer
xoutstage VDD VSS o OUT g40b ib_out outstage
xtrim VDD VSS f1 f2 sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1 magb0 ib_dac trim_dac
xctrl RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 g40 g40b sgn sgnb mag3 mag2 mag1 mag0 magb3 magb2 magb1
+ magb0 VDD VSS ctrl
.ends abocfia
