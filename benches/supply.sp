limpet-ram supply: average supply current of the macro, alternating read and write at 40 MHz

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
.save v(CLK) v(Q3) v(Q2) v(Q1) v(Q0) i(vmeter)

* four writes and four reads, alternating
.include $ROOT/build/stimulus/supply.inc

* A wrong read voids the figure.
.meas tran idd avg i(vmeter) from={t_first_access} to={t_last_access}
.meas tran idd_ua param='idd * 1e6 + (read_errors > 0) * 1e6'

.end
