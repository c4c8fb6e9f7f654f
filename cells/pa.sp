.subckt pa lo drain bias_cascode drive_en vdd_driver vss
xbuffer lo buffered vdd_input vss lo_buffer
xpredriver buffered in drive_en vdd_input vss predriver
xcore in drain bias_cascode vdd_driver vdd_quiet vss pa_core
xdecoupling vdd_driver vdd_quiet vdd_input bias_cascode vss decoupling
.ends pa
