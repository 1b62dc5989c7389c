* Harness of the macro and column benches: supply, clock, and the controller and bench processor in one Icarus run.
* Every digital signal reaches the macro through a kit buffer; Q is loaded with a kit inverter.

vsupply VDD 0 {vdd}
vground VSS 0 0
vclock clock_in VSS pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclock clock_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_8

* digital side
aadc [CLK RST_N CS Q3 Q2 Q1 Q0 READY] [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0 d_ready] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acosim [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0 d_ready]
+ [o_ready o_cal o_restore o_row3 o_row2 o_row1 o_row0 o_t19 o_t18 o_t17 o_t16 o_t15 o_t14 o_t13 o_t12 o_t11 o_t10 o_t9 o_t8 o_t7 o_t6 o_t5 o_t4 o_t3 o_t2 o_t1 o_t0 o_rst_n o_cs o_we o_a5 o_a4 o_a3 o_a2 o_a1 o_a0 o_d3 o_d2 o_d1 o_d0 o_m3 o_m2 o_m1 o_m0 o_mark o_done o_e7 o_e6 o_e5 o_e4 o_e3 o_e2 o_e1 o_e0] bench_cosim
adac [o_ready o_cal o_restore o_row3 o_row2 o_row1 o_row0 o_t19 o_t18 o_t17 o_t16 o_t15 o_t14 o_t13 o_t12 o_t11 o_t10 o_t9 o_t8 o_t7 o_t6 o_t5 o_t4 o_t3 o_t2 o_t1 o_t0 o_rst_n o_cs o_we o_a5 o_a4 o_a3 o_a2 o_a1 o_a0 o_d3 o_d2 o_d1 o_d0 o_m3 o_m2 o_m1 o_m0 o_mark o_done o_e7 o_e6 o_e5 o_e4 o_e3 o_e2 o_e1 o_e0]
+ [a_ready a_cal a_restore a_row3 a_row2 a_row1 a_row0 a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_rst_n a_cs a_we a_a5 a_a4 a_a3 a_a2 a_a1 a_a0 a_d3 a_d2 a_d1 a_d0 a_m3 a_m2 a_m1 a_m0 MARK DONE E7 E6 E5 E4 E3 E2 E1 E0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* kit buffers onto the pins
xbuf_ready a_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xbuf_cal a_cal VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbuf_restore a_restore VSS VSS VDD VDD RESTORE sky130_fd_sc_hd__buf_2
xbuf_row3 a_row3 VSS VSS VDD VDD ROW3 sky130_fd_sc_hd__buf_2
xbuf_row2 a_row2 VSS VSS VDD VDD ROW2 sky130_fd_sc_hd__buf_2
xbuf_row1 a_row1 VSS VSS VDD VDD ROW1 sky130_fd_sc_hd__buf_2
xbuf_row0 a_row0 VSS VSS VDD VDD ROW0 sky130_fd_sc_hd__buf_2
xbuf_t19 a_t19 VSS VSS VDD VDD T19 sky130_fd_sc_hd__buf_2
xbuf_t18 a_t18 VSS VSS VDD VDD T18 sky130_fd_sc_hd__buf_2
xbuf_t17 a_t17 VSS VSS VDD VDD T17 sky130_fd_sc_hd__buf_2
xbuf_t16 a_t16 VSS VSS VDD VDD T16 sky130_fd_sc_hd__buf_2
xbuf_t15 a_t15 VSS VSS VDD VDD T15 sky130_fd_sc_hd__buf_2
xbuf_t14 a_t14 VSS VSS VDD VDD T14 sky130_fd_sc_hd__buf_2
xbuf_t13 a_t13 VSS VSS VDD VDD T13 sky130_fd_sc_hd__buf_2
xbuf_t12 a_t12 VSS VSS VDD VDD T12 sky130_fd_sc_hd__buf_2
xbuf_t11 a_t11 VSS VSS VDD VDD T11 sky130_fd_sc_hd__buf_2
xbuf_t10 a_t10 VSS VSS VDD VDD T10 sky130_fd_sc_hd__buf_2
xbuf_t9 a_t9 VSS VSS VDD VDD T9 sky130_fd_sc_hd__buf_2
xbuf_t8 a_t8 VSS VSS VDD VDD T8 sky130_fd_sc_hd__buf_2
xbuf_t7 a_t7 VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_2
xbuf_t6 a_t6 VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_2
xbuf_t5 a_t5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_2
xbuf_t4 a_t4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
xbuf_t3 a_t3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xbuf_t2 a_t2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xbuf_t1 a_t1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xbuf_t0 a_t0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2
xbuf_rst_n a_rst_n VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2
xbuf_cs a_cs VSS VSS VDD VDD CS sky130_fd_sc_hd__buf_2
xbuf_we a_we VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
xbuf_a5 a_a5 VSS VSS VDD VDD A5 sky130_fd_sc_hd__buf_2
xbuf_a4 a_a4 VSS VSS VDD VDD A4 sky130_fd_sc_hd__buf_2
xbuf_a3 a_a3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_2
xbuf_a2 a_a2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
xbuf_a1 a_a1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_2
xbuf_a0 a_a0 VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_2
xbuf_d3 a_d3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
xbuf_d2 a_d2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
xbuf_d1 a_d1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
xbuf_d0 a_d0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
xbuf_m3 a_m3 VSS VSS VDD VDD M3 sky130_fd_sc_hd__buf_2
xbuf_m2 a_m2 VSS VSS VDD VDD M2 sky130_fd_sc_hd__buf_2
xbuf_m1 a_m1 VSS VSS VDD VDD M1 sky130_fd_sc_hd__buf_2
xbuf_m0 a_m0 VSS VSS VDD VDD M0 sky130_fd_sc_hd__buf_2

* Q loads
xload_q0 Q0 VSS VSS VDD VDD q_load0 sky130_fd_sc_hd__inv_1
xload_q1 Q1 VSS VSS VDD VDD q_load1 sky130_fd_sc_hd__inv_1
xload_q2 Q2 VSS VSS VDD VDD q_load2 sky130_fd_sc_hd__inv_1
xload_q3 Q3 VSS VSS VDD VDD q_load3 sky130_fd_sc_hd__inv_1
