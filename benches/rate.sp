rate: a 2 mA event 30, 50 and 100 ns after the end of a 10 mA event, and a lone 2 mA event, lowest code
.param code=0 t1=10n p1=10m gap=30n t2={t1+4.5n+gap} p2=2m acmag=0 supply_start=1 supply_ramp=1n
.param step=8p
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* timing grids: a breakpoint every step over the first 1.5 ns of each ramp, so that the edges are
* timed finely without a small step over the whole run
vgrid grid 0 pulse(0 1 {t2} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid grid 0 1k
vgrid_first grid_first 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid_first grid_first 0 1k

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

* 2 mA event 30 ns after the 10 mA event
.control
set rate_tmax = 100p
alterparam p1=10m
alterparam gap=30n
reset
let rate_t1 = 10n
let rate_t2 = 14.5n + 30n
let rate_first = 1
let rate_stop = rate_t2 + 20n
tran 5p $&rate_stop 0 $rate_tmax
let rate_wave = v(out)
let rate_level = mean(v(vdd))/2
let rate_vth = v(xdut.xcore.vth)
let rate_sig = v(xdut.xcore.sig)
let rate_idle_from = 2n
let rate_idle_to = 9n
.endc
.include benches/measure/rate.ctl
.control
set rate_errors_30 = "$&rate_errors"
set rate_delay_30 = "$&rate_delay"
set rate_vth_30 = "$&rate_vth_move"
set rate_sig_30 = "$&rate_sig_move"
.endc

* 2 mA event 50 ns after the 10 mA event
.control
alterparam p1=10m
alterparam gap=50n
reset
let rate_t1 = 10n
let rate_t2 = 14.5n + 50n
let rate_first = 1
let rate_stop = rate_t2 + 20n
tran 5p $&rate_stop 0 $rate_tmax
let rate_wave = v(out)
let rate_level = mean(v(vdd))/2
let rate_vth = v(xdut.xcore.vth)
let rate_sig = v(xdut.xcore.sig)
let rate_idle_from = 2n
let rate_idle_to = 9n
.endc
.include benches/measure/rate.ctl
.control
set rate_errors_50 = "$&rate_errors"
set rate_delay_50 = "$&rate_delay"
set rate_vth_50 = "$&rate_vth_move"
set rate_sig_50 = "$&rate_sig_move"
.endc

* 2 mA event 100 ns after the 10 mA event
.control
alterparam p1=10m
alterparam gap=100n
reset
let rate_t1 = 10n
let rate_t2 = 14.5n + 100n
let rate_first = 1
let rate_stop = rate_t2 + 20n
tran 5p $&rate_stop 0 $rate_tmax
let rate_wave = v(out)
let rate_level = mean(v(vdd))/2
let rate_vth = v(xdut.xcore.vth)
let rate_sig = v(xdut.xcore.sig)
let rate_idle_from = 2n
let rate_idle_to = 9n
.endc
.include benches/measure/rate.ctl
.control
set rate_errors_100 = "$&rate_errors"
set rate_delay_100 = "$&rate_delay"
set rate_vth_100 = "$&rate_vth_move"
set rate_sig_100 = "$&rate_sig_move"
.endc

* lone 2 mA event
.control
alterparam p1=0
alterparam gap=100n
reset
let rate_t1 = 10n
let rate_t2 = 14.5n + 100n
let rate_first = 0
let rate_stop = rate_t2 + 20n
tran 5p $&rate_stop 0 $rate_tmax
let rate_wave = v(out)
let rate_level = mean(v(vdd))/2
let rate_vth = v(xdut.xcore.vth)
let rate_sig = v(xdut.xcore.sig)
let rate_idle_from = 2n
let rate_idle_to = 9n
.endc
.include benches/measure/rate.ctl
.control
let rate_over = rate_sig - rate_vth
let rate_over_slope = deriv(rate_over)
let rate_slope = 1e-30
meas tran rate_slope find rate_over_slope when rate_over=0 rise=1 from=$&rate_t2
set rate_slope = "$&rate_slope"
set rate_errors_lone = "$&rate_errors"
set rate_delay_lone = "$&rate_delay"
set rate_vth_lone = "$&rate_vth_move"
set rate_sig_lone = "$&rate_sig_move"
.endc

* figures
.control
let edge_errors = $rate_errors_30 + $rate_errors_50 + $rate_errors_100 + $rate_errors_lone
let delay_lone_ps = $rate_delay_lone*1e12
let delay_30ns_ps = $rate_delay_30*1e12
let delay_50ns_ps = $rate_delay_50*1e12
let delay_100ns_ps = $rate_delay_100*1e12
let rate_shift_30ns_ps = abs(delay_30ns_ps - delay_lone_ps)
let larger_a = abs(delay_50ns_ps - delay_lone_ps)
let larger_b = abs(delay_100ns_ps - delay_lone_ps)
.endc
.include benches/measure/larger.ctl
.control
let rate_shift_ps = larger

* movement of vth and offset of sig just before each 2 mA ramp, and the delay that each would
* give at the slope of sig - vth through zero on the lone event
let slope_mv_per_ps = $rate_slope*1e-9
let vth_move_30ns_mv = $rate_vth_30*1e3
let sig_offset_30ns_mv = $rate_sig_30*1e3
let vth_part_30ns_ps = vth_move_30ns_mv/slope_mv_per_ps
let sig_part_30ns_ps = -sig_offset_30ns_mv/slope_mv_per_ps
let vth_move_50ns_mv = $rate_vth_50*1e3
let sig_offset_50ns_mv = $rate_sig_50*1e3
let vth_part_50ns_ps = vth_move_50ns_mv/slope_mv_per_ps
let sig_part_50ns_ps = -sig_offset_50ns_mv/slope_mv_per_ps
let vth_move_100ns_mv = $rate_vth_100*1e3
let sig_offset_100ns_mv = $rate_sig_100*1e3
let vth_part_100ns_ps = vth_move_100ns_mv/slope_mv_per_ps
let sig_part_100ns_ps = -sig_offset_100ns_mv/slope_mv_per_ps
let vth_move_lone_mv = $rate_vth_lone*1e3
let sig_offset_lone_mv = $rate_sig_lone*1e3

echo "edge_errors = $&edge_errors"
echo "rate_shift_ps = $&rate_shift_ps"
echo "rate_shift_30ns_ps = $&rate_shift_30ns_ps"
echo "delay_lone_ps = $&delay_lone_ps"
echo "delay_30ns_ps = $&delay_30ns_ps"
echo "delay_50ns_ps = $&delay_50ns_ps"
echo "delay_100ns_ps = $&delay_100ns_ps"
echo "slope_mv_per_ps = $&slope_mv_per_ps"
echo "vth_move_30ns_mv = $&vth_move_30ns_mv"
echo "sig_offset_30ns_mv = $&sig_offset_30ns_mv"
echo "vth_part_30ns_ps = $&vth_part_30ns_ps"
echo "sig_part_30ns_ps = $&sig_part_30ns_ps"
echo "vth_move_50ns_mv = $&vth_move_50ns_mv"
echo "sig_offset_50ns_mv = $&sig_offset_50ns_mv"
echo "vth_part_50ns_ps = $&vth_part_50ns_ps"
echo "sig_part_50ns_ps = $&sig_part_50ns_ps"
echo "vth_move_100ns_mv = $&vth_move_100ns_mv"
echo "sig_offset_100ns_mv = $&sig_offset_100ns_mv"
echo "vth_part_100ns_ps = $&vth_part_100ns_ps"
echo "sig_part_100ns_ps = $&sig_part_100ns_ps"
echo "vth_move_lone_mv = $&vth_move_lone_mv"
echo "sig_offset_lone_mv = $&sig_offset_lone_mv"
.endc
.end
