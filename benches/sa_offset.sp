limpet-ram sa_offset: four sense amplifiers trimmed by the controller, offset before and after trim

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/output_latch.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/column_mux.spice
.include $ROOT/cells/write_driver.spice
.include $ROOT/cells/control_back.spice
.include $ROOT/cells/sense_timing.spice

* supply and clock
vsupply VDD 0 {vdd}
vground VSS 0 0
vclock clock_in VSS pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclock clock_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_8

* reset and chip select, stepped by the control section below
vreset reset_source VSS 0
xreset_drive reset_source VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2
vselect select_source VSS {vdd}
xselect_drive select_source VSS VSS VDD VDD CS sky130_fd_sc_hd__buf_2

* Control back end and sense timing, as in a dummy read of word 2 (A1 = 1, A0 = 0). CS stays high, so once
* READY is up every cycle is a read, and an idle edge never lets the controller slip a restore cycle, which fires
* no SAE, into a bisection. Write inputs are held low.
xcontrol VDD VSS CLK CLK_B READ_CYCLE VSS WL_ON CUT_ON SENSE_ON VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0 control_back
xsense_timing SENSE SAE VDD VSS sense_timing
cwire_sae SAE VSS 18f $ the periphery's SAE wire
cload_clk_b CLK_B VSS 17f $ the front end's 19 flop clocks, as in the column bench

* calibration controller
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* the controller's output delay of the macro benches, from the routed controller at the slow library
.param controller_delay=2.7n
.model sacal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_bench.vvp"] delay={controller_delay}
aadc [CLK RST_N CS Q3 Q2 Q1 Q0] [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0] to_digital
acal [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0]
+ [d_ready d_cal d_restore d_row3 d_row2 d_row1 d_row0 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] sacal
adac [d_ready] [a_ready] to_analog
xready_drive a_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

* Control front end
* The input flops, the accept logic and the cycle-type gates are ideal logic here, with the front end's own
* function: a flop of CS and READY clocked by CLK, a calibration cycle while CAL is high and that flop is low,
* and a restore cycle likewise. Each result reaches the back end through a buf_2. The flop switches 20 ps after
* CLK crosses half supply, a flop delay ahead of the one it stands for: READ_CYCLE crosses half supply 0.13 ns
* after CLK at ff_hot and 0.21 ns at ss_cold, while the replica path opens the window 0.47 and 1.28 ns after it.
* The CAL terms move when the controller's outputs do, 2.7 ns after the edge, as in the macro. None of these
* lines moves in a judged cycle: READ_CYCLE and SENSE_ON sit high from the cycle after READY rises, and through
* calibration SENSE_ON is high from the first dummy read on. So every figure comes from SAE, the precharge lines and
* the selects of the back end, and from the controller's own count of cycles. Without mismatch SAE fires 1.15 ns
* after CLK at ff_hot and 3.16 ns at ss_cold, 14 and 27 ps earlier than with the whole control block.
.model front_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
aaccept [d_cs d_ready] d_accept gate_and
aaccess d_accept d_clk NULL NULL d_access d_idle front_flop
acal_cycle [d_idle d_cal] d_cal_cycle gate_and
arestore_cycle [d_idle d_restore] d_restore_cycle gate_and
awl_on [d_access d_restore_cycle] d_wl_on gate_or
asense_on [d_access d_cal_cycle] d_sense_on gate_or
afront_dac [d_access d_wl_on d_restore_cycle d_sense_on] [a_read_cycle a_wl_on a_cut_on a_sense_on] to_analog
xread_drive a_read_cycle VSS VSS VDD VDD READ_CYCLE sky130_fd_sc_hd__buf_2
xwl_on_drive a_wl_on VSS VSS VDD VDD WL_ON sky130_fd_sc_hd__buf_2
xcut_on_drive a_cut_on VSS VSS VDD VDD CUT_ON sky130_fd_sc_hd__buf_2
xsense_on_drive a_sense_on VSS VSS VDD VDD SENSE_ON sky130_fd_sc_hd__buf_2

