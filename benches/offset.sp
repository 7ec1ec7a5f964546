offset: comparator alone, loaded as in the channel, slow differential ramps at the lowest and the top code
.param vcm_inn={vdd-0.21} supply_start=1 supply_ramp=1n
.param tail_finger=10u tail_length=0.3u tail_finger_current=25u
.include benches/fixture_supply.spice
xbias ibias vbn vbp vbg vdd 0 bias
xdut inp inn out vbn vdd 0 comparator

* inp from the output stage's 650 ohm, inn from the threshold filter
* after the offset ramp, sig idles 10 mV below its lowest idle level (vdd - 0.28 at ss_hot) with
* the lowest code 40 mV above it, then the same ramp runs at the top code; the ramps start 50 mV
* below the threshold, since the offset at the slow corners is near -20 mV before mismatch
vinp inp_s 0 dc {vcm_inn-50m} pwl(0 {vcm_inn-50m} 3.5u {vcm_inn+20m} 3.6u {vdd-0.29} 4u {vdd-0.29} 4.1u {vdd-0.12} 7.6u {vdd-0.05})
rinp inp_s inp 650
vinn inn_s 0 dc {vcm_inn} pwl(0 {vcm_inn} 3.5u {vcm_inn} 3.6u {vdd-0.25} 4u {vdd-0.25} 4.1u {vdd-0.07})
rinn inn_s inn 10k
cinn inn 0 2p

* TDC input, routing and the hold inputs of the channel
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
xhold out 0 cparasitic c=10f

* replicas of one tail finger at the tails' density and four times it, and kT/q
irep_low vdd rep_low {tail_finger_current}
xrep_low rep_low rep_low 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
irep_high vdd rep_high {4*tail_finger_current}
xrep_high rep_high rep_high 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
bphit phit 0 v=8.617e-5*(temper+273.15)

.control
tran 1n 7.6u 0 1n
let half = mean(v(vdd))/2
let vdiff = v(inp) - v(inn)
meas tran offset find vdiff when v(out)=$&half rise=1 to=3.5u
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
.control
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
.endc
.end
