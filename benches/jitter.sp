jitter: noise of sig - vth over the slope at the crossing, lowest code, both ramps
.param code=0 t1=10n p1=2m t2=40n p2=10m acmag=1 supply_start=1 supply_ramp=1n
.param step=8p
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* a breakpoint every step over the first 1.5 ns of each ramp, where the slope is taken
vgrid1 grid1 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 {t2} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid2 grid2 0 1k

.control
* the .noise run is the estimate, since the devices are silent in a transient
noise v(xdut.xcore.sig, xdut.xcore.vth) ispad dec 20 10meg 10g
save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)
tran 5p 42n 0 100p
let slope_noise = noise2.onoise_total
let slope_wave = v(xdut.xcore.sig) - v(xdut.xcore.vth)
let slope_t1 = 10n
let slope_t2 = 40n
.endc
.include benches/measure/slopes.ctl
.control
let larger_a = jitter_first_ps
let larger_b = jitter_second_ps
.endc
.include benches/measure/larger.ctl
.control
let noise_rms_mv = slope_noise*1e3
let slope_2ma_mv_ps = slope_first*1e-9
let slope_10ma_mv_ps = slope_second*1e-9
echo "jitter_ps = $&larger"
echo "jitter_2ma_ps = $&jitter_first_ps"
echo "jitter_10ma_ps = $&jitter_second_ps"
echo "noise_rms_mv = $&noise_rms_mv"
echo "slope_2ma_mv_per_ps = $&slope_2ma_mv_ps"
echo "slope_10ma_mv_per_ps = $&slope_10ma_mv_ps"
.endc
.end
