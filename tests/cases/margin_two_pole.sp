margin_two_pole: a return ratio 100/((1+s/w1)(1+s/w2)), poles at 1 MHz and 100 MHz
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 50 1k 10g
let s = 2*pi*frequency*j(1)
let tian_t = 100/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e8)))
let tian_mag = mag(tian_t)
.endc
.include benches/measure/margin.ctl
.control
let fc_mhz = margin_fc/1e6
echo "crossover_mhz = $&fc_mhz"
echo "margin_deg = $&margin_deg"
.endc
.end
