distance_missing: no reference is set, so the measurement must stop with an error
r1 a 0 1
v1 a 0 0
.control
op
let distance_values = vector(4)
.endc
.include benches/measure/distance.ctl
.control
echo "distance_max = $&distance_max"
.endc
.end
