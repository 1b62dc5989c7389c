limpet-ram macro_function: calibration, checkerboard, inverse and masked writes on every row

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sram256.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/cells/shield_array.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/ic/macro_ic.inc
.model bench_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_function.vvp"]

* The operating point of the whole array takes many minutes, so the run starts from the initial
* conditions instead. The cell nodes are judged, so the floating secondaries need a gmin below their
* leakage.
.options klu gmin=1e-15
.tran 0.25n 2100n uic
.save v(xdut.xarray.xcolumn0.xcell5.q1) v(xdut.xarray.xcolumn1.xcell5.q1) v(xdut.xarray.xcolumn2.xcell5.q1) v(xdut.xarray.xcolumn3.xcell5.q1) v(xdut.xarray.xcolumn4.xcell5.q1) v(xdut.xarray.xcolumn5.xcell5.q1) v(xdut.xarray.xcolumn6.xcell5.q1) v(xdut.xarray.xcolumn7.xcell5.q1) v(xdut.xarray.xcolumn8.xcell5.q1) v(xdut.xarray.xcolumn9.xcell5.q1) v(xdut.xarray.xcolumn10.xcell5.q1) v(xdut.xarray.xcolumn11.xcell5.q1) v(xdut.xarray.xcolumn12.xcell5.q1) v(xdut.xarray.xcolumn13.xcell5.q1) v(xdut.xarray.xcolumn14.xcell5.q1) v(xdut.xarray.xcolumn15.xcell5.q1) v(xdut.xarray.xcolumn0.xcell10.q1) v(xdut.xarray.xcolumn1.xcell10.q1) v(xdut.xarray.xcolumn2.xcell10.q1) v(xdut.xarray.xcolumn3.xcell10.q1) v(xdut.xarray.xcolumn4.xcell10.q1) v(xdut.xarray.xcolumn5.xcell10.q1) v(xdut.xarray.xcolumn6.xcell10.q1) v(xdut.xarray.xcolumn7.xcell10.q1) v(xdut.xarray.xcolumn8.xcell10.q1) v(xdut.xarray.xcolumn9.xcell10.q1) v(xdut.xarray.xcolumn10.xcell10.q1) v(xdut.xarray.xcolumn11.xcell10.q1) v(xdut.xarray.xcolumn12.xcell10.q1) v(xdut.xarray.xcolumn13.xcell10.q1) v(xdut.xarray.xcolumn14.xcell10.q1) v(xdut.xarray.xcolumn15.xcell10.q1)
.save v(CLK) v(MARK) v(DONE) v(E7) v(E6) v(E5) v(E4) v(E3) v(E2) v(E1) v(E0)

* reads checked by the bench processor
.meas tran read_bit0 find v(E0) at=2090n
.meas tran read_bit1 find v(E1) at=2090n
.meas tran read_bit2 find v(E2) at=2090n
.meas tran read_bit3 find v(E3) at=2090n
.meas tran read_bit4 find v(E4) at=2090n
.meas tran read_bit5 find v(E5) at=2090n
.meas tran read_bit6 find v(E6) at=2090n
.meas tran read_bit7 find v(E7) at=2090n
.meas tran done_level find v(DONE) at=2090n
.meas tran read_errors param='(read_bit0 > vdd/2) * 1 + (read_bit1 > vdd/2) * 2 + (read_bit2 > vdd/2) * 4 + (read_bit3 > vdd/2) * 8 + (read_bit4 > vdd/2) * 16 + (read_bit5 > vdd/2) * 32 + (read_bit6 > vdd/2) * 64 + (read_bit7 > vdd/2) * 128'
.meas tran unfinished param='(done_level < vdd/2) * 64'