* Each trim line comes from the controller, or from its force source while SWEEP is high. The offset before trim
* is taken with every force at 0. The selection is made in XSPICE gates, which cost far less than kit muxes, and
* a kit buffer drives each line as in the macro benches. The trim-step sweep (trim_steps = 1) and a second
* calibration with +10 and -10 mV applied (second_calibration = 1) are judged by no sign-off row, and triple a
* run, so they run only for the datasheet and the crossings.
.param trim_steps=0 second_calibration=0
vsteps steps_flag VSS {trim_steps}
vsecond second_flag VSS {second_calibration}
vsweep sweep_source VSS 0
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_not d_inverter rise_delay=1p fall_delay=1p
asweep_adc [sweep_source] [d_sweep] to_digital
asweep_not d_sweep d_hold gate_not
vforce19 force19 VSS 0
aforce_adc19 [force19] [d_force19] to_digital
akeep19 [d_t19 d_hold] d_keep19 gate_and
aset19 [d_force19 d_sweep] d_set19 gate_and
apick19 [d_keep19 d_set19] d_trim19 gate_or
vforce18 force18 VSS 0
aforce_adc18 [force18] [d_force18] to_digital
akeep18 [d_t18 d_hold] d_keep18 gate_and
aset18 [d_force18 d_sweep] d_set18 gate_and
apick18 [d_keep18 d_set18] d_trim18 gate_or
vforce17 force17 VSS 0
aforce_adc17 [force17] [d_force17] to_digital
akeep17 [d_t17 d_hold] d_keep17 gate_and
aset17 [d_force17 d_sweep] d_set17 gate_and
apick17 [d_keep17 d_set17] d_trim17 gate_or
vforce16 force16 VSS 0
aforce_adc16 [force16] [d_force16] to_digital
akeep16 [d_t16 d_hold] d_keep16 gate_and
aset16 [d_force16 d_sweep] d_set16 gate_and
apick16 [d_keep16 d_set16] d_trim16 gate_or
vforce15 force15 VSS 0
aforce_adc15 [force15] [d_force15] to_digital
akeep15 [d_t15 d_hold] d_keep15 gate_and
aset15 [d_force15 d_sweep] d_set15 gate_and
apick15 [d_keep15 d_set15] d_trim15 gate_or
vforce14 force14 VSS 0
aforce_adc14 [force14] [d_force14] to_digital
akeep14 [d_t14 d_hold] d_keep14 gate_and
aset14 [d_force14 d_sweep] d_set14 gate_and
apick14 [d_keep14 d_set14] d_trim14 gate_or
vforce13 force13 VSS 0
aforce_adc13 [force13] [d_force13] to_digital
akeep13 [d_t13 d_hold] d_keep13 gate_and
aset13 [d_force13 d_sweep] d_set13 gate_and
apick13 [d_keep13 d_set13] d_trim13 gate_or
vforce12 force12 VSS 0
aforce_adc12 [force12] [d_force12] to_digital
akeep12 [d_t12 d_hold] d_keep12 gate_and
aset12 [d_force12 d_sweep] d_set12 gate_and
apick12 [d_keep12 d_set12] d_trim12 gate_or
vforce11 force11 VSS 0
aforce_adc11 [force11] [d_force11] to_digital
akeep11 [d_t11 d_hold] d_keep11 gate_and
aset11 [d_force11 d_sweep] d_set11 gate_and
apick11 [d_keep11 d_set11] d_trim11 gate_or
vforce10 force10 VSS 0
aforce_adc10 [force10] [d_force10] to_digital
akeep10 [d_t10 d_hold] d_keep10 gate_and
aset10 [d_force10 d_sweep] d_set10 gate_and
apick10 [d_keep10 d_set10] d_trim10 gate_or
vforce9 force9 VSS 0
aforce_adc9 [force9] [d_force9] to_digital
akeep9 [d_t9 d_hold] d_keep9 gate_and
aset9 [d_force9 d_sweep] d_set9 gate_and
apick9 [d_keep9 d_set9] d_trim9 gate_or
vforce8 force8 VSS 0
aforce_adc8 [force8] [d_force8] to_digital
akeep8 [d_t8 d_hold] d_keep8 gate_and
aset8 [d_force8 d_sweep] d_set8 gate_and
apick8 [d_keep8 d_set8] d_trim8 gate_or
vforce7 force7 VSS 0
aforce_adc7 [force7] [d_force7] to_digital
akeep7 [d_t7 d_hold] d_keep7 gate_and
aset7 [d_force7 d_sweep] d_set7 gate_and
apick7 [d_keep7 d_set7] d_trim7 gate_or
vforce6 force6 VSS 0
aforce_adc6 [force6] [d_force6] to_digital
akeep6 [d_t6 d_hold] d_keep6 gate_and
aset6 [d_force6 d_sweep] d_set6 gate_and
apick6 [d_keep6 d_set6] d_trim6 gate_or
vforce5 force5 VSS 0
aforce_adc5 [force5] [d_force5] to_digital
akeep5 [d_t5 d_hold] d_keep5 gate_and
aset5 [d_force5 d_sweep] d_set5 gate_and
apick5 [d_keep5 d_set5] d_trim5 gate_or
vforce4 force4 VSS 0
aforce_adc4 [force4] [d_force4] to_digital
akeep4 [d_t4 d_hold] d_keep4 gate_and
aset4 [d_force4 d_sweep] d_set4 gate_and
apick4 [d_keep4 d_set4] d_trim4 gate_or
vforce3 force3 VSS 0
aforce_adc3 [force3] [d_force3] to_digital
akeep3 [d_t3 d_hold] d_keep3 gate_and
aset3 [d_force3 d_sweep] d_set3 gate_and
apick3 [d_keep3 d_set3] d_trim3 gate_or
vforce2 force2 VSS 0
aforce_adc2 [force2] [d_force2] to_digital
akeep2 [d_t2 d_hold] d_keep2 gate_and
aset2 [d_force2 d_sweep] d_set2 gate_and
apick2 [d_keep2 d_set2] d_trim2 gate_or
vforce1 force1 VSS 0
aforce_adc1 [force1] [d_force1] to_digital
akeep1 [d_t1 d_hold] d_keep1 gate_and
aset1 [d_force1 d_sweep] d_set1 gate_and
apick1 [d_keep1 d_set1] d_trim1 gate_or
vforce0 force0 VSS 0
aforce_adc0 [force0] [d_force0] to_digital
akeep0 [d_t0 d_hold] d_keep0 gate_and
aset0 [d_force0 d_sweep] d_set0 gate_and
apick0 [d_keep0 d_set0] d_trim0 gate_or
atrim_dac [d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10
+ d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10
+ a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] to_analog
xtrim_drive19 a_t19 VSS VSS VDD VDD T19 sky130_fd_sc_hd__buf_2
xtrim_drive18 a_t18 VSS VSS VDD VDD T18 sky130_fd_sc_hd__buf_2
xtrim_drive17 a_t17 VSS VSS VDD VDD T17 sky130_fd_sc_hd__buf_2
xtrim_drive16 a_t16 VSS VSS VDD VDD T16 sky130_fd_sc_hd__buf_2
xtrim_drive15 a_t15 VSS VSS VDD VDD T15 sky130_fd_sc_hd__buf_2
xtrim_drive14 a_t14 VSS VSS VDD VDD T14 sky130_fd_sc_hd__buf_2
xtrim_drive13 a_t13 VSS VSS VDD VDD T13 sky130_fd_sc_hd__buf_2
xtrim_drive12 a_t12 VSS VSS VDD VDD T12 sky130_fd_sc_hd__buf_2
xtrim_drive11 a_t11 VSS VSS VDD VDD T11 sky130_fd_sc_hd__buf_2
xtrim_drive10 a_t10 VSS VSS VDD VDD T10 sky130_fd_sc_hd__buf_2
xtrim_drive9 a_t9 VSS VSS VDD VDD T9 sky130_fd_sc_hd__buf_2
xtrim_drive8 a_t8 VSS VSS VDD VDD T8 sky130_fd_sc_hd__buf_2
xtrim_drive7 a_t7 VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_2
xtrim_drive6 a_t6 VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_2
xtrim_drive5 a_t5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_2
xtrim_drive4 a_t4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
xtrim_drive3 a_t3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xtrim_drive2 a_t2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xtrim_drive1 a_t1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xtrim_drive0 a_t0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2

