main: whole amplifier, LO parked low, running, stopped low and restarted
.include $ROOT/benches/amplifier.inc

vdrain vdd 0 {vdd}
vdriver driver_src 0 {vdd_driver}

* LO, 25 ps 10-90% edges through 50 ohm
* the first burst runs from 2 ns to 22 ns, the LO then parks low for 3 ns and restarts
vburst1 lo_a 0 pulse(0 1.2 2n 31.25p 31.25p 173.67p 409.836p 49)
vburst2 lo_src lo_a pulse(0 1.2 25n 31.25p 31.25p 173.67p 409.836p)

.tran 0.5p 31n

.control
set num_threads=1
save v(vdd) v(drain) v(out) v(lo) v(lo_src) v(driver_src) v(bias_src) v(vdd_driver)
+ v(xpa.xcore.mid) v(xpa.xcore.gate) v(bias_cascode)
+ i(vdrain) i(vdriver) i(vbias) i(v.xload.vsense_choke) i(v.xload.vsense_res)
+ v(xload.drain_feed) v(xload.choke) v(xload.match1)
run

* peaks over the whole run, restart included
meas tran vdrain_peak max v(drain)
meas tran vmid_peak max v(xpa.xcore.mid)
meas tran restart_drain_peak max v(drain) from=22n to=31n
meas tran idle_drain avg i(vdrain) from=1n to=2n
let idle_drain_ma = -1000*idle_drain
print idle_drain_ma

* cascode bias pin while running, peak to peak
meas tran bias_pp pp v(bias_cascode) from=12n to=22n
let bias_ripple_mv = 1000*bias_pp
print bias_ripple_mv

* drain voltage at switch turn-on, 40th cycle
let half_rail = mean(v(vdd_driver))/2
meas tran von find v(drain) when v(xpa.xcore.gate)=half_rail rise=40

* supply and input power
let p_drain = -v(vdd)*i(vdrain)
let p_driver = -v(driver_src)*i(vdriver)
let p_bias = -v(bias_src)*i(vbias)
let p_lo = v(lo)*(v(lo_src) - v(lo))/50

* element losses
let i_choke = i(v.xload.vsense_choke)
let i_res = i(v.xload.vsense_res)
let p_choke = (v(xload.choke) - v(xload.drain_feed))*i_choke
let p_resonator = (v(drain) - v(xload.match1))*i_res
let p_match = v(xload.match1)*i_res - v(out)*v(out)/50
* the stack is exact: drain voltage times the current into the core
* The extracted core has no xlv, xhv or xcx.1 to probe, so its split into devices comes
* from the split bench of benches/split.toml, which runs on the schematic.
let p_stack = v(drain)*(i_choke - i_res)

let gate = v(xpa.xcore.gate)
write main.raw v(out) p_drain p_driver p_bias p_lo p_choke p_resonator p_match p_stack
+ gate v(vdd_driver) v(drain) v(xpa.xcore.mid)
.endc
.end
