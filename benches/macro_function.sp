limpet-ram macro_function: calibration, checkerboard, inverse and masked writes, read access and supply current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sram256.spice
.include $ROOT/cells/sram_periphery.spice
.include $ROOT/cells/shield_array.spice
.include $ROOT/cells/shield_column.spice
.include $ROOT/benches/harness_controller.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/ic/macro_function_ic.inc
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_512.vvp"] delay={controller_delay}

* The operating point of the whole array takes many minutes, so the run starts from the initial conditions
* instead (uic in the generated tran line). The cell nodes are judged, so the floating secondaries need a gmin
* below their leakage. Bypass skips the idle cells' model evaluation, about a fifth of the run, and moved no
* periphery delay by more than 1 % against a 10 ps reference (bench timing note).
.options klu gmin=1e-15 bypass=1 acct xtrtol=4
* The step stays within the 0.25 ns print step; without that limit the whole run at tt once took 9.4 iterations a
* time point against 6.2 at ss_cold. The d_cosim controller would force trtol to 1. xtrtol 4 took 39 % fewer
* iterations than trtol 1 on the whole run at tt and gave the judged figures on their safe side: the worst access
* 3.8 % longer and the supply current 1.0 % higher, with no bit error (bench timing note). This bench judges
* function, access and current; the bitline differential at SAE, which the solver moves most, is judged by the
* column bench, whose settings are checked against a 9.7 ps reference.
.save v(CLK) v(READY) v(Q3) v(Q2) v(Q1) v(Q0) i(vmeter)

* Calibration, 16 writes, an idle cycle, 16 reads, then each row's inverse written and read back in the next
* cycle, from row 15 down, and two masked writes each read back. The restore interval of 512 cycles puts an idle
* restore and a forced one inside the pattern. The stimulus checks Q after every read and every cell of the
* row after each masked write.
.include $ROOT/build/stimulus/macro_function.inc
.meas tran bit_errors param='read_errors + cell_errors'

* Read access is the worst CLK-to-Q over every bit that changes in a read. Every read but the first finds Q at
* the complement of at least two of its bits, and all but the masked read of row 5 at the complement of all four.
* The supply current is averaged over the 32 cycles of the inverse pass, restores left out. A wrong bit voids both.
.meas tran access_ns param='clock_to_q_worst * 1e9 + (bit_errors > 0) * 1000'
.meas tran idd_ua param='metered_current * 1e6 + (bit_errors > 0) * 1e6'

.end
