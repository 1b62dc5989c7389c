* limpet-ram 256-bit SHIELD SRAM macro
.subckt sram256 VDD VSS CLK CS WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 Q3 Q2 Q1 Q0 READY CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0

xperiphery VDD VSS CLK CS WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 Q3 Q2 Q1 Q0 READY CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ sram_periphery

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ VDD VSS shield_array
.ends
