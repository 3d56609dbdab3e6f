.subckt trim_dac VDD VSS F1 F2 SGN SGNB MAG3 MAG2 MAG1 MAG0 MAGB3 MAGB2 MAGB1 MAGB0 IB

* reference diode
XPD1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; 4 um fingers track the unit cell, 120 of them set about 47 nA per unit cell
XPD2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; as XPD1
XPD3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; as XPD1
XPD4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; as XPD1
XPD5 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; as XPD1
XPD6 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=8 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.4 ; as XPD1

* half LSB, always steered
XUH DH IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell, 4 um wide so the narrow-width shift is small and tracks the diode fingers
XSH DH VDD T VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, copies the drop of a bit switch

* bit 0, two units
XU0_1 D0 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU0_2 D0 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XS0 D0 MAG0 T VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 1 um keeps the off leakage at pA level at ff_hot
XK0 D0 MAGB0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dump, as XS0

* bit 1, four units
XU1_1 D1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU1_2 D1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU1_3 D1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU1_4 D1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XS1 D1 MAG1 T VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XS0
XK1 D1 MAGB1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XK0

* bit 2, eight units
XU2_1 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_2 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_3 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_4 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_5 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_6 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_7 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU2_8 D2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XS2 D2 MAG2 T VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XS0
XK2 D2 MAGB2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XK0

* bit 3, sixteen units
XU3_1 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_2 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_3 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_4 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_5 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_6 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_7 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_8 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_9 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_10 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_11 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_12 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_13 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_14 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_15 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XU3_16 D3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit cell
XS3 D3 MAG3 T VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XS0
XK3 D3 MAGB3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XK0

* sign steering
XF1 T SGN F1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries up to 1.6 uA, a few mV of drop
XF2 T SGNB F2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XF1

* wire estimates
Cw_gate IB VSS 60f ; wire estimate, gate line along 31 cells and the diode
Cw_sum T VSS 20f ; wire estimate
Cw_f1 F1 VSS 20f ; wire estimate, route to the fold node
Cw_f2 F2 VSS 20f ; wire estimate, route to the fold node

.ends trim_dac
