* Column 1 of the macro between its two neighbours, with the back end of the control, the row drivers and the
* sense timing that serve it. The rest of the macro is lumped into capacitors, each the charge drawn by 16 copies
* of the block's input over a full swing in ngspice at tt and 1.8 V, divided by 16, times the number of copies
* left out, plus the wire the macro's own netlists give the net. Row and bitline wire comes from the extracted
* array (shield_array in signoff/core.toml).

* The controller trims each amplifier from its own output bit alone, so the three absent amplifiers' outputs
* are tied low, and the trim of amplifiers 1 to 3 drives nothing here.
xtie_q1 VSS VSS VDD VDD tie_q1 Q1 sky130_fd_sc_hd__conb_1
xtie_q2 VSS VSS VDD VDD tie_q2 Q2 sky130_fd_sc_hd__conb_1
xtie_q3 VSS VSS VDD VDD tie_q3 Q3 sky130_fd_sc_hd__conb_1
xload_q0 Q0 VSS VSS VDD VDD q_load0 sky130_fd_sc_hd__inv_1

* control back end and sense timing
* The front end (input flops, accept logic, row address and predecode) comes from ideal sources in the generated
* stimulus, each through a buf_2. They change at the clock edge itself, a flop delay ahead of the flops they
* stand for, and settle within 0.33 ns of the edge at ff_hot, while the replica path opens the window 0.8 ns
* after the edge there and 1.4 ns after it at ss_cold. WL, SAE and the strobes all start from that window, so no
* margin depends on the sources' timing.
* Bits 1 to 3 of the word are masked off and their write drivers stay idle.
xcontrol VDD VSS CLK CLK_B READ_CYCLE WRITE_CYCLE WL_ON CUT_ON SENSE_ON A1_Q A0_Q VSS VSS VSS D0_Q VSS VSS VSS M0_Q
+ SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0 control_back
xsense_timing SENSE SAE VDD VSS sense_timing

* The 19 flop clocks of the front end. This load and the one on WL_EN below are set so that WL and SAE rise
* within 10 ps of the full bench at ss_cold. The charge the pins draw over a full swing (25 and 39 fF) left both
* late there.
cload_clk_b CLK_B VSS 17f

* rows
* The final decoder gates of rows 0 and 15, from the predecoded lines. WL_EN carries the other 14 final gates,
* the decoder's 16 fF and the periphery's 10 fF of wire. Each predecoded line carries three more final gates and
* 16 fF of wire.
xsel0 HIGH0 LOW0 WL_EN VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__and3_1
xsel15 HIGH3 LOW3 WL_EN VSS VSS VDD VDD SEL15 sky130_fd_sc_hd__and3_1
cload_wl_en WL_EN VSS 27f
cload_high0 HIGH0 VSS 19f
cload_high3 HIGH3 VSS 19f
cload_low0 LOW0 VSS 19f
cload_low3 LOW3 VSS 19f
xwl0 SEL0 ACC CUT WL0 WLC0 WLB0 VDD VSS wl_driver
xwl15 SEL15 ACC CUT WL15 WLC15 WLB15 VDD VSS wl_driver

* Rows 1 to 14 share one wl_driver, whose SEL and CUT stay high for the first 15 ns and low after. That is a
* restore of those cells with their own devices at the corner, so they hold the levels that a write leaves
* rather than the ideal rails of their initial conditions. WL stays low, since ACC is low until the first
* access. Its lines then sit at their hold levels.
vhold hold_source VSS pwl(0 {vdd} 15n {vdd} 15.1n 0)
xhold_buffer hold_source VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xwl_hold HOLD ACC HOLD WL_HOLD WLC_HOLD WLB_HOLD VDD VSS wl_driver

* column 1, the judged column
xcolumn BL1 BLB1 WL0 WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD
+ WL_HOLD WL_HOLD WL_HOLD WL15
+ WLC0 WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD
+ WLC_HOLD WLC_HOLD WLC15
+ WLB0 WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD
+ WLB_HOLD WLB_HOLD WLB15
+ VDD VSS shield_column

* Neighbours, columns 0 and 2, with a cell in each accessed row. These cells take WLC and WLB from the held
* rows, so the restore at the start leaves their secondaries where a write would, at the corner's own levels.
* With ideal rails there they drew several times a written cell's read current. Their own row's WLC and WLB
* would only refresh those levels, because every write to a neighbour here writes the value it holds.
* With mismatch at ss_cold some neighbours settle to their secondaries' value in that restore instead, and then
* pull the line beside the low bitline, which shows as a large neighbour_sag_mv in that row's reads.
xleft15 BL0 BLB0 WL15 WLC_HOLD WLB_HOLD VDD VSS shield_cell
xleft0 BL0 BLB0 WL0 WLC_HOLD WLB_HOLD VDD VSS shield_cell
xright15 BL2 BLB2 WL15 WLC_HOLD WLB_HOLD VDD VSS shield_cell
xright0 BL2 BLB2 WL0 WLC_HOLD WLB_HOLD VDD VSS shield_cell

