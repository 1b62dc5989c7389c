* The macro under test, behind the supply meter that macro_function reads
vmeter VDD VDD_MACRO 0
xdut VDD_MACRO VSS CLK CS WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 M3 M2 M1 M0 Q3 Q2 Q1 Q0 READY CAL RESTORE ROW3 ROW2 ROW1 ROW0
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 sram256

* output latches start holding 0, with the sense amplifiers precharged so that nothing upsets them
.ic v(xdut.xperiphery.xlatch0.state)=0 v(xdut.xperiphery.xlatch0.state_n)={vdd}
.ic v(xdut.xperiphery.xlatch1.state)=0 v(xdut.xperiphery.xlatch1.state_n)={vdd}
.ic v(xdut.xperiphery.xlatch2.state)=0 v(xdut.xperiphery.xlatch2.state_n)={vdd}
.ic v(xdut.xperiphery.xlatch3.state)=0 v(xdut.xperiphery.xlatch3.state_n)={vdd}
.ic v(xdut.xperiphery.out0)={vdd} v(xdut.xperiphery.outn0)={vdd} v(xdut.xperiphery.xsense0.drain_dl)={vdd} v(xdut.xperiphery.xsense0.drain_dlb)={vdd}
.ic v(xdut.xperiphery.out1)={vdd} v(xdut.xperiphery.outn1)={vdd} v(xdut.xperiphery.xsense1.drain_dl)={vdd} v(xdut.xperiphery.xsense1.drain_dlb)={vdd}
.ic v(xdut.xperiphery.out2)={vdd} v(xdut.xperiphery.outn2)={vdd} v(xdut.xperiphery.xsense2.drain_dl)={vdd} v(xdut.xperiphery.xsense2.drain_dlb)={vdd}
.ic v(xdut.xperiphery.out3)={vdd} v(xdut.xperiphery.outn3)={vdd} v(xdut.xperiphery.xsense3.drain_dl)={vdd} v(xdut.xperiphery.xsense3.drain_dlb)={vdd}
