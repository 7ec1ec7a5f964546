model channel: idle levels, transimpedance and noise at the comparator input, and the transistor reference
.param code=0 t1=10n p1=2m t2=110n p2=10m acmag=1 supply_start=1 supply_ramp=1n
.param step=8p
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* a breakpoint every step over the first 1.5 ns of each ramp, where the crossings are timed
vgrid1 grid1 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 {t2} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid2 grid2 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set numdgt=10

* idle levels at this code
op
let sig = v(xdut.xcore.sig)
let vth = v(xdut.xcore.vth)
let front = v(xdut.xcore.a)
let supply = v(vdd)
echo "front sig vth supply" > idle.txt
echo "$&front $&sig $&vth $&supply" >> idle.txt

* transimpedance from the SPAD current to a and to sig, and the impedance at the pin
ac dec 40 10k 20g
let zfront = v(xdut.xcore.a)
let zsig = v(xdut.xcore.sig)
let zpin = v(in)/((v(an) - v(in))/10)
wrdata response.txt real(zfront) imag(zfront) real(zsig) imag(zsig) real(zpin) imag(zpin)

* output noise density of sig - vth, V/sqrt(Hz)
noise v(xdut.xcore.sig, xdut.xcore.vth) ispad dec 20 10meg 10g
setplot noise1
wrdata noise.txt onoise_spectrum

* both events at the lowest code
save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)
tran 5p 116n 0 100p
let input = v(xdut.xcore.sig) - v(xdut.xcore.vth)
let output = v(out)
let supply = v(vdd)
wrdata transient.txt input output supply
.endc
.end
