sense column first read after the clock has been stopped for 1 us
* two reads at -60 mV leave the latch holding 0, the clock stops for 1 us, and the first read after it must give
* 1 at +40 mV; a read at +60 mV leaves it holding 1, the clock stops again, and the first read must give 0 at
* -40 mV. A read that decides nothing keeps DOUT at the opposite value and counts as an error, as does a read
* before a stop that leaves the wrong value and a split under 40 mV at SAE.

vdd vdd 0 {vdd}
vvpre vpre_source 0 {vpre}
rvpre vpre_source vpre 10

* reference current
iibias vdd ibias 10u
ribias vdd ibias 1meg
xbias ibias vbn 0 bias

* clock, reads at 1, 11, 1016, 1026 and 2031 ns, high 4.9 ns
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd} 5.9n {vdd} 6n 0 11n 0 11.1n {vdd} 15.9n {vdd} 16n 0
+ 1016n 0 1016.1n {vdd} 1020.9n {vdd} 1021n 0 1026n 0 1026.1n {vdd} 1030.9n {vdd} 1031n 0
+ 2031n 0 2031.1n {vdd} 2035.9n {vdd} 2036n 0)
rclk clk_source clk 50
vwe we_source 0 0
rwe we_source we 50
vcal cal_source 0 0
rcal cal_source cal 50

xcontrol clk we cal cki pre_n pae wlen sae wde vdd 0 control

* 15 columns more (7.4, 6.1 and 4.1 fF on PRE_N, PAE and SAE) and 20 fF of wire; the 16 row drivers and wire
* on WLEN, 22 input latches and wire on CKI
cload_pre_n pre_n 0 131f
cload_pae pae 0 112f
cload_sae sae 0 82f
cload_wlen wlen 0 76f
cload_wde wde 0 80f
cload_cki cki 0 100f

* bitlines float on 40 fF once PRE_N has risen and take the split through 10 fF each. The pre-amplifier's Miller
* capacitance takes back about half of the step on BLB before SAE, so the step is 11 V a volt of split, which
* reaches 40 mV or more at SAE at every corner. It comes 0.5 ns after CLK at 1.08 V and 0.38 ns at 1.32 V,
* after PRE_N at the slowest corner and before SAE at the fastest, and leaves at CLK's fall
.param inject = 11
.param opened = {0.5n - 0.5n * (vdd - 1.08)}
cbl bl 0 40f
cblb blb 0 40f
cinject_bl inject_bl bl 10f
cinject_blb inject_blb blb 10f
vinject_bl inject_bl_source 0 pwl(0 0
+ {1n+opened} 0 {1.1n+opened} {-0.03*inject} 5.9n {-0.03*inject} 6n 0
+ {11n+opened} 0 {11.1n+opened} {-0.03*inject} 15.9n {-0.03*inject} 16n 0
+ {1016n+opened} 0 {1016.1n+opened} {0.02*inject} 1020.9n {0.02*inject} 1021n 0
+ {1026n+opened} 0 {1026.1n+opened} {0.03*inject} 1030.9n {0.03*inject} 1031n 0
+ {2031n+opened} 0 {2031.1n+opened} {-0.02*inject} 2035.9n {-0.02*inject} 2036n 0)
rinject_bl inject_bl_source inject_bl 50
vinject_blb inject_blb_source 0 pwl(0 0
+ {1n+opened} 0 {1.1n+opened} {0.03*inject} 5.9n {0.03*inject} 6n 0
+ {11n+opened} 0 {11.1n+opened} {0.03*inject} 15.9n {0.03*inject} 16n 0
+ {1016n+opened} 0 {1016.1n+opened} {-0.02*inject} 1020.9n {-0.02*inject} 1021n 0
+ {1026n+opened} 0 {1026.1n+opened} {-0.03*inject} 1030.9n {-0.03*inject} 1031n 0
+ {2031n+opened} 0 {2031.1n+opened} {0.02*inject} 2035.9n {0.02*inject} 2036n 0)
rinject_blb inject_blb_source inject_blb 50

* trim code 16
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

xcolumn bl blb pre_n pae sae low low low low high dout vpre vbn vdd 0 sense_column
cdout dout 0 10f

