* seu: strikes on Q1, QB1, Q2 and QB2 in a two-row slice of the array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/shield_cell.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/cells/precharge.spice

.param vdd=1.8
.param qstrike=1e-13
.param istrike={qstrike/100p}

* Row-line wire of the other 15 cells of each row, from the extracted array (31.0 fF on WLB, the least
* of the three lines, less the drawn cell's own piece). signoff/core.toml sets it to zero to judge the
* drawn cell alone.
.param c_row_wire=29f

* Floating Q2 and QB2 leak tens of fA, so gmin is kept well below the default.
.option gmin=1e-15 klu

vdd VDD 0 {vdd}
vss VSS 0 0

* row A: write, then restore and read after the aged strikes
vsel_a sel_a_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 13.6n {vdd} 13.7n 0 27300.3n 0 27300.4n {vdd} 27313.6n {vdd} 27313.7n 0 27350.3n 0 27350.4n {vdd} 27363.6n {vdd} 27363.7n 0)
vcut_a cut_a_in 0 pwl(0 0 0.6n 0 0.7n {vdd} 13.2n {vdd} 13.3n 0 27300.6n 0 27300.7n {vdd} 27313.2n {vdd} 27313.3n 0)
vacc_a acc_a_in 0 pwl(0 0 1.2n 0 1.3n {vdd} 12.6n {vdd} 12.7n 0 27351.2n 0 27351.3n {vdd} 27362.6n {vdd} 27362.7n 0)
xbuf_sel_a sel_a_in VSS VSS VDD VDD sel_a sky130_fd_sc_hd__buf_2
xbuf_cut_a cut_a_in VSS VSS VDD VDD cut_a sky130_fd_sc_hd__buf_2
xbuf_acc_a acc_a_in VSS VSS VDD VDD acc_a sky130_fd_sc_hd__buf_2
xdriver_a sel_a acc_a cut_a wl_a wlc_a wlb_a VDD VSS wl_driver

* row B: write, then a write to another word and a read after the aged strikes
vsel_b sel_b_in 0 pwl(0 0 25.3n 0 25.4n {vdd} 38.6n {vdd} 38.7n 0 27325.3n 0 27325.4n {vdd} 27338.6n {vdd} 27338.7n 0 27375.3n 0 27375.4n {vdd} 27388.6n {vdd} 27388.7n 0)
vcut_b cut_b_in 0 pwl(0 0 25.6n 0 25.7n {vdd} 38.2n {vdd} 38.3n 0 27325.6n 0 27325.7n {vdd} 27338.2n {vdd} 27338.3n 0)
vacc_b acc_b_in 0 pwl(0 0 26.2n 0 26.3n {vdd} 37.6n {vdd} 37.7n 0 27326.2n 0 27326.3n {vdd} 27337.6n {vdd} 27337.7n 0 27376.2n 0 27376.3n {vdd} 27387.6n {vdd} 27387.7n 0)
xbuf_sel_b sel_b_in VSS VSS VDD VDD sel_b sky130_fd_sc_hd__buf_2
xbuf_cut_b cut_b_in VSS VSS VDD VDD cut_b sky130_fd_sc_hd__buf_2
xbuf_acc_b acc_b_in VSS VSS VDD VDD acc_b sky130_fd_sc_hd__buf_2
xdriver_b sel_b acc_b cut_b wl_b wlc_b wlb_b VDD VSS wl_driver

* row-line wire of the rest of the row
cwl_a wl_a VSS {c_row_wire}
cwlc_a wlc_a VSS {c_row_wire}
cwlb_a wlb_a VSS {c_row_wire}
cwl_b wl_b VSS {c_row_wire}
cwlc_b wlc_b VSS {c_row_wire}
cwlb_b wlb_b VSS {c_row_wire}

* precharge, released in access cycles only
vpre pre_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 13.8n {vdd} 13.9n 0 25.1n 0 25.2n {vdd} 38.8n {vdd} 38.9n 0 27325.1n 0 27325.2n {vdd} 27338.8n {vdd} 27338.9n 0 27350.1n 0 27350.2n {vdd} 27363.8n {vdd} 27363.9n 0 27375.1n 0 27375.2n {vdd} 27388.8n {vdd} 27388.9n 0)
xbuf_pre pre_in VSS VSS VDD VDD pre_n sky130_fd_sc_hd__buf_8