* Bitline coupling
* In the array BLB0 runs beside BL1 and BLB1 beside BL2, with 9.73 fF between each pair. The lone extracted
* column has no neighbours, and puts 7.15 fF (BL) and 3.51 fF (BLB) more to ground than an inner column of the
* array does, so those are taken out again with negative capacitors, which leaves BL1 at 22.8 fF and BLB1 at
* 22.2 fF as in the array. With neighbour=0 the coupling goes to ground and column 1 gets the lone column's
* BL and the array's BLB as column 0 had them (20.2 and 22.2 fF).
* The neighbour cells hold the value the judged cell is read with, so while WL is open they pull the line
* beside the high bitline (BLB0 in row 15, BL2 in row 0), the harmful polarity. A read releases only column 1's
* precharge, so PRE_N0 and PRE_N2 hold those lines and the coupling carries only their sag into the read pair.
* The stimulus measures that sag in every judged read (neighbour_sag_mv).
ccouple_left BLB0 BL1 {neighbour * 9.73f}
ccouple_right BLB1 BL2 {neighbour * 9.73f}
cquiet_left BLB0 VSS {(1 - neighbour) * 9.73f}
cquiet_right BL2 VSS {(1 - neighbour) * 9.73f}
cinner_bl1 BL1 VSS {neighbour * -7.15f}
cinner_blb1 BLB1 VSS {neighbour * -3.51f + (1 - neighbour) * 6.2f}

* Neighbour bitlines: the extracted wire of BL0 (20.2 fF), BLB0 and BLB2 (22.2 fF) and BL2 (22.8 fF), less the
* coupling above, with 5.0 fF (BL) and 5.1 fF (BLB) for the devices of 16 cells, all times 14/16 for the two
* cells in place. Column 3 keeps the capacitors of an idle pair, its wire and its devices.
cbitline0 BL0 VSS 22.1f
cbitline_b0 BLB0 VSS 14.2f
cbitline2 BL2 VSS 14.6f
cbitline_b2 BLB2 VSS 23.9f
cbitline3 BL3 VSS 27.9f
cbitline_b3 BLB3 VSS 27.3f

* Bit 0 of the word. Columns 0, 2 and 3 keep their precharge and mux slice, because a write to one of them leaves
* DL0 or DLB0 low and only their precharge restores it before the next read of column 1, and because their own
* precharge line is what holds a neighbour's bitline in a read.
xprecharge0 BL0 BLB0 PRE_N0 VDD precharge
xprecharge1 BL1 BLB1 PRE_N1 VDD precharge
xprecharge2 BL2 BLB2 PRE_N2 VDD precharge
xprecharge3 BL3 BLB3 PRE_N3 VDD precharge
xmux0 BL0 BLB0 DL0 DLB0 CSEL0 CSELN0 VDD VSS column_mux
xmux1 BL1 BLB1 DL0 DLB0 CSEL1 CSELN1 VDD VSS column_mux
xmux2 BL2 BLB2 DL0 DLB0 CSEL2 CSELN2 VDD VSS column_mux
xmux3 BL3 BLB3 DL0 DLB0 CSEL3 CSELN3 VDD VSS column_mux
xwrite0 DL0 DLB0 DW0 WEN0 VDD VSS write_driver
xsense0 DL0 DLB0 SAE OUT0 OUTN0 T4 T3 T2 T1 T0 VDD VSS sense_amp
xlatch0 OUT0 OUTN0 Q0 VDD VSS output_latch

* Measurement probe, no load on the circuit: it falls through vdd/2 when the first amplifier output does, while
* the other is still high, whichever way the read decides.
bdecision DECISION VSS v=v(OUT0)*v(OUTN0)/vdd

* Rows 0 and 15: the cells not in place at 0.75, 1.15 and 1.09 fF (13 on WL, 15 on WLC and WLB), and the
* array's extracted row line (38.9, 43.8 and 31.2 fF) less the 2.47, 2.75 and 1.98 fF that the extracted column
* carries itself.
cload_wl0 WL0 VSS 46.2f
cload_wlc0 WLC0 VSS 58.3f
cload_wlb0 WLB0 VSS 45.5f
cload_wl15 WL15 VSS 46.2f
cload_wlc15 WLC15 VSS 58.3f
cload_wlb15 WLB15 VSS 45.5f

* 13 more wl_drivers on ACC at 1.98 fF and 14 on CUT at 4.68 fF
cload_acc ACC VSS 26f
cload_cut CUT VSS 66f

