comparator_delay_no_edge: the output stays low after the input crossing, so the measurement must fail
vin in 0 pwl(0 -0.04 5n -0.04 5.1n 0.01 8n 0.01)
rin in 0 1k
vout out 0 pwl(0 1.2 2n 1.2 2.1n 0 8n 0)
rout out 0 1k

.control
tran 1p 8n 0 1p
let delay_in = v(in)
let delay_out = v(out)
let delay_level = 0.6
let delay_from = 1n
.endc
.include benches/measure/delay.ctl
.control
echo "delay_ps = $&delay_ps"
.endc
.end
