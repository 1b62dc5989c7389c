limpet-ram model: input-referred offset of the sense amplifier at trim codes -8, 0 and +8
.include setup.inc

vdd VDD 0 {supply}
vcount count 0 {amplifiers}
vfirst first 0 {first_code}
vlast last 0 {last_code}

* Every amplifier decides once a 20 ns cycle, with SAE low for 15 ns as in a 40 MHz read. The offset
* depends on the precharge time before the decision: 2.5 and 7.5 ns of precharge moved it by up to 1 mV
* against 17.5 ns at ss_cold.
* amplifiers.inc holds the amplifiers, each with its own sources vdl<n> and vdlb<n>, all on SAE and T.
vsae sae 0 pulse(0 {supply} 15n 100p 100p 4.8n 20n)
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.include amplifiers.inc

.options klu
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let count = @vcount[dc]
let period = 20e-9
let cycle = 0
let stop_time = 0.5e-9
stop when time = $&stop_time
tran 10p 2000n 0 200p

* Codes run from first_code to last_code in steps of 8, each by an 11-step bisection over +-64 mV, so the
* offset resolves to 0.06 mV. A code is signed, positive for T4 = 1, which loads the DL side. The offset is
* the one the amplifier adds to its input, positive when it leans to DL.
let code = @vfirst[dc]
let last_code = @vlast[dc]
while code le last_code
  let t4_level = 0
  if code > 0
    let t4_level = supply
  end
  let t3_level = 0
  if code ne 0
    let t3_level = supply
  end
  alter vt4 dc = $&t4_level
  alter vt3 dc = $&t3_level
  let low = vector(count + 1) * 0 - 64e-3
  let high = vector(count + 1) * 0 + 64e-3
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    let amp = 0
    while amp < count
      let level = supply + middle[amp] / 2
      alter vdl$&amp dc = $&level
      let level = supply - middle[amp] / 2
      alter vdlb$&amp dc = $&level
      let amp = amp + 1
    end
    let cycle = cycle + 1
    let stop_time = cycle * period - 0.5e-9
    stop when time = $&stop_time
    resume
    let amp = 0
    while amp < count
      let decision = v(out$&amp) - v(out_n$&amp)
      if decision[length(decision) - 1] > 0
        let high[amp] = middle[amp]
      else
        let low[amp] = middle[amp]
      end
      let amp = amp + 1
    end
    let step = step + 1
  end
  let offset = -(low + high) / 2 * 1000
  let amp = 0
  while amp < count
    let value = offset[amp]
    echo "offset_mv $&amp $&code $&value"
    let amp = amp + 1
  end
  let code = code + 8
end
.endc
.end
