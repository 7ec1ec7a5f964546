comparator_headroom_masked: as comparator_headroom_known, but the output is high from 4 ns to 6 ns, so the dip
* of tail 2 does not count and tail 1 sets the margin at 158.6 mV
vgate gate 0 0.40
vlow low 0 0.40
vhigh high 0 0.50
vdrain1 drain1 0 0.30
vdrain2 drain2 0 pwl(0 0.35 4n 0.35 5n 0.25 6n 0.35 10n 0.35)
vout out 0 pwl(0 0 4n 0 4.01n 1.2 6n 1.2 6.01n 0 10n 0)

.control
tran 10p 10n 0 10p
let headroom_gate = v(gate)
let headroom_low = v(low)
let headroom_high = v(high)
let headroom_phit = 0.025
let headroom_counted = v(out) lt 0.6
let headroom_drain1 = v(drain1)
let headroom_drain2 = v(drain2)
.endc
.include benches/measure/headroom.ctl
.control
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
.endc
.end