* Data-line groups. Each amplifier sees column 2 of its group through the mux, and the slices of columns 0, 1
* and 3 hang on DL and DLB with their bitlines precharged. The differential is applied through 5 kOhm on the
* bitlines of column 2, with the common mode at VDD, so precharge and equalisation still act on it while PRE_N
* is low.
.subckt group BL_SOURCE BLB_SOURCE DL DLB PRE_N0 PRE_N1 PRE_N2 PRE_N3 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3 VDD VSS
rsource BL_SOURCE BL2 5k
rsource_b BLB_SOURCE BLB2 5k
xprecharge0 BL0 BLB0 PRE_N0 VDD precharge
xprecharge1 BL1 BLB1 PRE_N1 VDD precharge
xprecharge2 BL2 BLB2 PRE_N2 VDD precharge
xprecharge3 BL3 BLB3 PRE_N3 VDD precharge
xmux0 BL0 BLB0 DL DLB CSEL0 CSELN0 VDD VSS column_mux
xmux1 BL1 BLB1 DL DLB CSEL1 CSELN1 VDD VSS column_mux
xmux2 BL2 BLB2 DL DLB CSEL2 CSELN2 VDD VSS column_mux
xmux3 BL3 BLB3 DL DLB CSEL3 CSELN3 VDD VSS column_mux
cbitline0 BL0 VSS 30f $ 16 cells, wire and the mux, estimated
cbitline_b0 BLB0 VSS 30f
cbitline1 BL1 VSS 30f
cbitline_b1 BLB1 VSS 30f
cbitline2 BL2 VSS 30f
cbitline_b2 BLB2 VSS 30f
cbitline3 BL3 VSS 30f
cbitline_b3 BLB3 VSS 30f
cdataline DL VSS 5f $ the periphery's data-line wire
cdataline_b DLB VSS 5f
.ends

