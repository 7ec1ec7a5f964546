SPAD timing front end, one channel, IHP SG13G2
================================================

The channel reads the avalanche current of an external single-photon avalanche diode at its
anode pin and produces a rising CMOS edge for a time-to-digital converter when that current
crosses a programmable threshold. It is built from sg13_lv devices on one supply of 1.08 to
1.32 V and works from -40 to 125 C.

The input stage is a regulated common-gate current amplifier with two loops: an active shunt
loop through an ohmic MOSFET with a feed-forward cap_cmim, and an AC-coupled positive loop,
of gain below one, that lowers the input device's gate as the current rises. Together they
hold the input impedance under 40 ohm from DC to 500 MHz, so the few picofarads of the
detector's anode do not steal the early avalanche current. A common-source output stage
turns the current into the comparator input `sig`, a continuous-time comparator compares it
with `vth`, and a 25-unit resistor string between vdd and `sig` sets `vth` as a share of the
output stage's idle drop, chosen by four static code pins. While `out` is high, a hold switch
keeps the avalanche from moving `vth`, and the input stage's servos are frozen.

::

                   vdd
                    |
   in ─┬────────────────┐   a   ┌──────────────┐  sig   ┌────────────┐
   anode   input_stage   ├──────►  output_stage ├───┬────►+           │ out
       │  CG device,     │      │  M6, R3 rppd  │   │    │ comparator ├──┬──►
       │  shunt + pos.   │      └──────────────┘   │ vth │ pre, gain, │  │
       │  loops, servos, │      ┌──────────────┐   │ ┌──►-  inverters │  │
       │  clamp          │      │ threshold_gen │◄──┘ │  └────────────┘  │
   ibias ─► bias ────────┴─────►│ string, tree, │─────┘                  │
                                │ hold, filter  │◄── code[3:0]   hold ◄──┘
                                └──────────────┘

Every figure below names the run that made it and says whether it comes from the extracted
layout (Magic extraction of each drawn leaf with its wiring capacitance, and the top cell's
wires as loads) or from the timing model.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - in
     - input
     - SPAD anode; sinks the avalanche current and idles at 0.25 V at tt (channel bench at
       idle, `make signoff` at d393f0f, extracted leaves)
   * - out
     - output
     - rises when the avalanche current crosses the threshold; drives one TDC input
       (sg13g2_inv_1) and 50 fF
   * - code0 to code3
     - input
     - static CMOS threshold code, code 0 lowest
   * - ibias
     - input
     - 50 uA reference current, sunk into the channel
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply vdd
     - 1.08 to 1.32 V, fed through 0.5 ohm in every bench
   * - temperature
     - -40 to 125 C
   * - bias current into ibias
     - 50 uA
   * - SPAD at the anode pin
     - 2 pF to ground, 10 ohm in series, 50 fF of pad, and the pad's ESD diode pair as its
       junction capacitance (23 fF to vdd, 30 fF to vss, and 23 fF across the supply)
   * - avalanche current
     - rises in 500 ps to its peak, holds 3 ns, falls in 1 ns; 2 mA and 10 mA peaks in
       the specification's rows, 0.5 to 20 mA in the model
   * - code pins
     - static, full swing, driven through 1 kohm
   * - load on out
     - one sg13g2_inv_1 input and 50 fF

The corners of every table are tt (1.20 V, 27 C), ss_hot (1.08 V, 125 C, worst-case
passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C,
best-case passives).

Electrical characteristics
--------------------------

Extracted layout, `make signoff` at commit d393f0f (which runs `signoff run` on every
configuration), unless the row names another run. The row marked (model bench) comes from the
model bench in the `make sweep` run of commit 341db69, on the leaves as they were then, before
the later changes of the input stage (M4 steered from vss, M1 0.15 um long, MR1 4 um wide),
the threshold generator (the hold window, the third filter plate) and the comparator (4 um
pair fingers, a 16 um second pair), and does not describe the leaves of d393f0f; the same holds
for every figure below that names 341db69. The transimpedance to `sig` of the leaves of
d393f0f is given by no run in this datasheet; the bandwidth row's bench gives only its 3 dB
frequency.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - input impedance, DC to 500 MHz (ohm)
     - at most 40
     - 25.8
     - 29.8
     - 28.1
     - 21.5
   * - bandwidth, current to `sig`, 2 pF at the anode (GHz)
     - at least 1
     - 1.57
     - 1.08
     - 1.38
     - 1.90
   * - shunt-loop phase margin (deg)
     - at least 50
     - 57.7
     - 67.0
     - 55.4
     - 55.4
   * - positive-loop gain, largest magnitude
     - at most 0.7
     - 0.415
     - 0.410
     - 0.466
     - 0.415
   * - threshold at code 0 above the idle level of `sig` (mV)
     - 32 to 48
     - 39.4
     - 44.9
     - 42.1
     - 34.8
   * - largest code error, 16 codes, against (4 + code)/25 of the idle drop (mV)
     - at most 2
     - 0.011
     - 0.026
     - 0.036
     - 0.010
   * - comparator delay, 10 mV overdrive, model bench (ps)
     -
     - 761
     - 1,212
     - 1,196
     - 560
   * - margin vth - sig after 50 mV supply steps in 1 ns, up and down, the worse (mV)
     - at least 10
     - 31.9
     - 30.5
     - 18.8
     - 28.5
   * - start-up, end of a 1 us supply ramp to idle (us)
     - at most 2
     - 0.44
     - 1.27
     - 0.62
     - 0.093
   * - delay shift of a 2 mA event 50 and 100 ns after a 10 mA event (ps)
     - at most 10
     - 1.71
     - 2.17
     - 2.09
     - 1.63

.. image:: impedance.png

The transimpedance and the input impedance against frequency come from the AC run of the
model bench (extracted layout, `make sweep` at commit 341db69, the leaves as they were then);
the plot and this paragraph do not describe the leaves of d393f0f. Below a few MHz the servos
take the transimpedance to `sig` away, and a shallow peak near 5 MHz stands above the
midband. The input impedance peaks at 44 to 52 ohm between 1.6 and 2.8 GHz over the corners,
above the 500 MHz up to which the specification holds it under 40 ohm.

Comparator offset sigma, untrimmed, is 4.41 mV over 30 mismatch samples at tt (limit 8 mV),
and the spread of the code 0 threshold over the same samples is 3.51 mV (`make signoff` at
d393f0f, the kit's mismatch models on the extracted leaves); the spread at other codes is given
below, "Threshold spread by code". Every event of the
channel transient at every corner and in every mismatch sample gives exactly one output edge.

Timing characteristics
----------------------

The delay runs from the start of the avalanche current's ramp to the output's mid-rail
crossing. At the lowest code, from the channel transient of the model bench (extracted layout,
`make signoff` at commit d393f0f); the walk row is that of the walk bench in the same run:

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - delay, 2 mA (ps)
     -
     - 574.6
     - 714.7
     - 670.4
     - 494.2
   * - delay, 10 mA (ps)
     -
     - 490.6
     - 626.3
     - 601.6
     - 408.9
   * - walk, 2 mA to 10 mA (ps)
     - at most 100 (stretch 50)
     - 84.9
     - 89.6
     - 69.8
     - 85.9

At fast process and 125 C the walk is 95.7 ps at 1.08 V (typical passives), and 101.5 and
104.1 ps at 1.2 and 1.32 V (best-case passives), over its limit at those two supplies
(`signoff run signoff/spad_channel_margins.toml`, extracted layout, leaves of d393f0f); the row
is open in signoff/pending.

Timing model
~~~~~~~~~~~~

The timing model (model/spad_timing, Python with numpy and scipy) computes the delay, walk
and jitter at any code, peak current and corner without a channel transient, but it is held to
the transistors only at code 0 and 2 mA, by the model rows below, and at the checkpoints at
codes 0, 7 and 15 with 2 and 10 mA further down. Away from them it reads short at high codes
and small currents, and it gives edges that the channel does not make. With the avalanche
shape below and a 0.5 mA peak, the channel gives no output edge at codes 13 to 15 at tt and at
codes 11 to 15 at ff_cold, and where it fires its delay is 1,168 ps at tt, code 11 and
1,857 ps at ss_hot, code 15, against the model tables' 967.5 and 1,253.1 ps (ngspice runs of
the walk bench's deck with a 0.5 mA event, on the extracted leaves of d393f0f, outside CI;
codes 11 to 15 were run at tt, ss_hot and ff_cold). The tables by code below come from the
leaves as they were at commit 341db69 (see "Electrical characteristics"). Its parameters come
from block runs on the extracted leaves at the same corner,
made by the model bench (`model` in signoff/spad_channel.toml): the channel's AC response and
.noise at code 0 with its operating point (benches/model/channel.sp), the output stage's DC
transfer with its loads (benches/model/output_stage.sp), and the comparator alone on ten steps
and ramps from its idle level (benches/model/comparator.sp).

.. list-table::
   :header-rows: 1

   * - part
     - model
     - parameters from
   * - avalanche current
     - i(t) rises to I in 500 ps, holds 3 ns and falls in 1 ns
     - the specification's SPAD
   * - input stage, current to `a`
     - Z(s) = d + sum of r_k / (s - p_k); a current ramp of slope S gives
       S sum of r_k / p_k^2 (exp(p_k t) - 1 - p_k t) + S d t
     - ten poles and residues fitted to the AC response from 1 MHz to 20 GHz (vector fitting)
   * - output stage, `a` to `sig`
     - tau_s dsig/dt = F(a) - sig
     - F, the stage's DC transfer; tau_s from the ratio of the AC responses of `sig` and `a`,
       100 MHz to 3 GHz
   * - threshold
     - vth = sig0 + (4 + code)/25 (vdd - sig0), held while the event lasts
     - the idle levels of the operating point
   * - comparator
     - tau dy1/dt = g (sig - vth) - y1, then dy2/dt = k y1, both within +-L; the edge comes
       t0 after y2 crosses zero
     - g, tau, k, L and t0 fitted to the ten events of the comparator alone
   * - jitter
     - noise of sig - vth over the slope of sig - vth at its crossing
     - the .noise run, 10 MHz to 10 GHz

The output stage compresses: M6 turns off as `a` falls, so `sig` can rise by no more than the
idle drop, 247 mV at tt (operating point of the model bench, `make sweep` at 341db69), and a linear transimpedance to `sig` would give the comparator
far too much overdrive after the crossing. The model therefore takes its linear part only up to
`a` and follows the output stage's own transfer curve from there.

The model bench holds the model to a channel transient at the same corner, code 0, with a
2 mA and a 10 mA event. Model bench in `make sweep` at commit 341db69 (extracted layout, the
leaves as they were then); the CI run of 07ffa1c gave the same figures for the three model
rows. The model rows on the leaves of d393f0f are in the README ("Timing model"):

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - delay, code 0, 2 mA, model (ps)
     -
     - 550.5
     - 694.6
     - 645.0
     - 472.3
   * - delay, code 0, 2 mA, transistors (ps)
     -
     - 555.8
     - 696.0
     - 644.9
     - 475.5
   * - model delay error (%)
     - at most 15
     - 0.96
     - 0.21
     - 0.016
     - 0.68
   * - delay, code 0, 10 mA, model / transistors (ps)
     -
     - 462.8 / 474.1
     - 602.8 / 611.2
     - 571.2 / 578.5
     - 385.0 / 392.3
   * - walk, code 0, model / transistors (ps)
     - at most 100
     - 87.7 / 81.7
     - 91.8 / 84.8
     - 73.8 / 66.4
     - 87.3 / 83.1
   * - jitter, code 0, model / transistors (ps rms)
     - at most 5
     - 2.21 / 2.19
     - 2.78 / 2.79
     - 2.95 / 2.98
     - 1.87 / 1.85
   * - comparator fit, largest miss over its ten events (%)
     -
     - 1.1
     - 2.6
     - 3.4
     - 1.6
   * - comparator: g / tau (ps) / k (1/ns) / L (V) / t0 (ps)
     -
     - 13.7 / 191 / 30.1 / 0.54 / 164
     - 12.9 / 209 / 10.2 / 0.58 / 214
     - 13.2 / 195 / 8.7 / 0.56 / 201
     - 15.9 / 179 / 47.0 / 0.47 / 120
   * - pole of the sig node, tau_s (ps)
     -
     - 83
     - 89
     - 87
     - 79

