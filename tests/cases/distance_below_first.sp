distance_below_first: values 0.040 0.029 0.047 against the first, 7 mV above it and 11 mV below it
r1 a 0 1
v1 a 0 0
.control
op
let distance_values = vector(3)
let distance_values[0] = 0.040
let distance_values[1] = 0.029
let distance_values[2] = 0.047
let distance_reference = distance_values[0]
.endc
.include benches/measure/distance.ctl
.control
let distance_mv = distance_max*1e3
echo "distance_mv = $&distance_mv"
echo "distance_at = $&distance_at"
.endc
.end
