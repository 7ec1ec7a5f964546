* spad_channel: top level of the SPAD timing channel
* leaves come from the xschem netlists; wire loads are estimates until the channel is drawn

.subckt spad_channel in out code0 code1 code2 code3 ibias vdd vss
xcore in out code0 code1 code2 code3 ibias o o p p vdd vss spad_channel_open
.ends spad_channel

* the same channel with the shunt loop (o to fb) and the positive loop (p to pg) left open
.subckt spad_channel_open in out code0 code1 code2 code3 ibias o fb p pg vdd vss
xbias ibias vbn vbp vbg vdd vss bias
xfront in a o fb p pg freeze sense vbn vbp vbg vdd vss input_stage
xout a sig sense vbg vdd vss output_stage
xthreshold sig code0 code1 code2 code3 out vth freeze vdd vss threshold_generator
xcomparator sig vth out vbn vdd vss comparator

* estimated wire loads
xw_in in vss cparasitic c=30f
xw_a a vss cparasitic c=8f
xw_o o vss cparasitic c=6f
xw_fb fb vss cparasitic c=4f
xw_p p vss cparasitic c=4f
xw_pg pg vss cparasitic c=4f
xw_sig sig vss cparasitic c=15f
xw_vth vth vss cparasitic c=10f
xw_out out vss cparasitic c=15f
xw_freeze freeze vss cparasitic c=20f
xw_sense sense vss cparasitic c=10f
xw_vbn vbn vss cparasitic c=20f
xw_vbp vbp vss cparasitic c=15f
xw_vbg vbg vss cparasitic c=10f
.ends spad_channel_open
