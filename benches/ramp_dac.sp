ramp_dac: the dac on the cascode gate of pa_core with its decoupling, every level down and back up

* Slot n holds level 31 - n down to level 0 (n = 31), then the off switch (32), level 0 (33)
* and every level back up to 31 (64). A slot lasts about eight of the longest time constant.
.param slot = 800n
.csparam slot = {slot}

vdriver driver_src 0 {vdd_driver}
rdriver driver_src vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode 10
vdrain vdd 0 {vdd}

* next stage: the core with its switch held off, and the gate node's decoupling
vin in 0 0
xcore in vdd cascode_gate vdd_driver vdd_quiet 0 pa_core
xdecoupling vdd_driver vdd_quiet vdd_input cascode_gate 0 decoupling

* control inputs as standard-cell outputs, 100 ps edges through 2 kohm
voff gate_off_src 0 pulse(0 {vdd_driver} {32*slot} 100p 100p {slot-100p} 1)
roff gate_off_src gate_off 2k
vleg1 leg1_src 0 pulse(0 {vdd_driver} {1*slot} 100p 100p {63*slot-100p} 1)
rleg1 leg1_src leg1 2k
vleg2 leg2_src 0 pulse(0 {vdd_driver} {2*slot} 100p 100p {61*slot-100p} 1)
rleg2 leg2_src leg2 2k
vleg3 leg3_src 0 pulse(0 {vdd_driver} {3*slot} 100p 100p {59*slot-100p} 1)
rleg3 leg3_src leg3 2k
vleg4 leg4_src 0 pulse(0 {vdd_driver} {4*slot} 100p 100p {57*slot-100p} 1)
rleg4 leg4_src leg4 2k
vleg5 leg5_src 0 pulse(0 {vdd_driver} {5*slot} 100p 100p {55*slot-100p} 1)
rleg5 leg5_src leg5 2k
vleg6 leg6_src 0 pulse(0 {vdd_driver} {6*slot} 100p 100p {53*slot-100p} 1)
rleg6 leg6_src leg6 2k
vleg7 leg7_src 0 pulse(0 {vdd_driver} {7*slot} 100p 100p {51*slot-100p} 1)
rleg7 leg7_src leg7 2k
vleg8 leg8_src 0 pulse(0 {vdd_driver} {8*slot} 100p 100p {49*slot-100p} 1)
rleg8 leg8_src leg8 2k
vleg9 leg9_src 0 pulse(0 {vdd_driver} {9*slot} 100p 100p {47*slot-100p} 1)
rleg9 leg9_src leg9 2k
vleg10 leg10_src 0 pulse(0 {vdd_driver} {10*slot} 100p 100p {45*slot-100p} 1)
rleg10 leg10_src leg10 2k
vleg11 leg11_src 0 pulse(0 {vdd_driver} {11*slot} 100p 100p {43*slot-100p} 1)
rleg11 leg11_src leg11 2k
vleg12 leg12_src 0 pulse(0 {vdd_driver} {12*slot} 100p 100p {41*slot-100p} 1)
rleg12 leg12_src leg12 2k
vleg13 leg13_src 0 pulse(0 {vdd_driver} {13*slot} 100p 100p {39*slot-100p} 1)
rleg13 leg13_src leg13 2k
vleg14 leg14_src 0 pulse(0 {vdd_driver} {14*slot} 100p 100p {37*slot-100p} 1)
rleg14 leg14_src leg14 2k
vleg15 leg15_src 0 pulse(0 {vdd_driver} {15*slot} 100p 100p {35*slot-100p} 1)
rleg15 leg15_src leg15 2k
vleg16 leg16_src 0 pulse(0 {vdd_driver} {16*slot} 100p 100p {33*slot-100p} 1)
rleg16 leg16_src leg16 2k
vleg17 leg17_src 0 pulse(0 {vdd_driver} {17*slot} 100p 100p {31*slot-100p} 1)
rleg17 leg17_src leg17 2k
vleg18 leg18_src 0 pulse(0 {vdd_driver} {18*slot} 100p 100p {29*slot-100p} 1)
rleg18 leg18_src leg18 2k
vleg19 leg19_src 0 pulse(0 {vdd_driver} {19*slot} 100p 100p {27*slot-100p} 1)
rleg19 leg19_src leg19 2k
vleg20 leg20_src 0 pulse(0 {vdd_driver} {20*slot} 100p 100p {25*slot-100p} 1)
rleg20 leg20_src leg20 2k
vleg21 leg21_src 0 pulse(0 {vdd_driver} {21*slot} 100p 100p {23*slot-100p} 1)
rleg21 leg21_src leg21 2k
vleg22 leg22_src 0 pulse(0 {vdd_driver} {22*slot} 100p 100p {21*slot-100p} 1)
rleg22 leg22_src leg22 2k
vleg23 leg23_src 0 pulse(0 {vdd_driver} {23*slot} 100p 100p {19*slot-100p} 1)
rleg23 leg23_src leg23 2k
vleg24 leg24_src 0 pulse(0 {vdd_driver} {24*slot} 100p 100p {17*slot-100p} 1)
rleg24 leg24_src leg24 2k
vleg25 leg25_src 0 pulse(0 {vdd_driver} {25*slot} 100p 100p {15*slot-100p} 1)
rleg25 leg25_src leg25 2k
vleg26 leg26_src 0 pulse(0 {vdd_driver} {26*slot} 100p 100p {13*slot-100p} 1)
rleg26 leg26_src leg26 2k
vleg27 leg27_src 0 pulse(0 {vdd_driver} {27*slot} 100p 100p {11*slot-100p} 1)
rleg27 leg27_src leg27 2k
vleg28 leg28_src 0 pulse(0 {vdd_driver} {28*slot} 100p 100p {9*slot-100p} 1)
rleg28 leg28_src leg28 2k
vleg29 leg29_src 0 pulse(0 {vdd_driver} {29*slot} 100p 100p {7*slot-100p} 1)
rleg29 leg29_src leg29 2k
vleg30 leg30_src 0 pulse(0 {vdd_driver} {30*slot} 100p 100p {5*slot-100p} 1)
rleg30 leg30_src leg30 2k
vleg31 leg31_src 0 pulse(0 {vdd_driver} {31*slot} 100p 100p {3*slot-100p} 1)
rleg31 leg31_src leg31 2k

