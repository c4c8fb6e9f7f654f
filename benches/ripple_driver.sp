ripple_driver: 20 mV peak, 48.8 MHz on the driver rail
.include $ROOT/benches/amplifier.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 dc {vdd_driver} sin({vdd_driver} 20m 48.8meg)
vlo lo_src 0 pulse(0 1.2 1n 31.25p 31.25p 173.67p 409.836p)

* two ripple periods after 32 ns, twice the quiet rail's time constant, of settling
.tran 0.5p 73n

.control
set num_threads=1
save v(out) v(xpa.xcore.gate) v(vdd_driver)
run
let gate = v(xpa.xcore.gate)
write ripple_driver.raw v(out) gate v(vdd_driver)
.endc
.end
