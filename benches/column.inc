* Column 0 of the macro with the control, decoder, row drivers and sense timing that serve it. The rest of the
* macro is lumped into capacitors, each the charge drawn by 16 copies of the block's input over a full swing in
* ngspice at tt and 1.8 V, divided by 16, times the number of copies left out, plus the wire the macro's own
* netlists give the net. Row and bitline wire comes from the extracted array (shield_array in signoff/core.toml).

* The controller trims each amplifier from its own output bit alone, so the three absent amplifiers' outputs
* are tied low, and the trim of amplifiers 1 to 3 drives nothing here.
xtie_q1 VSS VSS VDD VDD tie_q1 Q1 sky130_fd_sc_hd__conb_1
xtie_q2 VSS VSS VDD VDD tie_q2 Q2 sky130_fd_sc_hd__conb_1
xtie_q3 VSS VSS VDD VDD tie_q3 Q3 sky130_fd_sc_hd__conb_1
xload_q0 Q0 VSS VSS VDD VDD q_load0 sky130_fd_sc_hd__inv_1

* control and timing
xcontrol VDD VSS CLK CS READY WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ SAE PRE_N WL_EN ACC CUT SENSE RA3 RA2 RA1 RA0 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0 control
xsense_timing SENSE SAE VDD VSS sense_timing

* rows
xdecoder RA3 RA2 RA1 RA0 WL_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SEL15 VDD VSS row_decoder
xwl0 SEL0 ACC CUT WL0 WLC0 WLB0 VDD VSS wl_driver
xwl15 SEL15 ACC CUT WL15 WLC15 WLB15 VDD VSS wl_driver

* Rows 1 to 14 share one wl_driver, whose SEL and CUT stay high for the first 15 ns and low after. That is a
* restore of those cells with their own devices at the corner, so they hold the levels that a write leaves
* rather than the ideal rails of their initial conditions. WL stays low, since ACC is low until the first
* access. Its lines then sit at their hold levels.
vhold hold_source VSS pwl(0 {vdd} 15n {vdd} 15.1n 0)
xhold_buffer hold_source VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xwl_hold HOLD ACC HOLD WL_HOLD WLC_HOLD WLB_HOLD VDD VSS wl_driver

* column 0
xcolumn BL0 BLB0 WL0 WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD WL_HOLD
+ WL_HOLD WL_HOLD WL_HOLD WL15
+ WLC0 WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD WLC_HOLD
+ WLC_HOLD WLC_HOLD WLC15
+ WLB0 WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD WLB_HOLD
+ WLB_HOLD WLB_HOLD WLB15
+ VDD VSS shield_column

* Bit 0 of the word. Columns 1 to 3 keep their precharge and mux slice, because a write to one of them leaves
* DL0 or DLB0 low and only their precharge restores it before the next read of column 0. Their bitlines are
* capacitors: the 5.0 fF (BL) and 5.1 fF (BLB) that the extracted column's devices draw over a full swing at tt
* and 1.8 V, plus the extracted wire of BL1 to BL3 (22.8 fF) and BLB1 to BLB3 (22.2 fF) in the array.
xprecharge0 BL0 BLB0 PRE_N VDD precharge
xprecharge1 BL1 BLB1 PRE_N VDD precharge
xprecharge2 BL2 BLB2 PRE_N VDD precharge
xprecharge3 BL3 BLB3 PRE_N VDD precharge
xmux0 BL0 BLB0 DL0 DLB0 CSEL0 CSELN0 VDD VSS column_mux
xmux1 BL1 BLB1 DL0 DLB0 CSEL1 CSELN1 VDD VSS column_mux
xmux2 BL2 BLB2 DL0 DLB0 CSEL2 CSELN2 VDD VSS column_mux
xmux3 BL3 BLB3 DL0 DLB0 CSEL3 CSELN3 VDD VSS column_mux
cbitline1 BL1 VSS 27.9f
cbitline_b1 BLB1 VSS 27.3f
cbitline2 BL2 VSS 27.9f
cbitline_b2 BLB2 VSS 27.3f
cbitline3 BL3 VSS 27.9f
cbitline_b3 BLB3 VSS 27.3f