vbl0 bl_source0 VSS {vdd}
vblb0 blb_source0 VSS {vdd}
vbl1 bl_source1 VSS {vdd}
vblb1 blb_source1 VSS {vdd}
vbl2 bl_source2 VSS {vdd}
vblb2 blb_source2 VSS {vdd}
vbl3 bl_source3 VSS {vdd}
vblb3 blb_source3 VSS {vdd}
xgroup0 bl_source0 blb_source0 DL0 DLB0 PRE_N0 PRE_N1 PRE_N2 PRE_N3 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3 VDD VSS group
xgroup1 bl_source1 blb_source1 DL1 DLB1 PRE_N0 PRE_N1 PRE_N2 PRE_N3 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3 VDD VSS group
xgroup2 bl_source2 blb_source2 DL2 DLB2 PRE_N0 PRE_N1 PRE_N2 PRE_N3 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3 VDD VSS group
xgroup3 bl_source3 blb_source3 DL3 DLB3 PRE_N0 PRE_N1 PRE_N2 PRE_N3 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3 VDD VSS group

* write drivers, amplifiers and output latches
xwrite0 DL0 DLB0 DW0 WEN0 VDD VSS write_driver
xwrite1 DL1 DLB1 DW1 WEN1 VDD VSS write_driver
xwrite2 DL2 DLB2 DW2 WEN2 VDD VSS write_driver
xwrite3 DL3 DLB3 DW3 WEN3 VDD VSS write_driver
xsense0 DL0 DLB0 SAE OUT0 OUTN0 T4 T3 T2 T1 T0 VDD VSS sense_amp
xsense1 DL1 DLB1 SAE OUT1 OUTN1 T9 T8 T7 T6 T5 VDD VSS sense_amp
xsense2 DL2 DLB2 SAE OUT2 OUTN2 T14 T13 T12 T11 T10 VDD VSS sense_amp
xsense3 DL3 DLB3 SAE OUT3 OUTN3 T19 T18 T17 T16 T15 VDD VSS sense_amp
xlatch0 OUT0 OUTN0 Q0 VDD VSS output_latch
xlatch1 OUT1 OUTN1 Q1 VDD VSS output_latch
xlatch2 OUT2 OUTN2 Q2 VDD VSS output_latch
xlatch3 OUT3 OUTN3 Q3 VDD VSS output_latch
xload_q0 Q0 VSS VSS VDD VDD q_load0 sky130_fd_sc_hd__inv_1
xload_q1 Q1 VSS VSS VDD VDD q_load1 sky130_fd_sc_hd__inv_1
xload_q2 Q2 VSS VSS VDD VDD q_load2 sky130_fd_sc_hd__inv_1
xload_q3 Q3 VSS VSS VDD VDD q_load3 sky130_fd_sc_hd__inv_1

