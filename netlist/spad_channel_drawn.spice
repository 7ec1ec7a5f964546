* spad_channel: top level of the SPAD timing channel, the schematic of the drawn top cell
* (layout/spad_channel.tcl), which LVS compares. It holds no wire loads: the benches include
* netlist/spad_channel.spice, the same netlist with the extracted loads of the top cell's wires.

* the channel as drawn: the shunt loop (o to fb) and the positive loop (p to pg) closed by two
* short wires beside the input stage
.subckt spad_channel in out code0 code1 code2 code3 ibias vdd vss
xcore in out code0 code1 code2 code3 ibias o o p p vdd vss spad_channel_open
.ends spad_channel

* the same channel with both loops left open, as the loop bench uses it; the drawn cell holds
* it as one level of hierarchy in the schematic only, so that probes keep their names
.subckt spad_channel_open in out code0 code1 code2 code3 ibias o fb p pg vdd vss
xbias ibias vbn vbp vbg vdd vss bias
xfront in a o fb p pg freeze sense vbn vbp vbg vdd vss input_stage
xout a sig sense vbg vdd vss output_stage
xthreshold sig code0 code1 code2 code3 out vth freeze vdd vss threshold_generator
xcomparator sig vth out vbn vdd vss comparator
.ends spad_channel_open