* BLB0 of the array carries 22.2 fF of wire, because column 1 lies beside it, and the lone column 16.0 fF.
* BL0 is the array's edge and carries 20.2 fF in both.
cbitline_b0 BLB0 VSS 6.2f
xwrite0 DL0 DLB0 DW0 WEN0 VDD VSS write_driver
xsense0 DL0 DLB0 SAE OUT0 OUTN0 T4 T3 T2 T1 T0 VDD VSS sense_amp
xlatch0 OUT0 OUTN0 Q0 VDD VSS output_latch

* Rows 0 and 15: 15 more cells at 0.75, 1.15 and 1.09 fF, and the array's extracted row line (38.9, 43.8 and
* 31.2 fF on WL, WLC and WLB) less the 2.47, 2.75 and 1.98 fF that the extracted column carries itself.
cload_wl0 WL0 VSS 47.7f
cload_wlc0 WLC0 VSS 58.3f
cload_wlb0 WLB0 VSS 45.5f
cload_wl15 WL15 VSS 47.7f
cload_wlc15 WLC15 VSS 58.3f
cload_wlb15 WLB15 VSS 45.5f

* 13 more wl_drivers on ACC at 1.98 fF and 14 on CUT at 4.68 fF, one on each idle SEL at 4.85 fF
cload_acc ACC VSS 26f
cload_cut CUT VSS 66f
cload_sel1 SEL1 VSS 4.9f
cload_sel2 SEL2 VSS 4.9f
cload_sel3 SEL3 VSS 4.9f
cload_sel4 SEL4 VSS 4.9f
cload_sel5 SEL5 VSS 4.9f
cload_sel6 SEL6 VSS 4.9f
cload_sel7 SEL7 VSS 4.9f
cload_sel8 SEL8 VSS 4.9f
cload_sel9 SEL9 VSS 4.9f
cload_sel10 SEL10 VSS 4.9f
cload_sel11 SEL11 VSS 4.9f
cload_sel12 SEL12 VSS 4.9f
cload_sel13 SEL13 VSS 4.9f
cload_sel14 SEL14 VSS 4.9f
cload_wl_en WL_EN VSS 10f

