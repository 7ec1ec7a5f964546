startup: 1 us supply ramp from zero, then settling of the comparator inputs
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=0 supply_ramp=1u
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

.control
* every node starts at zero while the supply ramps in 1 us
tran 1n 5u 0 2n uic
meas tran sig_end avg v(xdut.xcore.sig) from=4.5u to=5u
meas tran vth_end avg v(xdut.xcore.vth) from=4.5u to=5u
let half = v(vdd)/2
let bad = (abs(v(xdut.xcore.sig) - sig_end) gt 5m) + (abs(v(xdut.xcore.vth) - vth_end) gt 5m) + (v(out) gt half)
let last_bad = vecmax(time*(bad gt 0.5))
let settle_us = (last_bad - 1u)*1e6
* a quiet wrong state settles too, so the final threshold is printed for its own row
let threshold_end_mv = (vth_end - sig_end)*1e3
echo "settle_us = $&settle_us"
echo "threshold_end_mv = $&threshold_end_mv"
echo "sig_idle_v = $&sig_end"
echo "vth_idle_v = $&vth_end"
.endc
.end
