crossings_quiet: the three-pole phase with a gain of 0.5, below unity where it passes -180 deg
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 50 1k 1g
let s = 2*pi*frequency*j(1)
let tian_t = 0.5/((1 + s/(2*pi*1e6))^3)
.endc
.include benches/measure/crossings.ctl
.control
echo "crossings_count = $&crossings_count"
.endc
.end
