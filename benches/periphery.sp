limpet-ram periphery: control, row decoder, sense timing, column mux and write drivers at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/sense_timing.spice
.include $ROOT/cells/column_mux.spice
.include $ROOT/cells/write_driver.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/shield_cell.spice

.param vdd=1.8
.options klu

* supply
vsupply vdd 0 {vdd}

* clock, 40 MHz, high in the first half of each cycle
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 17.5n {vdd} 17.6n 0 30n 0 30.1n {vdd} 42.5n {vdd} 42.6n 0 55n 0 55.1n {vdd} 67.5n {vdd} 67.6n 0 80n 0 80.1n {vdd} 92.5n {vdd} 92.6n 0 105n 0 105.1n {vdd} 117.5n {vdd} 117.6n 0 130n 0 130.1n {vdd} 142.5n {vdd} 142.6n 0 155n 0 155.1n {vdd} 167.5n {vdd} 167.6n 0)
xclk_buf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Cycle 0 is a calibration dummy read with READY low, 1 writes row 9 column 1, 2 reads it,
* 3 writes row 9 column 2 with bits 1 and 3 masked, 4 restores row 6, 5 reads row 3 column 3
* right after the restore, and 6 is idle.

* CPU inputs, changed 2 ns after the falling edge
vcs cs_src 0 pwl(0 {vdd} 94.5n {vdd} 94.6n 0 119.5n 0 119.6n {vdd} 144.5n {vdd} 144.6n 0)
xcs_buf cs_src 0 0 vdd vdd cs sky130_fd_sc_hd__buf_2
vready ready_src 0 pwl(0 0 19.5n 0 19.6n {vdd})
xready_buf ready_src 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 69.5n 0 69.6n {vdd} 119.5n {vdd} 119.6n 0 144.5n 0 144.6n {vdd})
xwe_buf we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
va5 a5_src 0 pwl(0 {vdd} 94.5n {vdd} 94.6n 0 144.5n 0 144.6n {vdd})
xa5_buf a5_src 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
va4 a4_src 0 pwl(0 0)
xa4_buf a4_src 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
va3 a3_src 0 pwl(0 0 94.5n 0 94.6n {vdd} 144.5n {vdd} 144.6n 0)
xa3_buf a3_src 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
va2 a2_src 0 pwl(0 {vdd})
xa2_buf a2_src 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0 0 69.5n 0 69.6n {vdd} 144.5n {vdd} 144.6n 0)
xa1_buf a1_src 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0 {vdd} 69.5n {vdd} 69.6n 0 94.5n 0 94.6n {vdd})
xa0_buf a0_src 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 94.5n 0 94.6n {vdd} 119.5n {vdd} 119.6n 0)
xd3_buf d3_src 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0 69.5n 0 69.6n {vdd} 119.5n {vdd} 119.6n 0)
xd2_buf d2_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 94.5n 0 94.6n {vdd} 119.5n {vdd} 119.6n 0)
xd1_buf d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0 69.5n 0 69.6n {vdd} 119.5n {vdd} 119.6n 0)
xd0_buf d0_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
vm3 m3_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 94.5n 0 94.6n {vdd} 119.5n {vdd} 119.6n 0 144.5n 0 144.6n {vdd})
xm3_buf m3_src 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2
vm2 m2_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 69.5n 0 69.6n {vdd} 119.5n {vdd} 119.6n 0 144.5n 0 144.6n {vdd})
xm2_buf m2_src 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
vm1 m1_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 94.5n 0 94.6n {vdd} 119.5n {vdd} 119.6n 0 144.5n 0 144.6n {vdd})
xm1_buf m1_src 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
vm0 m0_src 0 pwl(0 {vdd} 44.5n {vdd} 44.6n 0 69.5n 0 69.6n {vdd} 119.5n {vdd} 119.6n 0 144.5n 0 144.6n {vdd})
xm0_buf m0_src 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2

