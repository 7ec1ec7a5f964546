headroom: comparator tails above saturation in the channel at idle, lowest code
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=1 supply_ramp=1n
.param tail_finger=10u tail_length=0.3u tail_finger_current=25u
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* replicas of one tail finger at the tails' density and four times it, and kT/q
irep_low vdd rep_low {tail_finger_current}
xrep_low rep_low rep_low 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
irep_high vdd rep_high {4*tail_finger_current}
xrep_high rep_high rep_high 0 0 sg13_lv_nmos w={tail_finger} l={tail_length} ng=1
bphit phit 0 v=8.617e-5*(temper+273.15)

.control
tran 0.1n 20n 0 0.5n
let half = mean(v(vdd))/2
let headroom_gate = v(xdut.xcore.xcomparator.vbl)
let headroom_low = v(rep_low)
let headroom_high = v(rep_high)
let headroom_phit = v(phit)
let headroom_drain1 = v(xdut.xcore.xcomparator.tail1)
let headroom_drain2 = v(xdut.xcore.xcomparator.tail2)
let headroom_counted = v(out) lt half
.endc
.include benches/measure/headroom.ctl
.control
let threshold = v(xdut.xcore.vth) - v(xdut.xcore.sig)
meas tran threshold_avg avg threshold from=10n to=20n
meas tran sig_idle avg v(xdut.xcore.sig) from=10n to=20n
let threshold_mv = threshold_avg*1e3
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "threshold_mv = $&threshold_mv"
echo "sig_idle_v = $&sig_idle"
.endc
.end
