positive_short_sweep: the sweep ends at 100 MHz, short of the band
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 20 1meg 100meg
let tian_t = -0.3 + 0*frequency
.endc
.include benches/measure/positive.ctl
.control
echo "positive_real = $&positive_real"
.endc
.end
