sense column gain at the read bias
* the gain is from V(BL) - V(BLB) to V(OUT), the pre-amplifier's single-ended output, with the latch, the trim at code 16 and the precharge attached

vdd vdd 0 {vdd}
vpre vpre 0 {vpre}

* reference current
ibias vdd ibias 10u
ribias vdd ibias 1meg
xbias ibias vbn 0 bias

* bitlines held at VPRE through the bench
vbl bl_source 0 dc {vpre} ac 0
rbl bl_source bl 50
cbl bl 0 40f
vblb blb_source 0 dc {vpre} ac 0
rblb blb_source blb 50
cblb blb 0 40f

* read bias, precharge off, latch open
vpre_n pre_n_source 0 {vdd}
rpre_n pre_n_source pre_n 50
vpae pae_source 0 {vdd}
rpae pae_source pae 50
vsae sae_source 0 0
rsae sae_source sae 50

* trim code 16
vt4 t4_source 0 {vdd}
rt4 t4_source t4 50
vt0 tlow_source 0 0
rt0 tlow_source t0 50
rt1 tlow_source t1 50
rt2 tlow_source t2 50
rt3 tlow_source t3 50

xdut bl blb pre_n pae sae t0 t1 t2 t3 t4 dout vpre vbn vdd 0 sense_column
cdout dout 0 10f

* test current into the mirror node, off in the gain run
iprobe 0 xdut.mir dc 0 ac 0

* with PRE_N high and SAE low the latch's coupled inputs and the hold latch have no DC path, and the operating point
* found no solution without a 1 Tohm shunt on every node (the schematic column at ss, the extracted one at fs)
.option rshunt=1e12

.save v(xdut.out) v(xdut.mir)
.ac dec 40 1e5 1e11

.control
set num_threads=1

* mirror node impedance, its corner is gm3/(2 pi Cd3)
alter vbl acmag=0
alter vblb acmag=0
alter iprobe acmag=1u
run
let mir_db = vdb(xdut.mir)
meas ac mir_low_db find mir_db at=1e5
let mir_corner = mir_low_db - 3
meas ac mir_f3 when mir_db=mir_corner fall=1
let doublet_ghz = mir_f3 / 1e9
echo doublet_ghz = $&doublet_ghz

* differential gain and output time constant
alter vbl acmag=0.5
alter vblb acmag=-0.5
alter iprobe acmag=0
run
let out_db = vdb(xdut.out)
meas ac gain_db find out_db at=1e5
let out_corner = gain_db - 3
meas ac out_f3 when out_db=out_corner fall=1
let tau_ns = 1e9 / (2 * pi * out_f3)
echo gain_db = $&gain_db
echo tau_ns = $&tau_ns
.endc
.end
