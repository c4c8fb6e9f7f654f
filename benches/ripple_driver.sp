ripple_driver: 20 mV peak, 48.8 MHz on the driver rail, then the same record without it
.include $ROOT/benches/amplifier_reference.inc

.param ripple=20m
vdrain vdd 0 {vdd}
vdriver driver_src 0 dc {vdd_driver} sin({vdd_driver} {ripple} 48.8meg)
vlo lo_src 0 pulse(0 1.2 1n 31.25p 31.25p 173.67p 409.836p)

* two ripple periods after 32 ns, twice the quiet rail's time constant, of settling
.tran 0.5p 73n

.control
set num_threads=1
save v(out) v(xpa.xcore.gate) v(vdd_driver) v(driver_src)
run
let gate = v(xpa.xcore.gate)
let rail = v(driver_src)
write ripple_driver.raw v(out) gate v(vdd_driver) rail

* the quiet record holds the output's own drift, which the post script takes off
alterparam ripple=0
reset
run
let rail = v(driver_src)
write ripple_driver_quiet.raw v(out) rail
.endc
.end