* write enables, and the data of the word columns, which flip in the last write
vwen wen_in 0 pwl(0 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 26n 0 26.1n {vdd} 38n {vdd} 38.1n 0)
vwen_word wen_word_in 0 pwl(0 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 26n 0 26.1n {vdd} 38n {vdd} 38.1n 0 27326n 0 27326.1n {vdd} 27338n {vdd} 27338.1n 0)
vdata_word data_word_in 0 pwl(0 {vdd} 27323n {vdd} 27323.1n 0)
xbuf_wen wen_in VSS VSS VDD VDD wen sky130_fd_sc_hd__buf_4
xbuf_wen_word wen_word_in VSS VSS VDD VDD wen_word sky130_fd_sc_hd__buf_2
xbuf_data_word data_word_in VSS VSS VDD VDD data_word sky130_fd_sc_hd__buf_2
xinv_data_word data_word VSS VSS VDD VDD data_word_n sky130_fd_sc_hd__inv_1

* columns: precharge, tri-state drivers, and the rest of the column
* (14 cells, bitline wire, mux and sense-amplifier input) as one capacitor
xpre0 bl0 blb0 pre_n VDD precharge
xdrive0 VDD wen VSS VSS VDD VDD bl0 sky130_fd_sc_hd__einvp_1
xdriveb0 VSS wen VSS VSS VDD VDD blb0 sky130_fd_sc_hd__einvp_1
cbl0 bl0 VSS 28f
cblb0 blb0 VSS 28f
xpre1 bl1 blb1 pre_n VDD precharge
xdrive1 VSS wen VSS VSS VDD VDD bl1 sky130_fd_sc_hd__einvp_1
xdriveb1 VDD wen VSS VSS VDD VDD blb1 sky130_fd_sc_hd__einvp_1
cbl1 bl1 VSS 28f
cblb1 blb1 VSS 28f
xpre2 bl2 blb2 pre_n VDD precharge
xdrive2 VDD wen VSS VSS VDD VDD bl2 sky130_fd_sc_hd__einvp_1
xdriveb2 VSS wen VSS VSS VDD VDD blb2 sky130_fd_sc_hd__einvp_1
cbl2 bl2 VSS 28f
cblb2 blb2 VSS 28f
xpre3 bl3 blb3 pre_n VDD precharge
xdrive3 data_word_n wen_word VSS VSS VDD VDD bl3 sky130_fd_sc_hd__einvp_1
xdriveb3 data_word wen_word VSS VSS VDD VDD blb3 sky130_fd_sc_hd__einvp_1
cbl3 bl3 VSS 28f
cblb3 blb3 VSS 28f
xpre4 bl4 blb4 pre_n VDD precharge
xdrive4 VDD wen VSS VSS VDD VDD bl4 sky130_fd_sc_hd__einvp_1
xdriveb4 VSS wen VSS VSS VDD VDD blb4 sky130_fd_sc_hd__einvp_1
cbl4 bl4 VSS 28f
cblb4 blb4 VSS 28f
xpre5 bl5 blb5 pre_n VDD precharge
xdrive5 VSS wen VSS VSS VDD VDD bl5 sky130_fd_sc_hd__einvp_1
xdriveb5 VDD wen VSS VSS VDD VDD blb5 sky130_fd_sc_hd__einvp_1
cbl5 bl5 VSS 28f
cblb5 blb5 VSS 28f
xpre6 bl6 blb6 pre_n VDD precharge
xdrive6 VDD wen VSS VSS VDD VDD bl6 sky130_fd_sc_hd__einvp_1
xdriveb6 VSS wen VSS VSS VDD VDD blb6 sky130_fd_sc_hd__einvp_1
cbl6 bl6 VSS 28f
cblb6 blb6 VSS 28f
xpre7 bl7 blb7 pre_n VDD precharge
xdrive7 data_word_n wen_word VSS VSS VDD VDD bl7 sky130_fd_sc_hd__einvp_1
xdriveb7 data_word wen_word VSS VSS VDD VDD blb7 sky130_fd_sc_hd__einvp_1
cbl7 bl7 VSS 28f
cblb7 blb7 VSS 28f
xpre8 bl8 blb8 pre_n VDD precharge
xdrive8 VDD wen VSS VSS VDD VDD bl8 sky130_fd_sc_hd__einvp_1
xdriveb8 VSS wen VSS VSS VDD VDD blb8 sky130_fd_sc_hd__einvp_1
cbl8 bl8 VSS 28f
cblb8 blb8 VSS 28f
xpre9 bl9 blb9 pre_n VDD precharge
xdrive9 VSS wen VSS VSS VDD VDD bl9 sky130_fd_sc_hd__einvp_1
xdriveb9 VDD wen VSS VSS VDD VDD blb9 sky130_fd_sc_hd__einvp_1
cbl9 bl9 VSS 28f
cblb9 blb9 VSS 28f
xpre10 bl10 blb10 pre_n VDD precharge
xdrive10 VDD wen VSS VSS VDD VDD bl10 sky130_fd_sc_hd__einvp_1
xdriveb10 VSS wen VSS VSS VDD VDD blb10 sky130_fd_sc_hd__einvp_1
cbl10 bl10 VSS 28f
cblb10 blb10 VSS 28f
xpre11 bl11 blb11 pre_n VDD precharge
xdrive11 data_word_n wen_word VSS VSS VDD VDD bl11 sky130_fd_sc_hd__einvp_1
xdriveb11 data_word wen_word VSS VSS VDD VDD blb11 sky130_fd_sc_hd__einvp_1
cbl11 bl11 VSS 28f
cblb11 blb11 VSS 28f
xpre12 bl12 blb12 pre_n VDD precharge
xdrive12 VDD wen VSS VSS VDD VDD bl12 sky130_fd_sc_hd__einvp_1
xdriveb12 VSS wen VSS VSS VDD VDD blb12 sky130_fd_sc_hd__einvp_1
cbl12 bl12 VSS 28f
cblb12 blb12 VSS 28f
xpre13 bl13 blb13 pre_n VDD precharge
xdrive13 VSS wen VSS VSS VDD VDD bl13 sky130_fd_sc_hd__einvp_1
xdriveb13 VDD wen VSS VSS VDD VDD blb13 sky130_fd_sc_hd__einvp_1
cbl13 bl13 VSS 28f
cblb13 blb13 VSS 28f
xpre14 bl14 blb14 pre_n VDD precharge
xdrive14 VDD wen VSS VSS VDD VDD bl14 sky130_fd_sc_hd__einvp_1
xdriveb14 VSS wen VSS VSS VDD VDD blb14 sky130_fd_sc_hd__einvp_1
cbl14 bl14 VSS 28f
cblb14 blb14 VSS 28f
xpre15 bl15 blb15 pre_n VDD precharge
xdrive15 data_word_n wen_word VSS VSS VDD VDD bl15 sky130_fd_sc_hd__einvp_1
xdriveb15 data_word wen_word VSS VSS VDD VDD blb15 sky130_fd_sc_hd__einvp_1
cbl15 bl15 VSS 28f
cblb15 blb15 VSS 28f

