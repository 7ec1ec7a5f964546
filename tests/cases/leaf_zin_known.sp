leaf_zin_known: 5 ohm, a 30 ohm tank at 100 MHz (Q 1) and a 200 ohm tank at 3 GHz (Q 5) in series; the largest |Zin| up to 500 MHz is 35.05 ohm near 98 MHz, the one at 3 GHz is outside the band
ispad 0 an dc 0 ac 1
rs an pin 10
r0 pin n1 5
r1 n1 n2 30
l1 n1 n2 47.75n
c1 n1 n2 53.05p
r2 n2 0 200
l2 n2 0 2.122n
c2 n2 0 1.326p

.control
ac dec 20 1k 10g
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
