* limpet-ram control back end: the clock buffer, the strobe window and everything after it
.subckt control_back VDD VSS CLK CLK_B READ_CYCLE WRITE_CYCLE WL_ON CUT_ON SENSE_ON A1_Q A0_Q
+ D3_Q D2_Q D1_Q D0_Q M3_Q M2_Q M1_Q M0_Q SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE CSEL0 CSEL1 CSEL2 CSEL3
+ CSELN0 CSELN1 CSELN2 CSELN3 WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0

* clock
xclk CLK VSS VSS VDD VDD CLK_B sky130_fd_sc_hd__clkbuf_4 $ 19 flop clocks, the replica and the window gates

* strobe window
* The window opens through a replica of the row address path, so it follows the
* address across corners and a stale row never sees WL_EN. The replica starts with
* a latch held open, whose D to Q delay is a little longer than the clock to Q
* delay of the address flops at every corner, and it follows the clock with no
* state, so the window is closed from power-up until the first rising edge.
* From the replica's a22o WL_EN is one inverter later than the predecoded address.
xreplica_latch CLK_B VDD VSS VSS VDD VDD replica_q sky130_fd_sc_hd__dlxtp_1
xreplica_ra replica_q VDD VSS VSS VSS VSS VDD VDD replica_ra sky130_fd_sc_hd__a22o_1
xreplica_inv replica_ra VSS VSS VDD VDD replica_ra_n sky130_fd_sc_hd__inv_1
xopen replica_ra_n VSS VSS VDD VDD clk_open sky130_fd_sc_hd__inv_4 $ ten strobe gates and the delay line, one stage behind the predecoder
creplica_q replica_q VSS 5f $ three more address gates, for margin

* write and precharge delay
* Delay cells of plain logic devices here, so the delays grow with the cell and
* the row lines at the slow corner. The dlygate cells hardly do.
xdly_late0 clk_open VSS VSS VDD VDD clk_late0 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly_late1 clk_late0 VSS VSS VDD VDD clk_late sky130_fd_sc_hd__clkdlybuf4s50_1

* windows
xwin_read CLK_B clk_open VSS VSS VDD VDD win_read sky130_fd_sc_hd__and2_1
xwin_write CLK_B clk_late VSS VSS VDD VDD win_write sky130_fd_sc_hd__and2_1

* cut-off hold
* In a write or restore WL_EN and CUT stay up after the window closes, until the
* hold node has drained through its long NMOS (8.1 ns at ss_cold, 3.9 ns at tt,
* 3.0 ns at ff_hot). WLC and WLB therefore close that long after WL, the written
* main node reaches its rail through its own gated inverter, and the secondaries
* copy the rail as in a restore. Closed with the window, they would keep the
* access device's level, close together at ss_cold under mismatch, where a
* 100 fC strike on a main node can turn the cell over. Reads keep their edges.
* At 1.35 V the hold can outlast the low phase, which only opens cut-off
* networks, because ACC is low then.
xhold_inv clk_open VSS VSS VDD VDD clk_open_n sky130_fd_sc_hd__inv_1
XPH hold clk_open_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ charges the hold node within the window
XNH hold clk_open_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ its drain current sets the hold, slowest at ss_cold
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, so the hold outlasts gate delays
xhold_gate hold cut_on VSS VSS VDD VDD hold_n sky130_fd_sc_hd__nand2_1

