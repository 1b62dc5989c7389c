* limpet-ram StrongARM sense amplifier with signed capacitive offset trim
.subckt sense_amp DL DLB SAE OUT OUT_N T4 T3 T2 T1 T0 VDD VSS

* local SAE buffer
xsae_p sae_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ small load on the sense timing chain
xsae_n sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on the sense timing chain
xclk_p clock sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the four precharge gates, about 20 fF
xclk_n clock sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the four precharge gates, about 20 fF

* tail and input pair
xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ decides within 0.7 ns of SAE at ss_cold
xin_dl drain_dl DL tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.4 um2 for about 4.7 mV pair sigma
xin_dlb drain_dlb DLB tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.4 um2 for about 4.7 mV pair sigma

* cross-coupled latch
xlatch_n_dl OUT_N OUT drain_dl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ its mismatch reaches the input at a fifth
xlatch_n_dlb OUT OUT_N drain_dlb VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ its mismatch reaches the input at a fifth
xlatch_p_dl OUT_N OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration, mismatch of no weight
xlatch_p_dlb OUT OUT_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration, mismatch of no weight

* precharge
xpre_out OUT clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turn-off charge delays the latch, so its offset counts a quarter
xpre_out_n OUT_N clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turn-off charge delays the latch, so its offset counts a quarter
xpre_dl drain_dl clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ restores the drain within 1 ns of a trim change
xpre_dlb drain_dlb clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ restores the drain within 1 ns of a trim change
xbase_dl drain_dl VSS drain_dl VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fixed load, sets the trim step
xbase_dlb drain_dlb VSS drain_dlb VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fixed load, sets the trim step

* trim side select, outputs low for units switched in
* T4 = 1 loads the DL side, so the amplifier leans toward DLB (Q = 0).
xsel_dl3 T3 T4 VSS VSS VDD VDD trim_dl3 sky130_fd_sc_hd__nand2_1
xsel_dl2 T2 T4 VSS VSS VDD VDD trim_dl2 sky130_fd_sc_hd__nand2_1
xsel_dl1 T1 T4 VSS VSS VDD VDD trim_dl1 sky130_fd_sc_hd__nand2_1
xsel_dl0 T0 T4 VSS VSS VDD VDD trim_dl0 sky130_fd_sc_hd__nand2_1
xsel_dlb3 T4 T3 VSS VSS VDD VDD trim_dlb3 sky130_fd_sc_hd__nand2b_1
xsel_dlb2 T4 T2 VSS VSS VDD VDD trim_dlb2 sky130_fd_sc_hd__nand2b_1
xsel_dlb1 T4 T1 VSS VSS VDD VDD trim_dlb1 sky130_fd_sc_hd__nand2b_1
xsel_dlb0 T4 T0 VSS VSS VDD VDD trim_dlb0 sky130_fd_sc_hd__nand2b_1

* The trim units are PMOS capacitors on the input drains, switched in by a low gate. Current units beside
* the input devices moved the offset by 15 to 50 mV each and changed sign between corners.

* trim units on the DL side
xtrim_dl3_0 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_1 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_2 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_3 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_4 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_5 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_6 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl3_7 drain_dl trim_dl3 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl2_0 drain_dl trim_dl2 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl2_1 drain_dl trim_dl2 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl2_2 drain_dl trim_dl2 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl2_3 drain_dl trim_dl2 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl1_0 drain_dl trim_dl1 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl1_1 drain_dl trim_dl1 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dl0_0 drain_dl trim_dl0 drain_dl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device

* trim units on the DLB side
xtrim_dlb3_0 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_1 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_2 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_3 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_4 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_5 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_6 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb3_7 drain_dlb trim_dlb3 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb2_0 drain_dlb trim_dlb2 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb2_1 drain_dlb trim_dlb2 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb2_2 drain_dlb trim_dlb2 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb2_3 drain_dlb trim_dlb2 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb1_0 drain_dlb trim_dlb1 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb1_1 drain_dlb trim_dlb1 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device
xtrim_dlb0_0 drain_dlb trim_dlb0 drain_dlb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, the smallest device

.ends
