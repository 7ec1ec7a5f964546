* from a dc sweep: idle_level, the swept value where idle_drop first rises through idle_target,
* and idle_gain, minus the slope of idle_out against the sweep at that point, so an inverting
* stage reads positive
.control
let idle_slope = deriv(idle_out)
meas dc idle_level when idle_drop=$&idle_target rise=1
meas dc idle_slope_at find idle_slope when idle_drop=$&idle_target rise=1
let idle_gain = -idle_slope_at
.endc
