threshold_window: hold window and timeout of the threshold generator alone
.param code=0 drop=0.25
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/fixture_codes.spice

* supply through 0.5 ohm, and the 50 uA bias reference drawn from it
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 0.5
iref vsupply ibias 50u

* sig a fixed drop below vdd, through the output stage's 650 ohm
vdrop vdd sig_drop dc {drop}
rsig sig_drop sig 650

* hold driven as the comparator drives out, with out's load: a 15 ns pulse at 100 ns, as long
* as the output of a 10 mA event, then a hold of 1 us from 300 ns that outlasts the timeout
vhold hold_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 115n 0 115.1n {vdd} 300n {vdd} 300.1n 0 1300n 0 1300.1n {vdd})
rhold hold_in hold_drive 1k
xdrive hold hold_drive vdd 0 sg13g2_inv_8
xtdc out_tdc hold vdd 0 sg13g2_inv_1
chold hold 0 50f

xdut sig code0 code1 code2 code3 hold vth freeze vdd 0 threshold_generator

* next stages: bias and comparator, the input stage's hold input on freeze
xbias ibias vbn vbp vbg vdd 0 bias
xcomparator sig vth compare vbn vdd 0 comparator
xhold freeze_load freeze vdd 0 sg13g2_inv_1
xw_freeze freeze 0 cparasitic c=20f

.save v(hold) v(freeze) v(vdd)

.control
tran 10p 1.4u 0 100p
let window_hold = v(hold)
let window_wave = v(freeze)
let window_level = mean(v(vdd))/2
.endc
.include benches/measure/window.ctl
.control
let freeze_rise_ps = window_rise*1e12
let window_ns = window_stretch*1e9
let timeout_ns = window_timeout*1e9
echo "freeze_rise_ps = $&freeze_rise_ps"
echo "window_ns = $&window_ns"
echo "timeout_ns = $&timeout_ns"

* 10 % to 90 % times of freeze at its rise after hold, its fall at the end of the stretch and its
* fall at the timeout. A failed meas keeps the old value, so the starting values are absurd.
let edge_low = window_level*0.2
let edge_high = window_level*1.8
let rise_start = 1
let rise_end = 0
let fall_start = 1
let fall_end = 0
let release_start = 1
let release_end = 0
meas tran rise_start when window_wave=$&edge_low rise=1
meas tran rise_end when window_wave=$&edge_high rise=1
meas tran fall_start when window_wave=$&edge_high fall=1
meas tran fall_end when window_wave=$&edge_low fall=1
meas tran release_start when window_wave=$&edge_high fall=2
meas tran release_end when window_wave=$&edge_low fall=2
let freeze_rise_time_ps = (rise_end - rise_start)*1e12
let freeze_fall_time_ps = (fall_end - fall_start)*1e12
let release_fall_time_ps = (release_end - release_start)*1e12
echo "freeze_rise_time_ps = $&freeze_rise_time_ps"
echo "freeze_fall_time_ps = $&freeze_fall_time_ps"
echo "release_fall_time_ps = $&release_fall_time_ps"
.endc
.end
