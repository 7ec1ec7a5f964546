* one run of a pair of events: rising edges of rate_wave through rate_level before rate_t1,
* from rate_t1 to rate_t2 (rate_first of them expected) and after rate_t2 (one expected); the
* delay from rate_t2 to the first rising crossing after it; and the averages of rate_vth and
* rate_sig over the last ns before rate_t2, less their averages from rate_idle_from to rate_idle_to
.control
let rate_n = length(rate_wave)
let rate_above = rate_wave gt rate_level
let rate_rising = (rate_above[1,rate_n-1] - rate_above[0,rate_n-2]) gt 0.5
let rate_time = time[1,rate_n-1]
let rate_before = mean(rate_rising*(rate_time lt rate_t1))*(rate_n-1)
let rate_between = mean(rate_rising*(rate_time ge rate_t1)*(rate_time lt rate_t2))*(rate_n-1)
let rate_after = mean(rate_rising*(rate_time ge rate_t2))*(rate_n-1)
let rate_errors = (abs(rate_before) gt 0.5) + (abs(rate_between - rate_first) gt 0.5) + (abs(rate_after - 1) gt 0.5)

* a failed meas keeps the old value, so absurd ones are set first to make a miss show; the delay
* is timed from rate_t2 itself because meas keeps only seven digits
let rate_delay = 1
let rate_vth_idle = -1e3
let rate_vth_last = 1e3
let rate_sig_idle = -1e3
let rate_sig_last = 1e3
let rate_last_from = rate_t2 - 1n
meas tran rate_delay trig at=$&rate_t2 targ rate_wave val=$&rate_level rise=1 td=$&rate_t2
meas tran rate_vth_idle avg rate_vth from=$&rate_idle_from to=$&rate_idle_to
meas tran rate_vth_last avg rate_vth from=$&rate_last_from to=$&rate_t2
meas tran rate_sig_idle avg rate_sig from=$&rate_idle_from to=$&rate_idle_to
meas tran rate_sig_last avg rate_sig from=$&rate_last_from to=$&rate_t2
let rate_vth_move = rate_vth_last - rate_vth_idle
let rate_sig_move = rate_sig_last - rate_sig_idle
.endc
