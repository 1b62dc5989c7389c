limpet-ram macro_read: read access from the clock edge to Q, far word after a read of its inverse

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sram256.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/cells/shield_array.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/ic/macro_ic.inc
.model bench_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_read.vvp"]

* The operating point of the whole array takes many minutes, so the run starts from the initial
* conditions instead. The cell nodes are judged, so the floating secondaries need a gmin below their
* leakage.
.options klu gmin=1e-15
.param tcheck=440n
.tran 0.25n 450n uic
.save v(CLK) v(Q3) v(Q2) v(Q1) v(Q0) v(DONE) v(E0) v(E1) v(E2) v(E3) v(E4) v(E5) v(E6) v(E7)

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

* Each bit of word 15.3 changes in the last read, so its last crossing times that read.
.meas tran t_clock when v(CLK)='vdd/2' rise=1
.meas tran t_q0 when v(Q0)='vdd/2' cross=last
.meas tran t_q1 when v(Q1)='vdd/2' cross=last
.meas tran t_q2 when v(Q2)='vdd/2' cross=last
.meas tran t_q3 when v(Q3)='vdd/2' cross=last
.meas tran access0 param='(t_q0 - t_clock - 25n * floor((t_q0 - t_clock) / 25n)) * 1e9'
.meas tran access1 param='(t_q1 - t_clock - 25n * floor((t_q1 - t_clock) / 25n)) * 1e9'
.meas tran access2 param='(t_q2 - t_clock - 25n * floor((t_q2 - t_clock) / 25n)) * 1e9'
.meas tran access3 param='(t_q3 - t_clock - 25n * floor((t_q3 - t_clock) / 25n)) * 1e9'
.meas tran access_ns param='max(max(access0, access1), max(access2, access3)) + (read_errors > 0) * 1000'

.end
