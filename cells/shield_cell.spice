* shield_cell: 14-transistor SHIELD bit cell with its own cut-off row line WLC
.subckt shield_cell BL BLB WL WLC WLB VDD VSS

* gated inverter driving Q1
XM5 q1_pullup qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.8 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ weak so a write wins, long for C(Q1)
XM1 q1 qb2 q1_pullup VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ standard Vt, completes a written 1
XM2 q1 qb2 q1_pulldown VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ read current from a secondary 1 gate
XM6 q1_pulldown qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ cell ratio and C(Q1)

* gated inverter driving QB1
XM7 qb1_pullup q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.8 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ mirror of M5
XM3 qb1 q2 qb1_pullup VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ mirror of M1
XM4 qb1 q2 qb1_pulldown VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ mirror of M2
XM8 qb1_pulldown q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ mirror of M6

* cut-off networks, PMOS next to the secondary node
XM12 q1 WLC q3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ passes the secondary 1 within the window
XM11 q2 WLB q3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ smallest lvt, limits charge kick on Q2
XM13 qb1 WLC qb3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ mirror of M12
XM14 qb2 WLB qb3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of M11

* access
XM9 BL WL q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, weaker than M2 and M6
XM10 BLB WL qb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, weaker than M4 and M8

.ends shield_cell
