* limpet-ram periphery: control, decoder, row drivers, column circuits and data path around the array
.subckt sram_periphery VDD VSS CLK CS WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 Q3 Q2 Q1 Q0 READY CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15

* control and timing
xcontrol VDD VSS CLK CS READY WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ SAE PRE_N0 PRE_N1 PRE_N2 PRE_N3 WL_EN ACC CUT SENSE RA3 RA2 RA1 RA0 CSEL0 CSEL1 CSEL2 CSEL3 CSELN0 CSELN1 CSELN2 CSELN3
+ WEN3 WEN2 WEN1 WEN0 DW3 DW2 DW1 DW0 control
xsense_timing SENSE SAE VDD VSS sense_timing

* rows
xdecoder RA3 RA2 RA1 RA0 WL_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS row_decoder
xwl0 SEL0 ACC CUT WL0 WLC0 WLB0 VDD VSS wl_driver
xwl1 SEL1 ACC CUT WL1 WLC1 WLB1 VDD VSS wl_driver
xwl2 SEL2 ACC CUT WL2 WLC2 WLB2 VDD VSS wl_driver
xwl3 SEL3 ACC CUT WL3 WLC3 WLB3 VDD VSS wl_driver
xwl4 SEL4 ACC CUT WL4 WLC4 WLB4 VDD VSS wl_driver
xwl5 SEL5 ACC CUT WL5 WLC5 WLB5 VDD VSS wl_driver
xwl6 SEL6 ACC CUT WL6 WLC6 WLB6 VDD VSS wl_driver
xwl7 SEL7 ACC CUT WL7 WLC7 WLB7 VDD VSS wl_driver
xwl8 SEL8 ACC CUT WL8 WLC8 WLB8 VDD VSS wl_driver
xwl9 SEL9 ACC CUT WL9 WLC9 WLB9 VDD VSS wl_driver
xwl10 SEL10 ACC CUT WL10 WLC10 WLB10 VDD VSS wl_driver
xwl11 SEL11 ACC CUT WL11 WLC11 WLB11 VDD VSS wl_driver
xwl12 SEL12 ACC CUT WL12 WLC12 WLB12 VDD VSS wl_driver
xwl13 SEL13 ACC CUT WL13 WLC13 WLB13 VDD VSS wl_driver
xwl14 SEL14 ACC CUT WL14 WLC14 WLB14 VDD VSS wl_driver
xwl15 SEL15 ACC CUT WL15 WLC15 WLB15 VDD VSS wl_driver

* columns: bit i of a word in column 4i + A[1:0]
xprecharge0 BL0 BLB0 PRE_N0 VDD precharge
xprecharge1 BL1 BLB1 PRE_N1 VDD precharge
xprecharge2 BL2 BLB2 PRE_N2 VDD precharge
xprecharge3 BL3 BLB3 PRE_N3 VDD precharge
xprecharge4 BL4 BLB4 PRE_N0 VDD precharge
xprecharge5 BL5 BLB5 PRE_N1 VDD precharge
xprecharge6 BL6 BLB6 PRE_N2 VDD precharge
xprecharge7 BL7 BLB7 PRE_N3 VDD precharge
xprecharge8 BL8 BLB8 PRE_N0 VDD precharge
xprecharge9 BL9 BLB9 PRE_N1 VDD precharge
xprecharge10 BL10 BLB10 PRE_N2 VDD precharge
xprecharge11 BL11 BLB11 PRE_N3 VDD precharge
xprecharge12 BL12 BLB12 PRE_N0 VDD precharge
xprecharge13 BL13 BLB13 PRE_N1 VDD precharge
xprecharge14 BL14 BLB14 PRE_N2 VDD precharge
xprecharge15 BL15 BLB15 PRE_N3 VDD precharge
xmux0 BL0 BLB0 DL0 DLB0 CSEL0 CSELN0 VDD VSS column_mux
xmux1 BL1 BLB1 DL0 DLB0 CSEL1 CSELN1 VDD VSS column_mux
xmux2 BL2 BLB2 DL0 DLB0 CSEL2 CSELN2 VDD VSS column_mux
xmux3 BL3 BLB3 DL0 DLB0 CSEL3 CSELN3 VDD VSS column_mux
xmux4 BL4 BLB4 DL1 DLB1 CSEL0 CSELN0 VDD VSS column_mux
xmux5 BL5 BLB5 DL1 DLB1 CSEL1 CSELN1 VDD VSS column_mux
xmux6 BL6 BLB6 DL1 DLB1 CSEL2 CSELN2 VDD VSS column_mux
xmux7 BL7 BLB7 DL1 DLB1 CSEL3 CSELN3 VDD VSS column_mux
xmux8 BL8 BLB8 DL2 DLB2 CSEL0 CSELN0 VDD VSS column_mux
xmux9 BL9 BLB9 DL2 DLB2 CSEL1 CSELN1 VDD VSS column_mux
xmux10 BL10 BLB10 DL2 DLB2 CSEL2 CSELN2 VDD VSS column_mux
xmux11 BL11 BLB11 DL2 DLB2 CSEL3 CSELN3 VDD VSS column_mux
xmux12 BL12 BLB12 DL3 DLB3 CSEL0 CSELN0 VDD VSS column_mux
xmux13 BL13 BLB13 DL3 DLB3 CSEL1 CSELN1 VDD VSS column_mux
xmux14 BL14 BLB14 DL3 DLB3 CSEL2 CSELN2 VDD VSS column_mux
xmux15 BL15 BLB15 DL3 DLB3 CSEL3 CSELN3 VDD VSS column_mux

* data path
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

* wire estimates at 0.2 fF/um, for nets the blocks do not load themselves
cw_wlen WL_EN VSS 10f
cw_sae SAE VSS 18f
cw_dl0 DL0 VSS 5f
cw_dlb0 DLB0 VSS 5f
cw_dl1 DL1 VSS 5f
cw_dlb1 DLB1 VSS 5f
cw_dl2 DL2 VSS 5f
cw_dlb2 DLB2 VSS 5f
cw_dl3 DL3 VSS 5f
cw_dlb3 DLB3 VSS 5f
.ends
