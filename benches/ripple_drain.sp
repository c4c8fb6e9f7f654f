ripple_drain: 10 mV peak, 48.8 MHz on the drain rail
.include $ROOT/benches/amplifier.inc

vdrain vdd 0 dc {vdd} sin({vdd} 10m 48.8meg)
vdriver driver_src 0 {vdd_driver}
vlo lo_src 0 pulse(0 1.2 1n 31.25p 31.25p 173.67p 409.836p)

* two ripple periods after 32 ns, twice the quiet rail's time constant, of settling
.tran 0.5p 73n

.control
set num_threads=1
save v(out)
run
write ripple_drain.raw v(out)
.endc
.end
