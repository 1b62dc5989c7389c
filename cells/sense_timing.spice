* limpet-ram sense enable delay line
.subckt sense_timing WL_EN SAE VDD VSS

* clkdlybuf cells slow down with the cell read current at the slow corner, and dlygate4sd3 hardly does
xdly0 WL_EN VSS VSS VDD VDD dly0 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1 dly0 VSS VSS VDD VDD dly1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 dly1 VSS VSS VDD VDD dly2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 dly2 VSS VSS VDD VDD dly3 sky130_fd_sc_hd__dlygate4sd1_1 $ sets WL to SAE near 1 ns at tt
xdrive dly3 VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4 $ four sense amplifiers and 100 um

* wire across the four sense amplifiers, 100 um of metal1 at 0.2 fF/um
cwire_sae SAE VSS 20f
.ends
