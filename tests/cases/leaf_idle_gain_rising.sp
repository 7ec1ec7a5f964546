leaf_idle_gain_rising: out rises with vin, so the drop only falls through its target and no idle level exists
vin in 0 dc 0
vsup sup 0 dc 1.2
eout out 0 table {v(in)} = (0, 0.9) (1.0, 1.1)
rout out 0 1k

.control
dc vin 0 1 1m
let idle_out = v(out)
let idle_drop = v(sup) - v(out)
let idle_target = 0.25
.endc
.include benches/measure/idle_gain.ctl
.control
echo "idle_level = $&idle_level"
echo "idle_gain = $&idle_gain"
.endc
.end
