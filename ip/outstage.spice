.subckt outstage VDD VSS O OUT IB

* reference and sink bias
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 5 uA reference diode, 10 um fingers
XMPB2 BN IB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half of the reference, 2.5 uA
XMNB BN BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load reference, one 4 um finger

* driver and load
XMDRV OUT O VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; gm 0.37 mS or more at 28 uA, O at 0.45 V or more at sf_cold
XMLD OUT BN VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 11 x XMNB, 28 uA, saturated down to OUT = 0.2 V

* miller compensation
* Rz is about fifteen times 1/gm of the driver, so the zero sits in the left half plane near 1.5 MHz and
* lifts the phase at the 20 dB crossover, which the follower loops of gm_fb otherwise pull below 50
* degrees at ff_hot. Cc is 3.7 pF and not 4 pF to keep 100 kHz in the 40 dB range with R_fb and Cc
* both high (ff, 1.98 V, 105 C, resistors and capacitors high).
XRZ O Z1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; nulling resistor, 30k in six units
XRZ2 Z1 Z2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; second unit
XRZ3 Z2 Z3 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; third unit
XRZ4 Z3 Z4 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; fourth unit
XRZ5 Z4 Z5 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; fifth unit
XRZ6 Z5 Z VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; sixth unit
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 W=43 L=43 ; 3.7 pF, bottom plate on the driven OUT

* wire estimates
Cw_out OUT VSS 20f ; wire estimate
Cw_z Z VSS 10f ; wire estimate
Cw_bn BN VSS 5f ; wire estimate
.ends outstage
