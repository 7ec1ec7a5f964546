Design review
=============

The plan was reviewed twice before design work, by reading the specification, the locked rows
and the plan and working concrete cases through them by hand. The first two tables keep each
case, its severity, the fix, and the run that covered it, with the figure it gave then: those
figures are from the schematic of the first channel (no layout), made by
``signoff run signoff/spad_channel.toml`` unless the run column names a ``signoff sim`` run or
``make stress``, and they were not run again after the changes of the third part. The third
part, "First channel", takes the review of the first channel (F1 to F8) with figures from the
drawn channel. Corner ranges run over tt, ss_hot, ss_cold and ff_cold.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure now
   * - D1
     - The ohmic feedback MOSFET R1 is cut off at ss_cold when `in` idles at the gate level of a
       common-source input (0.56 V), so Zin and bandwidth collapse.
     - high
     - Common-gate input device; `in` idles at 0.24 to 0.26 V, so R1 keeps its gate drive.
     - zin and bandwidth rows at ss_cold: 23.9 ohm, 1.17 GHz. loops bench, gate-source voltage
       of R1 (`r1_vgs_v`): 0.82 V (ss_hot) to 1.05 V (ff_cold). Closed.
   * - D2
     - A common-source shunt stage cannot bring Zin below 1/gm1, 33 to 52 ohm.
     - high
     - Common-gate device whose 1/gm1 is divided by a two-stage shunt loop.
     - zin row: 21.7 to 30.3 ohm (ss_hot worst) from 1 kHz to 500 MHz. Closed.
   * - D3
     - A clamp with a fixed gate does not clamp; a 10 mA event charges `in` to the ESD diode,
       about 2 V.
     - high
     - Diode-connected NMOS clamp (MC, 80 um), whose drive rises with `in`.
     - channel bench `in_peak_v` for the 10 mA event: 0.67 to 0.80 V at the four corners
       (below 0.9 V). The device voltages of that event were not read from the waveform. Closed
       for the peak.
   * - D4
     - Poles of C1, `sig` and the input put the bandwidth at 0.7 to 1.0 GHz.
     - high
     - R3 about 650 ohm, `sig` loads counted, C1 kept small, M3 at 1 mA, bias lines decoupled.
     - bandwidth row: 1.17 GHz (ss_cold) to 2.50 GHz (ff_cold), peaking at most 0.3 dB. Closed.
   * - D5
     - A replica-referenced threshold moves the 40 mV code by 25 to 60 mV rms.
     - high
     - The string runs from vdd to `sig`; each tap is a ratio of the real idle drop; hold keeps
       events from moving it.
     - lowest_threshold row at tt: 38.0 mV. ``signoff sim ... channel --corner tt --samples 30``:
       threshold 31.5 to 46.6 mV, 2.78 mV rms; one edge per event in all 30 samples. Closed.
   * - D6
     - The positive-loop gain was defined with the shunt loop closed; opened, it is 1.2 to 2 and
       a DC-coupled loop can latch.
     - medium
     - AC-coupled positive loop; the loop bench reports the larger of both conditions and a
       closed-loop step.
     - positive_loop_gain row: 0.03 to 0.15 (ss_hot, shunt open); shunt phase margin 56 to
       74 deg; `step_overshoot_pct` 3 to 16 %; startup row 0.30 to 0.82 us on the schematic of
       the plan; on the drawn channel 0.093 to 1.27 us (``make signoff`` at d393f0f,
       extracted). Closed.
   * - D7
     - The walk budget left no share for the comparator.
     - medium
     - Walk budget 70 ps; the walk bench prints the crossing times at `sig` and the comparator
       delay apart.
     - walk row: 50.4 to 62.3 ps. At tt the `sig` crossings differ by 40 ps and the comparator
       delays by 17 ps. Closed.
   * - D8
     - The top-level wire shorted the positive-loop capacitor, so M4 drove the gate at DC and
       the stage latched.
     - high
     - C4 sits inside the leaf between the drain of M4 and port `p`.
     - loops bench, gate of M1 against vbg at DC (`gate_offset_mv`): below 0.01 mV at every
       corner; startup row met. Closed.
   * - D9
     - A PMOS follower before M6 left M6 with too much overdrive; the top codes never fired.
     - high
     - rppd level shift with a servo-trimmed current, so M6 idles near 0.1 V of overdrive and
       cuts off when `o` bottoms.
     - ``signoff sim ... channel --corner C --at code=15`` at the four corners: one edge per
       event; `sig` peak against the held top threshold 1.194/1.143 V (tt), 1.070/1.013 V
       (ss_hot), 1.078/1.020 V (ss_cold), 1.318/1.271 V (ff_cold). Closed.
   * - D10
     - With `sig` at 0.64 V the comparator tail had 0.05 to 0.10 V at ss_cold.
     - medium
     - Idle drop of about 0.25 V, so `sig` idles at 0.8 V or more.
     - function row met at ss_cold; ``signoff sim ... offset --corner ss_cold``: offset
       4.38 mV rms over 30 samples, tail drain-source voltage 0.22 V at least. Closed.
   * - D11
     - The idle level of `o` depends on the mismatch of the sink and the load of x.
     - medium
     - A slow balance servo trims M2B so that `o` sits at `in`, frozen by `hold`.
     - channel bench `o_offset_mv`: 0.4 (ff_cold) to 18.6 mV (ss_cold); 30-sample run at tt:
       -5.1 to 18.9 mV, 6.4 mV rms. Closed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure now
   * - R1
     - At power-up `vth` is empty, `out` goes high and `hold` freezes the servo that must bring
       `out` low; with the comparator offset on the wrong side the channel stays dead.
     - high
     - The case held: 5.6 us to settle at ss_cold. Filter capacitors of the threshold
       generator tied to vdd, level-shift trim that starts at its largest shift, and a weak
       always-on path beside each servo's hold switch.
     - startup row: 0.30 to 0.82 us on the schematic of the plan; on the drawn channel 0.44,
       1.27, 0.62 and 0.093 us at tt, ss_hot, ss_cold and ff_cold (``make signoff`` at
       d393f0f, extracted). ``make stress``: 16 runs (four corners, comparator offset
       of -14 and +14 mV, about 3 sigma, both servo integrators preset to vss and to vdd),
       each settled with `out` low within 1.02 us. Closed.
   * - R2
     - The servo cancels the shunt loop at DC, leaving Zin at 1/(gm1 + gmb).
     - high
     - The case holds: the shunt return ratio at 100 kHz is 0.09 to 3.7. M1 carries 2.6 mA
       (gm1 30 mS at tt), and the zin sweep starts at 1 kHz, far below the servo corners.
     - zin row: the largest value at every corner is the 1 kHz one, 21.7 to 30.3 ohm.
       Closed.
   * - R3
     - A bandwidth referred to the lowest swept frequency passes a channel that is too slow.
     - high
     - The bandwidth bench takes the midband at 30 MHz, above the servo and coupling corners,
       and the first 3 dB fall above it; it also prints the peaking.
     - bandwidth row as in D4; peaking at most 0.3 dB. Closed.
   * - R4
     - No bench exercises codes 1 to 15, so swapped or stuck code bits pass.
     - high
     - The codes bench steps all 16 codes at each corner and fires 2 mA and 10 mA events at
       code 15; two rows of the project hold it.
     - threshold_codes row: largest code error 0.01 to 0.18 mV (limit 2 mV); smallest step
       8.2 mV; top_code_function row: one edge per event at every corner. Closed.

