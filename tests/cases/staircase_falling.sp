staircase_falling: steps that do not rise, so the measurement must stop with an error
r1 a 0 1
v1 a 0 0
.control
op
let staircase_values = 6 - vector(6)
let staircase_edges = vector(6)*0
.endc
.include benches/measure/staircase.ctl
.control
echo "staircase_largest = $&staircase_largest"
.endc
.end
