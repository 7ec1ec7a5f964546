startup_stress: supply ramp with the servo integrators preset to a rail and the comparator offset forced
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=0 supply_ramp=1u
.param offset=0 servo_start=0
.include benches/fixture.spice

* the channel of spad_channel_open, with a source in series with the comparator's signal input
xbias ibias vbn vbp vbg vdd 0 bias
xfront in a o o p p freeze sense vbn vbp vbg vdd 0 input_stage
xout a sig sense vbg vdd 0 output_stage
xthreshold sig code0 code1 code2 code3 out vth freeze vdd 0 threshold_generator
voffset sig sig_offset dc {offset}
xcomparator sig_offset vth out vbn vdd 0 comparator
.ic v(xfront.t)={servo_start} v(xfront.t2)={servo_start}

.save v(out) v(vdd) v(sig) v(vth)

.control
tran 1n 8u 0 2n uic
meas tran sig_end avg v(sig) from=7.5u to=8u
meas tran vth_end avg v(vth) from=7.5u to=8u
let half = v(vdd)/2
let bad = (abs(v(sig) - sig_end) gt 5m) + (abs(v(vth) - vth_end) gt 5m) + (v(out) gt half)
let last_bad = vecmax(time*(bad gt 0.5))
let settle_us = (last_bad - 1u)*1e6
echo "settle_us = $&settle_us"
.endc
.end
