* The macro's periphery around column 0 of the array. The other 15 columns and the other 15 cells on each
* row line are capacitors of the same load.

xdut VDD VSS CLK CS WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 Q3 Q2 Q1 Q0 READY CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ sram_periphery

xcolumn BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ VDD VSS shield_column

cbl1 BL1 VSS {c_bitline}
cblb1 BLB1 VSS {c_bitline}
cbl2 BL2 VSS {c_bitline}
cblb2 BLB2 VSS {c_bitline}
cbl3 BL3 VSS {c_bitline}
cblb3 BLB3 VSS {c_bitline}
cbl4 BL4 VSS {c_bitline}
cblb4 BLB4 VSS {c_bitline}
cbl5 BL5 VSS {c_bitline}
cblb5 BLB5 VSS {c_bitline}
cbl6 BL6 VSS {c_bitline}
cblb6 BLB6 VSS {c_bitline}
cbl7 BL7 VSS {c_bitline}
cblb7 BLB7 VSS {c_bitline}
cbl8 BL8 VSS {c_bitline}
cblb8 BLB8 VSS {c_bitline}
cbl9 BL9 VSS {c_bitline}
cblb9 BLB9 VSS {c_bitline}
cbl10 BL10 VSS {c_bitline}
cblb10 BLB10 VSS {c_bitline}
cbl11 BL11 VSS {c_bitline}
cblb11 BLB11 VSS {c_bitline}
cbl12 BL12 VSS {c_bitline}
cblb12 BLB12 VSS {c_bitline}
cbl13 BL13 VSS {c_bitline}
cblb13 BLB13 VSS {c_bitline}
cbl14 BL14 VSS {c_bitline}
cblb14 BLB14 VSS {c_bitline}
cbl15 BL15 VSS {c_bitline}
cblb15 BLB15 VSS {c_bitline}
cwl0 WL0 VSS {c_wl_rest}
cwlc0 WLC0 VSS {c_wlc_rest}
cwlb0 WLB0 VSS {c_wlb_rest}
cwl1 WL1 VSS {c_wl_rest}
cwlc1 WLC1 VSS {c_wlc_rest}
cwlb1 WLB1 VSS {c_wlb_rest}
cwl2 WL2 VSS {c_wl_rest}
cwlc2 WLC2 VSS {c_wlc_rest}
cwlb2 WLB2 VSS {c_wlb_rest}
cwl3 WL3 VSS {c_wl_rest}
cwlc3 WLC3 VSS {c_wlc_rest}
cwlb3 WLB3 VSS {c_wlb_rest}
cwl4 WL4 VSS {c_wl_rest}
cwlc4 WLC4 VSS {c_wlc_rest}
cwlb4 WLB4 VSS {c_wlb_rest}
cwl5 WL5 VSS {c_wl_rest}
cwlc5 WLC5 VSS {c_wlc_rest}
cwlb5 WLB5 VSS {c_wlb_rest}
cwl6 WL6 VSS {c_wl_rest}
cwlc6 WLC6 VSS {c_wlc_rest}
cwlb6 WLB6 VSS {c_wlb_rest}
cwl7 WL7 VSS {c_wl_rest}
cwlc7 WLC7 VSS {c_wlc_rest}
cwlb7 WLB7 VSS {c_wlb_rest}
cwl8 WL8 VSS {c_wl_rest}
cwlc8 WLC8 VSS {c_wlc_rest}
cwlb8 WLB8 VSS {c_wlb_rest}
cwl9 WL9 VSS {c_wl_rest}
cwlc9 WLC9 VSS {c_wlc_rest}
cwlb9 WLB9 VSS {c_wlb_rest}
cwl10 WL10 VSS {c_wl_rest}
cwlc10 WLC10 VSS {c_wlc_rest}
cwlb10 WLB10 VSS {c_wlb_rest}
cwl11 WL11 VSS {c_wl_rest}
cwlc11 WLC11 VSS {c_wlc_rest}
cwlb11 WLB11 VSS {c_wlb_rest}
cwl12 WL12 VSS {c_wl_rest}
cwlc12 WLC12 VSS {c_wlc_rest}
cwlb12 WLB12 VSS {c_wlb_rest}
cwl13 WL13 VSS {c_wl_rest}
cwlc13 WLC13 VSS {c_wlc_rest}
cwlb13 WLB13 VSS {c_wlb_rest}
cwl14 WL14 VSS {c_wl_rest}
cwlc14 WLC14 VSS {c_wlc_rest}
cwlb14 WLB14 VSS {c_wlb_rest}
cwl15 WL15 VSS {c_wl_rest}
cwlc15 WLC15 VSS {c_wlc_rest}
cwlb15 WLB15 VSS {c_wlb_rest}

* loads standing for the rest of the array (estimates, see the column's own wire load)
.param c_bitline=25f c_wl_rest=25f c_wlc_rest=25f c_wlb_rest=25f

* output latches start holding 0, with the sense amplifiers precharged so that nothing upsets them
.ic v(xdut.xlatch0.state)=0 v(xdut.xlatch0.state_n)={vdd}
.ic v(xdut.xlatch1.state)=0 v(xdut.xlatch1.state_n)={vdd}
.ic v(xdut.xlatch2.state)=0 v(xdut.xlatch2.state_n)={vdd}
.ic v(xdut.xlatch3.state)=0 v(xdut.xlatch3.state_n)={vdd}
.ic v(xdut.out0)={vdd} v(xdut.outn0)={vdd} v(xdut.xsense0.drain_dl)={vdd} v(xdut.xsense0.drain_dlb)={vdd}
.ic v(xdut.out1)={vdd} v(xdut.outn1)={vdd} v(xdut.xsense1.drain_dl)={vdd} v(xdut.xsense1.drain_dlb)={vdd}
.ic v(xdut.out2)={vdd} v(xdut.outn2)={vdd} v(xdut.xsense2.drain_dl)={vdd} v(xdut.xsense2.drain_dlb)={vdd}
.ic v(xdut.out3)={vdd} v(xdut.outn3)={vdd} v(xdut.xsense3.drain_dl)={vdd} v(xdut.xsense3.drain_dlb)={vdd}