* calibration controller outputs, 1 ns after the rising edge
vcal cal_src 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
xcal_buf cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
vrestore restore_src 0 pwl(0 0 106n 0 106.1n {vdd} 131n {vdd} 131.1n 0)
xrestore_buf restore_src 0 0 vdd vdd restore sky130_fd_sc_hd__buf_2
vrow3 row3_src 0 pwl(0 0)
xrow3_buf row3_src 0 0 vdd vdd row3 sky130_fd_sc_hd__buf_2
vrow2 row2_src 0 pwl(0 0 106n 0 106.1n {vdd} 131n {vdd} 131.1n 0)
xrow2_buf row2_src 0 0 vdd vdd row2 sky130_fd_sc_hd__buf_2
vrow1 row1_src 0 pwl(0 0 106n 0 106.1n {vdd} 131n {vdd} 131.1n 0)
xrow1_buf row1_src 0 0 vdd vdd row1 sky130_fd_sc_hd__buf_2
vrow0 row0_src 0 pwl(0 0)
xrow0_buf row0_src 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2

* control
xcontrol clk cs ready we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 m3 m2 m1 m0 cal restore row3 row2 row1 row0
+ pre_n wl_en acc cut sense ra3 ra2 ra1 ra0 csel0 csel1 csel2 csel3 cseln0 cseln1 cseln2 cseln3
+ wen3 wen2 wen1 wen0 dw3 dw2 dw1 dw0 vdd 0 control

* row decoder, three word-line drivers with 16 cells and wire on each line (40 fF),
* a wl_driver input (10 fF) on every other SEL
xdecoder ra3 ra2 ra1 ra0 wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 row_decoder
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
xrow3 sel3 acc cut wl3 wlc3 wlb3 vdd 0 wl_driver
cwl3 wl3 0 40f
cwlc3 wlc3 0 40f
cwlb3 wlb3 0 40f
csel4 sel4 0 10f
csel5 sel5 0 10f
xrow6 sel6 acc cut wl6 wlc6 wlb6 vdd 0 wl_driver
cwl6 wl6 0 40f
cwlc6 wlc6 0 40f
cwlb6 wlb6 0 40f
csel7 sel7 0 10f
csel8 sel8 0 10f
xrow9 sel9 acc cut wl9 wlc9 wlb9 vdd 0 wl_driver
cwl9 wl9 0 40f
cwlc9 wlc9 0 40f
cwlb9 wlb9 0 40f
csel10 sel10 0 10f
csel11 sel11 0 10f
csel12 sel12 0 10f
csel13 sel13 0 10f
csel14 sel14 0 10f
csel15 sel15 0 10f

* sense enable into four sense amplifiers
xtiming sense sae vdd 0 sense_timing
csae0 sae 0 5f
csae1 sae 0 5f
csae2 sae 0 5f
csae3 sae 0 5f

