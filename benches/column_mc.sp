limpet-ram column_mc: the critical column under mismatch, with the macro's control, WL driver and sense timing

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.5
.include $ROOT/cells/shield_column.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/column.inc
.model bench_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column.vvp"]

* the cell judged is row 15 (and 14) of column 0, bit 0 of word address row.0
.ic v(xcolumn.xcell15.q1)=0 v(xcolumn.xcell15.qb1)={vdd} v(xcolumn.xcell15.q2)=0 v(xcolumn.xcell15.qb2)={vdd}
.ic v(xcolumn.xcell14.q1)=0 v(xcolumn.xcell14.qb1)={vdd} v(xcolumn.xcell14.q2)=0 v(xcolumn.xcell14.qb2)={vdd}

* The operating point of the whole array takes many minutes, so the run starts from the initial
* conditions instead. The cell nodes are judged, so the floating secondaries need a gmin below their
* leakage.
.options klu gmin=1e-15
.tran 0.25n 560n uic
.save v(CLK) v(SAE) v(BL0) v(BLB0) v(WL15) v(WL14) v(DONE) v(xcolumn.xcell15.q1) v(xcolumn.xcell14.q1) v(E0) v(E1) v(E2) v(E3) v(E4) v(E5) v(E6) v(E7)

* reads checked by the bench processor (bit 0 only)
.meas tran read_bit0 find v(E0) at=550n
.meas tran read_bit1 find v(E1) at=550n
.meas tran read_bit2 find v(E2) at=550n
.meas tran read_bit3 find v(E3) at=550n
.meas tran read_bit4 find v(E4) at=550n
.meas tran read_bit5 find v(E5) at=550n
.meas tran read_bit6 find v(E6) at=550n
.meas tran read_bit7 find v(E7) at=550n
.meas tran done_level find v(DONE) at=550n
.meas tran read_failures param='(read_bit0 > vdd/2) * 1 + (read_bit1 > vdd/2) * 2 + (read_bit2 > vdd/2) * 4 + (read_bit3 > vdd/2) * 8 + (read_bit4 > vdd/2) * 16 + (read_bit5 > vdd/2) * 32 + (read_bit6 > vdd/2) * 64 + (read_bit7 > vdd/2) * 128 + (done_level < vdd/2) * 64'

* writes and half-selects judged on the cell, just before the edge after each write
.meas tran write_one find v(xcolumn.xcell15.q1) at=254n
.meas tran half_one find v(xcolumn.xcell15.q1) at=304n
.meas tran write_zero find v(xcolumn.xcell15.q1) at=354n
.meas tran half_zero find v(xcolumn.xcell15.q1) at=404n
.meas tran write_row14 find v(xcolumn.xcell14.q1) at=454n
.meas tran write_failures param='(write_one < vdd/2) + (write_zero > vdd/2) + (write_row14 < vdd/2)'
.meas tran half_select_failures param='(half_one < vdd/2) + (half_zero > vdd/2)'
.meas tran failures param='read_failures + write_failures + half_select_failures'

* bitline differential at SAE in each read, and the delay from WL to SAE
.meas tran t_sae1 when v(SAE)='vdd/2' rise=1 td=255n
.meas tran bl_diff1 find v(BL0,BLB0) at=t_sae1
.meas tran t_sae2 when v(SAE)='vdd/2' rise=1 td=305n
.meas tran bl_diff2 find v(BL0,BLB0) at=t_sae2
.meas tran t_sae3 when v(SAE)='vdd/2' rise=1 td=355n
.meas tran bl_diff3 find v(BL0,BLB0) at=t_sae3
.meas tran t_sae4 when v(SAE)='vdd/2' rise=1 td=405n
.meas tran bl_diff4 find v(BL0,BLB0) at=t_sae4
.meas tran t_sae5 when v(SAE)='vdd/2' rise=1 td=455n
.meas tran bl_diff5 find v(BL0,BLB0) at=t_sae5
.meas tran t_sae6 when v(SAE)='vdd/2' rise=1 td=480n
.meas tran bl_diff6 find v(BL0,BLB0) at=t_sae6
.meas tran bl_diff_min_mv param='min(min(min(min(min(abs(bl_diff1), abs(bl_diff2)), abs(bl_diff3)), abs(bl_diff4)), abs(bl_diff5)), abs(bl_diff6)) * 1000'
.meas tran wl_to_sae_s trig v(WL15) val='vdd/2' rise=1 td=255n targ v(SAE) val='vdd/2' rise=1 td=255n
.meas tran wl_to_sae_ns param='wl_to_sae_s * 1e9'

.end
