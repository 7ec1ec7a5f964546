* crossings of +180 and -180 deg by the unwrapped phase of tian_t at points where its magnitude
* exceeds 1
.control
let crossings_n = length(tian_t)
let crossings_phase = 180/pi*cph(tian_t)
let crossings_up = crossings_phase gt 180
let crossings_down = crossings_phase lt -180
let crossings_flip = abs(crossings_up[1,crossings_n-1] - crossings_up[0,crossings_n-2]) + abs(crossings_down[1,crossings_n-1] - crossings_down[0,crossings_n-2])
let crossings_loud = mag(tian_t[1,crossings_n-1]) gt 1
let crossings_count = mean(crossings_flip*crossings_loud)*(crossings_n-1)
.endc