* 12 more precharge cells at 3.12 fF, three more mux slices on each select at 1.56 fF (SEL) and 2.20 fF (SEL_N)
cload_pre PRE_N VSS 37f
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
* Their secondaries start at the opposite rails, as before a write, and the restore above brings them to the
* levels the cut-off network passes. Rows 0 and 15 start holding 0 and are written before anything is judged.
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd} v(BLB3)={vdd}
.ic v(DL0)={vdd} v(DLB0)={vdd} v(WLB0)={vdd} v(WLB15)={vdd}
.ic v(xcolumn.xcell0_q1)=0 v(xcolumn.xcell0_qb1)={vdd} v(xcolumn.xcell0_q2)=0 v(xcolumn.xcell0_qb2)={vdd}
+ v(xcolumn.xcell0_q3)=0 v(xcolumn.xcell0_qb3)={vdd}
.ic v(xcolumn.xcell15_q1)=0 v(xcolumn.xcell15_qb1)={vdd} v(xcolumn.xcell15_q2)=0 v(xcolumn.xcell15_qb2)={vdd}
+ v(xcolumn.xcell15_q3)=0 v(xcolumn.xcell15_qb3)={vdd}
.ic v(xcolumn.xcell1_q1)={vdd} v(xcolumn.xcell1_qb1)=0 v(xcolumn.xcell1_q2)=0 v(xcolumn.xcell1_qb2)={vdd}
+ v(xcolumn.xcell1_q3)=0 v(xcolumn.xcell1_qb3)={vdd}
.ic v(xcolumn.xcell2_q1)={vdd} v(xcolumn.xcell2_qb1)=0 v(xcolumn.xcell2_q2)=0 v(xcolumn.xcell2_qb2)={vdd}
+ v(xcolumn.xcell2_q3)=0 v(xcolumn.xcell2_qb3)={vdd}
.ic v(xcolumn.xcell3_q1)={vdd} v(xcolumn.xcell3_qb1)=0 v(xcolumn.xcell3_q2)=0 v(xcolumn.xcell3_qb2)={vdd}
+ v(xcolumn.xcell3_q3)=0 v(xcolumn.xcell3_qb3)={vdd}
.ic v(xcolumn.xcell4_q1)={vdd} v(xcolumn.xcell4_qb1)=0 v(xcolumn.xcell4_q2)=0 v(xcolumn.xcell4_qb2)={vdd}
+ v(xcolumn.xcell4_q3)=0 v(xcolumn.xcell4_qb3)={vdd}
.ic v(xcolumn.xcell5_q1)={vdd} v(xcolumn.xcell5_qb1)=0 v(xcolumn.xcell5_q2)=0 v(xcolumn.xcell5_qb2)={vdd}
+ v(xcolumn.xcell5_q3)=0 v(xcolumn.xcell5_qb3)={vdd}
.ic v(xcolumn.xcell6_q1)={vdd} v(xcolumn.xcell6_qb1)=0 v(xcolumn.xcell6_q2)=0 v(xcolumn.xcell6_qb2)={vdd}
+ v(xcolumn.xcell6_q3)=0 v(xcolumn.xcell6_qb3)={vdd}
.ic v(xcolumn.xcell7_q1)={vdd} v(xcolumn.xcell7_qb1)=0 v(xcolumn.xcell7_q2)=0 v(xcolumn.xcell7_qb2)={vdd}
+ v(xcolumn.xcell7_q3)=0 v(xcolumn.xcell7_qb3)={vdd}
.ic v(xcolumn.xcell8_q1)={vdd} v(xcolumn.xcell8_qb1)=0 v(xcolumn.xcell8_q2)=0 v(xcolumn.xcell8_qb2)={vdd}
+ v(xcolumn.xcell8_q3)=0 v(xcolumn.xcell8_qb3)={vdd}
.ic v(xcolumn.xcell9_q1)={vdd} v(xcolumn.xcell9_qb1)=0 v(xcolumn.xcell9_q2)=0 v(xcolumn.xcell9_qb2)={vdd}
+ v(xcolumn.xcell9_q3)=0 v(xcolumn.xcell9_qb3)={vdd}
.ic v(xcolumn.xcell10_q1)={vdd} v(xcolumn.xcell10_qb1)=0 v(xcolumn.xcell10_q2)=0 v(xcolumn.xcell10_qb2)={vdd}
+ v(xcolumn.xcell10_q3)=0 v(xcolumn.xcell10_qb3)={vdd}
.ic v(xcolumn.xcell11_q1)={vdd} v(xcolumn.xcell11_qb1)=0 v(xcolumn.xcell11_q2)=0 v(xcolumn.xcell11_qb2)={vdd}
+ v(xcolumn.xcell11_q3)=0 v(xcolumn.xcell11_qb3)={vdd}
.ic v(xcolumn.xcell12_q1)={vdd} v(xcolumn.xcell12_qb1)=0 v(xcolumn.xcell12_q2)=0 v(xcolumn.xcell12_qb2)={vdd}
+ v(xcolumn.xcell12_q3)=0 v(xcolumn.xcell12_qb3)={vdd}
.ic v(xcolumn.xcell13_q1)={vdd} v(xcolumn.xcell13_qb1)=0 v(xcolumn.xcell13_q2)=0 v(xcolumn.xcell13_qb2)={vdd}
+ v(xcolumn.xcell13_q3)=0 v(xcolumn.xcell13_qb3)={vdd}
.ic v(xcolumn.xcell14_q1)={vdd} v(xcolumn.xcell14_qb1)=0 v(xcolumn.xcell14_q2)=0 v(xcolumn.xcell14_qb2)={vdd}
+ v(xcolumn.xcell14_q3)=0 v(xcolumn.xcell14_qb3)={vdd}

* output latch holding 0, amplifier precharged, so nothing upsets them at the start
.ic v(xlatch0.state)=0 v(xlatch0.state_n)={vdd}
.ic v(OUT0)={vdd} v(OUTN0)={vdd} v(xsense0.drain_dl)={vdd} v(xsense0.drain_dlb)={vdd}