* The output latches get no .ic. With one, ngspice set them back to it on some resumes at ff_hot, just before
* the edge at which the controller reads them. Their first judged state is set by the first dummy read.

.options klu

* Solver settings as in column_mc: the d_cosim controller would otherwise force trtol to 1, and bypass skips
* device evaluations whose terminals have not moved, most of the control block in any cycle.
.options xtrtol=2 chgtol=2e-15 bypass=1 nostepsizelimit

* Stop marker, a breakpoint 1 ns before each rising edge of CLK
vstop_mark stop_mark VSS pulse(0 1 4n 1n 1n 0 25n)

* The run stops just after each marker point, while precharge is on, reads the output latches and sets the next
* differential of each amplifier. Offsets are found by bisection, one decision a cycle. The offset printed is the
* one the amplifier adds to its input, positive when it leans to DL. A code is printed signed, positive for
* T4 = 1, which loads the DL side.
* Each step deletes the last stop, stops on 'time >' the next marker point and checks that the run stopped
* within 0.5 ns after it. ngspice meets a 'time =' stop only on a time point within a few ULP of it, and a run
* that missed one went on to its end. A missed stop prints an error and quits, so the run gives no figure.
* 'delete all' drops the save list as well, which the running analysis has already read.
.control
save v(CLK) v(SAE) v(RST_N) v(READY) v(Q0) v(Q1) v(Q2) v(Q3) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7)
+ v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19)
let supply = @vsupply[dc]
let period = 25e-9
let stop_window = 0.5e-9
let cycle = 1
let stop_time = 4e-9 + cycle * period
stop when time > $&stop_time
tran 500p 4500n
let now = time[length(time) - 1]
if (now le stop_time) + (now gt stop_time + stop_window) > 0
  echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
  quit 1
end

* settle with the controller in reset, so every trim code is zero
let cycle = cycle + 1
let stop_time = 4e-9 + cycle * period
delete all
stop when time > $&stop_time
resume
let now = time[length(time) - 1]
if (now le stop_time) + (now gt stop_time + stop_window) > 0
  echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
  quit 1
end

* calibration from reset release, with DL = DLB
foreach amp 0 1 2 3
  alter vbl$amp dc = $&supply
  alter vblb$amp dc = $&supply
end
alter vreset dc = $&supply
let cal_cycles = 0
let calibrated = 0
while cal_cycles < 40
  let cycle = cycle + 1
  let cal_cycles = cal_cycles + 1
  let stop_time = 4e-9 + cycle * period
  delete all
  stop when time > $&stop_time
  resume
  let now = time[length(time) - 1]
  if (now le stop_time) + (now gt stop_time + stop_window) > 0
    echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
    quit 1
  end
  let ready_level = v(READY)
  if ready_level[length(ready_level) - 1] > supply / 2
    let calibrated = 1
    break
  end
