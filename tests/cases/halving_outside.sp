halving_outside: a value run above the interval, so the search must stop with an error
r1 a 0 1
v1 a 0 0
.control
op
let halving_low = 0
let halving_high = 80
let halving_value = 90
let halving_fired = 1
.endc
.include benches/measure/halving.ctl
.control
echo "halving_high = $&halving_high"
.endc
.end