* cells
xa0 bl0 blb0 wl_a wlc_a wlb_a VDD VSS shield_cell
xa1 bl1 blb1 wl_a wlc_a wlb_a VDD VSS shield_cell
xa2 bl2 blb2 wl_a wlc_a wlb_a VDD VSS shield_cell
xa3 bl3 blb3 wl_a wlc_a wlb_a VDD VSS shield_cell
xa4 bl4 blb4 wl_a wlc_a wlb_a VDD VSS shield_cell
xa5 bl5 blb5 wl_a wlc_a wlb_a VDD VSS shield_cell
xa6 bl6 blb6 wl_a wlc_a wlb_a VDD VSS shield_cell
xa7 bl7 blb7 wl_a wlc_a wlb_a VDD VSS shield_cell
xa8 bl8 blb8 wl_a wlc_a wlb_a VDD VSS shield_cell
xa9 bl9 blb9 wl_a wlc_a wlb_a VDD VSS shield_cell
xa10 bl10 blb10 wl_a wlc_a wlb_a VDD VSS shield_cell
xa11 bl11 blb11 wl_a wlc_a wlb_a VDD VSS shield_cell
xa12 bl12 blb12 wl_a wlc_a wlb_a VDD VSS shield_cell
xa13 bl13 blb13 wl_a wlc_a wlb_a VDD VSS shield_cell
xa14 bl14 blb14 wl_a wlc_a wlb_a VDD VSS shield_cell
xa15 bl15 blb15 wl_a wlc_a wlb_a VDD VSS shield_cell
xb0 bl0 blb0 wl_b wlc_b wlb_b VDD VSS shield_cell
xb1 bl1 blb1 wl_b wlc_b wlb_b VDD VSS shield_cell
xb2 bl2 blb2 wl_b wlc_b wlb_b VDD VSS shield_cell
xb3 bl3 blb3 wl_b wlc_b wlb_b VDD VSS shield_cell
xb4 bl4 blb4 wl_b wlc_b wlb_b VDD VSS shield_cell
xb5 bl5 blb5 wl_b wlc_b wlb_b VDD VSS shield_cell
xb6 bl6 blb6 wl_b wlc_b wlb_b VDD VSS shield_cell
xb7 bl7 blb7 wl_b wlc_b wlb_b VDD VSS shield_cell
xb8 bl8 blb8 wl_b wlc_b wlb_b VDD VSS shield_cell
xb9 bl9 blb9 wl_b wlc_b wlb_b VDD VSS shield_cell
xb10 bl10 blb10 wl_b wlc_b wlb_b VDD VSS shield_cell
xb11 bl11 blb11 wl_b wlc_b wlb_b VDD VSS shield_cell
xb12 bl12 blb12 wl_b wlc_b wlb_b VDD VSS shield_cell
xb13 bl13 blb13 wl_b wlc_b wlb_b VDD VSS shield_cell
xb14 bl14 blb14 wl_b wlc_b wlb_b VDD VSS shield_cell
xb15 bl15 blb15 wl_b wlc_b wlb_b VDD VSS shield_cell