end

* codes held by the controller
let code = vector(4) * 0
foreach amp 0 1 2 3
  let magnitude = 0
  foreach bit 3 2 1 0
    let index = 5 * $amp + $bit
    let level = v(T$&index)
    if level[length(level) - 1] > supply / 2
      let magnitude = magnitude + 2^$bit
    end
  end
  let index = 5 * $amp + 4
  let level = v(T$&index)
  let code[$amp] = magnitude
  if level[length(level) - 1] < supply / 2
    let code[$amp] = 0 - magnitude
  end
end

* Offset before trim, with every trim line forced to 0. The controller is left in RUN, so READY stays high and
* each cycle is a read that fires SAE.
alter vsweep dc = $&supply
let low = vector(4) * 0 - 32e-3
let high = vector(4) * 0 + 32e-3
let step = 0
while step < 8
  let middle = (low + high) / 2
  foreach amp 0 1 2 3
    let level = supply + middle[$amp] / 2
    alter vbl$amp dc = $&level
    let level = supply - middle[$amp] / 2
    alter vblb$amp dc = $&level
  end
  let cycle = cycle + 1
  let stop_time = 4e-9 + cycle * period
  delete all
  stop when time > $&stop_time
  resume
  let now = time[length(time) - 1]
  if (now le stop_time) + (now gt stop_time + stop_window) > 0
    echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
    quit 1
  end
  foreach amp 0 1 2 3
    let decision = v(Q$amp)
    if decision[length(decision) - 1] > supply / 2
      let high[$amp] = middle[$amp]
    else
      let low[$amp] = middle[$amp]
    end
  end
  let step = step + 1
end
let before = -(low + high) / 2 * 1000
alter vsweep dc = 0

* offset after trim
let low = vector(4) * 0 - 16e-3
let high = vector(4) * 0 + 16e-3
let step = 0
while step < 7
  let middle = (low + high) / 2
  foreach amp 0 1 2 3
    let level = supply + middle[$amp] / 2
    alter vbl$amp dc = $&level
    let level = supply - middle[$amp] / 2
    alter vblb$amp dc = $&level
  end
  let cycle = cycle + 1
  let stop_time = 4e-9 + cycle * period
  delete all
  stop when time > $&stop_time
  resume
  let now = time[length(time) - 1]
  if (now le stop_time) + (now gt stop_time + stop_window) > 0
    echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
    quit 1
  end
  foreach amp 0 1 2 3
    let decision = v(Q$amp)
    if decision[length(decision) - 1] > supply / 2
      let high[$amp] = middle[$amp]
    else
      let low[$amp] = middle[$amp]
    end
  end
  let step = step + 1
end
let after = -(low + high) / 2 * 1000

* second calibration with +10 mV on amplifier 0 and -10 mV on amplifier 1, nominal runs only
let recal_ready = 0
let recode = vector(2) * 0
let second_run = @vsecond[dc]
if second_run gt 0.5
  alter vreset dc = 0
  foreach amp 0 1 2 3
    alter vbl$amp dc = $&supply
    alter vblb$amp dc = $&supply
  end
  let level = supply + 5e-3
  alter vbl0 dc = $&level
  alter vblb1 dc = $&level
  let level = supply - 5e-3
  alter vblb0 dc = $&level
  alter vbl1 dc = $&level
  let cycle = cycle + 1
  let stop_time = 4e-9 + cycle * period
  delete all
  stop when time > $&stop_time
  resume
  let now = time[length(time) - 1]
  if (now le stop_time) + (now gt stop_time + stop_window) > 0
    echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
    quit 1
  end
  alter vreset dc = $&supply
  let recal_cycles = 0
  while recal_cycles < 40
    let cycle = cycle + 1
    let recal_cycles = recal_cycles + 1
    let stop_time = 4e-9 + cycle * period
    delete all
    stop when time > $&stop_time
    resume
    let now = time[length(time) - 1]
    if (now le stop_time) + (now gt stop_time + stop_window) > 0
      echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
      quit 1
    end
    let ready_level = v(READY)
    if ready_level[length(ready_level) - 1] > supply / 2
      let recal_ready = 1
      break
    end
  end
  foreach amp 0 1
    let magnitude = 0
    foreach bit 3 2 1 0
      let index = 5 * $amp + $bit
      let level = v(T$&index)
      if level[length(level) - 1] > supply / 2
        let magnitude = magnitude + 2^$bit
      end
    end
    let index = 5 * $amp + 4
    let level = v(T$&index)
    let recode[$amp] = magnitude
    if level[length(level) - 1] < supply / 2
      let recode[$amp] = 0 - magnitude
    end
  end
