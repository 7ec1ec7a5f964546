phases_three: three samples only, so the measurement must stop with an error
r1 a 0 1
v1 a 0 0
.control
op
let phases_values = vector(3)
.endc
.include benches/measure/phases.ctl
.control
echo "phases_worst = $&phases_worst"
.endc
.end