* every cell starts opposite to the value written to it
.ic
+ v(xa0.q1)={vdd} v(xa0.qb1)=0 v(xa0.q2)={0.7*vdd} v(xa0.qb2)={0.2*vdd}
+ v(xa1.q1)=0 v(xa1.qb1)={vdd} v(xa1.q2)={0.2*vdd} v(xa1.qb2)={0.7*vdd}
+ v(xa2.q1)={vdd} v(xa2.qb1)=0 v(xa2.q2)={0.7*vdd} v(xa2.qb2)={0.2*vdd}
+ v(xa3.q1)=0 v(xa3.qb1)={vdd} v(xa3.q2)={0.2*vdd} v(xa3.qb2)={0.7*vdd}
+ v(xa4.q1)={vdd} v(xa4.qb1)=0 v(xa4.q2)={0.7*vdd} v(xa4.qb2)={0.2*vdd}
+ v(xa5.q1)=0 v(xa5.qb1)={vdd} v(xa5.q2)={0.2*vdd} v(xa5.qb2)={0.7*vdd}
+ v(xa6.q1)={vdd} v(xa6.qb1)=0 v(xa6.q2)={0.7*vdd} v(xa6.qb2)={0.2*vdd}
+ v(xa7.q1)=0 v(xa7.qb1)={vdd} v(xa7.q2)={0.2*vdd} v(xa7.qb2)={0.7*vdd}
+ v(xa8.q1)={vdd} v(xa8.qb1)=0 v(xa8.q2)={0.7*vdd} v(xa8.qb2)={0.2*vdd}
+ v(xa9.q1)=0 v(xa9.qb1)={vdd} v(xa9.q2)={0.2*vdd} v(xa9.qb2)={0.7*vdd}
+ v(xa10.q1)={vdd} v(xa10.qb1)=0 v(xa10.q2)={0.7*vdd} v(xa10.qb2)={0.2*vdd}
+ v(xa11.q1)=0 v(xa11.qb1)={vdd} v(xa11.q2)={0.2*vdd} v(xa11.qb2)={0.7*vdd}
+ v(xa12.q1)={vdd} v(xa12.qb1)=0 v(xa12.q2)={0.7*vdd} v(xa12.qb2)={0.2*vdd}
+ v(xa13.q1)=0 v(xa13.qb1)={vdd} v(xa13.q2)={0.2*vdd} v(xa13.qb2)={0.7*vdd}
+ v(xa14.q1)={vdd} v(xa14.qb1)=0 v(xa14.q2)={0.7*vdd} v(xa14.qb2)={0.2*vdd}
+ v(xa15.q1)=0 v(xa15.qb1)={vdd} v(xa15.q2)={0.2*vdd} v(xa15.qb2)={0.7*vdd}
+ v(xb0.q1)={vdd} v(xb0.qb1)=0 v(xb0.q2)={0.7*vdd} v(xb0.qb2)={0.2*vdd}
+ v(xb1.q1)=0 v(xb1.qb1)={vdd} v(xb1.q2)={0.2*vdd} v(xb1.qb2)={0.7*vdd}
+ v(xb2.q1)={vdd} v(xb2.qb1)=0 v(xb2.q2)={0.7*vdd} v(xb2.qb2)={0.2*vdd}
+ v(xb3.q1)=0 v(xb3.qb1)={vdd} v(xb3.q2)={0.2*vdd} v(xb3.qb2)={0.7*vdd}
+ v(xb4.q1)={vdd} v(xb4.qb1)=0 v(xb4.q2)={0.7*vdd} v(xb4.qb2)={0.2*vdd}
+ v(xb5.q1)=0 v(xb5.qb1)={vdd} v(xb5.q2)={0.2*vdd} v(xb5.qb2)={0.7*vdd}
+ v(xb6.q1)={vdd} v(xb6.qb1)=0 v(xb6.q2)={0.7*vdd} v(xb6.qb2)={0.2*vdd}
+ v(xb7.q1)=0 v(xb7.qb1)={vdd} v(xb7.q2)={0.2*vdd} v(xb7.qb2)={0.7*vdd}
+ v(xb8.q1)={vdd} v(xb8.qb1)=0 v(xb8.q2)={0.7*vdd} v(xb8.qb2)={0.2*vdd}
+ v(xb9.q1)=0 v(xb9.qb1)={vdd} v(xb9.q2)={0.2*vdd} v(xb9.qb2)={0.7*vdd}
+ v(xb10.q1)={vdd} v(xb10.qb1)=0 v(xb10.q2)={0.7*vdd} v(xb10.qb2)={0.2*vdd}
+ v(xb11.q1)=0 v(xb11.qb1)={vdd} v(xb11.q2)={0.2*vdd} v(xb11.qb2)={0.7*vdd}
+ v(xb12.q1)={vdd} v(xb12.qb1)=0 v(xb12.q2)={0.7*vdd} v(xb12.qb2)={0.2*vdd}
+ v(xb13.q1)=0 v(xb13.qb1)={vdd} v(xb13.q2)={0.2*vdd} v(xb13.qb2)={0.7*vdd}
+ v(xb14.q1)={vdd} v(xb14.qb1)=0 v(xb14.q2)={0.7*vdd} v(xb14.qb2)={0.2*vdd}
+ v(xb15.q1)=0 v(xb15.qb1)={vdd} v(xb15.q2)={0.2*vdd} v(xb15.qb2)={0.7*vdd}

