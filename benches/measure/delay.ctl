* delay_ps from the first rising zero crossing of delay_in after delay_from to the first rising
* crossing of delay_out through delay_level after it
.control
meas tran delay_start when delay_in=0 rise=1 from=$&delay_from
meas tran delay_end when delay_out=$&delay_level rise=1 from=$&delay_start
let delay_ps = (delay_end - delay_start)*1e12
.endc
