* limpet-ram output latch: NOR set-reset latch behind inverters on the StrongARM outputs, Q = 1 when DL was above DLB
.subckt output_latch OUT OUT_N Q VDD VSS

* The inverters give both StrongARM outputs the same load whatever the latch holds. With the gates of a
* NAND latch on them, the offset followed the previous decision by about 0.6 mV.
xset_in OUT_N VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
xreset_in OUT VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1

xstate reset state_n VSS VSS VDD VDD state sky130_fd_sc_hd__nor2_1
xstate_n set state VSS VSS VDD VDD state_n sky130_fd_sc_hd__nor2_1
xdrive state VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2
.ends
