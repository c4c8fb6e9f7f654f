duty: buffer and driver into the switch gate
.include $ROOT/benches/amplifier.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 {vdd_driver}
vlo lo_src 0 pulse(0 1.2 0.5n 31.25p 31.25p 173.67p 409.836p)

.tran 0.5p 24n

.control
set num_threads=1
save v(xpa.xcore.gate) v(vdd_driver)
run
let gate = v(xpa.xcore.gate)
write duty.raw gate v(vdd_driver)
.endc
.end
