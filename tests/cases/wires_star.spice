* two sides of a resistor's terminals, in the form of magic's extresist netlist
.subckt gm_in_flat
X1 sp.t1 r1a VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X2 sp.t2 r2a VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X3 sp.t3 gp IOP VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X4 IOP gp sp.t4 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X5 cp INP sp.t5 sp.t9 sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.35
X6 sp.t6 INP cp sp.t9 sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.35
X7 sp.t7 kp xp VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X8 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X11 sn.t1 r1c VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X12 r2c sn.t2 VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X13 sn.t3 gn ION VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X14 sn.t4 gn ION VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X15 cn INN sn.t5 sn.t9 sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.35
X16 cn INN sn.t6 sn.t9 sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.35
R1 sp.t1 sp.n1 2
R2 sp.t2 sp.n1 2
R3 sp.n1 sp.n2 1
R4 sp.n2 sp.t3 10
R5 sp.t4 sp.n2 10
R6 sp.t5 sp.n2 4
R7 sp.n1 sp.t6 3
R8 sp.t7 sp.n2 7
R9 sp.t9 sp.t5 20
R11 sn.t1 sn.n1 2
R12 sn.t2 sn.n1 2
R13 sn.n1 sn.n2 2
R14 sn.n2 sn.t3 10
R15 sn.t4 sn.n2 10
R16 sn.t5 sn.n2 4
R17 sn.n1 sn.t6 3
R18 sn.n2 sn.t9 5
.ends
