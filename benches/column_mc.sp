limpet-ram column_mc: the critical column under mismatch, between its neighbours, with the macro's strobes, row drivers and sense timing

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.5
.include $ROOT/cells/shield_column.spice
.include $ROOT/cells/shield_cell.spice
.include $ROOT/benches/harness_controller.inc
.include $ROOT/benches/column.inc
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_4096.vvp"] delay={controller_delay}

* neighbour=0 moves the bitline coupling to ground, row0_start is the value row 0's cell holds before its write
.param neighbour=1 row0_start=1

* The run starts from initial conditions (uic in the generated tran line), because the operating point with
* gmin this low does not converge in reasonable time. The cell nodes are judged, so the floating secondaries
* need a gmin below their leakage.
.options klu gmin=1e-15

* Solver settings, checked against the same deck with a 9.7 ps maximum step, trtol 1 and no bypass, mismatch
* sample 1 at ss_cold and ff_hot and 1.5 V (bench timing note). They move the least differential by at most 1.7 %,
* WL to SAE by at most 1.0 %, any single read's differential by at most 1.7 % and its WL to SAE by at most 2.2 %,
* and the kickback, a few millivolts at ss_cold, by up to 15 %. xtrtol 7 moved WL to SAE by up to 3.3 % and one
* read's kickback by 82 %. The d_cosim controller would otherwise force trtol to 1. A chgtol below the default
* keeps the truncation error of the small cell and delay cell nodes in check: the default moved WL to SAE by up
* to 14 % and a read's differential by up to 37 %. Bypass skips device evaluations whose terminals have not moved.
.options xtrtol=6 chgtol=2e-15 bypass=1 nostepsizelimit

.save v(CLK) v(SAE) v(BL1) v(BLB1) v(OUT0) v(OUTN0) v(DECISION) v(Q0)
.save v(xleft15.q1) v(xright15.q1) v(xleft0.q1) v(xright0.q1)

* Calibration, then each write of the cell and each half-select of it is read in the next cycle. The stimulus
* checks Q0 after every read, the cell after every write, and READY and CAL of the controller in every cycle,
* and measures each read at SAE.
.include $ROOT/build/stimulus/column.inc

* Neighbour cells after the restore at the start, before the first access. A neighbour that turned over would
* leave its row's reads on the harmless side, so it counts as a failure, and a failed measure fails the figure.
.meas tran neighbour_high_least min par('min(v(xleft15.q1), v(xright15.q1))') from=170n to=180n
.meas tran neighbour_low_most max par('max(v(xleft0.q1), v(xright0.q1))') from=170n to=180n
.meas tran neighbour_errors param='(neighbour_high_least < 0.75 * vdd) + (neighbour_low_most > 0.25 * vdd)'

* An SAE outside its read's high phase counts as a read failure, and pushes the differential far below zero.
* A failed measure leaves its figure failed, and a read that decides the wrong way fails the kickback figures
* too, because the output that should fall never does.
.meas tran failures param='read_errors + cell_errors + sae_late + controller_errors + neighbour_errors'
.meas tran bl_diff_min_mv param='bl_diff_least * 1000 - 10000 * sae_late'
.meas tran wl_to_sae_ns param='wl_to_sae_least * 1e9'
.meas tran kickback_mv param='kick_most * 1000'
.meas tran kickback_pct param='kick_share_most * 100'
.meas tran neighbour_sag_mv param='neighbour_sag_most * 1000'

.end