end

* Trim steps. The sweep sources take over the trim lines, and each amplifier walks nine adjacent codes
* outward: 0 walks -7 to -15, 1 walks 0 to -8, 2 walks 0 to 8 and 3 walks 7 to 15. Each step is then found on
* one amplifier, and the pairs -8/-7 and 7/8 are found twice. The first code takes a 9-step bisection over
* 80 mV, and each later code a 7-step one over 20 mV around the one before, so the step resolves to 0.16 mV.
* A threshold within one resolution of a window edge counts as clipped.
let sweep_steps = @vsteps[dc]
if sweep_steps gt 0.5
  foreach amp 0 1 2 3
    alter vbl$amp dc = $&supply
    alter vblb$amp dc = $&supply
  end
  alter vsweep dc = $&supply
  let first_code = vector(4)
  let first_code[0] = -7
  let first_code[1] = 0
  let first_code[2] = 0
  let first_code[3] = 7
  let direction = vector(4)
  let direction[0] = -1
  let direction[1] = -1
  let direction[2] = 1
  let direction[3] = 1
  let threshold = vector(36) * 0
  let centre = 0 - before / 1000
  let clipped = 0
  let round = 0
  while round lt 9
    foreach amp 0 1 2 3
      let rest = abs(first_code[$amp] + direction[$amp] * round)
      let index = 5 * $amp + 4
      let level = 0
      if first_code[$amp] + direction[$amp] * round gt 0
        let level = supply
      end
      alter vforce$&index dc = $&level
      foreach bit 3 2 1 0
        let index = 5 * $amp + $bit
        let weight = 2^$bit
        let level = 0
        if rest ge weight
          let level = supply
          let rest = rest - weight
        end
        alter vforce$&index dc = $&level
      end
    end
    if round eq 0
      let half_window = 40e-3
      let steps = 9
    else
      let half_window = 10e-3
      let steps = 7
    end
    let low = centre - half_window
    let high = centre + half_window
    let step = 0
    while step lt steps
      let middle = (low + high) / 2
      foreach amp 0 1 2 3
        let level = supply + middle[$amp] / 2
        alter vbl$amp dc = $&level
        let level = supply - middle[$amp] / 2
        alter vblb$amp dc = $&level
      end
      let cycle = cycle + 1
      let stop_time = 4e-9 + cycle * period
      delete all
      stop when time > $&stop_time
      resume
      let now = time[length(time) - 1]
      if (now le stop_time) + (now gt stop_time + stop_window) > 0
        echo "error: the run stopped at $&now s, not just after $&stop_time s, so no figure is printed"
        quit 1
      end
      foreach amp 0 1 2 3
        let decision = v(Q$amp)
        if decision[length(decision) - 1] gt supply / 2
          let high[$amp] = middle[$amp]
        else
          let low[$amp] = middle[$amp]
        end
      end
      let step = step + 1
    end
    let resolution = 2 * half_window / 2^steps
    foreach amp 0 1 2 3
      let found = (low[$amp] + high[$amp]) / 2
      if abs(found - centre[$amp]) gt half_window - resolution
        let clipped = clipped + 1
      end
      let centre[$amp] = found
      let index = 9 * $amp + round
      let threshold[$&index] = found
    end
    let round = round + 1
  end
  alter vsweep dc = 0
end

