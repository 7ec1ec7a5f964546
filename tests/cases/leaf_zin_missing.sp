leaf_zin_missing: the source side of the series resistor is never given, so the measurement must fail
ispad 0 an dc 0 ac 1
rs an pin 10
rpin pin 0 20

.control
ac dec 20 1k 2g
let zin_pin = v(pin)
let zin_series = 10
let zin_low = 1k
let zin_high = 500meg
.endc
.include benches/measure/zin.ctl
.control
echo "zin_max_ohm = $&zin_max_ohm"
.endc
.end
