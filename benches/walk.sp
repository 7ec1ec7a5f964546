walk: delay from ramp start to the output edge, a 2 mA event and a 10 mA event at the lowest code
.param code=0 t1=10n p1=2m t2=1 p2=0 acmag=0 supply_start=1 supply_ramp=1n
.param step=8p
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* a breakpoint every step over the first 1.5 ns of the ramp, so that the edge is timed finely
* without a small step over the whole run
vgrid grid 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid grid 0 1k

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

* each event in a run of its own from the operating point, timed from the ramp's start, because
* meas keeps only seven digits of an absolute time
.control
alterparam p1 = 2m
reset
tran 5p 14n 0 100p
let half = mean(v(vdd))/2
let ovdrive = v(xdut.xcore.sig) - v(xdut.xcore.vth)
meas tran delay_one trig at=10n targ v(out) val=$&half rise=1 td=10n
meas tran sig_one trig at=10n targ ovdrive val=0 rise=1 td=10n
set delay_2ma = "$&delay_one"
set sig_2ma = "$&sig_one"

alterparam p1 = 10m
reset
tran 5p 14n 0 100p
let half = mean(v(vdd))/2
let ovdrive = v(xdut.xcore.sig) - v(xdut.xcore.vth)
meas tran delay_one trig at=10n targ v(out) val=$&half rise=1 td=10n
meas tran sig_one trig at=10n targ ovdrive val=0 rise=1 td=10n

let delay_2ma_ps = $delay_2ma*1e12
let delay_10ma_ps = delay_one*1e12
let walk_ps = abs(delay_2ma_ps - delay_10ma_ps)
let sig_cross_2ma_ps = $sig_2ma*1e12
let sig_cross_10ma_ps = sig_one*1e12
let comparator_2ma_ps = delay_2ma_ps - sig_cross_2ma_ps
let comparator_10ma_ps = delay_10ma_ps - sig_cross_10ma_ps
echo "walk_ps = $&walk_ps"
echo "delay_2ma_ps = $&delay_2ma_ps"
echo "delay_10ma_ps = $&delay_10ma_ps"
echo "sig_cross_2ma_ps = $&sig_cross_2ma_ps"
echo "sig_cross_10ma_ps = $&sig_cross_10ma_ps"
echo "comparator_2ma_ps = $&comparator_2ma_ps"
echo "comparator_10ma_ps = $&comparator_10ma_ps"
.endc
.end
