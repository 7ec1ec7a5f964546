rate_missing: the waveform vector is never set, so the measurement must stop with an error
vout out 0 pwl(0 0 52n 0 52.1n 1 60n 1 60.1n 0 100.3n 0 100.5n 1 140n 1)
rout out 0 1k

.control
tran 10p 140n 0 50p
let rate_level = 0.5
let rate_t1 = 50n
let rate_t2 = 100n
let rate_first = 1
let rate_vth = v(out)
let rate_sig = v(out)
let rate_idle_from = 30n
let rate_idle_to = 49n
.endc
.include benches/measure/rate.ctl
.control
echo "rate_errors = $&rate_errors"
.endc
.end
