limpet-ram sa_offset: four sense amplifiers trimmed by the controller, offset before and after trim

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/output_latch.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/column_mux.spice

* supply and clock
vsupply VDD 0 {vdd}
vground VSS 0 0
vclock clock_in VSS pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclock clock_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_8

* precharge while CLK is low
xprecharge_drive CLK VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4

* SAE 3 ns after each rising edge of CLK, at every corner. The trim lines move 1.2 ns after the edge and the
* drains then need about 1 ns to settle. A chain of kit delay cells fired after only 1.17 ns at ss, -20 C and
* 1.95 V, so the amplifier decided on a code that was still arriving.
vsae_source sae_source VSS pulse(0 {vdd} 8n 100p 100p 12.4n 25n)
xsae_drive sae_source VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4

* reset and chip select, stepped by the control section below
vreset reset_source VSS 0
xreset_drive reset_source VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2
vselect select_source VSS 0
xselect_drive select_source VSS VSS VDD VDD CS sky130_fd_sc_hd__buf_2

* calibration controller
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sacal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sa_cal_bench.vvp"]
aadc [CLK RST_N CS Q3 Q2 Q1 Q0] [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0] to_digital
acal [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0]
+ [d_ready d_cal d_restore d_row3 d_row2 d_row1 d_row0 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] sacal
adac [d_ready d_cal d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0]
+ [a_ready a_cal a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2
+ a_t1 a_t0] to_analog
xready_drive a_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xcal_drive a_cal VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
* Each trim line comes from the controller, or from a sweep source while SWEEP is high. The sweep of trim steps
* triples a run, so it runs in the nominal run of each corner alone (no mismatch switched in), and never at the
* crossings, which set trim_steps to 0.
.param trim_steps={1 - MC_MM_SWITCH}
vsteps steps_flag VSS {trim_steps}
vsweep sweep_source VSS 0
xsweep_drive sweep_source VSS VSS VDD VDD SWEEP sky130_fd_sc_hd__buf_4
vforce19 force19 VSS 0
xtrim_drive19 a_t19 force19 SWEEP VSS VSS VDD VDD T19 sky130_fd_sc_hd__mux2_2
vforce18 force18 VSS 0
xtrim_drive18 a_t18 force18 SWEEP VSS VSS VDD VDD T18 sky130_fd_sc_hd__mux2_2
vforce17 force17 VSS 0
xtrim_drive17 a_t17 force17 SWEEP VSS VSS VDD VDD T17 sky130_fd_sc_hd__mux2_2
vforce16 force16 VSS 0
xtrim_drive16 a_t16 force16 SWEEP VSS VSS VDD VDD T16 sky130_fd_sc_hd__mux2_2
vforce15 force15 VSS 0
xtrim_drive15 a_t15 force15 SWEEP VSS VSS VDD VDD T15 sky130_fd_sc_hd__mux2_2
vforce14 force14 VSS 0
xtrim_drive14 a_t14 force14 SWEEP VSS VSS VDD VDD T14 sky130_fd_sc_hd__mux2_2
vforce13 force13 VSS 0
xtrim_drive13 a_t13 force13 SWEEP VSS VSS VDD VDD T13 sky130_fd_sc_hd__mux2_2
vforce12 force12 VSS 0
xtrim_drive12 a_t12 force12 SWEEP VSS VSS VDD VDD T12 sky130_fd_sc_hd__mux2_2
vforce11 force11 VSS 0
xtrim_drive11 a_t11 force11 SWEEP VSS VSS VDD VDD T11 sky130_fd_sc_hd__mux2_2
vforce10 force10 VSS 0
xtrim_drive10 a_t10 force10 SWEEP VSS VSS VDD VDD T10 sky130_fd_sc_hd__mux2_2
vforce9 force9 VSS 0
xtrim_drive9 a_t9 force9 SWEEP VSS VSS VDD VDD T9 sky130_fd_sc_hd__mux2_2
vforce8 force8 VSS 0
xtrim_drive8 a_t8 force8 SWEEP VSS VSS VDD VDD T8 sky130_fd_sc_hd__mux2_2
vforce7 force7 VSS 0
xtrim_drive7 a_t7 force7 SWEEP VSS VSS VDD VDD T7 sky130_fd_sc_hd__mux2_2
vforce6 force6 VSS 0
xtrim_drive6 a_t6 force6 SWEEP VSS VSS VDD VDD T6 sky130_fd_sc_hd__mux2_2
vforce5 force5 VSS 0
xtrim_drive5 a_t5 force5 SWEEP VSS VSS VDD VDD T5 sky130_fd_sc_hd__mux2_2
vforce4 force4 VSS 0
xtrim_drive4 a_t4 force4 SWEEP VSS VSS VDD VDD T4 sky130_fd_sc_hd__mux2_2
vforce3 force3 VSS 0
xtrim_drive3 a_t3 force3 SWEEP VSS VSS VDD VDD T3 sky130_fd_sc_hd__mux2_2
vforce2 force2 VSS 0
xtrim_drive2 a_t2 force2 SWEEP VSS VSS VDD VDD T2 sky130_fd_sc_hd__mux2_2
vforce1 force1 VSS 0
xtrim_drive1 a_t1 force1 SWEEP VSS VSS VDD VDD T1 sky130_fd_sc_hd__mux2_2
vforce0 force0 VSS 0
xtrim_drive0 a_t0 force0 SWEEP VSS VSS VDD VDD T0 sky130_fd_sc_hd__mux2_2

