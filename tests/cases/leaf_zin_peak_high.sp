leaf_zin_peak_high: 2 ohm with a 15 ohm tank at 1 MHz and a 40 ohm tank at 200 MHz in series (Q 1), largest |Zin| 42.00 ohm near 200 MHz
ispad 0 an dc 0 ac 1
rs an pin 10
r0 pin n1 2
ra n1 n2 15
la n1 n2 2.3873e-06
ca n1 n2 1.0610e-08
rb n2 0 40
lb n2 0 3.1831e-08
cb n2 0 1.9894e-11

.control
ac dec 20 1k 2g
let zin_pin = v(pin)
let zin_source = v(an)
let zin_series = 10
let zin_low = 1k
let zin_high = 500meg
.endc
.include benches/measure/zin.ctl
.control
echo "zin_max_ohm = $&zin_max_ohm"
.endc
.end
