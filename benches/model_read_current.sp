limpet-ram model: read current of a freshly written cell on a held bitline
.include setup.inc

vdd VDD 0 {supply}

* Cycle 0 writes Q1 = 0 into a cell holding 1, with the cut-off window around WL. The read in
* cycle 1 holds BL at the supply until WL is up, then ramps it to ground over 4 ns and back, slow
* enough for the cell to follow, which gives the read current against the bitline voltage.
vsel sel_in 0 {supply}
vcut cut_in 0 pwl(0 0 2n 0 2.1n {supply} 16n {supply} 16.1n 0)
vacc acc_in 0 pwl(0 0 4n 0 4.1n {supply} 14n {supply} 14.1n 0 27n 0 27.1n {supply})
xbuf_sel sel_in 0 0 VDD VDD sel sky130_fd_sc_hd__buf_2
xbuf_cut cut_in 0 0 VDD VDD cut sky130_fd_sc_hd__buf_2
xbuf_acc acc_in 0 0 VDD VDD acc sky130_fd_sc_hd__buf_2
xdriver sel acc cut wl wlc wlb VDD 0 wl_driver

* the cell and the rest of its row, with the row-line wire of shield_array, all written and read alike
xcell bl blb wl wlc wlb VDD 0 shield_cell
xrow1 bl1 VDD wl wlc wlb VDD 0 shield_cell
xrow2 bl2 VDD wl wlc wlb VDD 0 shield_cell
xrow3 bl3 VDD wl wlc wlb VDD 0 shield_cell
xrow4 bl4 VDD wl wlc wlb VDD 0 shield_cell
xrow5 bl5 VDD wl wlc wlb VDD 0 shield_cell
xrow6 bl6 VDD wl wlc wlb VDD 0 shield_cell
xrow7 bl7 VDD wl wlc wlb VDD 0 shield_cell
xrow8 bl8 VDD wl wlc wlb VDD 0 shield_cell
xrow9 bl9 VDD wl wlc wlb VDD 0 shield_cell
xrow10 bl10 VDD wl wlc wlb VDD 0 shield_cell
xrow11 bl11 VDD wl wlc wlb VDD 0 shield_cell
xrow12 bl12 VDD wl wlc wlb VDD 0 shield_cell
xrow13 bl13 VDD wl wlc wlb VDD 0 shield_cell
xrow14 bl14 VDD wl wlc wlb VDD 0 shield_cell
xrow15 bl15 VDD wl wlc wlb VDD 0 shield_cell
cwl wl 0 19f
cwlc wlc 0 19f
cwlb wlb 0 19f

* held bitlines, one for each cell of the row, so that a mismatch run samples all 16 read currents
vbl bl 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl1 bl1 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl2 bl2 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl3 bl3 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl4 bl4 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl5 bl5 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl6 bl6 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl7 bl7 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl8 bl8 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl9 bl9 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl10 bl10 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl11 bl11 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl12 bl12 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl13 bl13 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl14 bl14 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vbl15 bl15 0 pwl(0 {supply} 1n {supply} 1.1n 0 16.5n 0 16.6n {supply} 28.5n {supply} 32.5n 0 36.5n {supply})
vblb blb 0 {supply}

.ic v(xcell.q1)={supply} v(xcell.qb1)=0 v(xcell.q2)={supply} v(xcell.qb2)=0 v(xcell.q3)={supply} v(xcell.qb3)=0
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

.options klu
.tran 5p 37n 0 20p
.save v(wl) v(bl) i(vbl) i(vbl1) i(vbl2) i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10) i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15) v(xcell.q1) v(xcell.qb1) v(xcell.q2) v(xcell.qb2) v(xcell.q3) v(xcell.qb3)
.control
set wr_singlescale
set wr_vecnames
run
wrdata read_current.txt v(wl) v(bl) i(vbl) i(vbl1) i(vbl2) i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10) i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15) v(xcell.q1) v(xcell.qb1) v(xcell.q2) v(xcell.qb2) v(xcell.q3) v(xcell.qb3)
.endc
.end
