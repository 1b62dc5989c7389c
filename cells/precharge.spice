* precharge: bitline precharge and equaliser, active while PRE_N is low
.subckt precharge BL BLB PRE_N VDD
XP1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds an unselected bitline against its cell in a read
XP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XP1, for BLB
XP3 BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ equaliser
.ends precharge
