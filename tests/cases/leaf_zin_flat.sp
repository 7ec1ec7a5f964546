leaf_zin_flat: a 20 ohm pin behind 10 ohm, so |Zin| is 20 ohm at every frequency
ispad 0 an dc 0 ac 1
rs an pin 10
rpin pin 0 20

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