* columns: bitlines of 16 cells and wire (22 fF), precharge, mux slice
xpre0 bl0 blb0 pre_n vdd precharge
xmux0 bl0 blb0 dl0 dlb0 csel0 cseln0 vdd 0 column_mux
cbl0 bl0 0 22f
cblb0 blb0 0 22f
xpre1 bl1 blb1 pre_n vdd precharge
xmux1 bl1 blb1 dl0 dlb0 csel1 cseln1 vdd 0 column_mux
cbl1 bl1 0 22f
cblb1 blb1 0 22f
xpre2 bl2 blb2 pre_n vdd precharge
xmux2 bl2 blb2 dl0 dlb0 csel2 cseln2 vdd 0 column_mux
cbl2 bl2 0 22f
cblb2 blb2 0 22f
xpre3 bl3 blb3 pre_n vdd precharge
xmux3 bl3 blb3 dl0 dlb0 csel3 cseln3 vdd 0 column_mux
cbl3 bl3 0 22f
cblb3 blb3 0 22f
xpre4 bl4 blb4 pre_n vdd precharge
xmux4 bl4 blb4 dl1 dlb1 csel0 cseln0 vdd 0 column_mux
cbl4 bl4 0 22f
cblb4 blb4 0 22f
xpre5 bl5 blb5 pre_n vdd precharge
xmux5 bl5 blb5 dl1 dlb1 csel1 cseln1 vdd 0 column_mux
cbl5 bl5 0 22f
cblb5 blb5 0 22f
xpre6 bl6 blb6 pre_n vdd precharge
xmux6 bl6 blb6 dl1 dlb1 csel2 cseln2 vdd 0 column_mux
cbl6 bl6 0 22f
cblb6 blb6 0 22f
xpre7 bl7 blb7 pre_n vdd precharge
xmux7 bl7 blb7 dl1 dlb1 csel3 cseln3 vdd 0 column_mux
cbl7 bl7 0 22f
cblb7 blb7 0 22f
xpre8 bl8 blb8 pre_n vdd precharge
xmux8 bl8 blb8 dl2 dlb2 csel0 cseln0 vdd 0 column_mux
cbl8 bl8 0 22f
cblb8 blb8 0 22f
xpre9 bl9 blb9 pre_n vdd precharge
xmux9 bl9 blb9 dl2 dlb2 csel1 cseln1 vdd 0 column_mux
cbl9 bl9 0 22f
cblb9 blb9 0 22f
xpre10 bl10 blb10 pre_n vdd precharge
xmux10 bl10 blb10 dl2 dlb2 csel2 cseln2 vdd 0 column_mux
cbl10 bl10 0 22f
cblb10 blb10 0 22f
xpre11 bl11 blb11 pre_n vdd precharge
xmux11 bl11 blb11 dl2 dlb2 csel3 cseln3 vdd 0 column_mux
cbl11 bl11 0 22f
cblb11 blb11 0 22f
xpre12 bl12 blb12 pre_n vdd precharge
xmux12 bl12 blb12 dl3 dlb3 csel0 cseln0 vdd 0 column_mux
cbl12 bl12 0 22f
cblb12 blb12 0 22f
xpre13 bl13 blb13 pre_n vdd precharge
xmux13 bl13 blb13 dl3 dlb3 csel1 cseln1 vdd 0 column_mux
cbl13 bl13 0 22f
cblb13 blb13 0 22f
xpre14 bl14 blb14 pre_n vdd precharge
xmux14 bl14 blb14 dl3 dlb3 csel2 cseln2 vdd 0 column_mux
cbl14 bl14 0 22f
cblb14 blb14 0 22f
xpre15 bl15 blb15 pre_n vdd precharge
xmux15 bl15 blb15 dl3 dlb3 csel3 cseln3 vdd 0 column_mux
cbl15 bl15 0 22f
cblb15 blb15 0 22f

* cells of row 9 in columns 1, 2 (bit 0) and 5, 6 (bit 1)
xcell1 bl1 blb1 wl9 wlc9 wlb9 vdd 0 shield_cell
xcell2 bl2 blb2 wl9 wlc9 wlb9 vdd 0 shield_cell
xcell5 bl5 blb5 wl9 wlc9 wlb9 vdd 0 shield_cell
xcell6 bl6 blb6 wl9 wlc9 wlb9 vdd 0 shield_cell
.ic v(xcell1.q1)={vdd} v(xcell1.q2)={vdd} v(xcell1.q3)={vdd} v(xcell1.qb1)=0 v(xcell1.qb2)=0 v(xcell1.qb3)=0
.ic v(xcell2.q1)=0 v(xcell2.q2)=0 v(xcell2.q3)=0 v(xcell2.qb1)={vdd} v(xcell2.qb2)={vdd} v(xcell2.qb3)={vdd}
.ic v(xcell5.q1)=0 v(xcell5.q2)=0 v(xcell5.q3)=0 v(xcell5.qb1)={vdd} v(xcell5.qb2)={vdd} v(xcell5.qb3)={vdd}
.ic v(xcell6.q1)={vdd} v(xcell6.q2)={vdd} v(xcell6.q3)={vdd} v(xcell6.qb1)=0 v(xcell6.qb2)=0 v(xcell6.qb3)=0

* data lines: write driver, sense-amplifier input and wire (10 fF)
xwrite0 dl0 dlb0 dw0 wen0 vdd 0 write_driver
cdl0 dl0 0 10f
cdlb0 dlb0 0 10f
xwrite1 dl1 dlb1 dw1 wen1 vdd 0 write_driver
cdl1 dl1 0 10f
cdlb1 dlb1 0 10f
xwrite2 dl2 dlb2 dw2 wen2 vdd 0 write_driver
cdl2 dl2 0 10f
cdlb2 dlb2 0 10f
xwrite3 dl3 dlb3 dw3 wen3 vdd 0 write_driver
cdl3 dl3 0 10f
cdlb3 dlb3 0 10f