* Strikes, one a nanosecond along each row. Row A holds every node and value, fresh in
* columns 0-7 and aged in 8-15, and is restored next. Row B holds Q2 and QB2 and
* takes a write to columns 3, 7, 11 and 15 next. Q1 stores 0 in even columns. Each
* row's next operation comes 27.29 us after its write, just over the longest wait of
* a row for its restore (1,090 cycles of 25 ns: the restore interval, one slot and
* the two cycles of a forced restore), and the aged strikes come just before it.
* Charge leaves a node at 1 through an NMOS drain and enters a node at 0 through a
* PMOS drain. Q2 and QB2 have only a PMOS drain, so theirs always enters.
istrike_a0 VDD xa0.q1 exp(0 {istrike} 56n 45p 56n 145p)
istrike_a1 xa1.q1 VSS exp(0 {istrike} 57n 45p 57n 145p)
istrike_a2 xa2.qb1 VSS exp(0 {istrike} 58n 45p 58n 145p)
istrike_a3 VDD xa3.qb1 exp(0 {istrike} 59n 45p 59n 145p)
istrike_a4 VDD xa4.q2 exp(0 {istrike} 60n 45p 60n 145p)
istrike_a5 VDD xa5.q2 exp(0 {istrike} 61n 45p 61n 145p)
istrike_a6 VDD xa6.qb2 exp(0 {istrike} 62n 45p 62n 145p)
istrike_a7 VDD xa7.qb2 exp(0 {istrike} 63n 45p 63n 145p)
istrike_a8 VDD xa8.q1 exp(0 {istrike} 27279n 45p 27279n 145p)
istrike_a9 xa9.q1 VSS exp(0 {istrike} 27280n 45p 27280n 145p)
istrike_a10 xa10.qb1 VSS exp(0 {istrike} 27281n 45p 27281n 145p)
istrike_a11 VDD xa11.qb1 exp(0 {istrike} 27282n 45p 27282n 145p)
istrike_a12 VDD xa12.q2 exp(0 {istrike} 27283n 45p 27283n 145p)
istrike_a13 VDD xa13.q2 exp(0 {istrike} 27284n 45p 27284n 145p)
istrike_a14 VDD xa14.qb2 exp(0 {istrike} 27285n 45p 27285n 145p)
istrike_a15 VDD xa15.qb2 exp(0 {istrike} 27286n 45p 27286n 145p)
istrike_b0 VDD xb0.q2 exp(0 {istrike} 65n 45p 65n 145p)
istrike_b1 VDD xb1.q2 exp(0 {istrike} 66n 45p 66n 145p)
istrike_b2 VDD xb2.qb2 exp(0 {istrike} 67n 45p 67n 145p)
istrike_b4 VDD xb4.q2 exp(0 {istrike} 27288n 45p 27288n 145p)
istrike_b5 VDD xb5.qb2 exp(0 {istrike} 68n 45p 68n 145p)
istrike_b6 VDD xb6.qb2 exp(0 {istrike} 27289n 45p 27289n 145p)
istrike_b9 VDD xb9.q2 exp(0 {istrike} 27290n 45p 27290n 145p)
istrike_b13 VDD xb13.qb2 exp(0 {istrike} 27291n 45p 27291n 145p)

