* limpet-ram tri-state write driver
.subckt write_driver DL DLB D WEN VDD VSS

* inputs inverted
xn_dn d_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xp_dn d_n D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
xn_wn wen_n WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xp_wn wen_n WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS

* DL pull-up gate, nand(D, WEN)
xp_upa up_n D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the stack
xp_upb up_n WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the stack
xn_upa up_n D up_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.1218 ad=0.2436 ps=1.13 pd=2.26 $ stack of two, shared diffusion halved
xn_upb up_s WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1218 ps=2.26 pd=1.13 $ stack of two, shared diffusion halved

* DL pull-down gate, nor(D, WEN_N)
xp_dna down_s D VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.1827 ps=3.1 pd=1.55 $ stack of two, shared diffusion halved
xp_dnb down wen_n down_s VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.1827 ad=0.3654 ps=1.55 pd=3.1 $ stack of two, shared diffusion halved
xn_dna down D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xn_dnb down wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* DLB pull-up gate, nand(D_N, WEN)
xp_upba upb_n d_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the stack
xp_upbb upb_n WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the stack
xn_upba upb_n d_n upb_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.1218 ad=0.2436 ps=1.13 pd=2.26 $ stack of two, shared diffusion halved
xn_upbb upb_s WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1218 ps=2.26 pd=1.13 $ stack of two, shared diffusion halved

* DLB pull-down gate, nor(D_N, WEN_N)
xp_dnba downb_s d_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.1827 ps=3.1 pd=1.55 $ stack of two, shared diffusion halved
xp_dnbb downb wen_n downb_s VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.1827 ad=0.3654 ps=1.55 pd=3.1 $ stack of two, shared diffusion halved
xn_dnba downb d_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xn_dnbb downb wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* output stage
xp_dl DL up_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ only holds the precharged side high
xn_dl DL down VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pulls about 30 fF through the mux against the cell
xp_dlb DLB upb_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ only holds the precharged side high
xn_dlb DLB downb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pulls about 30 fF through the mux against the cell
.ends
