limpet-ram macro_read: read access from the clock edge to Q, far word after a read of its inverse

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sram256.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/cells/shield_array.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/benches/harness_controller.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/ic/macro_ic.inc
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_4096.vvp"] delay={controller_delay}

* The operating point of the whole array takes many minutes, so the run starts from the initial conditions
* instead (uic in the generated tran line). The cell nodes are judged, so the floating secondaries need a gmin
* below their leakage. Bypass skips the idle cells' model evaluation, about a fifth of the run, and moved no
* periphery delay by more than 1 % against a 10 ps reference (bench timing note).
.options klu gmin=1e-15 bypass=1
* The step stays within the 0.25 ns print step. Without that limit a 25-cycle copy of the pattern took a tenth
* fewer iterations, but the whole function run at tt took 219,056 iterations and 4,904 s (9.4 a time point,
* against 6.2 at ss_cold) and set CI's wall time. xtrtol=2 saved a sixth of the iterations but put SAE 2.3 % late
* and the differential at SAE 5.9 % high against a 9.7 ps reference, so trtol stays at 1 (bench timing note).
.save v(CLK) v(Q3) v(Q2) v(Q1) v(Q0) v(xdut.wl15) v(xdut.xperiphery.sae)

* word 15.3 (0101) and word 0.0 (1010) written, then read in turn, so every bit of Q changes in each read
.include $ROOT/build/stimulus/macro_read.inc

* The last read is of word 15.3, so the last crossing of each bit times it.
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

* where the access time goes: WL of row 15 and SAE in that last read, after its clock edge
.meas tran t_wl when v(xdut.wl15)='vdd/2' rise=last
.meas tran t_sae when v(xdut.xperiphery.sae)='vdd/2' rise=last
.meas tran t_read_edge param='t_clock + 25n * floor((t_q0 - t_clock) / 25n)'
.meas tran clock_to_wl_ns param='(t_wl - t_read_edge) * 1e9'
.meas tran clock_to_sae_ns param='(t_sae - t_read_edge) * 1e9'

.end