* The exp sources set no breakpoints, and in hold the step would grow over a strike.
* This isolated marker puts a time point at every strike.
vmark mark 0 pwl(0 0
+ 55.99n 0 56n 1 56.5n 1 56.51n 0 56.99n 0 57n 1 57.5n 1 57.51n 0 57.99n 0 58n 1 58.5n 1 58.51n 0 58.99n 0 59n 1 59.5n 1 59.51n 0
+ 59.99n 0 60n 1 60.5n 1 60.51n 0 60.99n 0 61n 1 61.5n 1 61.51n 0 61.99n 0 62n 1 62.5n 1 62.51n 0 62.99n 0 63n 1 63.5n 1 63.51n 0
+ 64.99n 0 65n 1 65.5n 1 65.51n 0 65.99n 0 66n 1 66.5n 1 66.51n 0 66.99n 0 67n 1 67.5n 1 67.51n 0 67.99n 0 68n 1 68.5n 1 68.51n 0
+ 27278.99n 0 27279n 1 27279.5n 1 27279.51n 0 27279.99n 0 27280n 1 27280.5n 1 27280.51n 0 27280.99n 0 27281n 1 27281.5n 1 27281.51n 0 27281.99n 0 27282n 1 27282.5n 1 27282.51n 0
+ 27282.99n 0 27283n 1 27283.5n 1 27283.51n 0 27283.99n 0 27284n 1 27284.5n 1 27284.51n 0 27284.99n 0 27285n 1 27285.5n 1 27285.51n 0 27285.99n 0 27286n 1 27286.5n 1 27286.51n 0
+ 27287.99n 0 27288n 1 27288.5n 1 27288.51n 0 27288.99n 0 27289n 1 27289.5n 1 27289.51n 0 27289.99n 0 27290n 1 27290.5n 1 27290.51n 0 27290.99n 0 27291n 1 27291.5n 1 27291.51n 0
+ )
rmark mark 0 1meg

.save v(vdd) v(wl_a) v(wl_b)
+ v(xa0.q1) v(xa0.qb1) v(xa0.q2) v(xa0.qb2) v(xa1.q1) v(xa1.qb1) v(xa1.q2) v(xa1.qb2)
+ v(xa2.q1) v(xa2.qb1) v(xa2.q2) v(xa2.qb2) v(xa3.q1) v(xa3.qb1) v(xa3.q2) v(xa3.qb2)
+ v(xa4.q1) v(xa4.qb1) v(xa4.q2) v(xa4.qb2) v(xa5.q1) v(xa5.qb1) v(xa5.q2) v(xa5.qb2)
+ v(xa6.q1) v(xa6.qb1) v(xa6.q2) v(xa6.qb2) v(xa7.q1) v(xa7.qb1) v(xa7.q2) v(xa7.qb2)
+ v(xa8.q1) v(xa8.qb1) v(xa8.q2) v(xa8.qb2) v(xa9.q1) v(xa9.qb1) v(xa9.q2) v(xa9.qb2)
+ v(xa10.q1) v(xa10.qb1) v(xa10.q2) v(xa10.qb2) v(xa11.q1) v(xa11.qb1) v(xa11.q2) v(xa11.qb2)
+ v(xa12.q1) v(xa12.qb1) v(xa12.q2) v(xa12.qb2) v(xa13.q1) v(xa13.qb1) v(xa13.q2) v(xa13.qb2)
+ v(xa14.q1) v(xa14.qb1) v(xa14.q2) v(xa14.qb2) v(xa15.q1) v(xa15.qb1) v(xa15.q2) v(xa15.qb2)
+ v(xb0.q1) v(xb0.qb1) v(xb0.q2) v(xb0.qb2) v(xb1.q1) v(xb1.qb1) v(xb1.q2) v(xb1.qb2)
+ v(xb2.q1) v(xb2.qb1) v(xb2.q2) v(xb2.qb2) v(xb3.q1) v(xb3.qb1) v(xb3.q2) v(xb3.qb2)
+ v(xb4.q1) v(xb4.qb1) v(xb4.q2) v(xb4.qb2) v(xb5.q1) v(xb5.qb1) v(xb5.q2) v(xb5.qb2)
+ v(xb6.q1) v(xb6.qb1) v(xb6.q2) v(xb6.qb2) v(xb7.q1) v(xb7.qb1) v(xb7.q2) v(xb7.qb2)
+ v(xb8.q1) v(xb8.qb1) v(xb8.q2) v(xb8.qb2) v(xb9.q1) v(xb9.qb1) v(xb9.q2) v(xb9.qb2)
+ v(xb10.q1) v(xb10.qb1) v(xb10.q2) v(xb10.qb2) v(xb11.q1) v(xb11.qb1) v(xb11.q2) v(xb11.qb2)
+ v(xb12.q1) v(xb12.qb1) v(xb12.q2) v(xb12.qb2) v(xb13.q1) v(xb13.qb1) v(xb13.q2) v(xb13.qb2)
+ v(xb14.q1) v(xb14.qb1) v(xb14.q2) v(xb14.qb2) v(xb15.q1) v(xb15.qb1) v(xb15.q2) v(xb15.qb2)

.tran 100p 27405n 0 2u

.control
run
let last = length(time) - 1
let supply = v(vdd)[last]
let half = 0.5*supply

* Samples are found by bounded scans of the time vector so that only figures are
* printed. Worst levels are running minima and maxima, (a + b -/+ |a - b|)/2.