.tran 0.04n 180n
.save v(xdecoder.high0) v(xdecoder.high1) v(xdecoder.low0) v(xdecoder.low2) v(clk) v(pre_n) v(wl_en) v(acc) v(cut) v(sense) v(sae) v(vdd)
.save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.save v(wl3) v(wlc3) v(wlb3) v(wl6) v(wlc6) v(wlb6) v(wl9) v(wlc9) v(wlb9)
.save v(wen0) v(dl0) v(dlb0) v(wen1) v(dl1) v(dlb1) v(wen2) v(dl2) v(dlb2) v(wen3) v(dl3) v(dlb3) v(bl1) v(blb2) v(csel2) v(xcell1.q1) v(xcell1.qb1) v(xcell2.q1) v(xcell2.qb1) v(xcell5.q1) v(xcell5.qb1) v(xcell6.q1) v(xcell6.qb1)

.control
run

* levels
meas tran supply find v(vdd) at=1n
let half = supply/2
let tenth = supply/10
let near_top = supply - 0.02

* read, cycle 2
let clk_to_wl_en_s = -1
meas tran clk_to_wl_en_s trig v(clk) val=$&half rise=1 td=54n targ v(wl_en) val=$&half rise=1 td=54n
let clk_to_wl_en_ns = clk_to_wl_en_s*1e9
echo "clk_to_wl_en_ns = $&clk_to_wl_en_ns"
let clk_to_sel_s = -1
meas tran clk_to_sel_s trig v(clk) val=$&half rise=1 td=54n targ v(sel9) val=$&half rise=1 td=54n
let clk_to_sel_ns = clk_to_sel_s*1e9
echo "clk_to_sel_ns = $&clk_to_sel_ns"
let clk_to_wl_s = -1
meas tran clk_to_wl_s trig v(clk) val=$&half rise=1 td=54n targ v(wl9) val=$&half rise=1 td=54n
let clk_to_wl_ns = clk_to_wl_s*1e9
echo "clk_to_wl_ns = $&clk_to_wl_ns"
let sense_to_sae_s = -1
meas tran sense_to_sae_s trig v(sense) val=$&half rise=1 td=54n targ v(sae) val=$&half rise=1 td=54n
let sense_to_sae_ns = sense_to_sae_s*1e9
echo "sense_to_sae_ns = $&sense_to_sae_ns"
let wl_to_sae_s = -1
meas tran wl_to_sae_s trig v(wl9) val=$&half rise=1 td=54n targ v(sae) val=$&half rise=1 td=54n
let wl_to_sae_ns = wl_to_sae_s*1e9
echo "wl_to_sae_ns = $&wl_to_sae_ns"
let clk_to_pre_n_s = -1
meas tran clk_to_pre_n_s trig v(clk) val=$&half rise=1 td=54n targ v(pre_n) val=$&half rise=1 td=54n
let clk_to_pre_n_ns = clk_to_pre_n_s*1e9
echo "clk_to_pre_n_ns = $&clk_to_pre_n_ns"
let clk_fall_to_wl_s = -1
meas tran clk_fall_to_wl_s trig v(clk) val=$&half fall=1 td=66.5n targ v(wl9) val=$&half fall=1 td=66.5n
let clk_fall_to_wl_ns = clk_fall_to_wl_s*1e9
echo "clk_fall_to_wl_ns = $&clk_fall_to_wl_ns"
let clk_fall_to_sae_s = -1
meas tran clk_fall_to_sae_s trig v(clk) val=$&half fall=1 td=66.5n targ v(sae) val=$&half fall=1 td=66.5n
let clk_fall_to_sae_ns = clk_fall_to_sae_s*1e9
echo "clk_fall_to_sae_ns = $&clk_fall_to_sae_ns"
let clk_fall_to_pre_n_s = -1
meas tran clk_fall_to_pre_n_s trig v(clk) val=$&half fall=1 td=66.5n targ v(pre_n) val=$&half fall=1 td=66.5n
let clk_fall_to_pre_n_ns = clk_fall_to_pre_n_s*1e9
echo "clk_fall_to_pre_n_ns = $&clk_fall_to_pre_n_ns"

