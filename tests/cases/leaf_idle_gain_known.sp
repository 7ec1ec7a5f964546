leaf_idle_gain_known: out falls with slope -1 through 0.95 V at vin = 0.45 V, and again with slope -2 at 0.625 V
vin in 0 dc 0
vsup sup 0 dc 1.2
eout out 0 table {v(in)} = (0, 1.2) (0.4, 1.0) (0.5, 0.9) (0.6, 1.0) (0.7, 0.8) (1.0, 0.8)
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
