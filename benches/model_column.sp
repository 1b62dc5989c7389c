limpet-ram model: the critical column, read or discharged by a current
.include setup.inc

vdd VDD 0 {supply}

* Precharge ends at 2 ns and the access starts at 3 ns. With acc_level at zero the row stays shut
* and i_discharge, from 3 ns, draws a known charge from BL instead of the cell. trim_level at the
* supply sets trim code 31, all 15 units on the DL side.
vsel sel_in 0 {supply}
vcut cut_in 0 0
vacc acc_in 0 pwl(0 0 3n 0 3.1n {acc_level})
vpre pre_in 0 pwl(0 0 2n 0 2.1n {supply})
vcsel csel_in 0 {supply}
vcseln cseln_in 0 0
vsae sae_in 0 0
vtrim trim_in 0 {trim_level}
xbuf_sel sel_in 0 0 VDD VDD sel sky130_fd_sc_hd__buf_2
xbuf_cut cut_in 0 0 VDD VDD cut sky130_fd_sc_hd__buf_2
xbuf_acc acc_in 0 0 VDD VDD acc sky130_fd_sc_hd__buf_2
xbuf_pre pre_in 0 0 VDD VDD pre_n sky130_fd_sc_hd__buf_2
xbuf_csel csel_in 0 0 VDD VDD csel sky130_fd_sc_hd__buf_2
xbuf_cseln cseln_in 0 0 VDD VDD cseln sky130_fd_sc_hd__buf_2
xbuf_sae sae_in 0 0 VDD VDD sae sky130_fd_sc_hd__buf_2
xbuf_trim trim_in 0 0 VDD VDD trim sky130_fd_sc_hd__buf_2
idischarge bl 0 pwl(0 0 3n 0 3.02n {i_discharge})

* row 15 is read, the other rows hold 1 so that their access devices leak on BLB
xdriver sel acc cut wl wlc wlb VDD 0 wl_driver
xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlc
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD wlb
+ VDD 0 shield_column
xrow1 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow2 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow3 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow4 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow5 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow6 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow7 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow8 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow9 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow10 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow11 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow12 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow13 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow14 VDD VDD wl wlc wlb VDD 0 shield_cell
xrow15 VDD VDD wl wlc wlb VDD 0 shield_cell
cwl wl 0 19f
cwlc wlc 0 19f
cwlb wlb 0 19f

* periphery: the other three slices of the mux are off on held bitlines, 25 um of data line at 0.2 fF/um
xprecharge bl blb pre_n VDD precharge
xmux bl blb dl dlb csel cseln VDD 0 column_mux
xmux_off1 VDD VDD dl dlb 0 VDD VDD 0 column_mux
xmux_off2 VDD VDD dl dlb 0 VDD VDD 0 column_mux
xmux_off3 VDD VDD dl dlb 0 VDD VDD 0 column_mux
cdl dl 0 5f
cdlb dlb 0 5f
xsense dl dlb sae out out_n trim trim trim trim trim VDD 0 sense_amp
xlatch out out_n q VDD 0 output_latch

