* the drive chain and core with no dac: the core's cascode gate and its 50 pF on the pin
* Benches of the switch drive hold this, because the dac's 63 hv devices triple their run
* time and it sits on the cascode gate only. full_power holds the two within its rows.
.subckt pa_reference lo drain bias_cascode drive_en vdd_driver vss
xbuffer lo buffered vdd_input vss lo_buffer
xpredriver buffered in drive_en vdd_input vss predriver
xcore in drain bias_cascode vdd_driver vdd_quiet vss pa_core
xdecoupling vdd_driver vdd_quiet vdd_input bias_cascode vss decoupling
.ends pa_reference
