halving_known: a search by halving from 0 to 80 for a threshold at 23.7, ten steps
r1 a 0 1
v1 a 0 0
.control
op
let halving_low = 0
let halving_high = 80
let halving_value = 40
let step = 0
while step < 10
  let halving_fired = halving_value gt 23.7
.endc
.include benches/measure/halving.ctl
.control
  let step = step + 1
end
echo "halving_low = $&halving_low"
echo "halving_high = $&halving_high"
.endc
.end