Both servos of the input stage are feedback amplifiers too. Each is a single integrator (CT
for the level shift, CT2 for the balance) around a loop whose other poles lie far above its
unity crossing, and their stability is shown by settled steps rather than a margin: the
startup row settles `sig` and `vth` within 5 mV in 0.30 to 0.82 us after the supply ramp (on
the drawn channel in 0.093 to 1.27 us), and
the stress runs above settle from either rail of both integrators.

First channel
-------------

The first channel was reviewed as netlists and waveforms, with extra benches at the corners and
the crossings. Each finding is mended at its cause and held by a project row in
signoff/spad_channel.toml at every CI corner. Unless the run column says otherwise, the figures
now come from ``signoff run signoff/spad_channel.toml`` on the extracted leaves (each leaf's
layout extracted by Magic with its wiring capacitance, the top's wires as the loads that
``make wire-loads`` extracts from the drawn top cell).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure now
   * - F1
     - The positive loop's gain was near zero with the wrong sign (C4 of 6 um against a
       1.95 pF gate cap, M4 starved), M1's gate rose with the current, and C1's zero sat at
       18 to 32 GHz.
     - high
     - C4 is a 26 um cap_cmim against a 24 um CG1, a divider near one half; M4 is a PMOS
       with its own rppd load R4, its swing limited at the load; C1 is 6 um, its zero near
       the shunt crossover (design notes, "Positive loop that fed back negatively").
     - loops bench: positive_gain_closed 0.288 to 0.380 (row at least 0.25), locked
       positive_loop_gain 0.300 to 0.389 (at most 0.7); channel bench: gate_step_mv -3.8 to
       -10.6 (row at most -1). Variants in the table below. Closed.
   * - F2
     - A 50 mV supply step in 1 ns fired the output at ss_cold (margin -34 mV).
     - high
     - The load of x is cascoded and takes its gates from a local reference whose nodes vl
       and vc have 9 pF MOS capacitors to vdd, so the load current stays at a step; M4 is a
       PMOS with its load to vss; the level shift takes its gates from vl and vc (design
       notes, "Supply step through the gates of the load").
     - supply bench: no edge at any corner; margin_min_mv 21.8 (tt), 27.6 (ss_hot), 18.3
       (ss_cold), 19.5 (ff_cold) (row at least 10 mV). On the extraction the margin had
       fallen to 8.84 mV at ff_cold with the whole filter of `vth` on vdd; the filter is
       now three quarters to vdd and a quarter to vss (design notes, "Supply step at ff_cold
       on the extraction"; attempts below). Closed.
   * - F3
     - An event moved the threshold for tens of nanoseconds: `vth` charged 5 to 7 mV and the
       servos integrated the event's tail.
     - high
     - Large gate caps on the isolated bias gates; the hold is stretched past the end of
       `out` (M74 weak PMOS charging M90), and the servos of the input stage are frozen as
       long (design notes, "Event tails on the isolated gates", "Servos released inside the
       anode's recharge tail").
     - rate bench: one edge for each event at 30, 50 and 100 ns at every corner;
       rate_shift_ps 7.35 (tt), 5.81 (ss_hot), 9.12 (ss_cold), 7.24 (ff_cold) (row at most
       10 ps), with M90 3.8 um wide; attempts below. Closed.
   * - F4
     - The level-shift trim ran out of range at two crossings (23.4 and 57.3 mV) and the
       design notes misstated its current.
     - high
     - The fixed level-shift current mirrors the load reference, so the trim covers only the
       rest; the design note corrected (design notes, "Trim out of range at the crossings").
     - channel bench: lowest threshold 39.5 (tt), 45.0 (ss_hot), 42.2 (ss_cold), 34.8
       (ff_cold) mV (row 32 to 48 mV), trim current 13.5 to 18.5 uA; crossings in the last
       table. Closed.
   * - F5
     - The shunt loop was only conditionally stable at ss_cold: a right-half-plane pole pair
       near 50 MHz from the bias lines, which the margin measurement did not see.
     - high
     - The sink's gate is isolated from vbn by RS (10 kohm) with CS (10 pF), and the load's
       gate has its own reference inside the input stage (design notes, "Bias lines inside
       the shunt loop").
     - loops bench: shunt_unstable_crossings 0 at every corner (row 0), phase margin 52.6 to
       73.2 deg; the measurement's known-answer tests in tests/. Closed.
   * - F6
     - The comparator's tails left saturation at the slow corners.
     - medium
     - Both tails biased at low overdrive from a local diode, the second stage resized for
       headroom; the first buffer stage now trips at the second stage's balance (design
       notes, "Comparator trip point away from the second stage's balance").
     - offset bench: tail_margin_mv 201 (tt), 53.0 (ss_hot), 89.9 (ss_cold), 325 (ff_cold)
       (row at least 50). Closed.
   * - F7
     - The timing benches were not converged: walk moved from 57.7 to 62.9 ps with the
       largest step.
     - medium
     - The walk and jitter benches put a breakpoint every 2 ps over the first 1.5 ns of each
       ramp and keep a 100 ps largest step elsewhere.
     - The table below: halving the step moves walk and jitter by less than 0.02%. Closed.
   * - F8
     - The planted fault's text did not say what it drew; a singular matrix at the threshold
       generator's bypass node; the bandwidth's midband reference lay 3% under the in-band
       maximum.
     - low
     - The fault (tests/faults/gate_cap_digit.patch) now says what it draws, in the
       schematic and in the layout script. The bypass node is gone (design notes, "Singular
       matrix in the first operating point"). The bandwidth bench takes the largest value
       from 30 to 300 MHz as its reference.
     - faults check of ``signoff run signoff/spad_channel.toml`` in the CI run of commit
       b978bf6: positive_gain_closed fell to 8e-6 at tt and ff_cold, but the ss_hot run found
       no operating point within 30 minutes and the check failed. With ``rshunt=1e12`` that
       ss_hot deck, run alone in ngspice, gives 7e-6 in 3.5 minutes. In the CI run of commit
       87018bc, with ``rshunt=1e12``, the faults check caught it at all four corners (7.0e-6
       to 8.6e-6, row at least 0.25).
   * - M1
     - Mismatch: the channel's function and the spread of the lowest threshold over 30
       samples at tt.
     - high
     - Rows function_mismatch (every sample) and threshold_spread (sigma).
     - channel bench, 30 samples at tt: no wrong edge in any sample; threshold sigma
       2.35 mV (row at most 5 mV), from 35.3 to 44.5 mV. Closed.

Variants of the positive loop and C1 (F1). Schematic with the wire loads estimated before
layout, the loops closed: the xschem netlist of the input stage with XC4 or XC1 deleted, run
through the project's zin, bandwidth, loops, jitter and walk decks in ngspice at tt and ss_hot.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - Zin at 500 MHz (ohm)
     - zin_max_ohm
     - f3db_ghz
     - shunt_pm_deg
     - jitter_ps
     - walk_ps
   * - both loops
     - tt
     - 9.68
     - 27.37
     - 1.712
     - 66.9
     - 2.115
     - 79.44
   * - both loops
     - ss_hot
     - 18.96
     - 32.65
     - 1.181
     - 83.9
     - 2.669
     - 81.51
   * - C4 removed
     - tt
     - 22.70
     - 27.37
     - 1.321
     - 96.8
     - 1.869
     - 84.90
   * - C4 removed
     - ss_hot
     - 32.00
     - 32.65
     - 0.866
     - 115.3
     - 2.342
     - 85.11
   * - C1 removed
     - tt
     - 9.70
     - 27.37
     - 1.807
     - 63.1
     - 2.186
     - 77.64
   * - C1 removed
     - ss_hot
     - 19.19
     - 32.65
     - 1.286
     - 77.6
     - 2.804
     - 78.97

Without C4 the channel misses the bandwidth row at ss_hot (0.87 GHz) and Zin at 500 MHz more
than doubles; the positive loop is what carries the band past 1 GHz at the slow corner. C1
lowers the bandwidth by 5 to 8% and raises the phase margin by 4 to 6 deg; it stays for the
margin at ff_cold, the lowest corner (52.6 deg on the extraction).

Step sizes of the timing benches (F7). Schematic with estimated wire loads, tt, the walk and
jitter decks with the breakpoint grid's step at 2 ps (as in CI) and at 1 ps: walk 79.48 and
79.47 ps, jitter 2.1148 and 2.1147 ps.

Records of the attempts on two rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rate_shift (F3). After a 10 mA event the anode and the gate of M1 recover over some 30 ns.
While `freeze` is high the servos of the input stage hold; when it falls inside that tail they
integrate it and leave `sig` off idle for the next event.

1. M90, the stretch cap, 1.5 um to 3 um wide: 10.26 to 8.85 ps at ss_cold on the schematic
   (``signoff sim signoff/spad_channel.toml rate --corner ss_cold --schematic``, before and
   after), 10.006 ps on the extraction (``signoff run signoff/spad_channel.toml``).
2. M90 3.8 um wide, the widest that its row allows: 9.12 ps at ss_cold on the extraction
   (``signoff sim signoff/spad_channel.toml rate --corner ss_cold --samples 0``); met.

supply_margin (F2). A fast supply step moves `vth` at once through its filter caps, and `sig`
through R3 and, against it, through the anode and the gate of M1 times the gain from `a` to
`sig`: `sig` follows about half of the step at the end of the 1 ns ramp at ff_cold and the whole
of it within 5 ns at ss_cold.

1. The load and cascode gates of x on vdd-referenced caps (the F2 fix): 11.2 mV at ff_cold on
   the schematic, 8.84 mV (ff_cold, step down) on the extraction
   (``signoff run signoff/spad_channel.toml``).
2. The filter of `vth` half to vdd and half to vss: 21.4 (tt), 17.1 (ss_hot), 7.32 (ss_cold,
   step up) and 28.4 mV (ff_cold) on the extraction (``make test``).
3. Three quarters to vdd and a quarter to vss: 21.8 (tt), 27.6 (ss_hot), 18.3 (ss_cold) and
   19.5 mV (ff_cold) on the extraction (``signoff sim signoff/spad_channel.toml supply startup
   --corner tt,ss_hot,ss_cold,ff_cold --samples 0``); met, with start-up in 0.09 to 1.45 us.

Crossings outside CI
--------------------

``make crossings`` runs the channel, zin, bandwidth, loops, startup, codes, walk and jitter
benches on the extracted leaves at three corners that CI does not run: ss with best-case
passives at 1.08 V and -40 C (ss_bcs), ff with worst-case passives at 1.32 V and -40 C
(ff_wcs), and ff with typical passives at 1.08 V and 125 C (ff_low_hot). The run was made
while the filter of `vth` was changed from half to three quarters on vdd; the filter's split
bears only on supply steps and the start-up, and none of these benches steps the supply.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_bcs
     - ff_wcs
     - ff_low_hot
   * - largest Zin to 500 MHz (ohm)
     - 26.5
     - 23.2
     - 28.9
   * - Zin at 500 MHz (ohm)
     - 9.79
     - 12.8
     - 20.2
   * - bandwidth (GHz)
     - 1.52
     - 1.79
     - 1.12
   * - shunt phase margin (deg)
     - 58.9
     - 54.2
     - 85.7
   * - unstable crossings of the shunt loop
     - 0
     - 0
     - 0
   * - positive-loop gain, largest magnitude
     - 0.376
     - 0.369
     - 0.229
   * - positive-loop gain, real part, shunt loop closed
     - 0.366
     - 0.311
     - 0.212
   * - gate step of M1, 2 mA (mV)
     - -6.2
     - -13.1
     - -1.8
   * - jitter estimate (ps rms)
     - 2.57
     - 1.91
     - 2.27
   * - walk (ps)
     - 76.0
     - 77.7
     - 96.6
   * - start-up (us)
     - 0.73
     - 0.17
     - 0.78
   * - edges wrong, code 0 and code 15
     - 0, 0
     - 0, 0
     - 0, 0
   * - largest code error (mV)
     - 0.004
     - 0.028
     - 0.031
   * - lowest threshold above idle (mV)
     - 35.1
     - 42.1
     - 41.3
   * - level-shift trim current (uA)
     - 6.4
     - 24.0
     - 24.6

Every row of the specification holds at the three crossings. The lowest threshold stays
within 32 to 48 mV (F4). The project's positive-loop row (at least 0.25 at the CI corners)
reads 0.212 at ff_low_hot, where the gate step is also the smallest (-1.8 mV); Zin (28.9 ohm)
and the bandwidth (1.12 GHz) still hold there. The walk at ff_low_hot is 96.6 ps;
at the same process and temperature it is larger at 1.2 and 1.32 V (F18).

Cause of the low positive-loop gain at ff_low_hot, read from the operating point of the loops
bench's deck at tt and at ff_low_hot with the schematic input stage in place of the extracted
one (ngspice ``op`` and ``show``, outside CI): M1 leaves saturation. Its drain `x` sits at M3's
gate-source voltage, which falls with a fast process and heat (558 mV at tt, 448 mV at
ff_low_hot), while its source `in` stays near the fixed drop that vbg sets (284 and 276 mV). M1's
drain-source voltage falls from 274 mV (vdsat 170 mV) to 172 mV (vdsat 215 mV); its gm falls
from 27.7 to 22.1 mS and its output conductance doubles, from 2.3 to 4.8 mS, and the gain
around the positive loop falls with them. The CI corners keep M1 in saturation: ss_hot and
ff_cold each have only one of fast and hot. Not mended; the mend would raise `x` at fast and hot,
for example with a longer M3 or a smaller MXD, and every row of the input stage would need its
runs again. The miss stays listed here.

Timing model
------------

The plan's model takes the transimpedance to `sig`, its poles, the noise density and the
comparator's delay against overdrive from block runs. Run at tt on the extracted leaves, outside
CI, a first model built that way failed past the crossing (M1 below), so the model gained one
block run. The last column's figures are from the model bench on the extracted leaves in
``make sweep`` at commit 341db69.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure now
   * - M1
     - A linear transimpedance to `sig` gives the comparator too much overdrive after the
       crossing: at tt and 2 mA, 120 ps after it, 190 mV of `sig - vth` where the transistors
       give 99 mV, because M6 turns off and `sig` compresses within its 247 mV idle drop.
     - high
     - The linear part ends at `a`; the output stage's DC transfer (benches/model/output_stage.sp)
       and the `sig` node's pole follow. The comparator is a clipped gain stage and a clipped
       integrator (doc/design_notes.rst).
     - model bench: delay error at code 0 and 2 mA 0.96, 0.21, 0.016 and 0.68 % at tt, ss_hot,
       ss_cold and ff_cold (row: at most 15 %).
   * - M2
     - The model's delay error grows with the code, as higher codes cross where `sig` is
       compressed.
     - low
     - None: the locked row is at code 0. The checkpoints are recorded in the datasheet.
     - checkpoints at tt and ss_hot: at most 2.4 % at code 0, 4.0 % at code 7, 10.0 % at
       code 15, the model short at each.

Drawn channel
-------------

The drawn channel, with every row met at the four CI corners on its extracted leaves, was run
as it will live in a counting chip: a TDC's ripple on the supply, a ground that moves, events
in bursts and a neighbour's quench spikes. Each finding has project rows in
signoff/spad_channel.toml at every CI corner, or in signoff/spad_channel_margins.toml at the
corners outside the four. Unless the run column says otherwise, the figures now come from
``make signoff`` at commit d393f0f (every configuration in signoff/, 14 minutes on 8 cores),
on the extracted leaves, in the order tt, ss_hot, ss_cold, ff_cold. The rows that stay unmet
are listed in signoff/pending with these figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Run and figure now
   * - F9
     - A 30 mV sine on vdd at 500 MHz moved `sig` by 101 mV peak to peak at ss_cold while
       `vth` followed its filter: `vth - sig` at idle fell to -23 mV and the delay of a 2 mA
       event moved by up to 150 ps.
     - high
     - M4 of the positive loop is an NMOS steering part of a cascoded PMOS source away from
       R4, so that `y` no longer follows vdd; all three plates of the threshold filter go to
       vdd (design notes, "Positive loop driven against the supply", "Threshold filter split
       after the supply fix"). At the slow corners `sig` still follows vdd a few ns behind
       `vth`; unmet there after three attempts (below).
     - ripple bench (100 MHz, 300 MHz, 1 GHz, four phases each): no wrong edge at any corner;
       margin_min_mv 26.9, 16.2, -3.1, 28.7 (row at least 10); ripple_shift_ps 14.7, 34.1,
       53.3, 8.6 (row at most 20); halving the steps moves the shift by less than 0.2 % (table
       below). Open at ss_hot and ss_cold.
   * - F10
     - A falling step of 30 mV in 1 ns on the channel's vss pushed about 60 fC through the
       SPAD's 2 pF into the input, and fired at ss_hot.
     - high
     - No circuit can tell that charge from signal. The figure holds for a step down returned
       20 ns later; a step up returned later fires at smaller sizes (datasheet, "In a
       counting chip"), so it is no ground tolerance. Without the SPAD's charge (its 2 pF
       on the channel's vss) no step up to 80 mV fires at ss_cold. What a step may be is the
       current threshold at code 0 times 1 ns over 2 pF, and the transimpedance at ss_cold is
       twice that at tt: MR1 is now 4 um wide instead of 3.5 um (design notes, "Ground step
       at the slow and cold corner").
     - ground bench: vss_step_max_mv 43.75, 30.0, 22.5, 61.25 (row at least 20), always the
       falling step. Closed.
   * - F11
     - Ten 10 mA events 50 ns apart moved the lowest threshold by 11 mV at tt and 33 mV at
       ss_hot; after a 10 mA event `sig` came within 9 mV of firing.
     - high
     - The weak paths across the servo holds are gone, and the hold window is timed by a
       resistor and a gate capacitor, with `freeze` switching in 0.25 ns (design notes,
       "Weak paths across the servo holds", "Hold window set by a weak current"). The servos'
       references, kicked by each 10 mA event, still come back over 50 to 100 ns; unmet at
       ss_hot and ss_cold after three attempts (below).
     - burst bench (twenty events 50 ns apart, 2 mA and 10 mA mixed): one edge per event at
       every corner; burst_drift_mv 1.14, 4.31, 5.47, 2.17 (row at most 4);
       recovery_margin_mv 29.0, 27.9, 21.8, 23.6 (row at least 20). Open at ss_hot and
       ss_cold.
   * - F12
     - A triangle of 100 ps up and 100 ps down drawing 2 mA out of the anode fired at tt; into
       the anode, 0.41 mA (0.44 of the 2 mA ramp's charge at its crossing) fired at code 0.
     - high
     - A spike out of the anode drives the output stage into saturation, and the shunt loop's
       overshoot as it lets go (about 17 % of `a`, 0.8 ns later) lifts `sig` above `vth`. Not
       mended after three attempts on each figure (below); MR1 at 4 um raised spike_in from
       0.365 to 0.406 at ss_hot and its largest value from 0.483 to 0.525.
     - spike bench: spike_out_max_ma 1, 2, 1, 1 (row at least 5); spike_in_ratio 0.476,
       0.406, 0.442, 0.525 (row at least 0.5), firing charge 46.3, 46.3, 36.9, 48.1 fC. Open.
   * - F13
     - The supply bench ran one direction at each corner; stepping from 1.13 V down to 1.08 V
       at ss_cold left 12.9 mV of margin.
     - medium
     - The supply bench steps up and down at every corner, from vdd - 50 mV or vdd + 50 mV
       where vdd sits at a limit, and the rows take the worse.
     - supply bench: no wrong edge; margin up 36.1, 32.9, 18.8, 32.5 mV and down 31.9,
       30.5, 23.9, 28.5 mV (row at least 10). Closed.
   * - F14
     - The comparator's tail margin was judged with no mismatch; the spread of the idle level
       of `sig` took it to about 20 mV at ss_hot.
     - medium
     - Input pair fingers 4 um instead of 3 um, so that the first tail keeps its headroom
       over the spread; the second pair 16 um a side (design notes, "Second comparator tail
       with the bias 5 % high").
     - headroom bench, 30 mismatch samples at ss_hot: smallest tail margin 51.5 mV (row at
       least 50 in every sample); offset bench with no mismatch: 219, 81.1, 114, 342 mV.
       Closed.
   * - F15
     - The planted capacitor fault was caught through a layout open of the gate wire, not
       through its effect, and the row that it named passed.
     - medium
     - `pg` climbs to M1's gate on a wire of its own; the fault (CG1 typed 2.4 um) names the
       two locked rows that its effect fails, and the margin measure prints a loop with no
       margin as a negative margin instead of stopping (design notes, "Gate wire through the
       gate capacitor", "Planted fault voided by its own margin measure").
     - faults check: positive_loop_gain 1.00 to 1.32 with the fault (at most 0.7),
       shunt_phase_margin -185 to -154 deg (at least 50), at all four corners; caught. Closed.
   * - F16
     - At ff, 1.08 V and 125 C M1 left saturation: positive-loop gain 0.212, walk 96.6 ps.
       The bias splitter's tolerance had no run.
     - medium
     - M1 is 0.15 um long (design notes, "Input device at the edge of saturation");
       signoff/spad_channel_margins.toml runs that crossing and ss_hot with ibias 5 % high
       and low.
     - ``signoff run signoff/spad_channel_margins.toml`` (in ``make signoff``):
       positive_gain_closed 0.271 (row at least 0.25) and walk 95.7 ps (at most 100) at
       ff_low_hot; at ss_hot with ibias 5 % high and low, no wrong edge and tail margin 67.5
       and 90.8 mV (at least 50). Closed.
   * - F17
     - Start-up compared the channel only with its own later state; the phase-margin measure
       read the wrapped phase; the offset bench modelled `sig`'s source and the filter with
       plain R and C; the review quoted start-up figures of the schematic; the threshold's
       spread was given at code 0 only.
     - low
     - The startup_threshold row checks the final `vth - sig` against 32 to 48 mV; the
       margin measure unwraps the phase and prints a margin outside 0 to 180 deg as a
       negative figure (tests/test_measure.py, crossings at -190 and +190 deg); the offset
       bench takes both from the comparator fixture's kit parts; the datasheet gives the
       spread at codes 0, 7 and 15.
     - startup bench: settle_us 0.44, 1.27, 0.62, 0.093 (row at most 2); threshold_end_mv
       39.4, 44.9, 42.1, 34.8 (row 32 to 48). Spread: doc/datasheet.rst, "Threshold spread
       by code". Closed.
   * - F18
     - Walk over 100 ps at ff, 125 C, 1.2 and 1.32 V.
     - medium
     - None after four attempts (design notes, "Walk at fast process and high temperature").
     - spad_channel_margins: walk 95.7, 101.5, 104.1 ps at 1.08, 1.2, 1.32 V. Open.

Convergence of the ripple shift (F9). The ripple bench at tt and ss_cold on the extracted
leaves with its breakpoint grid at 4 ps instead of 8 ps and every largest step halved (50 ps,
and a fortieth of the ripple's period), run in ngspice outside CI against the decks of the
run above:

.. list-table::
   :header-rows: 1

   * - corner
     - ripple_shift_ps, as in CI
     - with the steps halved
     - delay_ps, as in CI
     - with the steps halved
   * - tt
     - 14.66
     - 14.64
     - 574.61
     - 574.65
   * - ss_cold
     - 53.34
     - 53.27
     - 670.42
     - 670.50

The shift moves by 0.09 % at tt and 0.14 % at ss_cold, and the delay by 0.01 %. Of the
figures that the row does not judge, the shift at 1 GHz at ss_cold moves from 19.70 to 20.59 ps
and the idle margin from 26.90 to 27.27 mV at tt and from -3.10 to -2.95 mV at ss_cold.

Records of the attempts on the rows that stay open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ripple_margin and ripple_shift (F9). A supply ripple reaches `sig` through the output stage's
load and, against it, through the anode and the gate of M1; `vth` follows through its filter
plates. At the slow corners `sig` follows vdd a few ns late, through the load references of x
and the headroom of its cascode, so `vth - sig` swings with the ripple.

1. M4 steered from vss instead of a PMOS on vdd: at tt on the extraction the margin went from
   -26 mV to above the row, and the shift from 141 ps to 28.6 ps on the schematic (design
   notes, "Positive loop driven against the supply").
2. The third filter plate C2B to vdd: 18.7 ps at tt, 32 ps at ss_hot, 52 ps and -6.7 mV at
   ss_cold (schematic); adopted.
3. A stronger load reference for x (M2A 1000 um by 0.4 um, M2B 80 um by 0.6 um): 44.9 ps and
   -5.5 mV at ss_cold, 31.9 ps at ss_hot (schematic); not adopted, as it leaves both rows
   unmet for several times the load's area.

burst_drift (F11).

1. The weak paths across the servo holds removed: 37.9 to 18.6 mV at ss_hot (schematic).
2. The hold window timed by a 64 kohm rppd and the gate of M90, `freeze` from one gate and a
   driver; adopted (design notes, "Hold window set by a weak current").
3. The references vl and vc of the input stage two and four times as strong: 4.1 to 4.2 mV at
   ss_hot and 5.5 mV at ss_cold (schematic), with a smaller recovery margin; not adopted.

spike_out (F12).

1. M4 biased off centre, so that an overload leaves less kick on the gate of M1: the
   positive loop's gain fell under its row.
2. R4 varied: 1 to 3 mA.
3. C4 22 um or C1 5 um: 1 mA for each (schematic, tt); the bandwidth at ss_hot 1.149 and
   1.153 GHz.

spike_in (F12).

1. M4 steered from vss and the weak paths removed: 0.40 to 0.43 (extracted, tt).
2. An rppd in series with each comparator input: 0.70 to 0.76 at tt and 0.55 to 0.59 at
   ss_hot on the schematic, 16 % lower on the extraction; not adopted, since it puts a pole
   near 1.5 GHz behind the comparator's input, where the bandwidth row does not see it.
3. C4 22 um: 0.501 against 0.488 at tt (schematic); not adopted, as the other corners stay
   under 0.5.
