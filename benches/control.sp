control, one read, one write and one calibration cycle, then continuous reads
.include netlist/decoder.spice

vdd vdd 0 {vdd}

* clock and the latched mode bits, which change while CLK is high after the pulse
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clock_source clk 50
vwrite write_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
rwrite write_source we 50
vcal cal_source 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
rcal cal_source cal 50

* control and the decoder each draw through their own 0 V source
vcontrol vdd vdd_control 0
vdecoder vdd vdd_decoder 0

xdut clk we cal cki pre_n pae wlen sae wde vdd_control 0 control

* column loads, 16 columns (7.4, 6.1 and 4.1 fF on PRE_N, PAE and SAE, from a transient of the column's
* input charge at tt) and 20 fF of wire
cpre pre_n 0 138f
cpae pae 0 118f
csae sae 0 86f
cwde wde 0 80f
* 22 input latches and wire
ccki cki 0 100f

* wordline enable drives the 16 row drivers, row 0 addressed
ra0 a0 0 50
ra1 a1 0 50
ra2 a2 0 50
ra3 a3 0 50
xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder 0 decoder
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
save v(vdd) v(clk) v(cki) v(pre_n) v(pae) v(wlen) v(sae) v(wde) v(wl0) i(vcontrol) i(vdecoder)
tran 5p 50.5n
let supply = v(vdd)[0]
let half = supply/2
let low = supply/5
let tenth = supply/10

* read
let start = 0.5n
let stop = 10.5n
let read_clk = -1
let read_clk_fall = -1
let read_cki = -1
let read_pae_rise = -1
let read_pae_fall = -1
let read_pre_rise = -1
let read_pre_fall = -1
let read_wlen_rise = -1
let read_wlen_fall = -1
let read_wl_rise = -1
let read_wl_closed = -1
let read_sae_rise = -1
let read_sae_fall = -1
meas tran read_clk when v(clk)=$&half rise=1 td=$&start
meas tran read_clk_fall when v(clk)=$&half fall=1 td=$&start
meas tran read_cki when v(cki)=$&half rise=1 td=$&start
meas tran read_pae_rise when v(pae)=$&half rise=1 td=$&start
meas tran read_pae_fall when v(pae)=$&half fall=1 td=$&start
meas tran read_pre_rise when v(pre_n)=$&half rise=1 td=$&start
meas tran read_pre_fall when v(pre_n)=$&half fall=1 td=$&start
meas tran read_wlen_rise when v(wlen)=$&half rise=1 td=$&start
meas tran read_wlen_fall when v(wlen)=$&half fall=1 td=$&start
meas tran read_wl_rise when v(wl0)=$&half rise=1 td=$&start
meas tran read_wl_closed when v(wl0)=$&tenth fall=1 td=$&start
meas tran read_sae_rise when v(sae)=$&half rise=1 td=$&start
meas tran read_sae_fall when v(sae)=$&half fall=1 td=$&start
let read_wde_peak = -1
meas tran read_wde_peak max v(wde) from=$&start to=$&stop

* write
let start = 10.5n
let stop = 20.5n
let write_clk = -1
let write_clk_fall = -1
let write_pre_rise = -1
let write_pre_fall = -1
let write_wde_rise = -1
let write_wde_fall = -1
let write_wlen_rise = -1
let write_wlen_fall = -1
let write_wl_rise = -1
let write_wl_fall = -1
let write_wl_closed = -1
meas tran write_clk when v(clk)=$&half rise=1 td=$&start
meas tran write_clk_fall when v(clk)=$&half fall=1 td=$&start
meas tran write_pre_rise when v(pre_n)=$&half rise=1 td=$&start
meas tran write_pre_fall when v(pre_n)=$&half fall=1 td=$&start
meas tran write_wde_rise when v(wde)=$&half rise=1 td=$&start
meas tran write_wde_fall when v(wde)=$&half fall=1 td=$&start
meas tran write_wlen_rise when v(wlen)=$&half rise=1 td=$&start
meas tran write_wlen_fall when v(wlen)=$&half fall=1 td=$&start
meas tran write_wl_rise when v(wl0)=$&half rise=1 td=$&start
meas tran write_wl_fall when v(wl0)=$&half fall=1 td=$&start
meas tran write_wl_closed when v(wl0)=$&tenth fall=1 td=$&start
let write_pae_peak = -1
let write_sae_peak = -1
meas tran write_pae_peak max v(pae) from=$&start to=$&stop
meas tran write_sae_peak max v(sae) from=$&start to=$&stop

