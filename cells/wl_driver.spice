* wl_driver: row driver for WL, WLC and WLB
.subckt wl_driver SEL ACC CUT WL WLC WLB VDD VSS

* access line, WL = SEL & ACC
XP1 wl_n SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the WL inverter
XP2 wl_n ACC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XP1
XN1 wl_n SEL wl_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair, sized to match the PMOS
XN2 wl_stack ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XN1
XP3 WL wl_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ WL rise under 0.3 ns into 16 cells and wire
XN3 WL wl_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ WL fall inside the precharge delay

* cut-off lines, WLB = !(SEL & CUT) straight from the NAND
XP4 WLB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives WLB directly
XP5 WLB CUT VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XP4
XN4 WLB SEL cut_stack VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair pulls WLB low
XN5 cut_stack CUT VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XN4

* WLC is taken after WLB, so at the end of a write or restore WLB rises one
* stage before WLC falls. In the other order WLC's falling edge pulls the
* secondary 1 down through the still-open PMOS.
XP6 WLC WLB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ as the WL inverter
XN6 WLC WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ as the WL inverter's NMOS
.ends wl_driver
