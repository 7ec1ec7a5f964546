threshold_follow_known: a 40 mV idle margin that rises 1.5 mV, falls 0.7 mV below idle and ends 0.2 mV up
vwave wave 0 pwl(0 40m 300n 40m 302n 41.5m 310n 39.3m 400n 40.2m 800n 40.2m)
rwave wave 0 1k

.control
tran 1n 800n 0 1n
let follow_wave = v(wave)
let follow_idle_from = 200n
let follow_idle_to = 299n
let follow_from = 300n
let follow_to = 800n
.endc
.include benches/measure/follow.ctl
.control
let rise_mv = follow_rise*1e3
let fall_mv = follow_fall*1e3
let change_mv = follow_change_max*1e3
let end_mv = follow_change_end*1e3
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "change_mv = $&change_mv"
echo "end_mv = $&end_mv"
.endc
.end
