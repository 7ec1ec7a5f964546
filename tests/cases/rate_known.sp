rate_known: one edge in each window, the second 400 ps after rate_t2, vth up 3 mV and sig down 5 mV
vout out 0 pwl(0 0 52n 0 52.1n 1 60n 1 60.1n 0 100.3n 0 100.5n 1 110n 1 110.1n 0 140n 0)
rout out 0 1k
vvth vth 0 pwl(0 1.0 49n 1.0 60n 1.010 90n 1.003 140n 1.003)
rvth vth 0 1k
vsig sig 0 pwl(0 0.96 49n 0.96 60n 1.1 90n 0.955 140n 0.955)
rsig sig 0 1k

.control
tran 10p 140n 0 50p
let rate_wave = v(out)
let rate_level = 0.5
let rate_t1 = 50n
let rate_t2 = 100n
let rate_first = 1
let rate_vth = v(vth)
let rate_sig = v(sig)
let rate_idle_from = 30n
let rate_idle_to = 49n
.endc
.include benches/measure/rate.ctl
.control
echo "rate_errors = $&rate_errors"
let rate_delay_ps = rate_delay*1e12
let rate_vth_mv = rate_vth_move*1e3
let rate_sig_mv = rate_sig_move*1e3
echo "delay_ps = $&rate_delay_ps"
echo "vth_mv = $&rate_vth_mv"
echo "sig_mv = $&rate_sig_mv"
.endc
.end