* figures
let offset_before_mv = vecmax(abs(before))
let offset_after_mv = vecmax(abs(after))
if calibrated = 0
  echo "calibration did not finish within 40 cycles"
  let cal_cycles = 1000
  let offset_after_mv = 1000
end
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "cal_cycles = $&cal_cycles"
let lsb_sum = 0
let lsb_count = 0
foreach amp 0 1 2 3
  let value = before[$amp]
  echo "offset_before_mv$amp = $&value"
  let value = after[$amp]
  echo "offset_after_mv$amp = $&value"
  let value = code[$amp]
  echo "code$amp = $&value"
  if abs(code[$amp]) > 0
    let value = abs(after[$amp] - before[$amp]) / abs(code[$amp])
    echo "lsb_mv$amp = $&value"
    let lsb_sum = lsb_sum + value
    let lsb_count = lsb_count + 1
  end
end
if lsb_count > 0
  let lsb_mv = lsb_sum / lsb_count
  echo "lsb_mv = $&lsb_mv"
else
  echo "every amplifier kept code zero, so no trim step was measured"
end
if second_run gt 0.5
  if recal_ready = 0
    echo "the second calibration did not finish within 40 cycles"
  end
  let value = recode[0]
  echo "code_plus10 = $&value"
  let value = recode[1]
  echo "code_minus10 = $&value"
end

* Each step is the offset at the lower code less that at the higher, in mV at the input, so a code that
* moves the offset the designed way gives a positive step.
if sweep_steps gt 0.5
  let offset_at = -threshold * 1000
  let step_sum = 0
  let step_max = -1000
  let step_min = 1000
  let round = 1
  foreach pair m8_m7_again m9_m8 m10_m9 m11_m10 m12_m11 m13_m12 m14_m13 m15_m14
    let value = offset_at[round] - offset_at[round - 1]
    echo "step_mv_$pair = $&value"
    let step_sum = step_sum + value
    let step_max = (step_max + value + abs(step_max - value)) / 2
    let step_min = (step_min + value - abs(step_min - value)) / 2
    let round = round + 1
  end
  let round = 1
  foreach pair m1_0 m2_m1 m3_m2 m4_m3 m5_m4 m6_m5 m7_m6 m8_m7
    let value = offset_at[9 + round] - offset_at[9 + round - 1]
    echo "step_mv_$pair = $&value"
    let step_sum = step_sum + value
    let step_max = (step_max + value + abs(step_max - value)) / 2
    let step_min = (step_min + value - abs(step_min - value)) / 2
    let round = round + 1
  end
  let round = 1
  foreach pair 0_p1 p1_p2 p2_p3 p3_p4 p4_p5 p5_p6 p6_p7 p7_p8
    let value = offset_at[18 + round - 1] - offset_at[18 + round]
    echo "step_mv_$pair = $&value"
    let step_sum = step_sum + value
    let step_max = (step_max + value + abs(step_max - value)) / 2
    let step_min = (step_min + value - abs(step_min - value)) / 2
    let round = round + 1
  end
  let round = 1
  foreach pair p7_p8_again p8_p9 p9_p10 p10_p11 p11_p12 p12_p13 p13_p14 p14_p15
    let value = offset_at[27 + round - 1] - offset_at[27 + round]
    echo "step_mv_$pair = $&value"
    let step_sum = step_sum + value
    let step_max = (step_max + value + abs(step_max - value)) / 2
    let step_min = (step_min + value - abs(step_min - value)) / 2
    let round = round + 1
  end
  let step_mean_mv = step_sum / 32
  let step_max_lsb = step_max / step_mean_mv
  let step_min_lsb = step_min / step_mean_mv
  echo "step_mean_mv = $&step_mean_mv"
  echo "step_max_lsb = $&step_max_lsb"
  echo "step_min_lsb = $&step_min_lsb"
  echo "step_sweep_clipped = $&clipped"
end

* cost of the run: ngspice's own CPU time, iterations and time points
rusage time totiter traniter tranpoints
.endc

.end