* write, cycle 1
let wlc_lead_s = -1
meas tran wlc_lead_s trig v(wlc9) val=$&half rise=1 td=29n targ v(wl9) val=$&half rise=1 td=29n
let wlc_lead_ns = wlc_lead_s*1e9
echo "wlc_lead_ns = $&wlc_lead_ns"
let wlb_lead_s = -1
meas tran wlb_lead_s trig v(wlb9) val=$&half fall=1 td=29n targ v(wl9) val=$&half rise=1 td=29n
let wlb_lead_ns = wlb_lead_s*1e9
echo "wlb_lead_ns = $&wlb_lead_ns"
let wen_to_bl_low_s = -1
meas tran wen_to_bl_low_s trig v(wen0) val=$&half rise=1 td=29n targ v(bl1) val=$&tenth fall=1 td=29n
let wen_to_bl_low_ns = wen_to_bl_low_s*1e9
echo "wen_to_bl_low_ns = $&wen_to_bl_low_ns"
let bl_low_to_wl_s = -1
meas tran bl_low_to_wl_s trig v(bl1) val=$&tenth fall=1 td=29n targ v(wl9) val=$&half rise=1 td=29n
let bl_low_to_wl_ns = bl_low_to_wl_s*1e9
echo "bl_low_to_wl_ns = $&bl_low_to_wl_ns"
let wlc_lag_s = -1
meas tran wlc_lag_s trig v(wl9) val=$&half fall=1 td=41.5n targ v(wlc9) val=$&half fall=1 td=41.5n
let wlc_lag_ns = wlc_lag_s*1e9
echo "wlc_lag_ns = $&wlc_lag_ns"
let wlb_lag_s = -1
meas tran wlb_lag_s trig v(wl9) val=$&half fall=1 td=41.5n targ v(wlb9) val=$&half rise=1 td=41.5n
let wlb_lag_ns = wlb_lag_s*1e9
echo "wlb_lag_ns = $&wlb_lag_ns"
let wlc_to_pre_n_s = -1
meas tran wlc_to_pre_n_s trig v(wlc9) val=$&half fall=1 td=41.5n targ v(pre_n) val=$&half fall=1 td=41.5n
let wlc_to_pre_n_ns = wlc_to_pre_n_s*1e9
echo "wlc_to_pre_n_ns = $&wlc_to_pre_n_ns"
let wen_to_pre_n_s = -1
meas tran wen_to_pre_n_s trig v(wen0) val=$&half fall=1 td=41.5n targ v(pre_n) val=$&half fall=1 td=41.5n
let wen_to_pre_n_ns = wen_to_pre_n_s*1e9
echo "wen_to_pre_n_ns = $&wen_to_pre_n_ns"
let bitline_precharge_s = -1
meas tran bitline_precharge_s trig v(pre_n) val=$&half fall=1 td=41.5n targ v(bl1) val=$&near_top rise=1 td=41.5n
let bitline_precharge_ns = bitline_precharge_s*1e9
echo "bitline_precharge_ns = $&bitline_precharge_ns"
let data_line_precharge_s = -1
meas tran data_line_precharge_s trig v(pre_n) val=$&half fall=1 td=41.5n targ v(dl0) val=$&near_top rise=1 td=41.5n
let data_line_precharge_ns = data_line_precharge_s*1e9
echo "data_line_precharge_ns = $&data_line_precharge_ns"

* masked write, cycle 3
let clk_to_csel_s = -1
meas tran clk_to_csel_s trig v(clk) val=$&half rise=1 td=79n targ v(csel2) val=$&half rise=1 td=79n
let clk_to_csel_ns = clk_to_csel_s*1e9
echo "clk_to_csel_ns = $&clk_to_csel_ns"
let wen_to_blb_low_s = -1
meas tran wen_to_blb_low_s trig v(wen0) val=$&half rise=1 td=79n targ v(blb2) val=$&tenth fall=1 td=79n
let wen_to_blb_low_ns = wen_to_blb_low_s*1e9
echo "wen_to_blb_low_ns = $&wen_to_blb_low_ns"
* masked data lines float: they hold the precharge level until WL opens
let wl_open = 0
meas tran wl_open when v(wl9)=$&half rise=1 td=79n
let masked_data_line_min = 9.99
let probe = -1
meas tran probe min v(dl1) from=80n to=$&wl_open
if probe < masked_data_line_min
  let masked_data_line_min = probe
