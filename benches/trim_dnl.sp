trim DAC steps at all 32 codes
* the figure is the current the DAC takes from OUT less the one it takes from MIR, with both held at the read level
* of MIR that a sense column of the same corner and sample settles at with PAE high and its reset closed

vdd vdd 0 {vdd}
vpre vpre 0 {vpre}

* reference current
ibias vdd ibias 10u
ribias vdd ibias 1meg
xbias ibias vbn 0 bias

* read bias of a whole column at code 16, for the level of OUT and MIR
vhigh high_source 0 {vdd}
rhigh high_source high 50
xcolumn vpre vpre 0 high 0 0 0 0 0 high dout vpre vbn vdd 0 sense_column
cdout dout 0 10f

* the DAC under test, its legs held at the read level through the current meters
vout out_source 0 0.6
rout out_source out 1
vmir mir_source 0 0.6
rmir mir_source mir 1
* the code's five bits, set by the control section
vt0 t0_source 0 0
rt0 t0_source t0 50
vt1 t1_source 0 0
rt1 t1_source t1 50
vt2 t2_source 0 0
rt2 t2_source t2 50
vt3 t3_source 0 0
rt3 t3_source t3 50
vt4 t4_source 0 0
rt4 t4_source t4 50
xdac out mir t0 t1 t2 t3 t4 high vbn vdd 0 trim_dac

.control
set num_threads=1
op
let level = v(xcolumn.mir)
echo read_level = $&level
alter vout dc = $&level
alter vmir dc = $&level

* current difference at each code, each from an operating point of its own, since a DC sweep across the bits'
* steps can land on a false solution with every slice off; the loop's vectors live in the const plot, which
* every analysis can see; gmin stepping starts each code afresh, since Newton from the last code's solution found a
* false one at code 31 in a sample at sf
set supply = $&v(vdd)
option noopiter
setplot const
let supply = $supply
let code = 0
let bit = 0
let rest = 0
let level = 0
let difference = vector(32)
let bits_at_0 = 0
let bits_at_31 = 0
while code < 32
  let const.bit = 0
  let const.rest = const.code
  while bit < 5
    let const.level = const.supply * (const.rest - 2 * floor(const.rest / 2))
    alter vt$&bit dc = $&level
    let const.rest = floor(const.rest / 2)
    let const.bit = const.bit + 1
  end
  op
  let const.difference[const.code] = i(vmir) - i(vout)
  if code = 0
    let const.bits_at_0 = v(t0) + v(t1) + v(t2) + v(t3) + v(t4)
  end
  if code = 31
    let const.bits_at_31 = v(t0) + v(t1) + v(t2) + v(t3) + v(t4)
  end
  let const.code = const.code + 1
end

* each step's departure from the mean step from code 0 to 31
setplot const
let step = (difference[31] - difference[0]) / 31
let steps = difference[1,31] - difference[0,30]
let dnl = abs(steps / step - 1)
let dnl_steps = vecmax(dnl)
let step_na = step * 1e9
echo bits_at_0_v = $&bits_at_0
echo bits_at_31_v = $&bits_at_31
echo step_na = $&step_na
echo dnl_steps = $&dnl_steps
.endc
.end