* three more precharge cells on each precharge line at 5.3 fF, three more mux slices on each select at 1.56 fF
* (SEL) and 2.20 fF (SEL_N)
cload_pre0 PRE_N0 VSS 15.9f
cload_pre1 PRE_N1 VSS 15.9f
cload_pre2 PRE_N2 VSS 15.9f
cload_pre3 PRE_N3 VSS 15.9f
cload_csel0 CSEL0 VSS 4.7f
cload_csel1 CSEL1 VSS 4.7f
cload_csel2 CSEL2 VSS 4.7f
cload_csel3 CSEL3 VSS 4.7f
cload_cseln0 CSELN0 VSS 6.6f
cload_cseln1 CSELN1 VSS 6.6f
cload_cseln2 CSELN2 VSS 6.6f
cload_cseln3 CSELN3 VSS 6.6f
cload_dl0 DL0 VSS 5f
cload_dlb0 DLB0 VSS 5f

* three more amplifiers on SAE at 1.61 fF and the periphery's 18 fF of wire
cload_sae SAE VSS 23f

* the other write drivers (WEN 5.76 fF, D 4.94 fF)
cload_wen1 WEN1 VSS 5.8f
cload_wen2 WEN2 VSS 5.8f
cload_wen3 WEN3 VSS 5.8f
cload_dw1 DW1 VSS 4.9f
cload_dw2 DW2 VSS 4.9f
cload_dw3 DW3 VSS 4.9f

* Initial state. Rows 1 to 14 hold 1, so their access devices leak on BLB and a read of 0 sees the worst case.
* Their secondaries start at half the supply, and the restore above takes each to the level the cut-off network
* passes, from below for the 1 and from above for the 0, as a write leaves them. From the opposite rails the
* opening network shared charge with the main nodes, and with mismatch some cells turned over. Row 15 starts
* holding 0 and row 0 holding row0_start, and each is written before anything is judged.
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd} v(BLB3)={vdd}
.ic v(DL0)={vdd} v(DLB0)={vdd} v(WLB0)={vdd} v(WLB15)={vdd}
.ic v(xcolumn.xcell15_q1)=0 v(xcolumn.xcell15_qb1)={vdd} v(xcolumn.xcell15_q2)=0 v(xcolumn.xcell15_qb2)={vdd}
+ v(xcolumn.xcell15_q3)=0 v(xcolumn.xcell15_qb3)={vdd}
.ic v(xcolumn.xcell0_q1)={row0_start * vdd} v(xcolumn.xcell0_qb1)={(1 - row0_start) * vdd}
+ v(xcolumn.xcell0_q2)={row0_start * vdd} v(xcolumn.xcell0_qb2)={(1 - row0_start) * vdd}
+ v(xcolumn.xcell0_q3)={row0_start * vdd} v(xcolumn.xcell0_qb3)={(1 - row0_start) * vdd}
.ic v(xcolumn.xcell1_q1)={vdd} v(xcolumn.xcell1_qb1)=0 v(xcolumn.xcell1_q2)={vdd / 2} v(xcolumn.xcell1_qb2)={vdd / 2}
+ v(xcolumn.xcell1_q3)={vdd / 2} v(xcolumn.xcell1_qb3)={vdd / 2}
.ic v(xcolumn.xcell2_q1)={vdd} v(xcolumn.xcell2_qb1)=0 v(xcolumn.xcell2_q2)={vdd / 2} v(xcolumn.xcell2_qb2)={vdd / 2}
+ v(xcolumn.xcell2_q3)={vdd / 2} v(xcolumn.xcell2_qb3)={vdd / 2}
.ic v(xcolumn.xcell3_q1)={vdd} v(xcolumn.xcell3_qb1)=0 v(xcolumn.xcell3_q2)={vdd / 2} v(xcolumn.xcell3_qb2)={vdd / 2}
+ v(xcolumn.xcell3_q3)={vdd / 2} v(xcolumn.xcell3_qb3)={vdd / 2}
.ic v(xcolumn.xcell4_q1)={vdd} v(xcolumn.xcell4_qb1)=0 v(xcolumn.xcell4_q2)={vdd / 2} v(xcolumn.xcell4_qb2)={vdd / 2}
+ v(xcolumn.xcell4_q3)={vdd / 2} v(xcolumn.xcell4_qb3)={vdd / 2}
.ic v(xcolumn.xcell5_q1)={vdd} v(xcolumn.xcell5_qb1)=0 v(xcolumn.xcell5_q2)={vdd / 2} v(xcolumn.xcell5_qb2)={vdd / 2}
+ v(xcolumn.xcell5_q3)={vdd / 2} v(xcolumn.xcell5_qb3)={vdd / 2}
.ic v(xcolumn.xcell6_q1)={vdd} v(xcolumn.xcell6_qb1)=0 v(xcolumn.xcell6_q2)={vdd / 2} v(xcolumn.xcell6_qb2)={vdd / 2}
+ v(xcolumn.xcell6_q3)={vdd / 2} v(xcolumn.xcell6_qb3)={vdd / 2}
.ic v(xcolumn.xcell7_q1)={vdd} v(xcolumn.xcell7_qb1)=0 v(xcolumn.xcell7_q2)={vdd / 2} v(xcolumn.xcell7_qb2)={vdd / 2}
+ v(xcolumn.xcell7_q3)={vdd / 2} v(xcolumn.xcell7_qb3)={vdd / 2}
.ic v(xcolumn.xcell8_q1)={vdd} v(xcolumn.xcell8_qb1)=0 v(xcolumn.xcell8_q2)={vdd / 2} v(xcolumn.xcell8_qb2)={vdd / 2}
+ v(xcolumn.xcell8_q3)={vdd / 2} v(xcolumn.xcell8_qb3)={vdd / 2}
.ic v(xcolumn.xcell9_q1)={vdd} v(xcolumn.xcell9_qb1)=0 v(xcolumn.xcell9_q2)={vdd / 2} v(xcolumn.xcell9_qb2)={vdd / 2}
+ v(xcolumn.xcell9_q3)={vdd / 2} v(xcolumn.xcell9_qb3)={vdd / 2}
.ic v(xcolumn.xcell10_q1)={vdd} v(xcolumn.xcell10_qb1)=0 v(xcolumn.xcell10_q2)={vdd / 2} v(xcolumn.xcell10_qb2)={vdd / 2}
+ v(xcolumn.xcell10_q3)={vdd / 2} v(xcolumn.xcell10_qb3)={vdd / 2}
.ic v(xcolumn.xcell11_q1)={vdd} v(xcolumn.xcell11_qb1)=0 v(xcolumn.xcell11_q2)={vdd / 2} v(xcolumn.xcell11_qb2)={vdd / 2}
+ v(xcolumn.xcell11_q3)={vdd / 2} v(xcolumn.xcell11_qb3)={vdd / 2}
.ic v(xcolumn.xcell12_q1)={vdd} v(xcolumn.xcell12_qb1)=0 v(xcolumn.xcell12_q2)={vdd / 2} v(xcolumn.xcell12_qb2)={vdd / 2}
+ v(xcolumn.xcell12_q3)={vdd / 2} v(xcolumn.xcell12_qb3)={vdd / 2}
.ic v(xcolumn.xcell13_q1)={vdd} v(xcolumn.xcell13_qb1)=0 v(xcolumn.xcell13_q2)={vdd / 2} v(xcolumn.xcell13_qb2)={vdd / 2}
+ v(xcolumn.xcell13_q3)={vdd / 2} v(xcolumn.xcell13_qb3)={vdd / 2}
.ic v(xcolumn.xcell14_q1)={vdd} v(xcolumn.xcell14_qb1)=0 v(xcolumn.xcell14_q2)={vdd / 2} v(xcolumn.xcell14_qb2)={vdd / 2}
+ v(xcolumn.xcell14_q3)={vdd / 2} v(xcolumn.xcell14_qb3)={vdd / 2}

