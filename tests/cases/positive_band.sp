positive_band: -tian_t with a real part of 0.3 at 1 GHz and 0.6 at 20 GHz, outside the band
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 20 1meg 40g
let f = frequency
let tian_t = -(0.3*exp(-((log10(f) - 9)^2)/0.02) + 0.6*exp(-((log10(f) - 10.3)^2)/0.005)) + 0.1
.endc
.include benches/measure/positive.ctl
.control
echo "positive_real = $&positive_real"
.endc
.end
