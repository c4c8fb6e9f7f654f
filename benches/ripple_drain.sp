ripple_drain: 10 mV peak, 48.8 MHz on the drain rail, then the same record without it
.include $ROOT/benches/amplifier_reference.inc

.param ripple=10m
vdrain vdd 0 dc {vdd} sin({vdd} {ripple} 48.8meg)
vdriver driver_src 0 {vdd_driver}
vlo lo_src 0 pulse(0 1.2 1n 31.25p 31.25p 173.67p 409.836p)

* two ripple periods after 32 ns, twice the quiet rail's time constant, of settling
.tran 0.5p 73n

.control
set num_threads=1
save v(out) v(vdd)
run
let rail = v(vdd)
write ripple_drain.raw v(out) rail

* the quiet record holds the output's own drift, which the post script takes off
alterparam ripple=0
reset
run
let rail = v(vdd)
write ripple_drain_quiet.raw v(out) rail
.endc
.end
