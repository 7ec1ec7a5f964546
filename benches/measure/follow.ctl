* departures of follow_wave from its average over follow_idle_from to follow_idle_to: the largest
* rise and the largest fall between follow_from and follow_to, the larger of the two, and the
* average over the last 50 ns before follow_to
.control
* a failed meas keeps the old value, so absurd ones are set first to make a miss show
let follow_idle = 1e3
let follow_high = 1e3
let follow_low = -1e3
let follow_last = 1e3
let follow_last_from = follow_to - 50n
meas tran follow_idle avg follow_wave from=$&follow_idle_from to=$&follow_idle_to
meas tran follow_high max follow_wave from=$&follow_from to=$&follow_to
meas tran follow_low min follow_wave from=$&follow_from to=$&follow_to
meas tran follow_last avg follow_wave from=$&follow_last_from to=$&follow_to
let follow_rise = follow_high - follow_idle
let follow_fall = follow_idle - follow_low
let follow_change_max = follow_rise
if follow_fall > follow_rise
  let follow_change_max = follow_fall
end
let follow_change_end = follow_last - follow_idle

* meas clips a window that runs past the end of the transient, so such a window is a miss
let follow_run_end = time[length(time)-1]
if follow_to > follow_run_end
  echo "follow: window ends after the transient"
  let follow_change_max = 1e3
  let follow_change_end = 1e3
end
.endc
