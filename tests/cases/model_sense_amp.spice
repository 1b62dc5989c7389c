* a sense amplifier cut down to its input pair, with the ports of the real one
.subckt sense_amp DL DLB SAE OUT OUT_N T4 T3 T2 T1 T0 VDD VSS
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak tail
xin_dl drain_dl DL tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3
+ as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input device
xin_dlb drain_dlb DLB tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_dl OUT_N OUT drain_dl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

* the same pair split into two fingers on DL, which the noise run cannot copy as one device
.subckt sense_amp_fingers DL DLB SAE OUT OUT_N VDD VSS
xin_dl_0 drain_dl DL tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin_dl_1 drain_dl DL tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin_dlb drain_dlb DLB tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends
