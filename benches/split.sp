Split: the stack's loss by device, on the schematic of pa_core
* the drive of the main bench; xlv, xhv and xcx exist only in the schematic
.include $ROOT/benches/amplifier.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 {vdd_driver}
vburst1 lo_a 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p 49)
vburst2 lo_src lo_a pulse(0 1.2 25n 31.25p 31.25p 173.67p 409.836p)

.tran 0.5p 31n

.control
set num_threads=1
save v(vdd) v(drain) v(out) v(lo) v(lo_src) v(driver_src) v(bias_src)
+ v(xpa.xcore.mid) v(xpa.xcore.xcx.1)
+ i(vdrain) i(vdriver) i(vbias) i(v.xload.vsense_choke) i(v.xload.vsense_res)
+ @n.xpa.xcore.xlv.nsg13_lv_nmos[ids] @n.xpa.xcore.xhv.nsg13_hv_nmos[ids]
run

let p_drain = -v(vdd)*i(vdrain)
let p_driver = -v(driver_src)*i(vdriver)
let p_bias = -v(bias_src)*i(vbias)
let p_lo = v(lo)*(v(lo_src) - v(lo))/50

* the lv and hv parts count channel current only
let p_stack = v(drain)*(i(v.xload.vsense_choke) - i(v.xload.vsense_res))
let p_lv = v(xpa.xcore.mid)*@n.xpa.xcore.xlv.nsg13_lv_nmos[ids]
let p_hv = (v(drain) - v(xpa.xcore.mid))*@n.xpa.xcore.xhv.nsg13_hv_nmos[ids]
let p_cshunt = (v(drain) - v(xpa.xcore.xcx.1))^2/0.055

write split.raw v(out) p_drain p_driver p_bias p_lo p_stack p_lv p_hv p_cshunt
.endc
.end