* main node written to 1, as WL falls
let at_fall_a = 0
while (at_fall_a lt last) & (time[at_fall_a] lt 5.00e-9)
  let at_fall_a = at_fall_a + 1
end
let wl_a_wave = v(wl_a)
while (at_fall_a lt last) & (wl_a_wave[at_fall_a] gt half)
  let at_fall_a = at_fall_a + 1
end
let at_fall_b = 0
while (at_fall_b lt last) & (time[at_fall_b] lt 27330.00e-9)
  let at_fall_b = at_fall_b + 1
end
let wl_b_wave = v(wl_b)
while (at_fall_b lt last) & (wl_b_wave[at_fall_b] gt half)
  let at_fall_b = at_fall_b + 1
end
let main_one = v(xa1.q1)[at_fall_a]
let sample = v(xa0.qb1)[at_fall_a]
let main_one = (main_one + sample - abs(main_one - sample))/2
let sample = v(xb3.qb1)[at_fall_b]
let main_one = (main_one + sample - abs(main_one - sample))/2

* secondaries after the first write of row A and the last write of row B
let at_write_a = 0
while (at_write_a lt last) & (time[at_write_a] lt 20.00e-9)
  let at_write_a = at_write_a + 1
end
let at_write_b = 0
while (at_write_b lt last) & (time[at_write_b] lt 27345.00e-9)
  let at_write_b = at_write_b + 1
end
let sec_one = v(xa1.q2)[at_write_a]
let sample = v(xa0.qb2)[at_write_a]
let sec_one = (sec_one + sample - abs(sec_one - sample))/2
let sample = v(xb3.qb2)[at_write_b]
let sec_one = (sec_one + sample - abs(sec_one - sample))/2
let sec_zero = v(xa0.q2)[at_write_a]
let sample = v(xa1.qb2)[at_write_a]
let sec_zero = (sec_zero + sample + abs(sec_zero - sample))/2
let sample = v(xb3.q2)[at_write_b]
let sec_zero = (sec_zero + sample + abs(sec_zero - sample))/2
let sec_gap = sec_one - sec_zero

* secondaries of row A after the restore, the worst of all its cells
let at_restore = 0
while (at_restore lt last) & (time[at_restore] lt 27320.00e-9)
  let at_restore = at_restore + 1
