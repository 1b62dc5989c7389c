limpet-ram model: WL to SAE time of a read, through the macro's own periphery
.include setup.inc

vdd VDD 0 {supply}

* One read of word 0 from a clock edge at 1 ns. A second read after it differed by 4 ps at ss_cold.
vclock clock_in 0 pwl(0 0 1n 0 1.1n {supply})
xclock clock_in 0 0 VDD VDD clk sky130_fd_sc_hd__buf_8

* word 0 of row 0, no mask, trim code 0, no calibration or restore
xperiphery VDD 0 clk VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q3 q2 q1 q0 VDD 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlc0 wlc1 wlc2 wlc3 wlc4 wlc5 wlc6 wlc7 wlc8 wlc9 wlc10 wlc11 wlc12 wlc13 wlc14 wlc15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 sram_periphery

* Row 0 carries its 16 extracted cells on held bitlines. Their own wire adds up to the 39 fF of WL that the
* array extraction gives a row, so no wire capacitor is added.
xrow0 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow1 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow2 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow3 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow4 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow5 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow6 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow7 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow8 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow9 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow10 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow11 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow12 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow13 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow14 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell
xrow15 VDD VDD wl0 wlc0 wlb0 VDD 0 shield_cell

.options klu
.tran 5p {t_stop} 0 20p
.save v(clk) v(wl0) v(xperiphery.sae)
.control
set wr_singlescale
set wr_vecnames
run
wrdata sense_time.txt v(clk) v(wl0) v(xperiphery.sae)
.endc
.end
