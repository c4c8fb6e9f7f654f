* the amplifier without the dac (benches/drive_chain.inc), with its lumped load, bias pin and
* LO source impedance; a deck that includes this defines vdrain (vdd), vdriver (driver_src)
* and lo_src. The rail and start-up benches hold it because the dac, static with every leg
* off, triples their run time; full_power holds the two equal within its rows at every corner,
* and main, full_power and levels run the amplifier with its dac.
.include $ROOT/benches/drive_chain.inc
.include $ROOT/cells/load_network.sp

ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode 1k
rlo lo_src lo 50

* drive_en held high as a standard cell's output holds it, through 2 kohm to the driver rail
rdrive_en vdd_driver drive_en 2k

xpa lo drain bias_cascode drive_en vdd_driver 0 pa_reference
xload vdd drain out load_network
