positive_negative_feedback: tian_t of +0.4 everywhere, a negative loop, reads as -0.4
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 20 1meg 40g
let tian_t = 0.4 + 0*frequency
.endc
.include benches/measure/positive.ctl
.control
echo "positive_real = $&positive_real"
.endc
.end