* The neighbour cells of row 15 hold 1 and those of row 0 hold 0, their secondaries at half the supply until the
* restore, as in rows 1 to 14.
.ic v(xleft15.q1)={vdd} v(xleft15.qb1)=0 v(xleft15.q2)={vdd / 2} v(xleft15.qb2)={vdd / 2} v(xleft15.q3)={vdd / 2}
+ v(xleft15.qb3)={vdd / 2}
.ic v(xright15.q1)={vdd} v(xright15.qb1)=0 v(xright15.q2)={vdd / 2} v(xright15.qb2)={vdd / 2} v(xright15.q3)={vdd / 2}
+ v(xright15.qb3)={vdd / 2}
.ic v(xleft0.q1)=0 v(xleft0.qb1)={vdd} v(xleft0.q2)={vdd / 2} v(xleft0.qb2)={vdd / 2} v(xleft0.q3)={vdd / 2}
+ v(xleft0.qb3)={vdd / 2}
.ic v(xright0.q1)=0 v(xright0.qb1)={vdd} v(xright0.q2)={vdd / 2} v(xright0.qb2)={vdd / 2} v(xright0.q3)={vdd / 2}
+ v(xright0.qb3)={vdd / 2}

* output latch holding 0, amplifier precharged, so nothing upsets them at the start
.ic v(xlatch0.state)=0 v(xlatch0.state_n)={vdd}
.ic v(OUT0)={vdd} v(OUTN0)={vdd} v(xsense0.drain_dl)={vdd} v(xsense0.drain_dlb)={vdd}
