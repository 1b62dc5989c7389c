* shield_column as drawn: 16 cells on one bitline pair, the bitline wire coming from extraction
.subckt shield_column BL BLB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ VDD VSS

* cells, row 0 nearest the periphery
Xcell0 BL BLB WL0 WLC0 WLB0 VDD VSS shield_cell
Xcell1 BL BLB WL1 WLC1 WLB1 VDD VSS shield_cell
Xcell2 BL BLB WL2 WLC2 WLB2 VDD VSS shield_cell
Xcell3 BL BLB WL3 WLC3 WLB3 VDD VSS shield_cell
Xcell4 BL BLB WL4 WLC4 WLB4 VDD VSS shield_cell
Xcell5 BL BLB WL5 WLC5 WLB5 VDD VSS shield_cell
Xcell6 BL BLB WL6 WLC6 WLB6 VDD VSS shield_cell
Xcell7 BL BLB WL7 WLC7 WLB7 VDD VSS shield_cell
Xcell8 BL BLB WL8 WLC8 WLB8 VDD VSS shield_cell
Xcell9 BL BLB WL9 WLC9 WLB9 VDD VSS shield_cell
Xcell10 BL BLB WL10 WLC10 WLB10 VDD VSS shield_cell
Xcell11 BL BLB WL11 WLC11 WLB11 VDD VSS shield_cell
Xcell12 BL BLB WL12 WLC12 WLB12 VDD VSS shield_cell
Xcell13 BL BLB WL13 WLC13 WLB13 VDD VSS shield_cell
Xcell14 BL BLB WL14 WLC14 WLB14 VDD VSS shield_cell
Xcell15 BL BLB WL15 WLC15 WLB15 VDD VSS shield_cell

.ends shield_column
