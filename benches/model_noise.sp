limpet-ram model: noise of one input device of the sense amplifier at its sampling bias
.include setup.inc

* input_device.inc holds the sense amplifier's own DL input device, copied from its netlist, on
* nodes drain, gate and source. Its drain current reaches the output through a 1 ohm transresistance,
* so the input-referred noise is the gate-referred noise of the device. KLU breaks .noise.
.include input_device.inc
vgate gate 0 dc {supply} ac 1
vsource source 0 {source_level}
vdrain drain_bias 0 {drain_level}
vsense drain_bias drain 0
hcurrent current 0 vsense 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata bias.txt i(vsense)
noise v(current) vgate dec 20 1k 100g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
