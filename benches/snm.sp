read butterfly of one bitcell with the bitlines at vpre and the wordline on

vdd vdd 0 {vdd}
vss vss 0 0
vpre_bl bl 0 {vpre}
vpre_blb blb 0 {vpre}
vwl wl_source 0 {vdd}
rwl wl_source wl 50

xcell bl blb wl vdd vss bitcell

* each storage node is forced in turn through a switchable resistor, so both
* inverter curves come from the devices of this one instance and its own draw
rforce_q xcell.q force_q 1e-3
vforce_q force_q 0 0
rforce_qb xcell.qb force_qb 1e12
vforce_qb force_qb 0 0

* the read current is taken with the loop closed and q holding 0
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set top = $&supply

save xcell.q xcell.qb
dc vforce_q 0 $top 2m

alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $top 2m

* columns: q forced, qb, qb forced, q
wrdata butterfly.txt dc1.v(xcell.qb) dc2.v(xcell.q)

* cell read current into the bitline at vpre
alter rforce_qb = 1e12
save xcell.q vpre_bl#branch
tran 10p 1n
meas tran read_current find i(vpre_bl) at=1n
meas tran q_read find v(xcell.q) at=1n
let cell_read_ua = -1e6 * read_current
echo cell_read_ua = $&cell_read_ua
.endc
.end
