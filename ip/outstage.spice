.subckt outstage VDD VSS O OUT G40B IB

* reference and sink bias
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 5 uA reference diode, 10 um fingers
XMPB2 BN IB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half of the reference, 2.5 uA
XMNB BN BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load reference, one 4 um finger

* driver and load
XMDRV OUT O VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; gm 0.37 mS or more at 28 uA, O at 0.45 V or more at sf_cold
XMLD OUT BN VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 11 x XMNB, 28 uA, saturated down to OUT = 0.2 V

* miller compensation
* Rz is about fifteen times 1/gm of the driver, so the zero sits in the left half plane near 0.9 MHz and
* lifts the phase at the 20 dB crossover, which the follower loops of gm_fb otherwise pull down at fs_hot.
* Cc is 6.0 pF in the 20 dB range and 2.96 pF in the 40 dB range, which has ten times less loop gain.
* The smaller Cc leaves the 40 dB bandwidth near 130 kHz with R_fb and Cc both high, room for the
* capacitance that the layout adds at the S nodes of gm_fb.
XRZ O Z1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; nulling resistor, 30k in six units
XRZ2 Z1 Z2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; second unit
XRZ3 Z2 Z3 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; third unit
XRZ4 Z3 Z4 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; fourth unit
XRZ5 Z4 Z5 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; fifth unit
XRZ6 Z5 Z VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; sixth unit
XCCM1 Z OUT sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 ; 1.48 pF in both ranges, bottom plate on the driven OUT
XCCM2 Z OUT sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 ; second plate, both inside the 30 um limit
XCCS Z ZS sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; 1.57 pF, switched in the 20 dB range, bottom plate on the switch
XCCS2 Z ZS sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 ; 1.48 pF, second switched plate, for the phase that the follower cascodes' drain capacitance takes
XSWC ZS G40B OUT VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; on the OUT side for 1.1 V of gate drive, Ron below 0.5 kohm, a pole above 100 MHz with both plates

* wire estimates
Cw_out OUT VSS 20f ; wire estimate
Cw_z Z VSS 10f ; wire estimate
Cw_zs ZS VSS 5f ; wire estimate
Cw_bn BN VSS 5f ; wire estimate
.ends outstage
