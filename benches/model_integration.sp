limpet-ram model: sampling window of the sense amplifier at zero input
.include setup.inc

vdd VDD 0 {supply}

vsae sae_in 0 pwl(0 0 1n 0 1.05n {supply})
xbuf_sae sae_in 0 0 VDD VDD sae sky130_fd_sc_hd__buf_2
vdl dl 0 {supply}
vdlb dlb 0 {supply}
xsense dl dlb sae out out_n 0 0 0 0 0 VDD 0 sense_amp
xlatch out out_n q VDD 0 output_latch
.ic v(xlatch.state)=0 v(xlatch.state_n)={supply}

* The input pair alone integrates until its drains fall one latch NMOS threshold below the
* outputs. That threshold falls with the drains through body effect, so it is saved at every step.
.options klu
.save v(sae) v(xsense.clock) v(out) v(out_n) v(xsense.drain_dl) v(xsense.drain_dlb) v(xsense.tail)
.save @m.xsense.xlatch_n_dl.msky130_fd_pr__nfet_01v8[vth]
.control
set wr_singlescale
set wr_vecnames
tran 2p 3n 0 10p
let threshold = @m.xsense.xlatch_n_dl.msky130_fd_pr__nfet_01v8[vth]
wrdata integration.txt v(sae) v(xsense.clock) v(out) v(out_n) v(xsense.drain_dl) v(xsense.drain_dlb) v(xsense.tail) threshold
.endc
.end