* row strobes
* ACC closes at the falling edge and WL_EN and CUT when the window closes, or
* after the cut-off hold in a write or restore,
* so WL closes before WLC and WLB. In a write ACC also opens late, after them.
* In a read ACC closes once SAE rises: the amplifier has the differential by
* then, and the row's cells stop pulling their bitlines, so the selected pair
* keeps its differential and the other columns' precharge below holds theirs
* for a nanosecond rather than half a cycle.
xwl_en_n clk_open wl_on VSS VSS VDD VDD wl_en_n sky130_fd_sc_hd__nand2_2 $ first stage, sized for the nand2_4 input
xwl_en wl_en_n hold_n VSS VSS VDD VDD WL_EN sky130_fd_sc_hd__nand2_4 $ 16 final gates and 80 um, one PMOS for the critical edge
xcut_n clk_open cut_on VSS VSS VDD VDD cut_n sky130_fd_sc_hd__nand2_1
xcut cut_n hold_n VSS VSS VDD VDD cut_gate sky130_fd_sc_hd__nand2_1
xcut_buf cut_gate VSS VSS VDD VDD CUT sky130_fd_sc_hd__buf_4 $ 16 wl_drivers and 80 um
xacc read_cycle win_read sae_n write_cycle win_write VSS VSS VDD VDD acc_gate sky130_fd_sc_hd__a32o_1 $ read term ends at SAE
xacc_buf acc_gate VSS VSS VDD VDD ACC sky130_fd_sc_hd__buf_4 $ 16 wl_drivers and 80 um
xsense clk_open sense_on VSS VSS VDD VDD sense_gate sky130_fd_sc_hd__and2_1
xsense_buf sense_gate VSS VSS VDD VDD SENSE sky130_fd_sc_hd__buf_2 $ one delay line, kept close to the WL_EN edge

* precharge, one line a column select, off from the rising edge until the row
* lines have closed. In a read only the selected column of each bit lets go of
* its bitlines: the other twelve stay precharged, so a bitline beside the read
* pair holds at the supply while the row's cells pull on it, and its 9.7 fF of
* coupling into the read pair carries no swing. Bit i sits in columns 4i to
* 4i + 3, so no read pair has a selected neighbour. Writes release every
* column, since a held bitline would draw its cell's current for the whole
* write window.
xpre0 CLK_B clk_late col0 write_cycle VSS VSS VDD VDD PRE_N0 sky130_fd_sc_hd__o22a_2 $ four precharge cells and 100 um
xpre1 CLK_B clk_late col1 write_cycle VSS VSS VDD VDD PRE_N1 sky130_fd_sc_hd__o22a_2 $ four precharge cells and 100 um
xpre2 CLK_B clk_late col2 write_cycle VSS VSS VDD VDD PRE_N2 sky130_fd_sc_hd__o22a_2 $ four precharge cells and 100 um
xpre3 CLK_B clk_late col3 write_cycle VSS VSS VDD VDD PRE_N3 sky130_fd_sc_hd__o22a_2 $ four precharge cells and 100 um

* column select from the latched address
xcol0 a1_q a0_q VSS VSS VDD VDD col0 sky130_fd_sc_hd__nor2_1
xcol1 a1_q a0_q VSS VSS VDD VDD col1 sky130_fd_sc_hd__and2b_1
xcol2 a0_q a1_q VSS VSS VDD VDD col2 sky130_fd_sc_hd__and2b_1
xcol3 a1_q a0_q VSS VSS VDD VDD col3 sky130_fd_sc_hd__and2_1
xcol_n0 col0 VSS VSS VDD VDD col_n0 sky130_fd_sc_hd__inv_1 $ one nor2_2 input, so the select waits on SAE alone
xcol_n1 col1 VSS VSS VDD VDD col_n1 sky130_fd_sc_hd__inv_1 $ one nor2_2 input, so the select waits on SAE alone
xcol_n2 col2 VSS VSS VDD VDD col_n2 sky130_fd_sc_hd__inv_1 $ one nor2_2 input, so the select waits on SAE alone
xcol_n3 col3 VSS VSS VDD VDD col_n3 sky130_fd_sc_hd__inv_1 $ one nor2_2 input, so the select waits on SAE alone

