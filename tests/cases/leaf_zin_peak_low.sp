leaf_zin_peak_low: 2 ohm with a 40 ohm tank at 1 MHz and a 15 ohm tank at 200 MHz in series (Q 1), largest |Zin| 42.00 ohm near 1 MHz
ispad 0 an dc 0 ac 1
rs an pin 10
r0 pin n1 2
ra n1 n2 40
la n1 n2 6.3662e-06
ca n1 n2 3.9789e-09
rb n2 0 15
lb n2 0 1.1937e-08
cb n2 0 5.3052e-11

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