The model's walk is 4 to 7 ps larger than the transistors' at every corner, because its
delay at 10 mA is 7 to 11 ps short.

Delay against code and peak current, model, tt (ps), from `make sweep` at commit 341db69 (the
leaves as they were then); at 0.5 mA and code 15 the channel gives no edge:

.. list-table::
   :header-rows: 1

   * - code
     - 0.5 mA
     - 1 mA
     - 2 mA
     - 5 mA
     - 10 mA
     - 20 mA
   * - 0
     - 688.1
     - 609.3
     - 550.5
     - 493.8
     - 462.8
     - 439.3
   * - 3
     - 756.5
     - 657.7
     - 588.1
     - 524.2
     - 490.4
     - 465.1
   * - 7
     - 849.4
     - 721.9
     - 639.2
     - 568.1
     - 531.9
     - 505.3
   * - 11
     - 967.5
     - 798.9
     - 703.0
     - 626.2
     - 588.4
     - 561.1
   * - 15
     - no edge on transistors
     - 912.8
     - 802.1
     - 720.6
     - 682.0
     - 654.5

The same at ss_hot, the slowest corner:

.. list-table::
   :header-rows: 1

   * - code
     - 0.5 mA
     - 1 mA
     - 2 mA
     - 5 mA
     - 10 mA
     - 20 mA
   * - 0
     - 833.9
     - 754.8
     - 694.6
     - 635.7
     - 602.8
     - 577.5
   * - 3
     - 897.7
     - 803.1
     - 733.7
     - 668.2
     - 632.5
     - 605.4
   * - 7
     - 982.0
     - 867.2
     - 787.8
     - 715.9
     - 677.9
     - 649.5
   * - 11
     - 1085.5
     - 947.0
     - 858.6
     - 782.1
     - 742.7
     - 713.6
   * - 15
     - 1253.1
     - 1078.3
     - 982.0
     - 902.3
     - 862.2
     - 832.9

.. image:: delay_walk.png

Walk from 2 mA to 10 mA against code, model, `make sweep` at commit 341db69 (the leaves as they
were then) (ps):

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 87.7
     - 91.8
     - 73.8
     - 87.3
   * - 1
     - 91.5
     - 95.4
     - 76.3
     - 91.7
   * - 2
     - 94.8
     - 98.5
     - 78.3
     - 95.6
   * - 3
     - 97.7
     - 101.2
     - 80.0
     - 99.3
   * - 4
     - 100.4
     - 103.7
     - 81.5
     - 102.7
   * - 5
     - 102.8
     - 105.9
     - 82.9
     - 105.9
   * - 6
     - 105.2
     - 108.0
     - 84.1
     - 109.0
   * - 7
     - 107.3
     - 109.9
     - 85.2
     - 112.0
   * - 8
     - 109.4
     - 111.6
     - 86.2
     - 114.8
   * - 9
     - 111.3
     - 113.2
     - 87.0
     - 117.5
   * - 10
     - 113.0
     - 114.6
     - 87.7
     - 120.1
   * - 11
     - 114.7
     - 115.9
     - 88.3
     - 122.6
   * - 12
     - 116.2
     - 117.1
     - 88.8
     - 125.0
   * - 13
     - 117.6
     - 118.1
     - 89.2
     - 127.2
   * - 14
     - 118.9
     - 119.0
     - 89.6
     - 129.4
   * - 15
     - 120.1
     - 119.8
     - 89.8
     - 131.5

The specification's walk row is for the lowest code. Walk grows with the code, as the 2 mA
event needs longer than the 10 mA event to reach a higher threshold, and passes 100 ps
from code 4 at tt and ff_cold and from code 3 at ss_hot; at ss_cold it stays under 100 ps
at every code. The checkpoint transients below give the transistors' walk at codes 7 and 15
as 105.0 and 140.6 ps at tt and 107.7 and 138.4 ps at ss_hot, so the model reads low at
code 15, where its delay error is largest.

