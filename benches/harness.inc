* The rest of the macro benches' harness: trim buffers of amplifiers 1 to 3, and each Q loaded with a kit
* inverter. The supply, clock and controller come from harness_controller.inc.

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

* Q loads
xload_q0 Q0 VSS VSS VDD VDD q_load0 sky130_fd_sc_hd__inv_1
xload_q1 Q1 VSS VSS VDD VDD q_load1 sky130_fd_sc_hd__inv_1
xload_q2 Q2 VSS VSS VDD VDD q_load2 sky130_fd_sc_hd__inv_1
xload_q3 Q3 VSS VSS VDD VDD q_load3 sky130_fd_sc_hd__inv_1