* masked write of word 5.1 with 1010 under mask 0101, then of word 10.2 with 0101 under mask 0101
.meas tran t_mask1 when v(MARK)='vdd/2' fall=1
.meas tran t_mask2 when v(MARK)='vdd/2' fall=2
.meas tran row5_col0 find v(xdut.xarray.xcolumn0.xcell5.q1) at=t_mask1
.meas tran row5_col1 find v(xdut.xarray.xcolumn1.xcell5.q1) at=t_mask1
.meas tran row5_col2 find v(xdut.xarray.xcolumn2.xcell5.q1) at=t_mask1
.meas tran row5_col3 find v(xdut.xarray.xcolumn3.xcell5.q1) at=t_mask1
.meas tran row5_col4 find v(xdut.xarray.xcolumn4.xcell5.q1) at=t_mask1
.meas tran row5_col5 find v(xdut.xarray.xcolumn5.xcell5.q1) at=t_mask1
.meas tran row5_col6 find v(xdut.xarray.xcolumn6.xcell5.q1) at=t_mask1
.meas tran row5_col7 find v(xdut.xarray.xcolumn7.xcell5.q1) at=t_mask1
.meas tran row5_col8 find v(xdut.xarray.xcolumn8.xcell5.q1) at=t_mask1
.meas tran row5_col9 find v(xdut.xarray.xcolumn9.xcell5.q1) at=t_mask1
.meas tran row5_col10 find v(xdut.xarray.xcolumn10.xcell5.q1) at=t_mask1
.meas tran row5_col11 find v(xdut.xarray.xcolumn11.xcell5.q1) at=t_mask1
.meas tran row5_col12 find v(xdut.xarray.xcolumn12.xcell5.q1) at=t_mask1
.meas tran row5_col13 find v(xdut.xarray.xcolumn13.xcell5.q1) at=t_mask1
.meas tran row5_col14 find v(xdut.xarray.xcolumn14.xcell5.q1) at=t_mask1
.meas tran row5_col15 find v(xdut.xarray.xcolumn15.xcell5.q1) at=t_mask1
.meas tran row10_col0 find v(xdut.xarray.xcolumn0.xcell10.q1) at=t_mask2
.meas tran row10_col1 find v(xdut.xarray.xcolumn1.xcell10.q1) at=t_mask2
.meas tran row10_col2 find v(xdut.xarray.xcolumn2.xcell10.q1) at=t_mask2
.meas tran row10_col3 find v(xdut.xarray.xcolumn3.xcell10.q1) at=t_mask2
.meas tran row10_col4 find v(xdut.xarray.xcolumn4.xcell10.q1) at=t_mask2
.meas tran row10_col5 find v(xdut.xarray.xcolumn5.xcell10.q1) at=t_mask2
.meas tran row10_col6 find v(xdut.xarray.xcolumn6.xcell10.q1) at=t_mask2
.meas tran row10_col7 find v(xdut.xarray.xcolumn7.xcell10.q1) at=t_mask2
.meas tran row10_col8 find v(xdut.xarray.xcolumn8.xcell10.q1) at=t_mask2
.meas tran row10_col9 find v(xdut.xarray.xcolumn9.xcell10.q1) at=t_mask2
.meas tran row10_col10 find v(xdut.xarray.xcolumn10.xcell10.q1) at=t_mask2
.meas tran row10_col11 find v(xdut.xarray.xcolumn11.xcell10.q1) at=t_mask2
.meas tran row10_col12 find v(xdut.xarray.xcolumn12.xcell10.q1) at=t_mask2
.meas tran row10_col13 find v(xdut.xarray.xcolumn13.xcell10.q1) at=t_mask2
.meas tran row10_col14 find v(xdut.xarray.xcolumn14.xcell10.q1) at=t_mask2
.meas tran row10_col15 find v(xdut.xarray.xcolumn15.xcell10.q1) at=t_mask2
.meas tran row5_errors param='(row5_col0 > vdd/2) + (row5_col1 > vdd/2) + (row5_col2 > vdd/2) + (row5_col3 > vdd/2) + (row5_col4 > vdd/2) + (row5_col5 > vdd/2) + (row5_col6 > vdd/2) + (row5_col7 > vdd/2) + (row5_col8 > vdd/2) + (row5_col9 > vdd/2) + (row5_col10 > vdd/2) + (row5_col11 > vdd/2) + (row5_col12 > vdd/2) + (row5_col13 > vdd/2) + (row5_col14 > vdd/2) + (row5_col15 > vdd/2)'
.meas tran row10_errors param='(row10_col0 > vdd/2) + (row10_col1 > vdd/2) + (row10_col2 < vdd/2) + (row10_col3 > vdd/2) + (row10_col4 > vdd/2) + (row10_col5 > vdd/2) + (row10_col6 < vdd/2) + (row10_col7 > vdd/2) + (row10_col8 > vdd/2) + (row10_col9 > vdd/2) + (row10_col10 < vdd/2) + (row10_col11 > vdd/2) + (row10_col12 > vdd/2) + (row10_col13 > vdd/2) + (row10_col14 < vdd/2) + (row10_col15 > vdd/2)'
.meas tran bit_errors param='read_errors + unfinished + row5_errors + row10_errors'

.end
