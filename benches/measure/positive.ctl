* largest real part of the positive loop's gain, -tian_t, from 10 MHz to 10 GHz; the find at
* both band edges fails when the sweep does not cover the band
.control
let positive_wave = -real(tian_t)
meas ac positive_low find positive_wave at=10meg
meas ac positive_high find positive_wave at=10g
meas ac positive_real max positive_wave from=10meg to=10g
.endc
