train_short: two expected counts for three windows, so the measurement must stop with an error
vout out 0 pwl(0 0 12n 0 12.01n 1 30n 1)
rout out 0 1k
.control
tran 10p 30n
let train_wave = v(out)
let train_level = 0.5
let train_gap = v(out)
let train_at = vector(4)*10n
let train_expect = vector(2)*0 + 1
let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
echo "train_errors = $&train_errors"
.endc
.end
