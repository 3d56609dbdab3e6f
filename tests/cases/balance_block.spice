* a hand-written extraction of two followers
.subckt blk VDD VSS INP INN IOP ION
X0 cp INP sp sp sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=25 l=0.35
X1 cn INN sn sn sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=25 l=0.35
X2 sp vn IOP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X3 sn vn ION VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X4 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20
Cw0 sp VSS 10f
Cw1 sn VSS 10f
Cw2 sp vnc 3e-15
Cw3 sn vnc 1f
Cw4 sp cn 0.5f
Cw5 sn cp 4.5f
Cw6 cp VSS 20f
Cw7 cn VSS 10f
Cw8 INP VSS 2f
Cw9 INN VSS 2f
Cw10 IOP VDD 1.5f
Cw11 ION VDD 1f
Cw12 vnc VDD 7f
.ends blk
