comparator_delay_known: input rises through zero at 5.08 ns, output rises through 0.6 V at 5.38 ns
* the input falls through zero at 3 ns and the output rises at 2 ns, before the measured crossing
vin in 0 pwl(0 0.02 3n 0.02 3.1n -0.04 5n -0.04 5.1n 0.01 8n 0.01)
rin in 0 1k
vout out 0 pwl(0 0 2n 0 2.1n 1.2 4n 1.2 4.1n 0 5.33n 0 5.43n 1.2 8n 1.2)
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
