.subckt bias VDD VSS IBIAS IB_IN IB_FB IB_SUM IB_OUT IB_DAC

* reference diode
XC0 IBIAS IBIAS X0 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide cascode, keeps X0 near 0.3 V so the outputs comply down to 0.5 V
XB0 X0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, strong inversion for matching, sits at the triode edge under the cascode

* outputs, each a copy of the reference stack
XC1 IB_IN IBIAS X1 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as XC0
XB1 X1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XB0, 1:1
XC2 IB_FB IBIAS X2 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as XC0
XB2 X2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XB0, 1:1
XC3 IB_SUM IBIAS X3 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as XC0
XB3 X3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XB0, 1:1
XC4 IB_OUT IBIAS X4 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as XC0
XB4 X4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XB0, 1:1
XC5 IB_DAC IBIAS X5 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as XC0
XB5 X5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XB0, 1:1

* wire estimates
Cw_gate IBIAS VSS 40f ; wire estimate, gate line along six stacks
Cw_in IB_IN VSS 30f ; wire estimate, route to gm_in
Cw_fb IB_FB VSS 30f ; wire estimate, route to gm_fb
Cw_sum IB_SUM VSS 30f ; wire estimate, route to summer
Cw_out IB_OUT VSS 30f ; wire estimate, route to outstage
Cw_dac IB_DAC VSS 30f ; wire estimate, route to trim_dac

.ends bias
