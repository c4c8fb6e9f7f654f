* amplifier with its lumped load, bias pin and LO source impedance
* a deck that includes this defines vdrain (vdd), vdriver (driver_src) and lo_src
.include $ROOT/cells/pa.sp
.include $ROOT/cells/load_network.sp

ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode 1k
rlo lo_src lo 50

* drive enable held high, as a standard cell's output: its pmos to the driver rail
rdrive_en vdd_driver drive_en 2k

xpa lo drain bias_cascode drive_en vdd_driver 0 pa
xload vdd drain out load_network