* with PAE low the column's nodes float at the operating point, which then needs a 1 Tohm shunt on every node.
* Steps of up to 2 ns cross the stops; a tight truncation tolerance keeps SAE within 10 ps and the split at SAE
* within 0.2 mV of a run with 25 ps steps, in 7% of its time
.option rshunt=1e12 trtol=0.3

.control
set num_threads=1
save v(vdd) v(pre_n) v(sae) v(dout) v(bl) v(blb)
tran 10p 2035.5n 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let difference = v(bl) - v(blb)
let opened = 0.5n - 0.5n * (supply - 1.08)

* each read: PRE_N must rise before the split is stepped in, SAE no sooner than 0.3 ns after the step and at
* least 0.8 ns before DOUT is taken, 3.3 ns after CLK
let set0_step = 1n + opened
let set0_early = set0_step + 0.4n
meas tran set0_opened when v(pre_n)=$&half rise=1 from=1n to=$&set0_step
meas tran set0_sensed when v(sae)=$&half rise=1 from=$&set0_early to=3.5n
let set1_step = 11n + opened
let set1_early = set1_step + 0.4n
meas tran set1_opened when v(pre_n)=$&half rise=1 from=11n to=$&set1_step
meas tran set1_sensed when v(sae)=$&half rise=1 from=$&set1_early to=13.5n
meas tran set1_dout find v(dout) at=14.3n
let one_step = 1016n + opened
let one_early = one_step + 0.4n
meas tran one_opened when v(pre_n)=$&half rise=1 from=1016n to=$&one_step
meas tran one_sensed when v(sae)=$&half rise=1 from=$&one_early to=1018.5n
meas tran one_before find v(dout) at=1016n
meas tran one_split find difference when v(sae)=$&half rise=1 from=$&one_early to=1018.5n
meas tran one_dout find v(dout) at=1019.3n
let set2_step = 1026n + opened
let set2_early = set2_step + 0.4n
meas tran set2_opened when v(pre_n)=$&half rise=1 from=1026n to=$&set2_step
meas tran set2_sensed when v(sae)=$&half rise=1 from=$&set2_early to=1028.5n
meas tran set2_dout find v(dout) at=1029.3n
let zero_step = 2031n + opened
let zero_early = zero_step + 0.4n
meas tran zero_opened when v(pre_n)=$&half rise=1 from=2031n to=$&zero_step
meas tran zero_sensed when v(sae)=$&half rise=1 from=$&zero_early to=2033.5n
meas tran zero_before find v(dout) at=2031n
meas tran zero_split find difference when v(sae)=$&half rise=1 from=$&zero_early to=2033.5n
meas tran zero_dout find v(dout) at=2034.3n

* every window's measure is used below, so one that finds no edge voids the run
let windows = set0_opened + set0_sensed + set1_opened + set1_sensed + set2_opened + set2_sensed
let one_opened_ns = 1e9 * (one_opened - 1016n)
let one_sensed_ns = 1e9 * (one_sensed - 1016n)
let zero_opened_ns = 1e9 * (zero_opened - 2031n)
let zero_sensed_ns = 1e9 * (zero_sensed - 2031n)
let one_split_mv = 1000 * one_split
let zero_split_mv = 1000 * zero_split

* a DOUT between 10% and 90% of the supply is no decision
let read_errors = (one_dout lt high) + (zero_dout gt low)
let setup_errors = (set1_dout gt low) + (one_before gt low) + (set2_dout lt high) + (zero_before lt high)
let split_errors = (one_split lt 0.04) + (zero_split gt -0.04)
let errors = read_errors + setup_errors + split_errors
echo errors = $&errors
echo read_errors = $&read_errors
echo setup_errors = $&setup_errors
echo split_errors = $&split_errors
echo one_dout = $&one_dout
echo zero_dout = $&zero_dout
echo one_split_mv = $&one_split_mv
echo zero_split_mv = $&zero_split_mv
echo one_opened_ns = $&one_opened_ns
echo one_sensed_ns = $&one_sensed_ns
echo zero_opened_ns = $&zero_opened_ns
echo zero_sensed_ns = $&zero_sensed_ns
.endc
.end
