stack: pa_core alone, drain capacitance with the switch off, stack charge, on-resistance and shunt ESR

* test points
* shunt_side must equal the side of xcx in cells/pa_core.sp (a unit test holds the two together)
.param shunt_side = 20u
.param drain_test = {2*vdd}
.param drain_peak = 2.6
.param switch_current = 30m
.csparam switch_current = {switch_current}
.csparam drain_peak = {drain_peak}

* switch off, small signal at drain_test
vdriver_ac driver_ac 0 {vdd_driver}
vbias_ac bias_ac 0 {vbias_cascode}
vdrain_ac drain_ac 0 dc {drain_test} ac 1
xcore_ac 0 drain_ac bias_ac driver_ac driver_ac 0 pa_core
vshunt_ac shunt_ac 0 dc {drain_test} ac 1
xshunt_ac shunt_ac 0 cap_cmim w={shunt_side} l={shunt_side}

* switch off, drain ramped from 0 V to drain_peak
vdriver_q driver_q 0 {vdd_driver}
vbias_q bias_q 0 {vbias_cascode}
vdrain_q drain_q 0 pwl(0 0 0.5n 0 2.5n {drain_peak} 3n {drain_peak})
xcore_q 0 drain_q bias_q driver_q driver_q 0 pa_core
vshunt_q shunt_q 0 pwl(0 0 0.5n 0 2.5n {drain_peak} 3n {drain_peak})
xshunt_q shunt_q 0 cap_cmim w={shunt_side} l={shunt_side}

* switch on, switch_current forced into the drain
vdriver_on driver_on 0 {vdd_driver}
vbias_on bias_on 0 {vbias_cascode}
ion 0 drain_on {switch_current}
xcore_on driver_on drain_on bias_on driver_on driver_on 0 pa_core

.control
set num_threads=1

op
let ron_lv_ohm = v(xcore_on.mid)/switch_current
let ron_hv_ohm = (v(drain_on) - v(xcore_on.mid))/switch_current
let ron_ohm = v(drain_on)/switch_current
let gate_on = v(xcore_on.gate)
let mid_clamp = v(xcore_ac.mid)
print ron_lv_ohm ron_hv_ohm ron_ohm gate_on mid_clamp

* source current is minus the current into the load
ac lin 1 2.44g 2.44g
let omega = 2*pi*2.44e9
let cdrain_ff = -1e15*imag(i(vdrain_ac))/omega
let cshunt_ff = -1e15*imag(i(vshunt_ac))/omega
let cout_ff = cdrain_ff - cshunt_ff
let esr_mohm = 1000*real(-1/i(vshunt_ac))
print cdrain_ff cshunt_ff cout_ff esr_mohm

tran 5p 3n
meas tran charge_drain integ i(vdrain_q) from=0 to=3n
meas tran charge_shunt integ i(vshunt_q) from=0 to=3n
let cq_drain_ff = -1e15*charge_drain/drain_peak
let cq_out_ff = -1e15*(charge_drain - charge_shunt)/drain_peak
print cq_drain_ff cq_out_ff
.endc
.end
