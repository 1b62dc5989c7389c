* limpet-ram row decoder: two 2-to-4 predecoders and a WL_EN-gated final stage
.subckt row_decoder A5 A4 A3 A2 WL_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS

* address complements
xinv_a5 A5 VSS VSS VDD VDD a5_n sky130_fd_sc_hd__inv_1
xinv_a4 A4 VSS VSS VDD VDD a4_n sky130_fd_sc_hd__inv_1
xinv_a3 A3 VSS VSS VDD VDD a3_n sky130_fd_sc_hd__inv_1
xinv_a2 A2 VSS VSS VDD VDD a2_n sky130_fd_sc_hd__inv_1

* upper predecoder, A[5:4]
* x2 drive, each line feeds four final gates and 80 um of wire
xhigh0 a5_n a4_n VSS VSS VDD VDD high0 sky130_fd_sc_hd__and2_2
xhigh1 a5_n A4 VSS VSS VDD VDD high1 sky130_fd_sc_hd__and2_2
xhigh2 A5 a4_n VSS VSS VDD VDD high2 sky130_fd_sc_hd__and2_2
xhigh3 A5 A4 VSS VSS VDD VDD high3 sky130_fd_sc_hd__and2_2

* lower predecoder, A[3:2], sized as the upper one
xlow0 a3_n a2_n VSS VSS VDD VDD low0 sky130_fd_sc_hd__and2_2
xlow1 a3_n A2 VSS VSS VDD VDD low1 sky130_fd_sc_hd__and2_2
xlow2 A3 a2_n VSS VSS VDD VDD low2 sky130_fd_sc_hd__and2_2
xlow3 A3 A2 VSS VSS VDD VDD low3 sky130_fd_sc_hd__and2_2

* final stage
* x1 drive, each SEL feeds one wl_driver input of about 10 fF
xsel0 high0 low0 WL_EN VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__and3_1
xsel1 high0 low1 WL_EN VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__and3_1
xsel2 high0 low2 WL_EN VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__and3_1
xsel3 high0 low3 WL_EN VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__and3_1
xsel4 high1 low0 WL_EN VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__and3_1
xsel5 high1 low1 WL_EN VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__and3_1
xsel6 high1 low2 WL_EN VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__and3_1
xsel7 high1 low3 WL_EN VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__and3_1
xsel8 high2 low0 WL_EN VSS VSS VDD VDD SEL8 sky130_fd_sc_hd__and3_1
xsel9 high2 low1 WL_EN VSS VSS VDD VDD SEL9 sky130_fd_sc_hd__and3_1
xsel10 high2 low2 WL_EN VSS VSS VDD VDD SEL10 sky130_fd_sc_hd__and3_1
xsel11 high2 low3 WL_EN VSS VSS VDD VDD SEL11 sky130_fd_sc_hd__and3_1
xsel12 high3 low0 WL_EN VSS VSS VDD VDD SEL12 sky130_fd_sc_hd__and3_1
xsel13 high3 low1 WL_EN VSS VSS VDD VDD SEL13 sky130_fd_sc_hd__and3_1
xsel14 high3 low2 WL_EN VSS VSS VDD VDD SEL14 sky130_fd_sc_hd__and3_1
xsel15 high3 low3 WL_EN VSS VSS VDD VDD SEL15 sky130_fd_sc_hd__and3_1

* wire along the 16 rows, about 80 um of metal1 at 0.2 fF/um
cwire_high0 high0 VSS 16f
cwire_high1 high1 VSS 16f
cwire_high2 high2 VSS 16f
cwire_high3 high3 VSS 16f
cwire_low0 low0 VSS 16f
cwire_low1 low1 VSS 16f
cwire_low2 low2 VSS 16f
cwire_low3 low3 VSS 16f
cwire_enable WL_EN VSS 16f
.ends
