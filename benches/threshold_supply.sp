threshold_supply: threshold generator alone, a 50 mV supply step in 1 ns with sig tracking vdd
.param code=0 drop=0.25 vstep={vdd > 1.3 ? -0.05 : 0.05}
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/fixture_codes.spice

* supply through 0.5 ohm, stepping by vstep at 300 ns, toward the middle of the supply range
vsup vsupply 0 pwl(0 {vdd} 300n {vdd} 301n {vdd+vstep})
rsup vsupply vdd 0.5
iref vsupply ibias 50u

* sig a fixed drop below vdd, through the output stage's 650 ohm
vdrop vdd sig_drop dc {drop}
rsig sig_drop sig 650

xdut sig code0 code1 code2 code3 out vth freeze vdd 0 threshold_generator

* next stages: bias and comparator, TDC input on out, the input stage's hold input on freeze
xbias ibias vbn vbp vbg vdd 0 bias
xcomparator sig vth out vbn vdd 0 comparator
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
xhold freeze_load freeze vdd 0 sg13g2_inv_1
xw_freeze freeze 0 cparasitic c=20f

.save v(out) v(vdd) v(sig) v(vth) v(freeze)

.control
tran 100p 800n 0 100p
let follow_wave = v(vth) - v(sig)
let follow_idle_from = 200n
let follow_idle_to = 299n
let follow_from = 300n
let follow_to = 800n
.endc
.include benches/measure/follow.ctl
.control
let half = mean(v(vdd))/2
meas tran out_max max v(out) from=300n to=800n
let out_edges = out_max gt half
let margin_mv = follow_idle*1e3
let step_rise_mv = follow_rise*1e3
let step_fall_mv = follow_fall*1e3
let step_change_mv = follow_change_max*1e3
let step_end_mv = follow_change_end*1e3
echo "step_change_mv = $&step_change_mv"
echo "step_rise_mv = $&step_rise_mv"
echo "step_fall_mv = $&step_fall_mv"
echo "step_end_mv = $&step_end_mv"
echo "margin_mv = $&margin_mv"
echo "out_edges = $&out_edges"
.endc
.end
