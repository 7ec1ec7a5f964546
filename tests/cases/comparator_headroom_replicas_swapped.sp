comparator_headroom_replicas_swapped: the replica at four times the density sits lower, which no device does,
* so the measurement must fail
vgate gate 0 0.40
vlow low 0 0.50
vhigh high 0 0.40
vdrain1 drain1 0 0.30
vdrain2 drain2 0 pwl(0 0.35 4n 0.35 5n 0.25 6n 0.35 10n 0.35)

.control
tran 10p 10n 0 10p
let headroom_gate = v(gate)
let headroom_low = v(low)
let headroom_high = v(high)
let headroom_phit = 0.025
let headroom_counted = v(gate) gt -1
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
