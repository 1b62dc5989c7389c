limpet-ram column_strike: 100 fC strikes on freshly written cells of the critical column under mismatch

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.5
.include $ROOT/cells/shield_column.spice
.include $ROOT/cells/shield_cell.spice
.include $ROOT/benches/harness_controller.inc
.include $ROOT/benches/column.inc
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_4096.vvp"] delay={controller_delay}

* neighbour=0 moves the bitline coupling to ground, row0_start is the value row 0's cell holds before its write
.param neighbour=1 row0_start=1

* strike charge, drawn as a double exponential of 45 ps rise and 145 ps fall
.param qstrike=1e-13
.param istrike={qstrike/100p}

* The run starts from initial conditions (uic in the generated tran line), and the floating secondaries are
* judged, so gmin stays below their leakage.
.options klu gmin=1e-15

* Solver settings of column_mc. The step grows freely in hold, so the stimulus adds a marker source with
* breakpoints over every strike, and the deck checks the charge that the solver integrated.
.options xtrtol=6 chgtol=2e-15 bypass=1 nostepsizelimit

.save v(CLK) v(SAE) v(BL1) v(BLB1) v(OUT0) v(OUTN0) v(DECISION) v(Q0)
.save v(xleft15.q1) v(xright15.q1) v(xleft0.q1) v(xright0.q1)

* Calibration, one idle cycle for the controller's first restore, then four groups: rows 15 and 0 written
* with opposite values, an idle cycle with a strike on Q1, QB1, Q2 or QB2 of both cells 5 ns after its edge,
* and a read of each. The stimulus checks the struck cells at the end of the idle cycle and of their read.
.include $ROOT/build/stimulus/column_strike.inc

* neighbour cells after the restore at the start, as in column_mc
.meas tran neighbour_high_least min par('min(v(xleft15.q1), v(xright15.q1))') from=170n to=180n
.meas tran neighbour_low_most max par('max(v(xleft0.q1), v(xright0.q1))') from=170n to=180n
.meas tran neighbour_errors param='(neighbour_high_least < 0.75 * vdd) + (neighbour_low_most > 0.25 * vdd)'

* A strike whose charge the solver did not take within 5 % is no strike at all.
.meas tran strike_charge_errors param='(strike_charge_least < 0.95 * qstrike) + (strike_charge_most > 1.05 * qstrike)'

* Anything that keeps the bench from striking a freshly written cell in hold adds 100 upsets, so that such a
* run can never pass: a write that did not land, a late SAE, the controller out of step with the stimulus,
* a neighbour that turned over, a row line open at a strike, or a strike the solver missed.
.meas tran bench_errors param='cell_errors + sae_late + controller_errors + neighbour_errors + strike_opens + strike_charge_errors'
.meas tran upsets param='struck_upsets + 100 * (bench_errors > 0)'
.meas tran written_gap_least_mv param='written_gap_least * 1000'
.meas tran strike_swing_least_mv param='strike_swing_least * 1000'
.meas tran strike_charge_least_fc param='strike_charge_least * 1e15'
.meas tran bl_diff_min_mv param='bl_diff_least * 1000 - 10000 * sae_late'

.end
