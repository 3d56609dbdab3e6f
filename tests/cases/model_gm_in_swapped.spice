* gm_in as extraction writes it: devices renumbered, drain and source of some swapped
.subckt gm_in VDD VSS INP INN IOP ION IB
X0 cp INP sp sp sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=40
X9 sn INN cn sn sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=40
X17 dp INP cp cp sky130_fd_pr__pfet_01v8 w=3500 l=0.26 nf=140
X1 cn INN dn cn sky130_fd_pr__pfet_01v8 w=3500 l=0.26 nf=140
X4 xp IB VDD VDD sky130_fd_pr__pfet_01v8 w=328 l=2 nf=16
X75 VDD IB xn VDD sky130_fd_pr__pfet_01v8 w=328 l=2 nf=16
X8 xp kp sp VDD sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16
X41 sn kn xn VDD sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16
X21 bp vn VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=20 nf=9
X2 bn vn VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=20 nf=9
X121 dp vnc bp VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=9
X74 dn vnc bn VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=9
X20 sp gp IOP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10
X23 ION gn sn VSS sky130_fd_pr__nfet_01v8 w=100
+ l=0.5 nf=10
X89 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=8
X96 sp r1a VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X25 sp r2a VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X117 r3a sp VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X109 sp r4a VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X264 sn r1c VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X73 sn r2c VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X270 sn r3c VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X148 r4c sn VSS sky130_fd_pr__res_high_po_2p85 l=42.64
X125 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=42.64
Cw0 sp VSS 4e-13
.ends
