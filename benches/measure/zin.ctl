* zin_max_ohm, the largest |Zin| from zin_low to zin_high hertz at a pin fed through a series
* resistor of zin_series ohms, zin_source and zin_pin being the node voltages either side of it
.control
let zin_mag = mag(zin_pin * zin_series / (zin_source - zin_pin))
meas ac zin_peak max zin_mag from=$&zin_low to=$&zin_high
let zin_max_ohm = zin_peak
.endc
