.subckt gm_in VDD VSS INP INN IOP ION IB

* local bias
XB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; reference diode, 5 uA from the bias block
XB1 vn IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1.25 uA feeds the sink diode
XB7 vnc IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1.25 uA for the sink cascodes' gate diode
XBC vnc vnc VSS VSS sky130_fd_pr__nfet_01v8 W=3.1 L=20 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; sink cascodes' gate, XB2 at 1/2.6 of its W/L: its extra overdrive keeps the sink at least 0.036 V out of triode at every corner, with no resistor corner in it
XB2 vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long unit, sink flicker falls as 1/L^2
XB3 vx vx VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; booster reference, puts xp and xn 110 mV below VDD at -40 C and 160 mV at 105 C
XB4 vx vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.25 uA reference sink

* p side
XTP1 xp IB VDD VDD sky130_fd_pr__pfet_01v8 W=328 L=2 nf=16 ad=47.56 as=53.5 pd=332.6 ps=374.2 ; 19.4 uA at tt after the booster share, weak inversion
XTP2 sp kp xp VDD sky130_fd_pr__pfet_01v8 W=160 L=0.26 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; top cascode, short for little gate charge at kp, which the booster must move as S swings, most of all with this device near triode at the top of the swing at -40 C
XTP3 ap vx xp VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; common-gate booster, senses xp against vx
XTP4 kp IB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 uA booster load, sets the booster current
XTP5 ap ap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; booster mirror, narrow so the ap pole sits at 4.5 MHz or more on the schematic, above the booster crossover; 10 um long, since its flicker reaches S
XTP6 kp ap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverts the booster current onto the cascode gate
XCKP kp VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; booster dominant pole, 0.2 pF, so the booster crosses over at 1.6 to 2.7 MHz with 60 deg or more at every corner on the schematic, and at 1.4 to 1.8 MHz with 50.7 deg or more with gm_in extracted
XM1P cp INP sp sp sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=40 ad=145 as=152.2 pd=1012 ps=1062 ; deep weak inversion for top headroom at 0.5 V
XM1CP dp INP cp cp sky130_fd_pr__pfet_01v8 W=3500 L=0.26 nf=140 ad=507.5 as=514.75 pd=3541.2 ps=3591.8 ; gate on the input beside M1's: M1's Vsd is the difference of their Vsg, about 6 U_T at -40 C and 4.5 U_T at 105 C, and follows neither the common mode nor the signal
XSCP dp vnc bp VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; sink cascode, r_ds at D sets g_S; wide for a low Vdsat at ff_hot
XSP bp vn VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=20 nf=9 ad=11.6 as=11.6 pd=85.2 ps=85.2 ; 11.25 uA, nine units; its noise reaches the output 1:1, so it is long; W/L = 3.6 for a Vdsat near 0.19 V at 105 C, so that M1, M1C and the sink cascode each keep 4 U_T above it
XLP gp IB slp VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; half of XB0 over XRDP, about 1.6 uA through the level shift
XRDP VDD slp VSS sky130_fd_pr__res_high_po_0p35 L=11.6 ; 12k, light degeneration, so the shift follows the resistor corner by about 0.7 as the fold node does
XRLP1 gp lp1 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; five segments, 0.42 V up from D to the M2 gate at tt, puts D near 0.42 V at fs_hot
XRLP2 lp1 lp2 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; segment
XRLP3 lp2 lp3 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; segment
XRLP4 lp3 lp4 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; segment
XRLP5 lp4 dp VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; segment
XCLP gp dp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; bypasses the level shift above the loop crossover
XCDP1 dp VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; dominant pole of the local loop, two plates inside the 30 um limit
XCDP2 dp VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; second plate
XM2P sp gp IOP VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; weak inversion, low gate voltage above the fold node

* n side
XTN1 xn IB VDD VDD sky130_fd_pr__pfet_01v8 W=328 L=2 nf=16 ad=47.56 as=53.5 pd=332.6 ps=374.2 ; as XTP1
XTN2 sn kn xn VDD sky130_fd_pr__pfet_01v8 W=160 L=0.26 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; as XTP2
XTN3 an vx xn VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XTP3
XTN4 kn IB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as XTP4
XTN5 an an VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XTP5
XTN6 kn an VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XTP6
XCKN kn VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; as XCKP
XM1N cn INN sn sn sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=40 ad=145 as=152.2 pd=1012 ps=1062 ; as XM1P
XM1CN dn INN cn cn sky130_fd_pr__pfet_01v8 W=3500 L=0.26 nf=140 ad=507.5 as=514.75 pd=3541.2 ps=3591.8 ; as XM1CP
XSCN dn vnc bn VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; as XSCP
XSN bn vn VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=20 nf=9 ad=11.6 as=11.6 pd=85.2 ps=85.2 ; as XSP
XLN gn IB sln VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; as XLP
XRDN VDD sln VSS sky130_fd_pr__res_high_po_0p35 L=11.6 ; as XRDP
XRLN1 gn ln1 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; as XRLP1
XRLN2 ln1 ln2 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; as XRLP2
XRLN3 ln2 ln3 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; as XRLP3
XRLN4 ln3 ln4 VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; as XRLP4
XRLN5 ln4 dn VSS sky130_fd_pr__res_high_po_0p35 L=49.6 ; as XRLP5
XCLN gn dn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; as XCLP
XCDN1 dn VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; as XCDP1
XCDN2 dn VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; as XCDP2
XM2N sn gn ION VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; as XM2P

* r_in, 4 strings of 4 units of 5 kohm
XR1 sp r1a VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR2 r1a r1b VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR3 r1b r1c VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR4 r1c sn VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR5 sp r2a VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR6 r2a r2b VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR7 r2b r2c VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR8 r2c sn VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR9 sp r3a VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR10 r3a r3b VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR11 r3b r3c VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR12 r3c sn VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR13 sp r4a VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR14 r4a r4b VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR15 r4b r4c VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR16 r4c sn VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k

.ends
