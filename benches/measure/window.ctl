* freeze against hold: delay from the first rise of window_hold to the first rise of
* window_wave, from the first fall of window_hold to the first fall of window_wave (the
* stretch), and from the second rise of window_hold to the second fall of window_wave (the
* timeout of a hold that outlasts it), all through window_level
.control
* a failed meas keeps the old value, so absurd ones are set first to make a miss show
let window_rise = 1
let window_stretch = 1
let window_timeout = 1
meas tran window_rise trig window_hold val=$&window_level rise=1 targ window_wave val=$&window_level rise=1
meas tran window_stretch trig window_hold val=$&window_level fall=1 targ window_wave val=$&window_level fall=1
meas tran window_timeout trig window_hold val=$&window_level rise=2 targ window_wave val=$&window_level fall=2
.endc
