margin_above_0: a return ratio 11.05/(1-s/w)^3, with three right-half-plane poles, whose phase is +190 deg where its magnitude falls through one
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 50 1k 1g
let s = 2*pi*frequency*j(1)
let tian_t = 11.05/((1 - s/(2*pi*1e6))^3)
let tian_mag = mag(tian_t)
.endc
.include benches/measure/margin.ctl
.control
echo "margin_deg = $&margin_deg"
.endc
.end
