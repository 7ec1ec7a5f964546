burst: twenty events 50 ns apart, 2 mA and 10 mA mixed, lowest code
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=1 supply_ramp=1n
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* the burst: 10 mA events with a 2 mA event after each run of two or three, each as the
* fixture's ramp (0.5 ns rise, 3 ns flat, 1 ns fall)
iburst 0 an pwl(0 0 30n 0 30.5n 10m 33.5n 10m 34.5n 0 80n 0 80.5n 10m 83.5n 10m 84.5n 0
+ 130n 0 130.5n 2m 133.5n 2m 134.5n 0 180n 0 180.5n 10m 183.5n 10m 184.5n 0
+ 230n 0 230.5n 10m 233.5n 10m 234.5n 0 280n 0 280.5n 2m 283.5n 2m 284.5n 0
+ 330n 0 330.5n 10m 333.5n 10m 334.5n 0 380n 0 380.5n 10m 383.5n 10m 384.5n 0
+ 430n 0 430.5n 10m 433.5n 10m 434.5n 0 480n 0 480.5n 2m 483.5n 2m 484.5n 0
+ 530n 0 530.5n 10m 533.5n 10m 534.5n 0 580n 0 580.5n 10m 583.5n 10m 584.5n 0
+ 630n 0 630.5n 2m 633.5n 2m 634.5n 0 680n 0 680.5n 10m 683.5n 10m 684.5n 0
+ 730n 0 730.5n 10m 733.5n 10m 734.5n 0 780n 0 780.5n 10m 783.5n 10m 784.5n 0
+ 830n 0 830.5n 2m 833.5n 2m 834.5n 0 880n 0 880.5n 10m 883.5n 10m 884.5n 0
+ 930n 0 930.5n 10m 933.5n 10m 934.5n 0 980n 0 980.5n 2m 983.5n 2m 984.5n 0)

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

.control
tran 10p 1030n 0 200p

* window 0 is the idle before the burst, window k + 1 holds event k
let train_wave = v(out)
let train_level = mean(v(vdd))/2
let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
let train_at = vector(22)*50n - 20n
let train_at[0] = 0
let train_at[21] = 1030n
let train_expect = vector(21)*0 + 1
let train_expect[0] = 0
let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
let burst_idle = train_idle[1,20]
let distance_values = burst_idle
let distance_reference = burst_idle[0]
.endc
.include benches/measure/distance.ctl
.control
let burst_drift_mv = distance_max*1e3
let drift_event = distance_at
let recovery_margin_mv = vecmin(train_recovery[1,20])*1e3
let threshold_first_mv = burst_idle[0]*1e3
let threshold_last_mv = burst_idle[19]*1e3
let edge_errors = train_errors
echo "edge_errors = $&edge_errors"
echo "burst_drift_mv = $&burst_drift_mv"
echo "recovery_margin_mv = $&recovery_margin_mv"
echo "drift_event = $&drift_event"
echo "threshold_first_mv = $&threshold_first_mv"
echo "threshold_last_mv = $&threshold_last_mv"
.endc
.end
