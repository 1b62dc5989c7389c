limpet-ram column_mc: the critical column under mismatch, with the macro's control, WL driver and sense timing

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.5
.include $ROOT/cells/shield_column.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/column.inc
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_4096.vvp"]

* the cells judged are rows 15 and 14 of column 0, bit 0 of words row.0
.ic v(xcolumn.xcell15.q1)=0 v(xcolumn.xcell15.qb1)={vdd} v(xcolumn.xcell15.q2)=0 v(xcolumn.xcell15.qb2)={vdd}
.ic v(xcolumn.xcell14.q1)=0 v(xcolumn.xcell14.qb1)={vdd} v(xcolumn.xcell14.q2)=0 v(xcolumn.xcell14.qb2)={vdd}

* The operating point of the whole array takes many minutes, so the run starts from the initial conditions
* instead (uic in the generated tran line). The cell nodes are judged, so the floating secondaries need a gmin
* below their leakage.
.options klu gmin=1e-15
.save v(CLK) v(xdut.sae) v(BL0) v(BLB0) v(WL15) v(WL14) v(Q0)

* Calibration, then each write of the cell is read in the next cycle, with writes to the other words of row
* 15 between them, so the cell is half-selected holding either value. The stimulus checks Q0 after every read
* and the cell after every write.
.include $ROOT/build/stimulus/column.inc
.meas tran failures param='read_errors + cell_errors'

* bitline differential at SAE in each read, and the delay from WL to SAE
.meas tran bl_diff1 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=255n
.meas tran bl_diff2 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=305n
.meas tran bl_diff3 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=355n
.meas tran bl_diff4 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=405n
.meas tran bl_diff5 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=455n
.meas tran bl_diff6 find v(BL0,BLB0) when v(xdut.sae)='vdd/2' rise=1 td=480n
.meas tran bl_diff_min_mv param='min(min(min(min(min(abs(bl_diff1), abs(bl_diff2)), abs(bl_diff3)), abs(bl_diff4)), abs(bl_diff5)), abs(bl_diff6)) * 1000'
.meas tran wl_to_sae_s trig v(WL15) val='vdd/2' rise=1 td=255n targ v(xdut.sae) val='vdd/2' rise=1 td=255n
.meas tran wl_to_sae_ns param='wl_to_sae_s * 1e9'

.end
