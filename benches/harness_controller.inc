* Supply, clock and the controller through d_cosim with Icarus, shared by the macro and column benches. The
* processor's pins come from the bench's generated stimulus, and every digital signal reaches the transistors
* through a kit buffer. The trim of amplifier 0 is buffered here; benches with all four amplifiers add the rest.

vsupply VDD 0 {vdd}
vground VSS 0 0
vclock clock_in VSS pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclock clock_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_8

* Controller. d_cosim answers its clock after controller_delay, the latest output of the routed controller at
* the flow's slow library (CLK pin to port, ctrl_flow). It is used at every corner, so the fast corner sees the
* controller later than silicon would.
.param controller_delay=2.7n
aadc [CLK RST_N CS Q3 Q2 Q1 Q0] [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acontroller [d_clk d_rst_n d_cs d_q3 d_q2 d_q1 d_q0]
+ [d_ready d_cal d_restore d_row3 d_row2 d_row1 d_row0 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] controller
adac [d_ready d_cal d_restore d_row3 d_row2 d_row1 d_row0 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_ready a_cal a_restore a_row3 a_row2 a_row1 a_row0 a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuf_ready a_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xbuf_cal a_cal VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbuf_restore a_restore VSS VSS VDD VDD RESTORE sky130_fd_sc_hd__buf_2
xbuf_row3 a_row3 VSS VSS VDD VDD ROW3 sky130_fd_sc_hd__buf_2
xbuf_row2 a_row2 VSS VSS VDD VDD ROW2 sky130_fd_sc_hd__buf_2
xbuf_row1 a_row1 VSS VSS VDD VDD ROW1 sky130_fd_sc_hd__buf_2
xbuf_row0 a_row0 VSS VSS VDD VDD ROW0 sky130_fd_sc_hd__buf_2
xbuf_t4 a_t4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
xbuf_t3 a_t3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xbuf_t2 a_t2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xbuf_t1 a_t1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xbuf_t0 a_t0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2
