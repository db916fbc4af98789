write of a 1 into row 3 and a 0 into row 12 of one column, each cell from the opposite state

.param edge=100p width=1.5n
.param start_one=1n start_zero=6n

* one column of the array, with the same wire estimate on each bitline
.subckt column bl blb wl3 wl12 vdd vss
x0 bl blb vss vdd vss bitcell
x1 bl blb vss vdd vss bitcell
x2 bl blb vss vdd vss bitcell
x3 bl blb wl3 vdd vss bitcell
x4 bl blb vss vdd vss bitcell
x5 bl blb vss vdd vss bitcell
x6 bl blb vss vdd vss bitcell
x7 bl blb vss vdd vss bitcell
x8 bl blb vss vdd vss bitcell
x9 bl blb vss vdd vss bitcell
x10 bl blb vss vdd vss bitcell
x11 bl blb vss vdd vss bitcell
x12 bl blb wl12 vdd vss bitcell
x13 bl blb vss vdd vss bitcell
x14 bl blb vss vdd vss bitcell
x15 bl blb vss vdd vss bitcell
cwire_bl bl vss 8f
cwire_blb blb vss 8f
.ends column

vdd vdd 0 {vdd}
vss vss 0 0
vpre vpre 0 {vpre}

* control and data, as the control block times them
vpre_n pre_n_source 0 pwl(0 0
+ {start_one-edge} 0 {start_one} {vdd} {start_one+width+edge} {vdd} {start_one+width+2*edge} 0
+ {start_zero-edge} 0 {start_zero} {vdd} {start_zero+width+edge} {vdd} {start_zero+width+2*edge} 0)
rpre_n pre_n_source pre_n 50
vwde wde_source 0 pwl(0 0
+ {start_one} 0 {start_one+edge} {vdd} {start_one+width} {vdd} {start_one+width+edge} 0
+ {start_zero} 0 {start_zero+edge} {vdd} {start_zero+width} {vdd} {start_zero+width+edge} 0)
rwde wde_source wde 50
vdin din_source 0 pwl(0 0 {start_one-0.5n} 0 {start_one-0.5n+edge} {vdd}
+ {start_zero-0.5n} {vdd} {start_zero-0.5n+edge} 0)
rdin din_source din 50
vwl3 wl3_source 0 pwl(0 0 {start_one} 0 {start_one+edge} {vdd} {start_one+width} {vdd} {start_one+width+edge} 0)
rwl3 wl3_source wl3 50
vwl12 wl12_source 0 pwl(0 0 {start_zero} 0 {start_zero+edge} {vdd} {start_zero+width} {vdd} {start_zero+width+edge} 0)
rwl12 wl12_source wl12 50

* wordline wire of a full row
cwire_wl3 wl3 vss 12.8f
cwire_wl12 wl12 vss 12.8f

xcolumn bl blb wl3 wl12 vdd vss column
xprecharge bl blb pre_n vpre vdd precharge
xdriver bl blb din wde vdd vss write_driver

* pre-amplifier input pair, 2 um2 of gate on each bitline
xload_bl vss bl vss vss sg13_lv_nmos w=4u l=0.5u
xload_blb vss blb vss vss sg13_lv_nmos w=4u l=0.5u

* odd rows hold 0 and even rows 1, so rows 3 and 12 start opposite to their data
.ic v(xcolumn.x0.q)={vdd} v(xcolumn.x0.qb)=0 v(xcolumn.x1.q)=0 v(xcolumn.x1.qb)={vdd}
+ v(xcolumn.x2.q)={vdd} v(xcolumn.x2.qb)=0 v(xcolumn.x3.q)=0 v(xcolumn.x3.qb)={vdd}
+ v(xcolumn.x4.q)={vdd} v(xcolumn.x4.qb)=0 v(xcolumn.x5.q)=0 v(xcolumn.x5.qb)={vdd}
+ v(xcolumn.x6.q)={vdd} v(xcolumn.x6.qb)=0 v(xcolumn.x7.q)=0 v(xcolumn.x7.qb)={vdd}
+ v(xcolumn.x8.q)={vdd} v(xcolumn.x8.qb)=0 v(xcolumn.x9.q)=0 v(xcolumn.x9.qb)={vdd}
+ v(xcolumn.x10.q)={vdd} v(xcolumn.x10.qb)=0 v(xcolumn.x11.q)=0 v(xcolumn.x11.qb)={vdd}
+ v(xcolumn.x12.q)={vdd} v(xcolumn.x12.qb)=0 v(xcolumn.x13.q)=0 v(xcolumn.x13.qb)={vdd}
+ v(xcolumn.x14.q)={vdd} v(xcolumn.x14.qb)=0 v(xcolumn.x15.q)=0 v(xcolumn.x15.qb)={vdd}

.control
set num_threads=1
save vdd vpre bl blb wl3 wl12 pre_n
+ xcolumn.x0.q xcolumn.x0.qb xcolumn.x1.q xcolumn.x1.qb xcolumn.x2.q xcolumn.x2.qb
+ xcolumn.x3.q xcolumn.x3.qb xcolumn.x4.q xcolumn.x4.qb xcolumn.x5.q xcolumn.x5.qb
+ xcolumn.x6.q xcolumn.x6.qb xcolumn.x7.q xcolumn.x7.qb xcolumn.x8.q xcolumn.x8.qb
+ xcolumn.x9.q xcolumn.x9.qb xcolumn.x10.q xcolumn.x10.qb xcolumn.x11.q xcolumn.x11.qb
+ xcolumn.x12.q xcolumn.x12.qb xcolumn.x13.q xcolumn.x13.qb xcolumn.x14.q xcolumn.x14.qb
+ xcolumn.x15.q xcolumn.x15.qb
tran 5p 10n

* stored bits at the end against the data written
let last = length(time) - 1
let errors = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let expected = 1 - ($row % 2)
  if $row = 3
    let expected = 1
  end
  if $row = 12
    let expected = 0
  end
  let stored = v(xcolumn.x{$row}.q)[last] gt v(xcolumn.x{$row}.qb)[last]
  if stored ne expected
    let errors = errors + 1
  end
end
echo errors = $&errors

* wordline at 50% to the cell's storage nodes crossing
let half = v(vdd)[0] / 2
meas tran wl_one when v(wl3)=half rise=1
meas tran wl_zero when v(wl12)=half rise=1
let flip_one = -1
let flip_zero = -1
meas tran flip_one when v(xcolumn.x3.q)=v(xcolumn.x3.qb) cross=1
meas tran flip_zero when v(xcolumn.x12.q)=v(xcolumn.x12.qb) cross=1
if flip_one > 0 and flip_zero > 0
  let write_ns = 1e9 * (flip_one - wl_one)
  if flip_zero - wl_zero > flip_one - wl_one
    let write_ns = 1e9 * (flip_zero - wl_zero)
  end
  echo write_ns = $&write_ns
end

* precharge released to the low bitline back within 10 mV of vpre
let settled = v(vpre)[0] - 0.01
meas tran release_one when v(pre_n)=half fall=1
meas tran release_zero when v(pre_n)=half fall=2
let back_one = -1
let back_zero = -1
meas tran back_one when v(blb)=settled rise=1 from=$&release_one
meas tran back_zero when v(bl)=settled rise=1 from=$&release_zero
if back_one > 0 and back_zero > 0
  let restore_ns = 1e9 * (back_one - release_one)
  if back_zero - release_zero > back_one - release_one
    let restore_ns = 1e9 * (back_zero - release_zero)
  end
  echo restore_ns = $&restore_ns
end
.endc
.end