Checkpoints of the model against channel transients (extracted layout, walk bench with
`--at code=0,7,15` in `make sweep` at commit 341db69, the leaves as they were then):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - peak (mA)
     - transistors (ps)
     - model (ps)
     - error (%)
   * - ss_hot
     - 0
     - 2
     - 696.0
     - 694.6
     - -0.2
   * - ss_hot
     - 0
     - 10
     - 611.2
     - 602.8
     - -1.4
   * - ss_hot
     - 7
     - 2
     - 813.7
     - 787.8
     - -3.2
   * - ss_hot
     - 7
     - 10
     - 706.0
     - 677.9
     - -4.0
   * - ss_hot
     - 15
     - 2
     - 1091.2
     - 982.0
     - -10.0
   * - ss_hot
     - 15
     - 10
     - 952.9
     - 862.2
     - -9.5
   * - tt
     - 0
     - 2
     - 555.8
     - 550.5
     - -1.0
   * - tt
     - 0
     - 10
     - 474.1
     - 462.8
     - -2.4
   * - tt
     - 7
     - 2
     - 656.5
     - 639.2
     - -2.6
   * - tt
     - 7
     - 10
     - 551.5
     - 531.9
     - -3.6
   * - tt
     - 15
     - 2
     - 883.9
     - 802.1
     - -9.3
   * - tt
     - 15
     - 10
     - 743.3
     - 682.0
     - -8.3

The model's delay is short at every checkpoint, by at most 2.4 % at code 0, 4.0 % at code 7
and 10.0 % at code 15, and the error grows with the code. The model bench's locked row is
held at code 0 and 2 mA only.

Noise and jitter
----------------

The jitter is an estimate, as ngspice's devices are silent in a transient: the noise of
`sig - vth` from a .noise run, integrated from 10 MHz to 10 GHz, over the slope of
`sig - vth` at its crossing in the transient. At the lowest code (extracted layout, `make
signoff` at d393f0f, jitter bench; the larger of the 2 mA and 10 mA events):

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - noise of sig - vth, 10 MHz to 10 GHz, model bench (mV rms)
     -
     - 1.34
     - 1.88
     - 2.08
     - 1.02
   * - jitter estimate, code 0 (ps rms)
     - at most 5 (stretch 2)
     - 2.08
     - 2.67
     - 2.65
     - 1.80

The model gives the jitter at every code from the same noise over the slope of its own
`sig - vth` waveform (model, `make sweep` at commit 341db69, the leaves as they were then):

.. list-table::
   :header-rows: 1

   * - code
     - tt, 2 / 10 mA
     - ss_hot, 2 / 10 mA
     - ss_cold, 2 / 10 mA
     - ff_cold, 2 / 10 mA
   * - 0
     - 2.21 / 1.35
     - 2.78 / 1.74
     - 2.95 / 1.89
     - 1.87 / 1.11
   * - 3
     - 1.74 / 1.07
     - 2.15 / 1.37
     - 2.27 / 1.52
     - 1.50 / 0.89
   * - 7
     - 1.60 / 1.04
     - 1.95 / 1.33
     - 2.07 / 1.52
     - 1.39 / 0.85
   * - 11
     - 1.75 / 1.30
     - 2.12 / 1.65
     - 2.30 / 2.02
     - 1.54 / 1.05
   * - 15
     - 2.42 / 2.10
     - 2.95 / 2.69
     - 3.40 / 3.34
     - 2.12 / 1.69

.. image:: jitter.png

The jitter is least near code 7, where the crossing falls on the steepest part of the
`sig` waveform, and largest at code 15, where it falls on the compressed top. In the sweep it
passes 5 ps only at 0.5 and 0.7 mA and codes 12 to 15, where the channel gives no edge at all
at 0.5 mA at codes 13 to 15 at tt and 11 to 15 at ff_cold (see "Timing model"). At code 0 and
0.5 mA the model gives 3.4 to 4.7 ps over the corners.