* calibration
let start = 20.5n
let stop = 30n
let cal_clk = -1
let cal_clk_fall = -1
let cal_pae_rise = -1
let cal_pae_fall = -1
let cal_pre_rise = -1
let cal_pre_fall = -1
let cal_sae_rise = -1
let cal_sae_fall = -1
meas tran cal_clk when v(clk)=$&half rise=1 td=$&start
meas tran cal_clk_fall when v(clk)=$&half fall=1 td=$&start
meas tran cal_pae_rise when v(pae)=$&half rise=1 td=$&start
meas tran cal_pae_fall when v(pae)=$&half fall=1 td=$&start
meas tran cal_pre_rise when v(pre_n)=$&half rise=1 td=$&start
meas tran cal_pre_fall when v(pre_n)=$&half fall=1 td=$&start
meas tran cal_sae_rise when v(sae)=$&half rise=1 td=$&start
meas tran cal_sae_fall when v(sae)=$&half fall=1 td=$&start
let cal_wlen_peak = -1
let cal_wl_peak = -1
let cal_wde_peak = -1
meas tran cal_wlen_peak max v(wlen) from=$&start to=$&stop
meas tran cal_wl_peak max v(wl0) from=$&start to=$&stop
meas tran cal_wde_peak max v(wde) from=$&start to=$&stop

* two continuous reads at 100 MHz
let start = 30.5n
let stop = 50.5n
let control_current = -1
let decoder_current = -1
meas tran control_current avg i(vcontrol) from=$&start to=$&stop
meas tran decoder_current avg i(vdecoder) from=$&start to=$&stop

* every edge and current must have been found
let order_errors = 0
foreach edge read_clk read_clk_fall read_cki read_pae_rise read_pae_fall read_pre_rise read_pre_fall read_wlen_rise read_wlen_fall read_wl_rise read_wl_closed read_sae_rise read_sae_fall read_wde_peak write_clk write_clk_fall write_pre_rise write_pre_fall write_wde_rise write_wde_fall write_wlen_rise write_wlen_fall write_wl_rise write_wl_fall write_wl_closed write_pae_peak write_sae_peak cal_clk cal_clk_fall cal_pae_rise cal_pae_fall cal_pre_rise cal_pre_fall cal_sae_rise cal_sae_fall cal_wlen_peak cal_wl_peak cal_wde_peak control_current decoder_current
  if $edge < 0
    let order_errors = order_errors + 1
    echo missing $edge
  end
end

* read order
if read_pre_rise <= read_pae_rise
  let order_errors = order_errors + 1
  echo read: PRE_N rises before PAE
end
if read_wlen_rise <= read_pre_rise
  let order_errors = order_errors + 1
  echo read: WLEN rises before PRE_N
end
if read_sae_rise <= read_wl_rise
  let order_errors = order_errors + 1
  echo read: SAE rises before WL
end
if read_wlen_fall <= read_sae_rise
  let order_errors = order_errors + 1
  echo read: WLEN falls before SAE rises
end
if read_pae_fall <= read_sae_rise
  let order_errors = order_errors + 1
  echo read: PAE falls before SAE rises
end
if read_pre_fall <= read_wl_closed
  let order_errors = order_errors + 1
  echo read: PRE_N falls before WL is closed
end
if read_pre_fall < read_pae_fall
  let order_errors = order_errors + 1
  echo read: PRE_N falls before PAE
end
if read_sae_fall < read_pre_fall + 0.2n
  let order_errors = order_errors + 1
  echo read: SAE falls less than 0.2 ns after PRE_N
end
if read_sae_fall >= read_clk_fall
  let order_errors = order_errors + 1
  echo read: pulse not over while CLK is high
end
if read_wde_peak > low
  let order_errors = order_errors + 1
  echo read: WDE rises
end

* write order
if write_pae_peak > low
  let order_errors = order_errors + 1
  echo write: PAE rises
end
if write_sae_peak > low
  let order_errors = order_errors + 1
  echo write: SAE rises
end
if write_wde_rise <= write_pre_rise
  let order_errors = order_errors + 1
  echo write: WDE rises before PRE_N
end
if write_wlen_rise < write_wde_rise
  let order_errors = order_errors + 1
  echo write: WLEN rises before WDE
end
if write_wde_fall <= write_wl_closed
  let order_errors = order_errors + 1
  echo write: WDE falls before WL is closed
end
if write_pre_fall <= write_wde_fall
  let order_errors = order_errors + 1
  echo write: PRE_N falls before WDE
end
if write_pre_fall >= write_clk_fall
  let order_errors = order_errors + 1
  echo write: pulse not over while CLK is high
end

* calibration order
if cal_wlen_peak > low
  let order_errors = order_errors + 1
  echo calibration: WLEN rises
end
if cal_wl_peak > low
  let order_errors = order_errors + 1
  echo calibration: WL rises
end
if cal_wde_peak > low
  let order_errors = order_errors + 1
  echo calibration: WDE rises
end
if cal_pre_rise <= cal_pae_rise
  let order_errors = order_errors + 1
  echo calibration: PRE_N rises before PAE
end
if cal_sae_rise <= cal_pre_rise
  let order_errors = order_errors + 1
  echo calibration: SAE rises before PRE_N
end
if cal_pae_fall <= cal_sae_rise
  let order_errors = order_errors + 1
  echo calibration: PAE falls before SAE rises