* the read cell starts at the levels that the read-current run left after its write
.ic v(xcolumn.xcell15_q1)={q1_level} v(xcolumn.xcell15_qb1)={qb1_level} v(xcolumn.xcell15_q2)={q2_level}
.ic v(xcolumn.xcell15_qb2)={qb2_level} v(xcolumn.xcell15_q3)={q3_level} v(xcolumn.xcell15_qb3)={qb3_level}
.ic v(xcolumn.xcell0_q1)={supply} v(xcolumn.xcell0_qb1)=0 v(xcolumn.xcell0_q2)={supply} v(xcolumn.xcell0_qb2)=0 v(xcolumn.xcell0_q3)={supply} v(xcolumn.xcell0_qb3)=0
.ic v(xcolumn.xcell1_q1)={supply} v(xcolumn.xcell1_qb1)=0 v(xcolumn.xcell1_q2)={supply} v(xcolumn.xcell1_qb2)=0 v(xcolumn.xcell1_q3)={supply} v(xcolumn.xcell1_qb3)=0
.ic v(xcolumn.xcell2_q1)={supply} v(xcolumn.xcell2_qb1)=0 v(xcolumn.xcell2_q2)={supply} v(xcolumn.xcell2_qb2)=0 v(xcolumn.xcell2_q3)={supply} v(xcolumn.xcell2_qb3)=0
.ic v(xcolumn.xcell3_q1)={supply} v(xcolumn.xcell3_qb1)=0 v(xcolumn.xcell3_q2)={supply} v(xcolumn.xcell3_qb2)=0 v(xcolumn.xcell3_q3)={supply} v(xcolumn.xcell3_qb3)=0
.ic v(xcolumn.xcell4_q1)={supply} v(xcolumn.xcell4_qb1)=0 v(xcolumn.xcell4_q2)={supply} v(xcolumn.xcell4_qb2)=0 v(xcolumn.xcell4_q3)={supply} v(xcolumn.xcell4_qb3)=0
.ic v(xcolumn.xcell5_q1)={supply} v(xcolumn.xcell5_qb1)=0 v(xcolumn.xcell5_q2)={supply} v(xcolumn.xcell5_qb2)=0 v(xcolumn.xcell5_q3)={supply} v(xcolumn.xcell5_qb3)=0
.ic v(xcolumn.xcell6_q1)={supply} v(xcolumn.xcell6_qb1)=0 v(xcolumn.xcell6_q2)={supply} v(xcolumn.xcell6_qb2)=0 v(xcolumn.xcell6_q3)={supply} v(xcolumn.xcell6_qb3)=0
.ic v(xcolumn.xcell7_q1)={supply} v(xcolumn.xcell7_qb1)=0 v(xcolumn.xcell7_q2)={supply} v(xcolumn.xcell7_qb2)=0 v(xcolumn.xcell7_q3)={supply} v(xcolumn.xcell7_qb3)=0
.ic v(xcolumn.xcell8_q1)={supply} v(xcolumn.xcell8_qb1)=0 v(xcolumn.xcell8_q2)={supply} v(xcolumn.xcell8_qb2)=0 v(xcolumn.xcell8_q3)={supply} v(xcolumn.xcell8_qb3)=0
.ic v(xcolumn.xcell9_q1)={supply} v(xcolumn.xcell9_qb1)=0 v(xcolumn.xcell9_q2)={supply} v(xcolumn.xcell9_qb2)=0 v(xcolumn.xcell9_q3)={supply} v(xcolumn.xcell9_qb3)=0
.ic v(xcolumn.xcell10_q1)={supply} v(xcolumn.xcell10_qb1)=0 v(xcolumn.xcell10_q2)={supply} v(xcolumn.xcell10_qb2)=0 v(xcolumn.xcell10_q3)={supply} v(xcolumn.xcell10_qb3)=0
.ic v(xcolumn.xcell11_q1)={supply} v(xcolumn.xcell11_qb1)=0 v(xcolumn.xcell11_q2)={supply} v(xcolumn.xcell11_qb2)=0 v(xcolumn.xcell11_q3)={supply} v(xcolumn.xcell11_qb3)=0
.ic v(xcolumn.xcell12_q1)={supply} v(xcolumn.xcell12_qb1)=0 v(xcolumn.xcell12_q2)={supply} v(xcolumn.xcell12_qb2)=0 v(xcolumn.xcell12_q3)={supply} v(xcolumn.xcell12_qb3)=0
.ic v(xcolumn.xcell13_q1)={supply} v(xcolumn.xcell13_qb1)=0 v(xcolumn.xcell13_q2)={supply} v(xcolumn.xcell13_qb2)=0 v(xcolumn.xcell13_q3)={supply} v(xcolumn.xcell13_qb3)=0
.ic v(xcolumn.xcell14_q1)={supply} v(xcolumn.xcell14_qb1)=0 v(xcolumn.xcell14_q2)={supply} v(xcolumn.xcell14_qb2)=0 v(xcolumn.xcell14_q3)={supply} v(xcolumn.xcell14_qb3)=0
.ic v(xrow1.q1)={supply} v(xrow1.qb1)=0 v(xrow1.q2)={supply} v(xrow1.qb2)=0 v(xrow1.q3)={supply} v(xrow1.qb3)=0
.ic v(xrow2.q1)={supply} v(xrow2.qb1)=0 v(xrow2.q2)={supply} v(xrow2.qb2)=0 v(xrow2.q3)={supply} v(xrow2.qb3)=0
.ic v(xrow3.q1)={supply} v(xrow3.qb1)=0 v(xrow3.q2)={supply} v(xrow3.qb2)=0 v(xrow3.q3)={supply} v(xrow3.qb3)=0
.ic v(xrow4.q1)={supply} v(xrow4.qb1)=0 v(xrow4.q2)={supply} v(xrow4.qb2)=0 v(xrow4.q3)={supply} v(xrow4.qb3)=0
.ic v(xrow5.q1)={supply} v(xrow5.qb1)=0 v(xrow5.q2)={supply} v(xrow5.qb2)=0 v(xrow5.q3)={supply} v(xrow5.qb3)=0
.ic v(xrow6.q1)={supply} v(xrow6.qb1)=0 v(xrow6.q2)={supply} v(xrow6.qb2)=0 v(xrow6.q3)={supply} v(xrow6.qb3)=0
.ic v(xrow7.q1)={supply} v(xrow7.qb1)=0 v(xrow7.q2)={supply} v(xrow7.qb2)=0 v(xrow7.q3)={supply} v(xrow7.qb3)=0
.ic v(xrow8.q1)={supply} v(xrow8.qb1)=0 v(xrow8.q2)={supply} v(xrow8.qb2)=0 v(xrow8.q3)={supply} v(xrow8.qb3)=0
.ic v(xrow9.q1)={supply} v(xrow9.qb1)=0 v(xrow9.q2)={supply} v(xrow9.qb2)=0 v(xrow9.q3)={supply} v(xrow9.qb3)=0
.ic v(xrow10.q1)={supply} v(xrow10.qb1)=0 v(xrow10.q2)={supply} v(xrow10.qb2)=0 v(xrow10.q3)={supply} v(xrow10.qb3)=0
.ic v(xrow11.q1)={supply} v(xrow11.qb1)=0 v(xrow11.q2)={supply} v(xrow11.qb2)=0 v(xrow11.q3)={supply} v(xrow11.qb3)=0
.ic v(xrow12.q1)={supply} v(xrow12.qb1)=0 v(xrow12.q2)={supply} v(xrow12.qb2)=0 v(xrow12.q3)={supply} v(xrow12.qb3)=0
.ic v(xrow13.q1)={supply} v(xrow13.qb1)=0 v(xrow13.q2)={supply} v(xrow13.qb2)=0 v(xrow13.q3)={supply} v(xrow13.qb3)=0
.ic v(xrow14.q1)={supply} v(xrow14.qb1)=0 v(xrow14.q2)={supply} v(xrow14.qb2)=0 v(xrow14.q3)={supply} v(xrow14.qb3)=0
.ic v(xrow15.q1)={supply} v(xrow15.qb1)=0 v(xrow15.q2)={supply} v(xrow15.qb2)=0 v(xrow15.q3)={supply} v(xrow15.qb3)=0
.ic v(xlatch.state)=0 v(xlatch.state_n)={supply}

.options klu
.tran 5p {t_stop} 0 20p
.save v(wl) v(bl) v(blb) v(dl) v(dlb)
.control
set wr_singlescale
set wr_vecnames
run
wrdata column.txt v(wl) v(bl) v(blb) v(dl) v(dlb)
.endc
.end
