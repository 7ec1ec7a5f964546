leaf_idle_gain_missing: the drop is never given, so the measurement must fail
vin in 0 dc 0
eout out 0 table {v(in)} = (0, 1.2) (1.0, 0.8)
rout out 0 1k

.control
dc vin 0 1 1m
let idle_out = v(out)
let idle_target = 0.25
.endc
.include benches/measure/idle_gain.ctl
.control
echo "idle_level = $&idle_level"
echo "idle_gain = $&idle_gain"
.endc
.end
