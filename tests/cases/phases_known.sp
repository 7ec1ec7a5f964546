phases_known: 2 + 5 sin(phase + 30 deg) sampled at 0, 90, 180 and 270 deg, whose largest magnitude is 7
r1 a 0 1
v1 a 0 0
.control
op
let phases_values = vector(4)
let phases_values[0] = 2 + 5*sin(pi/6)
let phases_values[1] = 2 + 5*sin(pi/6 + pi/2)
let phases_values[2] = 2 + 5*sin(pi/6 + pi)
let phases_values[3] = 2 + 5*sin(pi/6 + 3*pi/2)
.endc
.include benches/measure/phases.ctl
.control
let worst_shifted = phases_worst
let phases_values = -phases_values
.endc
.include benches/measure/phases.ctl
.control
let worst_negative = phases_worst
echo "worst_shifted = $&worst_shifted"
echo "worst_negative = $&worst_negative"
echo "sampled = $&phases_sampled"
.endc
.end
