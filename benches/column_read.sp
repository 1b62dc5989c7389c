limpet-ram column_read: three reads of the far cells of the critical column through the periphery
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/cells/shield_cell.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/column_mux.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/output_latch.spice
.include $ROOT/cells/sense_timing.spice

.param vdd=1.8
.option gmin=1e-15 klu

vdd VDD 0 {vdd}
vss VSS 0 0

* Reads of row 14 (holding 1), row 15 (holding 0) and row 14 again, one a 12.5 ns slot.
* Row select rises with WL_EN, which also starts the macro's sense delay line, so the
* decoder's delay is left out and WL comes a little early against SAE.
vpre pre_in 0 pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0 14.5n 0 14.6n {vdd} 21.5n {vdd} 21.6n 0 27n 0 27.1n {vdd} 34n {vdd} 34.1n 0)
ven en_in 0 pwl(0 0 2.2n 0 2.3n {vdd} 8.6n {vdd} 8.7n 0 14.7n 0 14.8n {vdd} 21.1n {vdd} 21.2n 0 27.2n 0 27.3n {vdd} 33.6n {vdd} 33.7n 0)
vsel14 sel14_in 0 pwl(0 0 2.2n 0 2.3n {vdd} 8.6n {vdd} 8.7n 0 27.2n 0 27.3n {vdd} 33.6n {vdd} 33.7n 0)
vsel15 sel15_in 0 pwl(0 0 14.7n 0 14.8n {vdd} 21.1n {vdd} 21.2n 0)
xbuf_pre pre_in VSS VSS VDD VDD pre_n sky130_fd_sc_hd__buf_8
xbuf_en en_in VSS VSS VDD VDD wl_en sky130_fd_sc_hd__buf_4
xbuf_sel14 sel14_in VSS VSS VDD VDD sel14 sky130_fd_sc_hd__buf_2
xbuf_sel15 sel15_in VSS VSS VDD VDD sel15 sky130_fd_sc_hd__buf_2

* row drivers of the two rows read, loaded with the other 15 cells of each row line
xdriver14 sel14 wl_en VSS WL14 WLC14 WLB14 VDD VSS wl_driver
xdriver15 sel15 wl_en VSS WL15 WLC15 WLB15 VDD VSS wl_driver
cwl14 WL14 VSS 25f
cwlc14 WLC14 VSS 25f
cwlb14 WLB14 VSS 25f
cwl15 WL15 VSS 25f
cwlc15 WLC15 VSS 25f
cwlb15 WLB15 VSS 25f

* the extracted column, every other row in hold
xcolumn BL BLB
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WL14 WL15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WLC14 WLC15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WLB14 WLB15
+ VDD VSS shield_column

* precharge and the mux group of data line 0, the other three bitlines as loads
xpre BL BLB pre_n VDD precharge
xmux BL BLB DL DLB VDD VSS VDD VSS column_mux
xpre1 bl1 blb1 pre_n VDD precharge
xpre2 bl2 blb2 pre_n VDD precharge
xpre3 bl3 blb3 pre_n VDD precharge
xmux1 bl1 blb1 DL DLB VSS VDD VDD VSS column_mux
xmux2 bl2 blb2 DL DLB VSS VDD VDD VSS column_mux
xmux3 bl3 blb3 DL DLB VSS VDD VDD VSS column_mux
cbl1 bl1 VSS 25f
cblb1 blb1 VSS 25f
cbl2 bl2 VSS 25f
cblb2 blb2 VSS 25f
cbl3 bl3 VSS 25f
cblb3 blb3 VSS 25f

* sense delay line, untrimmed amplifier and output latch; SAE also loads three more amplifiers
xtiming wl_en SAE VDD VSS sense_timing
xsense DL DLB SAE OUT OUT_N VSS VSS VSS VSS VSS VDD VSS sense_amp
csae SAE VSS 15f
xlatch OUT OUT_N Q VDD VSS output_latch
xload Q VSS VSS VDD VDD q_load sky130_fd_sc_hd__inv_1

* Stored values, with the secondary levels that a write leaves. Q starts at 0, so the first
* read must move it.
.ic v(xcolumn.xcell14.q1)={vdd} v(xcolumn.xcell14.qb1)=0 v(xcolumn.xcell14.q2)={0.7*vdd} v(xcolumn.xcell14.qb2)={0.3*vdd}
.ic v(xcolumn.xcell15.q1)=0 v(xcolumn.xcell15.qb1)={vdd} v(xcolumn.xcell15.q2)={0.3*vdd} v(xcolumn.xcell15.qb2)={0.7*vdd}
.ic v(xlatch.state)=0

.save v(VDD) v(BL) v(BLB) v(SAE) v(Q) v(WL14) v(WL15)
+ v(xcolumn.xcell14.q1) v(xcolumn.xcell14.qb1) v(xcolumn.xcell15.q1) v(xcolumn.xcell15.qb1)

.tran 20p 40n

.control
run
let last = length(time) - 1
let supply = v(vdd)[last]
let complete = time[last] gt 39.9e-9
let half = supply/2

* Q after each read, and the bitline differential as SAE rises
let bl_blb = v(bl) - v(blb)
meas tran q_read1 find v(q) at=12n
meas tran q_read2 find v(q) at=24.5n
meas tran q_read3 find v(q) at=37n
meas tran diff1 find bl_blb when v(sae)=$&half rise=1
meas tran diff2 find bl_blb when v(sae)=$&half rise=2
meas tran diff3 find bl_blb when v(sae)=$&half rise=3
meas tran wl_to_sae_s trig v(wl14) val=$&half rise=1 targ v(sae) val=$&half rise=1

* Each check is a flag that is 1 only when it holds, so a measure that failed counts as an error.
let passed = 0
let passed = passed + (q_read1 gt 0.75*supply)
let passed = passed + (q_read2 lt 0.25*supply)
let passed = passed + (q_read3 gt 0.75*supply)
let passed = passed + ((v(xcolumn.xcell14.q1)[last] gt 0.75*supply) & (v(xcolumn.xcell14.qb1)[last] lt 0.25*supply))
let passed = passed + ((v(xcolumn.xcell15.q1)[last] lt 0.25*supply) & (v(xcolumn.xcell15.qb1)[last] gt 0.75*supply))
let errors = 5 - passed
let smallest = abs(diff1)
let smallest = (smallest + abs(diff2) - abs(smallest - abs(diff2)))/2
let smallest = (smallest + abs(diff3) - abs(smallest - abs(diff3)))/2
let bl_diff_mv = smallest*1000
let wl_to_sae_ns = wl_to_sae_s*1e9

if complete
  echo "errors = $&errors"
  echo "bl_diff_mv = $&bl_diff_mv"
  echo "wl_to_sae_ns = $&wl_to_sae_ns"
else
  echo transient stopped early, no figures
end
.endc
.end
