.subckt gm_fb VDD VSS SENSE REF IOP ION G40 G40B IB

* local bias
XB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; reference diode, 5 uA from the bias block
XB1 vn IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1.25 uA feeds the sink diode
XB7 vnc IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1.25 uA for the sink cascodes' gate diode
XBC vnc vnc VSS VSS sky130_fd_pr__nfet_01v8 W=3.1 L=20 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; sink cascodes' gate, XB2 at 1/2.6 of its W/L: its extra overdrive keeps the sink at least 0.036 V out of triode at every corner, with no resistor corner in it
XB2 vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long unit, sink flicker falls as 1/L^2
XB3 vx vx VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; booster reference, puts xp and xn 96 mV below VDD at -40 C (4.8 U_T) and 145 mV at 105 C (4.4 U_T), which leaves XTP2 50 mV with SENSE at 0.5 V at sf, -40 C
XB4 vx vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.25 uA reference sink

* p side
XTP1 xp IB VDD VDD sky130_fd_pr__pfet_01v8 W=328 L=2 nf=16 ad=47.56 as=53.5 pd=332.6 ps=374.2 ; 19.6 uA at tt, 19.2 uA of it to S after the booster's share, weak inversion
XTP2 sp kp xp VDD sky130_fd_pr__pfet_01v8 W=160 L=0.26 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; top cascode, short for little gate charge at kp, which the booster must move as S swings, most of all with this device near triode at the top of the swing at -40 C
XTP3 ap vx xp VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; common-gate booster, senses xp against vx
XTP4 kp IB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 0.42 uA booster load, sets the booster current: 1.5 times gm_in's, as this booster must hold S at the top of the output swing, where XTP2 nears triode; it also sets XTP3's Vsg and so xp
XTP5 ap ap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; booster mirror, narrow for a high ap pole (7.4 MHz or more with device capacitance alone; the drawn ap net adds about 108 fF, 28 fF of it to kp, and brings it near the crossover); 10 um long, since its flicker reaches S
XTP6 kp ap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverts the booster current onto the cascode gate
XCKP kp VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; booster dominant pole, 0.3 pF: the booster crosses over at 2.1 to 3.2 MHz with 59.7 deg or more on the schematic at every corner and crossing, and at 1.5 to 2.0 MHz with 41.7 deg or more with gm_fb extracted at the locked corners
XM1P cp SENSE ssp ssp sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=40 ad=145 as=152.2 pd=1012 ps=1062 ; deep weak inversion for top headroom at 0.5 V
XM1CP dp SENSE cp cp sky130_fd_pr__pfet_01v8 W=3500 L=0.26 nf=140 ad=507.5 as=514.75 pd=3541.2 ps=3591.8 ; gate on the input beside M1's: M1's Vsd is the difference of their Vsg, about 6 U_T at -40 C and 4.5 U_T at 105 C, and follows neither the common mode nor the signal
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
XTN4 kn IB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; as XTP4
XTN5 an an VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XTP5
XTN6 kn an VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XTP6
XCKN kn VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; as XCKP
XM1N cn REF ssn ssn sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=40 ad=145 as=152.2 pd=1012 ps=1062 ; as XM1P
XM1CN dn REF cn cn sky130_fd_pr__pfet_01v8 W=3500 L=0.26 nf=140 ad=507.5 as=514.75 pd=3541.2 ps=3591.8 ; as XM1CP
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

* range switches, kelvin: force and sense meet only at the resistor
XFP40 sp G40B ep sp sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; force, carries M1 and signal current, drop is inside the loop
XFP20 sp G40 tp sp sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; force, 20 dB tap
XKP40 ssp G40B ep ssp sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; sense, carries only the constant M1 current, wide so its Ron drift stays small
XKP20 ssp G40 tp ssp sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; sense, 20 dB tap
XFN40 sn G40B en sn sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; as XFP40
XFN20 sn G40 tn sn sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; as XFP20
XKN40 ssn G40B en ssn sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; as XKP40
XKN20 ssn G40 tn ssn sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; as XKP20

* r_fb, 100 units of 5 kohm in series, the middle 10 units between the taps
* the XR lines below are typed by ip/rfb_string.py
XR1 ep r1 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR4 r3 r4 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR5 r4 r5 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR6 r5 r6 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR7 r6 r7 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR8 r7 r8 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR9 r8 r9 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR10 r9 r10 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR11 r10 r11 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR12 r11 r12 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR13 r12 r13 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR14 r13 r14 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR15 r14 r15 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR16 r15 r16 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR17 r16 r17 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR18 r17 r18 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR19 r18 r19 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR20 r19 r20 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR21 r20 r21 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR22 r21 r22 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR23 r22 r23 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR24 r23 r24 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR25 r24 r25 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR26 r25 r26 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR27 r26 r27 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR28 r27 r28 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR29 r28 r29 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR30 r29 r30 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR31 r30 r31 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR32 r31 r32 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR33 r32 r33 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR34 r33 r34 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR35 r34 r35 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR36 r35 r36 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR37 r36 r37 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR38 r37 r38 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR39 r38 r39 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR40 r39 r40 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR41 r40 r41 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR42 r41 r42 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR43 r42 r43 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR44 r43 r44 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR45 r44 tp VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR46 tp r45 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR47 r45 r46 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR48 r46 r47 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR49 r47 r48 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR50 r48 r49 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR51 r49 r50 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR52 r50 r51 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR53 r51 r52 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR54 r52 r53 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR55 r53 tn VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR56 tn r54 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR57 r54 r55 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR58 r55 r56 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR59 r56 r57 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR60 r57 r58 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR61 r58 r59 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR62 r59 r60 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR63 r60 r61 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR64 r61 r62 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR65 r62 r63 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR66 r63 r64 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR67 r64 r65 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR68 r65 r66 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR69 r66 r67 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR70 r67 r68 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR71 r68 r69 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR72 r69 r70 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR73 r70 r71 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR74 r71 r72 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR75 r72 r73 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR76 r73 r74 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR77 r74 r75 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR78 r75 r76 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR79 r76 r77 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR80 r77 r78 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR81 r78 r79 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR82 r79 r80 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR83 r80 r81 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR84 r81 r82 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR85 r82 r83 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR86 r83 r84 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR87 r84 r85 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR88 r85 r86 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR89 r86 r87 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR90 r87 r88 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR91 r88 r89 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR92 r89 r90 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR93 r90 r91 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR94 r91 r92 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR95 r92 r93 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR96 r93 r94 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR97 r94 r95 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR98 r95 r96 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR99 r96 r97 VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k
XR100 r97 en VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k

.ends
