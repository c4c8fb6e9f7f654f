.subckt pa lo drain bias_cascode drive_en gate_off leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8
+ leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24
+ leg25 leg26 leg27 leg28 leg29 leg30 leg31 vdd_driver vss
xbuffer lo buffered vdd_input vss lo_buffer
xpredriver buffered in drive_en vdd_input vss predriver
xdac bias_cascode cascode_gate gate_off leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8
+ leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24
+ leg25 leg26 leg27 leg28 leg29 leg30 leg31 vss ramp_dac
xcore in drain cascode_gate vdd_driver vdd_quiet vss pa_core
xdecoupling vdd_driver vdd_quiet vdd_input cascode_gate vss decoupling
.ends pa