* Data-line slices. Each amplifier sees its selected bitline pair through the mux, with the three unselected
* slices of its group hanging on DL and DLB. The differential is applied through 5 kOhm on the bitlines, with
* the common mode at VDD, so precharge and equalisation still act on it while CLK is low.
.subckt slice BL_SOURCE BLB_SOURCE DL DLB PRE_N VDD VSS
rsource BL_SOURCE BL 5k
rsource_b BLB_SOURCE BLB 5k
cbitline BL VSS 30f $ 16 cells, wire and the mux, estimated
cbitline_b BLB VSS 30f
xprecharge BL BLB PRE_N VDD precharge
xselected BL BLB DL DLB VDD VSS VDD VSS column_mux
xunselected1 VDD VDD DL DLB VSS VDD VDD VSS column_mux
xunselected2 VDD VDD DL DLB VSS VDD VDD VSS column_mux
xunselected3 VDD VDD DL DLB VSS VDD VDD VSS column_mux
cdataline DL VSS 4f $ 20 um of metal1 at 0.2 fF/um
cdataline_b DLB VSS 4f
.ends

vbl0 bl_source0 VSS {vdd}
vblb0 blb_source0 VSS {vdd}
vbl1 bl_source1 VSS {vdd}
vblb1 blb_source1 VSS {vdd}
vbl2 bl_source2 VSS {vdd}
vblb2 blb_source2 VSS {vdd}
vbl3 bl_source3 VSS {vdd}
vblb3 blb_source3 VSS {vdd}
xslice0 bl_source0 blb_source0 DL0 DLB0 PRE_N VDD VSS slice
xslice1 bl_source1 blb_source1 DL1 DLB1 PRE_N VDD VSS slice
xslice2 bl_source2 blb_source2 DL2 DLB2 PRE_N VDD VSS slice
xslice3 bl_source3 blb_source3 DL3 DLB3 PRE_N VDD VSS slice

* amplifiers and output latches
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
.ic v(xlatch0.state)=0 v(xlatch0.state_n)={vdd} v(xlatch1.state)=0 v(xlatch1.state_n)={vdd}
.ic v(xlatch2.state)=0 v(xlatch2.state_n)={vdd} v(xlatch3.state)=0 v(xlatch3.state_n)={vdd}

.options klu

* The run stops 1 ns before each rising edge of CLK, while precharge is on, reads the output latches and sets
* the next differential of each amplifier. Offsets are found by bisection, one decision a cycle. The offset
* printed is the one the amplifier adds to its input, positive when it leans to DL. A code is printed signed,
* positive for T4 = 1, which loads the DL side.
.control
save v(CLK) v(SAE) v(RST_N) v(READY) v(Q0) v(Q1) v(Q2) v(Q3) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7)
+ v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19)
let supply = @vsupply[dc]
let period = 25e-9
let cycle = 1
let stop_time = 5e-9 + cycle * period - 1e-9
stop when time = $&stop_time
tran 500p 3000n

* settle with the controller in reset, so every trim code is zero
let cycle = cycle + 1
let stop_time = 5e-9 + cycle * period - 1e-9
stop when time = $&stop_time
resume

* offset before trim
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
  let stop_time = 5e-9 + cycle * period - 1e-9
  stop when time = $&stop_time
  resume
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

* calibration from reset release, with DL = DLB
foreach amp 0 1 2 3
  alter vbl$amp dc = $&supply
  alter vblb$amp dc = $&supply
end
alter vreset dc = $&supply
let cal_cycles = 0
let ready = 0
while cal_cycles < 40
  let cycle = cycle + 1
  let cal_cycles = cal_cycles + 1
  let stop_time = 5e-9 + cycle * period - 1e-9
  stop when time = $&stop_time
  resume
  let ready_level = v(READY)
  if ready_level[length(ready_level) - 1] > supply / 2
    let ready = 1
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
  let stop_time = 5e-9 + cycle * period - 1e-9
  stop when time = $&stop_time
  resume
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

* second calibration with +10 mV on amplifier 0 and -10 mV on amplifier 1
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
let stop_time = 5e-9 + cycle * period - 1e-9
stop when time = $&stop_time
resume
alter vreset dc = $&supply
let recal_cycles = 0
let recal_ready = 0
while recal_cycles < 40
  let cycle = cycle + 1
  let recal_cycles = recal_cycles + 1
  let stop_time = 5e-9 + cycle * period - 1e-9
  stop when time = $&stop_time
  resume
  let ready_level = v(READY)
  if ready_level[length(ready_level) - 1] > supply / 2
    let recal_ready = 1
    break
  end
end
let recode = vector(2) * 0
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
      let stop_time = 5e-9 + cycle * period - 1e-9
      stop when time = $&stop_time
      resume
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
if ready = 0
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
if recal_ready = 0
  echo "the second calibration did not finish within 40 cycles"
end
let value = recode[0]
echo "code_plus10 = $&value"
let value = recode[1]
echo "code_minus10 = $&value"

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
.endc

.end
