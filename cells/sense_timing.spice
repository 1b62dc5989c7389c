* limpet-ram sense enable delay line
.subckt sense_timing WL_EN SAE VDD VSS

* clkdlybuf cells slow down with the cell read current at the slow corner, where a dlygate hardly does
xdly0 WL_EN VSS VSS VDD VDD dly0 sky130_fd_sc_hd__clkdlybuf4s50_1 $ with dly1, about twice 100 mV and offset for the weakest cell at ss_cold
xdly1 dly0 VSS VSS VDD VDD dly1 sky130_fd_sc_hd__clkdlybuf4s25_1 $ half the s50 delay, where a second s50 gave three times the need
xdly2 dly1 VSS VSS VDD VDD dly2 sky130_fd_sc_hd__clkdlybuf4s25_1 $ an s15 left the weakest of 40 samples at 81.9 mV at ss_cold
xdrive dly2 VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4 $ four sense amplifiers and 100 um

* wire across the four sense amplifiers, 100 um of metal1 at 0.2 fF/um
cwire_sae SAE VSS 20f
.ends