In a counting chip
------------------

Four benches run the channel as it lives beside TDCs and neighbours, at code 0 (extracted
layout, `make signoff` at commit d393f0f). Each corner's column holds the figures of one run of
the bench. The rows of the project that these figures miss at some corners stand in
signoff/pending.

Supply ripple (ripple bench): a 30 mV sine on vdd behind the fixture's 0.5 ohm, at four phases
a quarter period apart, with a 2 mA event; the margin is the smallest `vth - sig` over the
10 ns before the event, and the shift the largest change of the event's delay against the same
event without ripple.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wrong edges, all runs
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin at idle, 100 MHz (mV)
     - at least 10
     - 36.4
     - 31.8
     - 15.8
     - 31.8
   * - margin at idle, 300 MHz (mV)
     - at least 10
     - 36.1
     - 31.3
     - 15.6
     - 31.0
   * - margin at idle, 1 GHz (mV)
     - at least 10
     - 26.9
     - 16.2
     - -3.1
     - 28.7
   * - delay shift, 100 MHz (ps)
     - at most 20
     - 13.6
     - 34.1
     - 53.3
     - 5.9
   * - delay shift, 300 MHz (ps)
     - at most 20
     - 14.7
     - 33.9
     - 53.0
     - 6.0
   * - delay shift, 1 GHz (ps)
     - at most 20
     - 13.3
     - 3.9
     - 19.7
     - 8.6

No ripple fired the output, but at ss_cold a 1 GHz ripple takes `vth - sig` below zero between
events, and at the slow corners the delay moves by 34 to 53 ps with the phase of a 100 or
300 MHz ripple: at 1.08 V, `sig` follows vdd a few nanoseconds behind `vth`. Keep a TDC's
ripple off the channel's vdd at the slow corners; smaller ripples were not simulated.

Ground steps (ground bench): the channel's own vss steps down in 1 ns at idle, holds for
20 ns and steps back up in 1 ns, while the SPAD's 2 pF, the supply source and the code drivers
stay on the bench's ground. The figure is the largest step of that order and hold that fires
nothing (a halving search from 80 mV to 1.25 mV); in that order the falling step fires first,
as it drives 2 pF times the step through the SPAD into the anode, which the channel cannot tell
from an avalanche.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest vss step in 1 ns that fires nothing (mV)
     - at least 20
     - 43.75
     - 30.0
     - 22.5
     - 61.25
   * - smallest vth - sig after the rising step of that size (mV)
     -
     - 33.5
     - 38.7
     - 39.0
     - 29.3

The figures hold for that order and that hold only, and they are no tolerance for a ground
that moves otherwise. With the order reversed at ss_cold, a 20 mV step up in 1 ns returned
50 ns later fires the output on the return (it reaches vdd), and returned 20 ns later it lifts
the output to 0.547 V, just past mid-rail (ngspice runs of the ground bench's deck with the
step reversed, extracted leaves of d393f0f, outside CI).

Bursts (burst bench): twenty events 50 ns apart, 2 mA and 10 mA mixed. The drift is the
largest change of the lowest threshold before an event against that before the first, and the
recovery margin the smallest `vth - sig` after each event's own edge has fallen.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wrong edges (one edge per event)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - threshold drift over the burst (mV)
     - at most 4
     - 1.14
     - 4.31
     - 5.47
     - 2.17
   * - recovery margin (mV)
     - at least 20
     - 29.0
     - 27.9
     - 21.8
     - 23.6

Quench spikes (spike bench): triangles of 100 ps up and 100 ps down at idle. Out of the anode,
ten spikes of 1 to 10 mA, 20 ns apart; the figure is the largest that fires nothing. Into the
anode, a halving search for the smallest spike that fires, given as its charge and as a share
of the charge that the 2 mA ramp has delivered when `sig` crosses `vth`.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest spike out of the anode that fires nothing (mA)
     - at least 5
     - 1
     - 2
     - 1
     - 1
   * - smallest firing spike into the anode (fC)
     -
     - 46.3
     - 46.3
     - 36.9
     - 48.1
   * - charge of the 2 mA ramp at its crossing (fC)
     -
     - 97.3
     - 113.8
     - 83.5
     - 91.7
   * - ratio of the two
     - at least 0.5
     - 0.476
     - 0.406
     - 0.442
     - 0.525

