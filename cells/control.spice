* limpet-ram control: input flops, row address select and the strobes of one cycle

* Front end: the input flops, the accept logic and the row address. The column bench drives the back end
* from ideal sources in its place.
.subckt control_front VDD VSS CLK_B CS READY WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 CAL RESTORE
+ ROW3 ROW2 ROW1 ROW0 RA3 RA2 RA1 RA0 READ_CYCLE WRITE_CYCLE WL_ON CUT_ON SENSE_ON A1_Q A0_Q
+ D3_Q D2_Q D1_Q D0_Q M3_Q M2_Q M1_Q M0_Q

* input flops
xaccept CS READY VSS VSS VDD VDD accept sky130_fd_sc_hd__and2_1
xff_acc CLK_B accept VSS VSS VDD VDD acc_q sky130_fd_sc_hd__dfxtp_1
xreject CS READY VSS VSS VDD VDD reject sky130_fd_sc_hd__nand2_1
xff_select CLK_B accept VSS VSS VDD VDD select_q sky130_fd_sc_hd__dfxtp_1 $ own flop, light load for the row address path
xff_select_n CLK_B reject VSS VSS VDD VDD select_n_q sky130_fd_sc_hd__dfxtp_1 $ own flop, light load for the row address path
xff_we CLK_B WE VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xff_a5 CLK_B A5 VSS VSS VDD VDD a5_q sky130_fd_sc_hd__dfxtp_1
xff_a4 CLK_B A4 VSS VSS VDD VDD a4_q sky130_fd_sc_hd__dfxtp_1
xff_a3 CLK_B A3 VSS VSS VDD VDD a3_q sky130_fd_sc_hd__dfxtp_1
xff_a2 CLK_B A2 VSS VSS VDD VDD a2_q sky130_fd_sc_hd__dfxtp_1
xff_a1 CLK_B A1 VSS VSS VDD VDD a1_q sky130_fd_sc_hd__dfxtp_1
xff_a0 CLK_B A0 VSS VSS VDD VDD a0_q sky130_fd_sc_hd__dfxtp_1
xff_d3 CLK_B D3 VSS VSS VDD VDD d3_q sky130_fd_sc_hd__dfxtp_1
xff_d2 CLK_B D2 VSS VSS VDD VDD d2_q sky130_fd_sc_hd__dfxtp_1
xff_d1 CLK_B D1 VSS VSS VDD VDD d1_q sky130_fd_sc_hd__dfxtp_1
xff_d0 CLK_B D0 VSS VSS VDD VDD d0_q sky130_fd_sc_hd__dfxtp_1
xff_m3 CLK_B M3 VSS VSS VDD VDD m3_q sky130_fd_sc_hd__dfxtp_1
xff_m2 CLK_B M2 VSS VSS VDD VDD m2_q sky130_fd_sc_hd__dfxtp_1
xff_m1 CLK_B M1 VSS VSS VDD VDD m1_q sky130_fd_sc_hd__dfxtp_1
xff_m0 CLK_B M0 VSS VSS VDD VDD m0_q sky130_fd_sc_hd__dfxtp_1

* cycle type
xread we_q acc_q VSS VSS VDD VDD read_cycle sky130_fd_sc_hd__and2b_1
xwrite acc_q we_q VSS VSS VDD VDD write_cycle sky130_fd_sc_hd__and2_1
xrestore acc_q RESTORE VSS VSS VDD VDD restore_cycle sky130_fd_sc_hd__and2b_1
xcal acc_q CAL VSS VSS VDD VDD cal_cycle sky130_fd_sc_hd__and2b_1
xwl_on acc_q restore_cycle VSS VSS VDD VDD wl_on sky130_fd_sc_hd__or2_1
xcut_on write_cycle restore_cycle VSS VSS VDD VDD cut_on sky130_fd_sc_hd__or2_1
xsense_on read_cycle cal_cycle VSS VSS VDD VDD sense_on sky130_fd_sc_hd__or2_1

* row address, the access address or the restore row
xra3 a5_q select_q ROW3 select_n_q VSS VSS VDD VDD RA3 sky130_fd_sc_hd__a22o_1
xra2 a4_q select_q ROW2 select_n_q VSS VSS VDD VDD RA2 sky130_fd_sc_hd__a22o_1
xra1 a3_q select_q ROW1 select_n_q VSS VSS VDD VDD RA1 sky130_fd_sc_hd__a22o_1
xra0 a2_q select_q ROW0 select_n_q VSS VSS VDD VDD RA0 sky130_fd_sc_hd__a22o_1
.ends control_front

.subckt control VDD VSS CLK CS READY WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE RA3 RA2 RA1 RA0 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0
xfront VDD VSS clk_b CS READY WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ RA3 RA2 RA1 RA0 read_cycle write_cycle wl_on cut_on sense_on a1_q a0_q d3_q d2_q d1_q d0_q m3_q m2_q m1_q m0_q
+ control_front
xback VDD VSS CLK clk_b read_cycle write_cycle wl_on cut_on sense_on a1_q a0_q d3_q d2_q d1_q d0_q
+ m3_q m2_q m1_q m0_q SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0 control_back
.ends control
