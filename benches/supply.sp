limpet-ram supply: average supply current of the macro, alternating read and write at 40 MHz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sram256.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/cells/shield_array.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/ic/macro_ic.inc
.model bench_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply.vvp"]

* The operating point of the whole array takes many minutes, so the run starts from the initial
* conditions instead. The cell nodes are judged, so the floating secondaries need a gmin below their
* leakage.
.options klu gmin=1e-15
.param tcheck=440n
.tran 0.25n 450n uic
.save v(CLK) v(Q3) v(Q2) v(Q1) v(Q0) v(DONE) v(E0) v(E1) v(E2) v(E3) v(E4) v(E5) v(E6) v(E7) i(vmeter)

* reads checked by the bench processor
.meas tran read_bit0 find v(E0) at={tcheck}
.meas tran read_bit1 find v(E1) at={tcheck}
.meas tran read_bit2 find v(E2) at={tcheck}
.meas tran read_bit3 find v(E3) at={tcheck}
.meas tran read_bit4 find v(E4) at={tcheck}
.meas tran read_bit5 find v(E5) at={tcheck}
.meas tran read_bit6 find v(E6) at={tcheck}
.meas tran read_bit7 find v(E7) at={tcheck}
.meas tran done_level find v(DONE) at={tcheck}
.meas tran read_errors param='(read_bit0 > vdd/2) * 1 + (read_bit1 > vdd/2) * 2 + (read_bit2 > vdd/2) * 4 + (read_bit3 > vdd/2) * 8 + (read_bit4 > vdd/2) * 16 + (read_bit5 > vdd/2) * 32 + (read_bit6 > vdd/2) * 64 + (read_bit7 > vdd/2) * 128 + (done_level < vdd/2) * 64'

* the eight cycles of alternating write and read
.meas tran idd avg i(vmeter) from=230n to=430n
.meas tran idd_ua param='idd * 1e6 + (read_errors > 0) * 1e6'

.end
