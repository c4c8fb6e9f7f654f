* amplifier with its lumped load, bias pin and LO source impedance
* a deck that includes this defines vdrain (vdd), vdriver (driver_src) and lo_src
.include $ROOT/cells/pa.sp
.include $ROOT/cells/load_network.sp

ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode 1k
rlo lo_src lo 50

* power control at full power, each input held as a standard cell's output holds it
* (2 kohm through its pmos to the driver rail or its nmos to vss)
rdrive_en vdd_driver drive_en 2k
rgate_off gate_off 0 2k
rleg1 leg1 0 2k
rleg2 leg2 0 2k
rleg3 leg3 0 2k
rleg4 leg4 0 2k
rleg5 leg5 0 2k
rleg6 leg6 0 2k
rleg7 leg7 0 2k
rleg8 leg8 0 2k
rleg9 leg9 0 2k
rleg10 leg10 0 2k
rleg11 leg11 0 2k
rleg12 leg12 0 2k
rleg13 leg13 0 2k
rleg14 leg14 0 2k
rleg15 leg15 0 2k
rleg16 leg16 0 2k
rleg17 leg17 0 2k
rleg18 leg18 0 2k
rleg19 leg19 0 2k
rleg20 leg20 0 2k
rleg21 leg21 0 2k
rleg22 leg22 0 2k
rleg23 leg23 0 2k
rleg24 leg24 0 2k
rleg25 leg25 0 2k
rleg26 leg26 0 2k
rleg27 leg27 0 2k
rleg28 leg28 0 2k
rleg29 leg29 0 2k
rleg30 leg30 0 2k
rleg31 leg31 0 2k

xpa lo drain bias_cascode drive_en gate_off
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ vdd_driver 0 pa
xload vdd drain out load_network