xdac bias_cascode cascode_gate gate_off
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ 0 ramp_dac

.tran 2n {65*slot}

.control
set num_threads=1
save v(cascode_gate) i(vbias) i(vdriver)
run

* settled values at the end of each slot, 10 ns before the next code
let settled = vector(65)
let pin = vector(65)
let driver = vector(65)
let n = 0
while n < 65
  let at_end = (n + 1)*slot - 10n
  meas tran value find v(cascode_gate) at=$&at_end
  meas tran pin_now find i(vbias) at=$&at_end
  meas tran driver_now find i(vdriver) at=$&at_end
  let settled[n] = value
  let pin[n] = -pin_now
  let driver[n] = -driver_now
  let n = n + 1
end

* time constant of each step: 63.2% of the way from one settled value to the next
let tau = vector(65)
let n = 1
while n < 65
  let start = n*slot
  let target = settled[n-1] + 0.632*(settled[n] - settled[n-1])
  let crossing = -1
  meas tran crossing when v(cascode_gate)=$&target td=$&start cross=1
  if crossing < start
    echo "ramp_dac: no crossing for slot $&n"
    quit 1
  end
  let tau[n] = crossing - start
  let n = n + 1
end

* levels on the way down (slot 31 - level) and back up (slot 33 + level)
let level = 0
while level < 32
  let down = 31 - level
  let up = 33 + level
  let down_v = settled[down]
  let up_v = settled[up]
  let pin_ma = 1e3*pin[down]
  echo "gate_v_$&level = $&down_v"
  echo "gate_up_v_$&level = $&up_v"
  echo "pin_ma_$&level = $&pin_ma"
  let level = level + 1
end

* time constant of each step, named by the level it steps into
let n = 1
while n < 65
  let tau_ns = 1e9*tau[n]
  if n < 32
    let into = 31 - n
    echo "tau_down_ns_$&into = $&tau_ns"
  end
  if n > 33
    let into = n - 33
    echo "tau_up_ns_$&into = $&tau_ns"
  end
  let n = n + 1
end

* off switch, extremes and the currents
let tau_off_ns = 1e9*tau[32]
let tau_release_ns = 1e9*tau[33]
let tau_max_ns = 1e9*vecmax(tau)
let gate_off_v = settled[32]
let pin_off_ma = 1e3*pin[32]
let pin_full_ua = 1e6*pin[0]
let pin_ma_max = 1e3*vecmax(pin[1,31])
* driver-rail current that a level adds over full power; the dac has no driver-rail connection,
* and the rail's own current here is the leakage of the decoupling's filter and the held-off core
let driver_full_ma = 1e3*driver[0]
let driver_ma_max = 1e3*vecmax(abs(driver[1,31] - driver[0]))
print tau_off_ns tau_release_ns tau_max_ns gate_off_v pin_off_ma pin_full_ua pin_ma_max
print driver_full_ma driver_ma_max
.endc
.end