end
if cal_pre_fall < cal_pae_fall
  let order_errors = order_errors + 1
  echo calibration: PRE_N falls before PAE
end
if cal_sae_fall < cal_pre_fall + 0.2n
  let order_errors = order_errors + 1
  echo calibration: SAE falls less than 0.2 ns after PRE_N
end
if cal_sae_fall >= cal_clk_fall
  let order_errors = order_errors + 1
  echo calibration: pulse not over while CLK is high
end

* edges from the clock edge
let clk_to_cki_ns = (read_cki - read_clk)*1e9
let clk_to_pae_ns = (read_pae_rise - read_clk)*1e9
let clk_to_pre_ns = (read_pre_rise - read_clk)*1e9
let clk_to_wlen_ns = (read_wlen_rise - read_clk)*1e9
let clk_to_wl_ns = (read_wl_rise - read_clk)*1e9
let clk_to_sae_ns = (read_sae_rise - read_clk)*1e9
let read_wlen_fall_ns = (read_wlen_fall - read_clk)*1e9
let read_pae_fall_ns = (read_pae_fall - read_clk)*1e9
let read_pre_fall_ns = (read_pre_fall - read_clk)*1e9
let read_sae_fall_ns = (read_sae_fall - read_clk)*1e9
let write_pre_rise_ns = (write_pre_rise - write_clk)*1e9
let write_wde_rise_ns = (write_wde_rise - write_clk)*1e9
let write_wlen_rise_ns = (write_wlen_rise - write_clk)*1e9
let write_wlen_fall_ns = (write_wlen_fall - write_clk)*1e9
let write_wde_fall_ns = (write_wde_fall - write_clk)*1e9
let write_pre_fall_ns = (write_pre_fall - write_clk)*1e9
let cal_pae_rise_ns = (cal_pae_rise - cal_clk)*1e9
let cal_pre_rise_ns = (cal_pre_rise - cal_clk)*1e9
let cal_sae_rise_ns = (cal_sae_rise - cal_clk)*1e9
let cal_pae_fall_ns = (cal_pae_fall - cal_clk)*1e9
let cal_pre_fall_ns = (cal_pre_fall - cal_clk)*1e9
let cal_sae_fall_ns = (cal_sae_fall - cal_clk)*1e9
let wl_to_sae_ns = (read_sae_rise - read_wl_rise)*1e9
let write_wl_ns = (write_wl_fall - write_wl_rise)*1e9
let sae_after_pre_ns = (read_sae_fall - read_pre_fall)*1e9
let control_ua = control_current*1e6
let decoder_ua = decoder_current*1e6

* last output back at idle in each cycle
let pulse_ns = read_sae_fall_ns
if read_pre_fall_ns > pulse_ns
  let pulse_ns = read_pre_fall_ns
end
if write_pre_fall_ns > pulse_ns
  let pulse_ns = write_pre_fall_ns
end
if write_wde_fall_ns > pulse_ns
  let pulse_ns = write_wde_fall_ns
end
if cal_sae_fall_ns > pulse_ns
  let pulse_ns = cal_sae_fall_ns
end
if cal_pre_fall_ns > pulse_ns
  let pulse_ns = cal_pre_fall_ns
end

echo clk_to_cki_ns = $&clk_to_cki_ns
echo clk_to_pae_ns = $&clk_to_pae_ns
echo clk_to_pre_ns = $&clk_to_pre_ns
echo clk_to_wlen_ns = $&clk_to_wlen_ns
echo clk_to_wl_ns = $&clk_to_wl_ns
echo clk_to_sae_ns = $&clk_to_sae_ns
echo read_wlen_fall_ns = $&read_wlen_fall_ns
echo read_pae_fall_ns = $&read_pae_fall_ns
echo read_pre_fall_ns = $&read_pre_fall_ns
echo read_sae_fall_ns = $&read_sae_fall_ns
echo write_pre_rise_ns = $&write_pre_rise_ns
echo write_wde_rise_ns = $&write_wde_rise_ns
echo write_wlen_rise_ns = $&write_wlen_rise_ns
echo write_wlen_fall_ns = $&write_wlen_fall_ns
echo write_wde_fall_ns = $&write_wde_fall_ns
echo write_pre_fall_ns = $&write_pre_fall_ns
echo cal_pae_rise_ns = $&cal_pae_rise_ns
echo cal_pre_rise_ns = $&cal_pre_rise_ns
echo cal_sae_rise_ns = $&cal_sae_rise_ns
echo cal_pae_fall_ns = $&cal_pae_fall_ns
echo cal_pre_fall_ns = $&cal_pre_fall_ns
echo cal_sae_fall_ns = $&cal_sae_fall_ns
echo write_wl_ns = $&write_wl_ns
echo sae_after_pre_ns = $&sae_after_pre_ns
echo wl_to_sae_ns = $&wl_to_sae_ns
echo pulse_ns = $&pulse_ns
echo order_errors = $&order_errors
echo control_ua = $&control_ua
echo decoder_ua = $&decoder_ua
.endc
.end
