trim DAC steps at all 32 codes
* the figure is the current the DAC takes from OUT less the one it takes from MIR, with both held at the read level
* of MIR that a sense column of the same corner and sample settles at with PAE and PRE_N high

vdd vdd 0 {vdd}
vpre vpre 0 {vpre}

* reference current
ibias vdd ibias 10u
ribias vdd ibias 1meg
xbias ibias vbn 0 bias

* read bias of a whole column at code 16, for the level of OUT and MIR
vhigh high_source 0 {vdd}
rhigh high_source high 50
xcolumn vpre vpre high high 0 0 0 0 0 high dout vpre vbn vdd 0 sense_column
cdout dout 0 10f

* the DAC under test, its legs held at the read level through the current meters
vout out_source 0 0.6
rout out_source out 1
vmir mir_source 0 0.6
rmir mir_source mir 1
* the code as a swept voltage, and its five bits from it
vcode code 0 0
bt0 t0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bt1 t1_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bt2 t2_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bt3 t3_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bt4 t4_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50
rt4 t4_source t4 50
xdac out mir t0 t1 t2 t3 t4 high vbn vdd 0 trim_dac

.control
set num_threads=1
op
let level = v(xcolumn.mir)
echo read_level = $&level
alter vout dc = $&level
alter vmir dc = $&level

* current difference at each code, and each step's departure from the mean step from code 0 to 31
dc vcode 0 31 1
let difference = i(vmir) - i(vout)
let step = (difference[31] - difference[0]) / 31
let steps = difference[1,31] - difference[0,30]
let dnl = abs(steps / step - 1)
let dnl_steps = vecmax(dnl)
let step_na = step * 1e9
let bits_at_0 = v(t0)[0] + v(t1)[0] + v(t2)[0] + v(t3)[0] + v(t4)[0]
let bits_at_31 = v(t0)[31] + v(t1)[31] + v(t2)[31] + v(t3)[31] + v(t4)[31]
echo bits_at_0_v = $&bits_at_0
echo bits_at_31_v = $&bits_at_31
echo step_na = $&step_na
echo dnl_steps = $&dnl_steps
.endc
.end
