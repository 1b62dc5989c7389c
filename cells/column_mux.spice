* limpet-ram column mux slice, one transmission gate per bitline
.subckt column_mux BL BLB DL DLB SEL SEL_N VDD VSS
xn_bl BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes the written 0
xp_bl BL SEL_N DL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ read and precharge levels near VDD
xn_blb BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes the written 0
xp_blb BLB SEL_N DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ read and precharge levels near VDD
.ends
