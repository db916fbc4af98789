sense column trim sign with the bitlines equal
* a first cycle with an 80 mV split of the opposite sign leaves each column holding the wrong answer, so the
* equal-bitline cycle that follows must overturn it (code 0 must read 1, code 31 must read 0)

vdd vdd 0 {vdd}
vpre vpre 0 {vpre}

* reference current
ibias vdd ibias 10u
ribias vdd ibias 1meg
xbias ibias vbn 0 bias

* read timing, cycles at 1 ns and 11 ns
vpae pae_source 0 pulse(0 {vdd} 1n 100p 100p 1.6n 10n)
rpae pae_source pae 50
vpre_n pre_n_source 0 pulse(0 {vdd} 1.15n 100p 100p 1.45n 10n)
rpre_n pre_n_source pre_n 50
vsae sae_source 0 pulse(0 {vdd} 2.3n 100p 100p 0.7n 10n)
rsae sae_source sae 50

* bitlines, split in the first cycle and equal from 9 ns
vbl0 bl0_source 0 pwl(0 {vpre-0.04} 9n {vpre-0.04} 9.1n {vpre})
rbl0 bl0_source bl0 50
cbl0 bl0 0 40f
vblb0 blb0_source 0 pwl(0 {vpre+0.04} 9n {vpre+0.04} 9.1n {vpre})
rblb0 blb0_source blb0 50
cblb0 blb0 0 40f
vbl31 bl31_source 0 pwl(0 {vpre+0.04} 9n {vpre+0.04} 9.1n {vpre})
rbl31 bl31_source bl31 50
cbl31 bl31 0 40f
vblb31 blb31_source 0 pwl(0 {vpre-0.04} 9n {vpre-0.04} 9.1n {vpre})
rblb31 blb31_source blb31 50
cblb31 blb31 0 40f

* trim codes 0 and 31
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

xcode0 bl0 blb0 pre_n pae sae low low low low low dout0 vpre vbn vdd 0 sense_column
xcode31 bl31 blb31 pre_n pae sae high high high high high dout31 vpre vbn vdd 0 sense_column
cdout0 dout0 0 10f
cdout31 dout31 0 10f

.ic v(dout0)=0 v(dout31)={vdd}
.save v(dout0) v(dout31) v(vdd)
.tran 5p 15n

.control
set num_threads=1
run
meas tran preset0 find v(dout0) at=4n
meas tran preset31 find v(dout31) at=4n
meas tran dout_code0 find v(dout0) at=14.5n
meas tran dout_code31 find v(dout31) at=14.5n
meas tran supply find v(vdd) at=14.5n
let half = supply / 2
let errors = (dout_code0 lt half) + (dout_code31 gt half)
let preset_errors = (preset0 gt half) + (preset31 lt half)
echo errors = $&errors
echo dout_code0 = $&dout_code0
echo dout_code31 = $&dout_code31
echo preset_errors = $&preset_errors
.endc
.end
