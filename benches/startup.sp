startup: driver rail from 0 V in 10 ns, LO running, drain rail up
.include $ROOT/benches/amplifier_reference.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 pwl(0 0 1n 0 11n {vdd_driver})
vlo lo_src 0 pulse(0 1.2 0 31.25p 31.25p 173.67p 409.836p)

.tran 0.5p 80n

.control
set num_threads=1
save v(drain) v(xpa.xcore.mid) v(xpa.xcore.gate) v(vdd_driver)
run
meas tran vdrain_peak max v(drain)
meas tran vmid_peak max v(xpa.xcore.mid)
meas tran driver_rail_peak max v(vdd_driver)
let gate = v(xpa.xcore.gate)
write startup.raw gate v(vdd_driver)
.endc
.end
