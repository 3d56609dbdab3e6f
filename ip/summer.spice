.subckt summer VDD VSS F1 F2 O IB

* reference and cascode bias
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; 5 uA reference diode, 4 um fingers as in MPB2
XMPB2 CN IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 5/6 of the reference, 4.2 uA bias branch
XRS1 CN CN1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset, 6 units
XRS2 CN1 CN2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset
XRS3 CN2 CN3 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset
XRS4 CN3 CN4 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset
XRS5 CN4 CN5 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset
XRS6 CN5 BN VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; CN offset
XMNB BN BN SB VSS sky130_fd_pr__nfet_01v8 W=40 L=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; sink replica at 1/6, same 20 um fingers
XRB1 SB SB1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration, 6 x 6.67k
XRB2 SB1 SB2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB3 SB2 SB3 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB4 SB3 SB4 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB5 SB4 SB5 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB6 SB5 SB6 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB7 SB6 SB7 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration
XRB8 SB7 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; replica degeneration

* fold sinks
* Each sink carries 25 uA, so the cascode branches keep about 5 uA once the transconductors have
* injected their 20 uA. The lower branch current halves the mirror's share of the noise power and
* keeps the diode side of the mirror out of triode at sf_cold.
XMS1 F1 BN S1 VSS sky130_fd_pr__nfet_01v8 W=240 L=3 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 ; weak inversion for 0.1 V of Vds, large area for flicker
XRD1A S1 T1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; 5k series unit
XRD1B T1 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; one of three in parallel, 6.67k and 0.17 V in all
XRD1C T1 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; parallel unit
XRD1D T1 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; parallel unit
XMS2 F2 BN S2 VSS sky130_fd_pr__nfet_01v8 W=240 L=3 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 ; matches XMS1
XRD2A S2 T2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; 5k series unit
XRD2B T2 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; parallel unit
XRD2C T2 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; parallel unit
XRD2D T2 VSS VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; parallel unit

* folding cascodes
XMC1 O CN F1 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; weak inversion, 1/gm near 10k at F1
XMC2 CP CN F2 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; matches XMC1

* cascoded mirror load
* The cascode gates take CP, 50 mV below the mirror gate G, so no separate pMOS bias
* branch is needed. The mirror keeps its Vsd from the lower threshold of the short cascodes.
XMP1 P1 G VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; wide for a low Vsg, G above 0.43 V at sf_cold, area for flicker
XMP2 P2 G VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matches XMP1
XMPC1 O CP P1 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; short, lower threshold than the mirror
XMPC2 G CP P2 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; matches XMPC1
XRG1 G GM VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; 10k, 50 mV between G and CP
XRG2 GM CP VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; second unit

* wire estimates
Cw_f1 F1 VSS 20f ; wire estimate
Cw_f2 F2 VSS 20f ; wire estimate
Cw_o O VSS 15f ; wire estimate
Cw_cp CP VSS 10f ; wire estimate
Cw_g G VSS 10f ; wire estimate
Cw_p1 P1 VSS 5f ; wire estimate
Cw_p2 P2 VSS 5f ; wire estimate
Cw_cn CN VSS 10f ; wire estimate
Cw_bn BN VSS 10f ; wire estimate
.ends summer
