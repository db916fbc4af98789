decoder, every address in turn through the input latches
.include netlist/decoder.spice

vdd vdd 0 {vdd}

* address changes while CK is high, so every wordline pulse also checks that the latches hold
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 7.8n 10n)
rclock clock_source ck 50
va0 a0_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
ra0 a0_source d0 50
va1 a1_source 0 pulse(0 {vdd} 15n 100p 100p 19.9n 40n)
ra1 a1_source d1 50
va2 a2_source 0 pulse(0 {vdd} 35n 100p 100p 39.9n 80n)
ra2 a2_source d2 50
va3 a3_source 0 pulse(0 {vdd} 75n 100p 100p 79.9n 160n)
ra3 a3_source d3 50
vwlen wlen_source 0 pulse(0 {vdd} 6n 100p 100p 1.9n 10n)
rwlen wlen_source wlen 50

* input latches
xlatch0 d0 ck a0 vdd 0 input_latch
xlatch1 d1 ck a1 vdd 0 input_latch
xlatch2 d2 ck a2 vdd 0 input_latch
xlatch3 d3 ck a3 vdd 0 input_latch
.ic v(xlatch0.store)={vdd} v(xlatch1.store)={vdd} v(xlatch2.store)={vdd} v(xlatch3.store)={vdd}

xdut a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder

* 16 access gates and the wire of a row
cwl0 wl0 0 15f
cwl1 wl1 0 15f
cwl2 wl2 0 15f
cwl3 wl3 0 15f
cwl4 wl4 0 15f
cwl5 wl5 0 15f
cwl6 wl6 0 15f
cwl7 wl7 0 15f
cwl8 wl8 0 15f
cwl9 wl9 0 15f
cwl10 wl10 0 15f
cwl11 wl11 0 15f
cwl12 wl12 0 15f
cwl13 wl13 0 15f
cwl14 wl14 0 15f
cwl15 wl15 0 15f

.control
set num_threads=1
save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p 160n
let supply = v(vdd)[0]
let half = supply/2
let low = supply/5
let errors = 0
let wl_rise = 0

* one address a step, checked from the latch closing to the end of the step
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = $row*10n + 2.5n
  let stop = $row*10n + 10n
  let peak = -1
  meas tran peak max v(wl$row) from=$&start to=$&stop
  if peak < half
    let errors = errors + 1
    echo wordline $row does not open
  end
  let delay = -1
  meas tran delay trig v(wlen) val=$&half rise=1 td=$&start targ v(wl$row) val=$&half rise=1 td=$&start
  if delay < 0
    let errors = errors + 1
  end
  if delay > wl_rise
    let wl_rise = delay
  end
  foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $other <> $row
      let peak = -1
      meas tran peak max v(wl$other) from=$&start to=$&stop
      if peak > low
        let errors = errors + 1
        echo wordline $other opens at address $row
      end
    end
  end
end

let wl_rise_ns = wl_rise*1e9
echo errors = $&errors
echo wl_rise_ns = $&wl_rise_ns
.endc
.end