* Every mux slice opens only while SAE is low, so the data lines leave the bitlines as the amplifiers fire
* and their kickback stays off the bitlines. SAE rises only in read and calibration cycles, so writes keep
* their slice open throughout. CSEL falls one gate after SAE and CSELN rises two gates after it.
xsae_n SAE VSS VSS VDD VDD sae_n sky130_fd_sc_hd__inv_2 $ four select gates, one stage behind SAE
xcsel0 col_n0 SAE VSS VSS VDD VDD CSEL0 sky130_fd_sc_hd__nor2_2 $ four mux slices and 100 um, one stage from SAE
xcsel1 col_n1 SAE VSS VSS VDD VDD CSEL1 sky130_fd_sc_hd__nor2_2 $ four mux slices and 100 um, one stage from SAE
xcsel2 col_n2 SAE VSS VSS VDD VDD CSEL2 sky130_fd_sc_hd__nor2_2 $ four mux slices and 100 um, one stage from SAE
xcsel3 col_n3 SAE VSS VSS VDD VDD CSEL3 sky130_fd_sc_hd__nor2_2 $ four mux slices and 100 um, one stage from SAE
xcseln0 col0 sae_n VSS VSS VDD VDD CSELN0 sky130_fd_sc_hd__nand2_2 $ four mux slices and 100 um
xcseln1 col1 sae_n VSS VSS VDD VDD CSELN1 sky130_fd_sc_hd__nand2_2 $ four mux slices and 100 um
xcseln2 col2 sae_n VSS VSS VDD VDD CSELN2 sky130_fd_sc_hd__nand2_2 $ four mux slices and 100 um
xcseln3 col3 sae_n VSS VSS VDD VDD CSELN3 sky130_fd_sc_hd__nand2_2 $ four mux slices and 100 um

* write enables and data
xwen3 write_cycle m3_q clk_open VSS VSS VDD VDD wen3_gate sky130_fd_sc_hd__and3_1
xwen2 write_cycle m2_q clk_open VSS VSS VDD VDD wen2_gate sky130_fd_sc_hd__and3_1
xwen1 write_cycle m1_q clk_open VSS VSS VDD VDD wen1_gate sky130_fd_sc_hd__and3_1
xwen0 write_cycle m0_q clk_open VSS VSS VDD VDD wen0_gate sky130_fd_sc_hd__and3_1
xwen_buf3 wen3_gate VSS VSS VDD VDD WEN3 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xwen_buf2 wen2_gate VSS VSS VDD VDD WEN2 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xwen_buf1 wen1_gate VSS VSS VDD VDD WEN1 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xwen_buf0 wen0_gate VSS VSS VDD VDD WEN0 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xdw_buf3 d3_q VSS VSS VDD VDD DW3 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xdw_buf2 d2_q VSS VSS VDD VDD DW2 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xdw_buf1 d1_q VSS VSS VDD VDD DW1 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um
xdw_buf0 d0_q VSS VSS VDD VDD DW0 sky130_fd_sc_hd__buf_2 $ one write driver and 50 um

* wire, metal1 at 0.2 fF/um
cwire_pre0 PRE_N0 VSS 20f
cwire_pre1 PRE_N1 VSS 20f
cwire_pre2 PRE_N2 VSS 20f
cwire_pre3 PRE_N3 VSS 20f
cwire_acc ACC VSS 16f
cwire_cut CUT VSS 16f
cwire_csel0 CSEL0 VSS 20f
cwire_cseln0 CSELN0 VSS 20f
cwire_csel1 CSEL1 VSS 20f
cwire_cseln1 CSELN1 VSS 20f
cwire_csel2 CSEL2 VSS 20f
cwire_cseln2 CSELN2 VSS 20f
cwire_csel3 CSEL3 VSS 20f
cwire_cseln3 CSELN3 VSS 20f
cwire_wen3 WEN3 VSS 10f
cwire_dw3 DW3 VSS 10f
cwire_wen2 WEN2 VSS 10f
cwire_dw2 DW2 VSS 10f
cwire_wen1 WEN1 VSS 10f
cwire_dw1 DW1 VSS 10f
cwire_wen0 WEN0 VSS 10f
cwire_dw0 DW0 VSS 10f
.ends control_back