end
let probe = -1
meas tran probe min v(dlb1) from=80n to=$&wl_open
if probe < masked_data_line_min
  let masked_data_line_min = probe
end
let probe = -1
meas tran probe min v(dl3) from=80n to=$&wl_open
if probe < masked_data_line_min
  let masked_data_line_min = probe
end
let probe = -1
meas tran probe min v(dlb3) from=80n to=$&wl_open
if probe < masked_data_line_min
  let masked_data_line_min = probe
end
echo "masked_data_line_min = $&masked_data_line_min"
let masked_wen_max = -1
let probe = 9.99
meas tran probe max v(wen1) from=80n to=105n
if probe > masked_wen_max
  let masked_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen3) from=80n to=105n
if probe > masked_wen_max
  let masked_wen_max = probe
end
echo "masked_wen_max = $&masked_wen_max"

* restore, cycle 4
let clk_to_sel_restore_s = -1
meas tran clk_to_sel_restore_s trig v(clk) val=$&half rise=1 td=104n targ v(sel6) val=$&half rise=1 td=104n
let clk_to_sel_restore_ns = clk_to_sel_restore_s*1e9
echo "clk_to_sel_restore_ns = $&clk_to_sel_restore_ns"
let restore_wlc_max = -1
let probe = 9.99
meas tran probe max v(wlc6) from=105n to=130n
if probe > restore_wlc_max
  let restore_wlc_max = probe
end
echo "restore_wlc_max = $&restore_wlc_max"
let restore_wl_max = -1
let probe = 9.99
meas tran probe max v(wl6) from=105n to=130n
if probe > restore_wl_max
  let restore_wl_max = probe
end
echo "restore_wl_max = $&restore_wl_max"

* row address settled before WL_EN reaches the final gates, cycles 1 and 5
let address_margin = 9.99
let enable_at = -99
meas tran enable_at when v(wl_en)=$&half rise=1 td=29n
let line_at = 9.99
meas tran line_at when v(xdecoder.high0)=$&half fall=1 td=29n
if enable_at - line_at < address_margin
  let address_margin = enable_at - line_at
end
let line_at = 9.99
meas tran line_at when v(xdecoder.low0)=$&half fall=1 td=29n
if enable_at - line_at < address_margin
  let address_margin = enable_at - line_at
end
let enable_at = -99
meas tran enable_at when v(wl_en)=$&half rise=1 td=129n
let line_at = 9.99
meas tran line_at when v(xdecoder.high1)=$&half fall=1 td=129n
if enable_at - line_at < address_margin
  let address_margin = enable_at - line_at
end
let line_at = 9.99
meas tran line_at when v(xdecoder.low2)=$&half fall=1 td=129n
if enable_at - line_at < address_margin
  let address_margin = enable_at - line_at
end
let address_margin_ns = address_margin*1e9
echo "address_margin_ns = $&address_margin_ns"

* calibration dummy read, cycle 0
let cal_sae_max = -1
let probe = 9.99
meas tran probe max v(sae) from=5n to=30n
if probe > cal_sae_max
  let cal_sae_max = probe
end
echo "cal_sae_max = $&cal_sae_max"
let cal_wl_en_max = -1
let probe = 9.99
meas tran probe max v(wl_en) from=5n to=30n
if probe > cal_wl_en_max
  let cal_wl_en_max = probe
end
echo "cal_wl_en_max = $&cal_wl_en_max"

* cells: write time, read split at SAE, final values
let write_0_flip_s = -1
meas tran write_0_flip_s trig v(wl9) val=$&half rise=1 td=29n targ v(xcell1.q1) val=$&half fall=1 td=29n
let write_0_flip_ns = write_0_flip_s*1e9
echo "write_0_flip_ns = $&write_0_flip_ns"
let write_1_flip_s = -1
meas tran write_1_flip_s trig v(wl9) val=$&half rise=1 td=29n targ v(xcell5.q1) val=$&half rise=1 td=29n
let write_1_flip_ns = write_1_flip_s*1e9
echo "write_1_flip_ns = $&write_1_flip_ns"
let read_split = -1
let dl_at = 9.99
let dlb_at = -9.99
meas tran dl_at find v(dl0) when v(sae)=$&half rise=1 td=54n
meas tran dlb_at find v(dlb0) when v(sae)=$&half rise=1 td=54n
let read_split = (dlb_at - dl_at)*1000
echo "read_split_mv = $&read_split"
let cell_errors = 0
let level = -99
meas tran level find v(xcell1.q1) at=54.5n
if level > 0.2*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell5.q1) at=54.5n
if level < 0.8*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell2.q1) at=54.5n
if level > 0.2*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell6.q1) at=54.5n
if level < 0.8*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell1.q1) at=179.5n
if level > 0.2*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell5.q1) at=179.5n
if level < 0.8*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell2.q1) at=179.5n
if level < 0.8*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
let level = -99
meas tran level find v(xcell6.q1) at=179.5n
if level < 0.8*supply
  let cell_errors = cell_errors + 1