end
let restore_sec_one = v(xa0.qb2)[at_restore]
let sample = v(xa1.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa2.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa3.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa4.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa5.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa6.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa7.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa8.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa9.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa10.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa11.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa12.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa13.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa14.qb2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let sample = v(xa15.q2)[at_restore]
let restore_sec_one = (restore_sec_one + sample - abs(restore_sec_one - sample))/2
let restore_sec_zero = v(xa0.q2)[at_restore]
let sample = v(xa1.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa2.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa3.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa4.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa5.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa6.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa7.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa8.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa9.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa10.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa11.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa12.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa13.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa14.q2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let sample = v(xa15.qb2)[at_restore]
let restore_sec_zero = (restore_sec_zero + sample + abs(restore_sec_zero - sample))/2
let restore_sec_gap = restore_sec_one - restore_sec_zero

* secondaries after the longest hold, just before the aged strikes
let at_hold = 0
while (at_hold lt last) & (time[at_hold] lt 27277.00e-9)
  let at_hold = at_hold + 1
end
let hold_sec_one = v(xa9.q2)[at_hold]
let sample = v(xa8.qb2)[at_hold]
let hold_sec_one = (hold_sec_one + sample - abs(hold_sec_one - sample))/2
let hold_sec_zero = v(xa8.q2)[at_hold]
let sample = v(xa9.qb2)[at_hold]
let hold_sec_zero = (hold_sec_zero + sample + abs(hold_sec_zero - sample))/2

* highest level of a secondary written to 1, in the first write of each row
let sec_peak = 0
foreach node xa0.qb2 xa1.q2
  let probe = 99
  meas tran probe max v($node) from=0.5n to=25n
  let sec_peak = (sec_peak + probe + abs(sec_peak - probe))/2
end
foreach node xb0.qb2 xb1.q2
  let probe = 99
  meas tran probe max v($node) from=25.5n to=50n
  let sec_peak = (sec_peak + probe + abs(sec_peak - probe))/2
end

* Judge every cell from its main nodes at the end. A flag that cannot be computed
* never reaches the passed count, so a missing node counts as an upset.
let high = 0.75*supply
let low = 0.25*supply
let complete = time[last] gt 27404.0e-9
let struck_passed = 0
let other_passed = 0
let good_xa0 = (v(xa0.q1)[last] lt low) & (v(xa0.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa0
let good_xa1 = (v(xa1.q1)[last] gt high) & (v(xa1.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa1
let good_xa2 = (v(xa2.q1)[last] lt low) & (v(xa2.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa2
let good_xa3 = (v(xa3.q1)[last] gt high) & (v(xa3.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa3
let good_xa4 = (v(xa4.q1)[last] lt low) & (v(xa4.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa4
let good_xa5 = (v(xa5.q1)[last] gt high) & (v(xa5.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa5
let good_xa6 = (v(xa6.q1)[last] lt low) & (v(xa6.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa6
let good_xa7 = (v(xa7.q1)[last] gt high) & (v(xa7.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa7
let good_xa8 = (v(xa8.q1)[last] lt low) & (v(xa8.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa8
let good_xa9 = (v(xa9.q1)[last] gt high) & (v(xa9.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa9
let good_xa10 = (v(xa10.q1)[last] lt low) & (v(xa10.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa10
let good_xa11 = (v(xa11.q1)[last] gt high) & (v(xa11.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa11
let good_xa12 = (v(xa12.q1)[last] lt low) & (v(xa12.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa12
let good_xa13 = (v(xa13.q1)[last] gt high) & (v(xa13.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa13
let good_xa14 = (v(xa14.q1)[last] lt low) & (v(xa14.qb1)[last] gt high)
let struck_passed = struck_passed + good_xa14
let good_xa15 = (v(xa15.q1)[last] gt high) & (v(xa15.qb1)[last] lt low)
let struck_passed = struck_passed + good_xa15
let good_xb0 = (v(xb0.q1)[last] lt low) & (v(xb0.qb1)[last] gt high)
let struck_passed = struck_passed + good_xb0
let good_xb1 = (v(xb1.q1)[last] gt high) & (v(xb1.qb1)[last] lt low)
let struck_passed = struck_passed + good_xb1
let good_xb2 = (v(xb2.q1)[last] lt low) & (v(xb2.qb1)[last] gt high)
let struck_passed = struck_passed + good_xb2
let good_xb3 = (v(xb3.q1)[last] lt low) & (v(xb3.qb1)[last] gt high)
let other_passed = other_passed + good_xb3
let good_xb4 = (v(xb4.q1)[last] lt low) & (v(xb4.qb1)[last] gt high)
let struck_passed = struck_passed + good_xb4
let good_xb5 = (v(xb5.q1)[last] gt high) & (v(xb5.qb1)[last] lt low)
let struck_passed = struck_passed + good_xb5
let good_xb6 = (v(xb6.q1)[last] lt low) & (v(xb6.qb1)[last] gt high)
let struck_passed = struck_passed + good_xb6
let good_xb7 = (v(xb7.q1)[last] lt low) & (v(xb7.qb1)[last] gt high)
let other_passed = other_passed + good_xb7
let good_xb8 = (v(xb8.q1)[last] lt low) & (v(xb8.qb1)[last] gt high)
let other_passed = other_passed + good_xb8
let good_xb9 = (v(xb9.q1)[last] gt high) & (v(xb9.qb1)[last] lt low)
let struck_passed = struck_passed + good_xb9
let good_xb10 = (v(xb10.q1)[last] lt low) & (v(xb10.qb1)[last] gt high)
let other_passed = other_passed + good_xb10
let good_xb11 = (v(xb11.q1)[last] lt low) & (v(xb11.qb1)[last] gt high)
let other_passed = other_passed + good_xb11
let good_xb12 = (v(xb12.q1)[last] lt low) & (v(xb12.qb1)[last] gt high)
let other_passed = other_passed + good_xb12
let good_xb13 = (v(xb13.q1)[last] gt high) & (v(xb13.qb1)[last] lt low)
let struck_passed = struck_passed + good_xb13
let good_xb14 = (v(xb14.q1)[last] lt low) & (v(xb14.qb1)[last] gt high)
let other_passed = other_passed + good_xb14
let good_xb15 = (v(xb15.q1)[last] lt low) & (v(xb15.qb1)[last] gt high)
let other_passed = other_passed + good_xb15
let upsets = 24 - struck_passed
let other_errors = 8 - other_passed

* name the cells that ended wrong
foreach cell xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9 xa10 xa11 xa12 xa13 xa14 xa15 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15
  let flag = good_$cell
  if flag eq 0
    echo "cell $cell ended flipped"
  end
end

if complete
  echo "upsets = $&upsets"
  echo "other_errors = $&other_errors"
  echo "sec_one = $&sec_one"
  echo "sec_zero = $&sec_zero"
  echo "sec_gap = $&sec_gap"
  echo "main_one = $&main_one"
  echo "restore_sec_one = $&restore_sec_one"
  echo "restore_sec_zero = $&restore_sec_zero"
  echo "restore_sec_gap = $&restore_sec_gap"
  echo "hold_sec_one = $&hold_sec_one"
  echo "hold_sec_zero = $&hold_sec_zero"
  echo "sec_peak = $&sec_peak"
else
  echo transient stopped early, no figures
end
.endc
.end