A spike of more than 1 mA out of the anode fires the channel at code 0: it drives the output
stage into saturation, and the shunt loop's overshoot as it lets go lifts `sig` above `vth`.
In the array, a neighbour's quench transient must reach the anode well under that.

Threshold spread by code
~~~~~~~~~~~~~~~~~~~~~~~~

The threshold above the idle level of `sig` over 30 mismatch samples at tt, at codes 0, 7 and
15 (`signoff sim signoff/spad_channel.toml channel --corner tt --samples 30 --at code=0,7,15`
at commit d393f0f, the kit's mismatch models on the extracted leaves; one edge per event in all
90 runs):

.. list-table::
   :header-rows: 1

   * - code
     - nominal (mV)
     - lowest and highest of 30 samples (mV)
     - sigma (mV)
     - sigma over nominal
   * - 0
     - 39.4
     - 34.5 to 48.9
     - 3.51
     - 8.9 %
   * - 7
     - 108.4
     - 94.8 to 134.5
     - 9.71
     - 9.0 %
   * - 15
     - 187.3
     - 163.5 to 232.7
     - 16.8
     - 9.0 %

The spread grows with the code as (4 + code)/4 times that of code 0 (2.77 and 4.79 times
here, against 2.75 and 4.75): it is the spread of the idle drop of `sig`, of which every code
is a fixed share, about 9 % rms from channel to channel at every code. The figure is `vth - sig`
at idle and leaves out the comparator's offset (4.41 mV sigma at tt, above), which adds to the
spread of the level at which the output fires, the same at every code.

Power
-----

The idle power at tt is 6.99 mW (limit 8 mW), 5.8 mA from 1.2 V (extracted layout, `make
signoff` at d393f0f, power bench). The input stage's sink is sized for 2 mA of it. The power row is
judged at tt alone, and the other corners were not run.

Layout
------

.. image:: spad_channel_layout.png

