full_power: main at full power beside the same amplifier with the cascode gate on the pin

* the amplifier at full power, as main runs it
.include $ROOT/benches/amplifier.inc

* the reference: the same lo buffer, predriver, core and decoupling with no dac
.include $ROOT/benches/drive_chain.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 {vdd_driver}

* reference with its own rails, pin, LO source and load
vdrain_ref vdd_ref 0 {vdd}
vdriver_ref driver_src_ref 0 {vdd_driver}
ldriver_ref driver_src_ref driver_pin_ref 1n
rdriver_ref driver_pin_ref vdd_driver_ref 0.2
vbias_ref bias_src_ref 0 {vbias_cascode}
rbias_ref bias_src_ref bias_cascode_ref 1k
rlo_ref lo_src_ref lo_ref 50
rdrive_en_ref vdd_driver_ref drive_en_ref 2k
xref lo_ref drain_ref bias_cascode_ref drive_en_ref vdd_driver_ref 0 pa_reference
xload_ref vdd_ref drain_ref out_ref load_network

* both LO sources as main's: parked, a first burst from 2 ns to 22 ns, 3 ns parked, restart
vburst1 lo_a 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p 49)
vburst2 lo_src lo_a pulse(0 1.2 25n 31.25p 31.25p 173.67p 409.836p)
vburst1_ref lo_a_ref 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p 49)
vburst2_ref lo_src_ref lo_a_ref pulse(0 1.2 25n 31.25p 31.25p 173.67p 409.836p)

.tran 0.5p 31n

.control
set num_threads=1
save v(vdd) v(out) v(drain) v(lo) v(lo_src) v(driver_src) v(bias_src) v(xpa.xcore.mid)
+ v(vdd_ref) v(out_ref) v(drain_ref) v(lo_ref) v(lo_src_ref) v(driver_src_ref) v(bias_src_ref)
+ v(xref.xcore.mid) v(xpa.cascode_gate) v(bias_cascode_ref)
+ i(vdrain) i(vdriver) i(vbias) i(vdrain_ref) i(vdriver_ref) i(vbias_ref)
run

* peaks over the whole run, restart included
meas tran vdrain_peak max v(drain)
meas tran vmid_peak max v(xpa.xcore.mid)
meas tran reference_vdrain_peak max v(drain_ref)
meas tran reference_vmid_peak max v(xref.xcore.mid)
let drain_peak_delta_v = vdrain_peak - reference_vdrain_peak
let mid_peak_delta_v = vmid_peak - reference_vmid_peak
print drain_peak_delta_v mid_peak_delta_v

let p_drain = -v(vdd)*i(vdrain)
let p_driver = -v(driver_src)*i(vdriver)
let p_bias = -v(bias_src)*i(vbias)
let p_lo = v(lo)*(v(lo_src) - v(lo))/50
let gate = v(xpa.cascode_gate)
write full.raw v(out) p_drain p_driver p_bias p_lo gate

let reference_p_drain = -v(vdd_ref)*i(vdrain_ref)
let reference_p_driver = -v(driver_src_ref)*i(vdriver_ref)
let reference_p_bias = -v(bias_src_ref)*i(vbias_ref)
let reference_p_lo = v(lo_ref)*(v(lo_src_ref) - v(lo_ref))/50
let reference_gate = v(bias_cascode_ref)
write reference.raw v(out_ref) reference_p_drain reference_p_driver reference_p_bias reference_p_lo
+ reference_gate
.endc
.end
