duty: buffer and driver into the switch gate, the cascode gate on the pin
.include $ROOT/benches/drive_chain.inc
.include $ROOT/cells/load_network.sp

ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode 1k
rlo lo_src lo 50
rdrive_en vdd_driver drive_en 2k
xpa lo drain bias_cascode drive_en vdd_driver 0 pa_reference
xload vdd drain out load_network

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