end
if level < -9
  let cell_errors = cell_errors + 100
end
echo "cell_errors = $&cell_errors"

* strays
let read_wlc_max = -1
let probe = 9.99
meas tran probe max v(wlc9) from=55n to=80n
if probe > read_wlc_max
  let read_wlc_max = probe
end
let probe = 9.99
meas tran probe max v(wlc9) from=130n to=155n
if probe > read_wlc_max
  let read_wlc_max = probe
end
let probe = 9.99
meas tran probe max v(wlc3) from=55n to=80n
if probe > read_wlc_max
  let read_wlc_max = probe
end
let probe = 9.99
meas tran probe max v(wlc3) from=130n to=155n
if probe > read_wlc_max
  let read_wlc_max = probe
end
echo "read_wlc_max = $&read_wlc_max"
let read_wen_max = -1
let probe = 9.99
meas tran probe max v(wen0) from=55n to=80n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen0) from=130n to=155n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen1) from=55n to=80n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen1) from=130n to=155n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen2) from=55n to=80n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen2) from=130n to=155n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen3) from=55n to=80n
if probe > read_wen_max
  let read_wen_max = probe
end
let probe = 9.99
meas tran probe max v(wen3) from=130n to=155n
if probe > read_wen_max
  let read_wen_max = probe
end
echo "read_wen_max = $&read_wen_max"
let write_sense_max = -1
let probe = 9.99
meas tran probe max v(sense) from=30n to=55n
if probe > write_sense_max
  let write_sense_max = probe
end
let probe = 9.99
meas tran probe max v(sense) from=80n to=105n
if probe > write_sense_max
  let write_sense_max = probe
end
echo "write_sense_max = $&write_sense_max"
let idle_wl_en_max = -1
let probe = 9.99
meas tran probe max v(wl_en) from=157n to=180n
if probe > idle_wl_en_max
  let idle_wl_en_max = probe
end
echo "idle_wl_en_max = $&idle_wl_en_max"
let stray_sel_max = -1
let probe = 9.99
meas tran probe max v(sel0) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel1) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel2) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel4) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel5) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel7) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel8) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel10) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel11) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel12) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel13) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel14) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
let probe = 9.99
meas tran probe max v(sel15) from=0n to=180n
if probe > stray_sel_max
  let stray_sel_max = probe
end
echo "stray_sel_max = $&stray_sel_max"
let stray_sel9_max = -1
let probe = 9.99
meas tran probe max v(sel9) from=5n to=30n
if probe > stray_sel9_max
  let stray_sel9_max = probe
end
let probe = 9.99
meas tran probe max v(sel9) from=105n to=180n
if probe > stray_sel9_max
  let stray_sel9_max = probe
end
echo "stray_sel9_max = $&stray_sel9_max"
let stray_sel6_max = -1
let probe = 9.99
meas tran probe max v(sel6) from=0n to=105n
if probe > stray_sel6_max
  let stray_sel6_max = probe
end
let probe = 9.99
meas tran probe max v(sel6) from=130n to=180n
if probe > stray_sel6_max
  let stray_sel6_max = probe
end
echo "stray_sel6_max = $&stray_sel6_max"
let stray_sel3_max = -1
let probe = 9.99
meas tran probe max v(sel3) from=0n to=130n
if probe > stray_sel3_max
  let stray_sel3_max = probe
end
let probe = 9.99
meas tran probe max v(sel3) from=155n to=180n
if probe > stray_sel3_max
  let stray_sel3_max = probe
end
echo "stray_sel3_max = $&stray_sel3_max"
.endc

.end