The plot was drawn by `make layout-plot` at commit d393f0f, from the GDS that the layout
scripts write. Signal
flows left to right: the anode pin and the input stage on the left, a column of five tracks,
then the threshold generator at the bottom, the bias and the comparator above it and the
output stage at the top right. vdd runs along the top on metal4 and vss along the bottom on
metal2. DRC (the kit's KLayout deck) has no error and LVS (Magic and Netgen) matches for every
leaf and for the top. The areas are those of `make signoff` at d393f0f.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
   * - input_stage
     - 7,876
   * - threshold_generator
     - 1,985
   * - comparator
     - 1,116
   * - bias
     - 501
   * - output_stage
     - 287
   * - spad_channel, 156.0 by 97.1 um
     - 15,151

The channel is 38 % over its area budget of 11,000 um2, because the leaves alone take
11,764 um2.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position on the top cell
   * - in
     - metal3
     - left edge, y 8.5 to 15.5 um
   * - out
     - metal4
     - right edge, y 60.9 um
   * - code2, code1, code0, code3
     - metal4
     - bottom edge, x 101.5, 102.5, 103.5 and 126.0 um
   * - ibias
     - metal5
     - top edge, x 97.9 um
   * - vdd
     - metal4
     - strap along the top, y 94.6 to 96.2 um
   * - vss
     - metal2
     - strap along the bottom, y 0.3 to 0.9 um

Application notes
-----------------

SPAD connection
   Bond the SPAD's anode to `in` with the shortest wire, and bias its cathode at the
   breakdown voltage plus the excess bias from a supply of its own. The pin idles at about
   0.25 V (see Pins) and sinks the avalanche current. The rows of the specification hold with
   2 pF of anode capacitance and 10 ohm in series; more capacitance is expected to lower the
   bandwidth and add to the delay, and was not simulated. The channel does not quench the
   diode: the quench and recharge circuit belongs on the cathode side. A clamp inside the
   input stage limits `in` when a large avalanche overloads the loops.

Bias current
   Feed 50 uA into `ibias` from the chip's reference. Every bias of the channel is a copy of
   it, so an error in it is expected to move the idle drop of `sig`, and with it every
   threshold in proportion, while each code stays the same share of that drop. With ibias
   5 % high and 5 % low at ss_hot, every event gives one edge and the comparator's tails stay
   67.5 and 90.8 mV above saturation (`signoff run signoff/spad_channel_margins.toml` in `make
   signoff` at d393f0f, extracted); other bias currents were not simulated.

Choice of code
   Code 0 sits 39.4 mV above the idle level of `sig` at tt, and each code adds at least
   9.85 mV (`make signoff` at d393f0f, channel and codes benches, extracted). Code 0 gives the shortest delay and the least walk, while the
   model's jitter is least near code 7 and largest at code 15. A higher code rejects small
   disturbances such as quench crosstalk from a neighbour, at the cost of a longer delay and
   more walk: the model's tables above estimate the price, short at high codes and small
   currents. Change the code between events. The codes bench steps the code every 300 ns, and every code lies within
   its 2 mV row at the end of each step.

Count rate
   The hold switch and the frozen servos keep an event from moving the threshold. A 2 mA
   event 50 or 100 ns after a 10 mA event is timed within 10 ps of a lone one at every corner
   (2.17 ps at ss_hot, `make signoff` at d393f0f, rate bench, extracted), and every event
   30 ns after a 10 mA event still gives one edge. Bursts: see "In a counting chip".

Supply
   Decouple vdd close to the channel. `sig` and `vth` move together when the supply steps: a
   50 mV step of vdd in 1 ns, up or down, leaves at least 18.8 mV of margin at every corner
   and gives no false edge. After power-up the channel settles within 1.27 us of the end of a
   1 us ramp (both from `make signoff` at d393f0f, extracted). A ripple inside the signal band
   is another matter at the slow corners: see "In a counting chip".

Records of the long sweeps
--------------------------

`make sweep` at commit 341db69 ran in 16 minutes on 8 cores and exited 0, on the leaves as
they were then:

1. the model bench at the four corners (`signoff sim signoff/spad_channel.toml model`), which
   met the model rows at each corner with the figures above;
2. the walk bench with `--at code=0,7,15` at tt and ss_hot, channel transients on the
   extracted leaves with a 2 mA and a 10 mA event, as the checkpoints;
3. model/sweep.py over 16 codes, 11 peak currents (0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 15 and
   20 mA) and the four corners, 704 events, which wrote delay.csv, walk.csv, jitter.csv,
   checkpoints.csv and summary.txt into build/sweep.

Its summary:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
   * - jitter at code 0, 2 and 10 mA (limit 5 ps rms)
     - 2.95 ps rms
     - ss_cold, 2 mA
   * - jitter over all codes and peak currents
     - 8.98 ps rms
     - ff_cold, code 13, 0.5 mA, where the channel gives no edge
   * - walk 2 to 10 mA at code 0 (limit 100 ps)
     - 91.8 ps
     - ss_hot
   * - walk 2 to 10 mA over all codes
     - 131.5 ps
     - ff_cold, code 15
   * - model error at the checkpoints
     - 10.0 %
     - ss_hot, code 15, 2 mA (the row's 15 % holds at code 0)
   * - events with no output edge
     - 3 of 704
     - ff_cold, codes 13, 14 and 15 at 0.5 mA

The three events without an edge are misses of the sweep, not of the model: at ff_cold the
model's `sig` for a 0.5 mA event tops out below the thresholds of codes 13 to 15, so the model
predicts that the channel does not fire. On the extracted leaves of d393f0f the channel gives
no edge at 0.5 mA at codes 11 to 15 at ff_cold and at codes 13 to 15 at tt (see "Timing
model"), so the model misses more points than it prints. Before this run, the first `make
sweep` at commit 2ead2d4 stopped after its checkpoint transients, because the recipe took the walk bench's
missed rows at codes 7 and 15 as a failure; the recipe now checks that every checkpoint
printed its delays instead.
