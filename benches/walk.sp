walk: delay from ramp start to the output edge, 2 mA and 10 mA events at the lowest code
.param code=0 t1=100n p1=2m t2=200n p2=10m acmag=0 supply_start=1 supply_ramp=1n
.param step=2p
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* a breakpoint every step over the first 1.5 ns of each ramp, so that the edges are timed
* finely without a small step over the whole run
vgrid1 grid1 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 {t2} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid2 grid2 0 1k

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

.control
tran 5p 210n 0 100p
let half = mean(v(vdd))/2
let ovdrive = v(xdut.xcore.sig) - v(xdut.xcore.vth)
* timed from each ramp's start, because meas keeps only seven digits of an absolute time
meas tran delay_2ma trig at=100n targ v(out) val=$&half rise=1 td=100n
meas tran delay_10ma trig at=200n targ v(out) val=$&half rise=1 td=200n
meas tran sig_2ma trig at=100n targ ovdrive val=0 rise=1 td=100n
meas tran sig_10ma trig at=200n targ ovdrive val=0 rise=1 td=200n
let delay_2ma_ps = delay_2ma*1e12
let delay_10ma_ps = delay_10ma*1e12
let walk_ps = abs(delay_2ma_ps - delay_10ma_ps)
let sig_cross_2ma_ps = sig_2ma*1e12
let sig_cross_10ma_ps = sig_10ma*1e12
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
