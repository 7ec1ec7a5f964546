offset: comparator alone, loaded as in the channel, slow ramps of sig at the offset level, the lowest and the top code
.param vth_level={vdd-0.21} sig_from=-50m sig_to=20m supply_start=1 supply_ramp=1n
.param tail_finger=10u tail_length=0.3u tail_finger_current=25u
.include benches/fixture_supply.spice
xbias ibias vbn vbp vbg vdd 0 bias
xdut inp inn out vbn vdd 0 comparator

* sig from sig_from to sig_to about vth_level in 3.5 us; the ramps start 50 mV below the
* threshold, since the offset at the slow corners is near -20 mV before mismatch
vsig sig 0 pwl(0 {vth_level+sig_from} 3.5u {vth_level+sig_to})
.include benches/fixture_comparator.spice

* replicas of one tail finger at the tails' density and four times it, and kT/q
irep_low vdd rep_low {tail_finger_current}
xrep_low rep_low rep_low 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
irep_high vdd rep_high {4*tail_finger_current}
xrep_high rep_high rep_high 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
bphit phit 0 v=8.617e-5*(temper+273.15)

* offset ramp
.control
tran 1n 3.5u 0 1n
let half = mean(v(vdd))/2
let vdiff = v(inp) - v(inn)
meas tran offset find vdiff when v(out)=$&half rise=1
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"

let headroom_gate = v(xdut.vbl)
let headroom_low = v(rep_low)
let headroom_high = v(rep_high)
let headroom_phit = v(phit)
let headroom_drain1 = v(xdut.tail1)
let headroom_drain2 = v(xdut.tail2)
let headroom_counted = v(out) lt half
.endc
.include benches/measure/headroom.ctl

* lowest code: sig held 10 mV below its lowest idle level (vdd - 0.28 at ss_hot), the threshold
* 40 mV above it
.control
set tail1_offset = "$&tail1_margin_mv"
set tail2_offset = "$&tail2_margin_mv"
set vdsat_offset = "$&tail_vdsat_mv"
alterparam vth_level = {vdd-0.25}
alterparam sig_from = -40m
alterparam sig_to = -40m
reset
tran 1n 0.5u 0 1n
let half = mean(v(vdd))/2
let headroom_gate = v(xdut.vbl)
let headroom_low = v(rep_low)
let headroom_high = v(rep_high)
let headroom_phit = v(phit)
let headroom_drain1 = v(xdut.tail1)
let headroom_drain2 = v(xdut.tail2)
let headroom_counted = v(out) lt half
.endc
.include benches/measure/headroom.ctl

* top code: the same ramp as the offset's about vdd - 0.07, where the input common mode and
* the first tail's current are highest
.control
set tail1_lowest = "$&tail1_margin_mv"
set tail2_lowest = "$&tail2_margin_mv"
set vdsat_lowest = "$&tail_vdsat_mv"
alterparam vth_level = {vdd-0.07}
alterparam sig_from = -50m
alterparam sig_to = 20m
reset
tran 1n 3.5u 0 1n
let half = mean(v(vdd))/2
let headroom_gate = v(xdut.vbl)
let headroom_low = v(rep_low)
let headroom_high = v(rep_high)
let headroom_phit = v(phit)
let headroom_drain1 = v(xdut.tail1)
let headroom_drain2 = v(xdut.tail2)
let headroom_counted = v(out) lt half
.endc
.include benches/measure/headroom.ctl

* smallest of the three runs
.control
compose tail1_runs values $tail1_offset $tail1_lowest $&tail1_margin_mv
compose tail2_runs values $tail2_offset $tail2_lowest $&tail2_margin_mv
compose vdsat_runs values $vdsat_offset $vdsat_lowest $&tail_vdsat_mv
let tail1_min = vecmin(tail1_runs)
let tail2_min = vecmin(tail2_runs)
let tail_min = (tail1_min + tail2_min - abs(tail1_min - tail2_min))/2
let vdsat_max = vecmax(vdsat_runs)
echo "tail_margin_mv = $&tail_min"
echo "tail1_margin_mv = $&tail1_min"
echo "tail2_margin_mv = $&tail2_min"
echo "tail_vdsat_mv = $&vdsat_max"
.endc
.end
