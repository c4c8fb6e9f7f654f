* level 31 is full power (every leg off), level 0 the lowest on-level (every leg on)
* part comes from the row's at, and bias_source from the deck that includes this
.param level = 31
.param drive = 1
* time at which drive_en falls; the level parts never reach it
.param gate_at = 1
.csparam part = {part}

.include $ROOT/cells/pa.sp
.include $ROOT/cells/load_network.sp

vdrain vdd 0 {vdd}
vdriver driver_src 0 {vdd_driver}
ldriver driver_src driver_pin 1n
rdriver driver_pin vdd_driver 0.2
vbias bias_src 0 {vbias_cascode}
rbias bias_src bias_cascode {bias_source}
rlo lo_src lo 50

* LO parked low for 1 ns, then running, 25 ps 10-90% edges
vlo lo_src 0 pulse(0 1.2 1n 31.25p 31.25p 173.67p 409.836p)

* control inputs as standard-cell outputs through 2 kohm, held for the whole run
vdrive_en drive_en_src 0 pwl(0 {vdd_driver*drive} {gate_at} {vdd_driver*drive} {gate_at+100p} 0)
rdrive_en drive_en_src drive_en 2k
rgate_off gate_off 0 2k
vleg1 leg1_src 0 {vdd_driver*(level < 31)}
rleg1 leg1_src leg1 2k
vleg2 leg2_src 0 {vdd_driver*(level < 30)}
rleg2 leg2_src leg2 2k
vleg3 leg3_src 0 {vdd_driver*(level < 29)}
rleg3 leg3_src leg3 2k
vleg4 leg4_src 0 {vdd_driver*(level < 28)}
rleg4 leg4_src leg4 2k
vleg5 leg5_src 0 {vdd_driver*(level < 27)}
rleg5 leg5_src leg5 2k
vleg6 leg6_src 0 {vdd_driver*(level < 26)}
rleg6 leg6_src leg6 2k
vleg7 leg7_src 0 {vdd_driver*(level < 25)}
rleg7 leg7_src leg7 2k
vleg8 leg8_src 0 {vdd_driver*(level < 24)}
rleg8 leg8_src leg8 2k
vleg9 leg9_src 0 {vdd_driver*(level < 23)}
rleg9 leg9_src leg9 2k
vleg10 leg10_src 0 {vdd_driver*(level < 22)}
rleg10 leg10_src leg10 2k
vleg11 leg11_src 0 {vdd_driver*(level < 21)}
rleg11 leg11_src leg11 2k
vleg12 leg12_src 0 {vdd_driver*(level < 20)}
rleg12 leg12_src leg12 2k
vleg13 leg13_src 0 {vdd_driver*(level < 19)}
rleg13 leg13_src leg13 2k
vleg14 leg14_src 0 {vdd_driver*(level < 18)}
rleg14 leg14_src leg14 2k
vleg15 leg15_src 0 {vdd_driver*(level < 17)}
rleg15 leg15_src leg15 2k
vleg16 leg16_src 0 {vdd_driver*(level < 16)}
rleg16 leg16_src leg16 2k
vleg17 leg17_src 0 {vdd_driver*(level < 15)}
rleg17 leg17_src leg17 2k
vleg18 leg18_src 0 {vdd_driver*(level < 14)}
rleg18 leg18_src leg18 2k
vleg19 leg19_src 0 {vdd_driver*(level < 13)}
rleg19 leg19_src leg19 2k
vleg20 leg20_src 0 {vdd_driver*(level < 12)}
rleg20 leg20_src leg20 2k
vleg21 leg21_src 0 {vdd_driver*(level < 11)}
rleg21 leg21_src leg21 2k
vleg22 leg22_src 0 {vdd_driver*(level < 10)}
rleg22 leg22_src leg22 2k
vleg23 leg23_src 0 {vdd_driver*(level < 9)}
rleg23 leg23_src leg23 2k
vleg24 leg24_src 0 {vdd_driver*(level < 8)}
rleg24 leg24_src leg24 2k
vleg25 leg25_src 0 {vdd_driver*(level < 7)}
rleg25 leg25_src leg25 2k
vleg26 leg26_src 0 {vdd_driver*(level < 6)}
rleg26 leg26_src leg26 2k
vleg27 leg27_src 0 {vdd_driver*(level < 5)}
rleg27 leg27_src leg27 2k
vleg28 leg28_src 0 {vdd_driver*(level < 4)}
rleg28 leg28_src leg28 2k
vleg29 leg29_src 0 {vdd_driver*(level < 3)}
rleg29 leg29_src leg29 2k
vleg30 leg30_src 0 {vdd_driver*(level < 2)}
rleg30 leg30_src leg30 2k
vleg31 leg31_src 0 {vdd_driver*(level < 1)}
rleg31 leg31_src leg31 2k

xpa lo drain bias_cascode drive_en gate_off
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ vdd_driver 0 pa
xload vdd drain out load_network

.control
set num_threads=1
save v(out) v(drain) v(xpa.xcore.mid) v(xpa.cascode_gate) v(bias_cascode) i(vdrain) i(vbias)

* parts 0 to 4 are every level in five runs that overlap by one level, parts 5 and 6 every
* fourth level with both ends, part 7 the idle state
if part = 0
  set levels = ( 0 1 2 3 4 5 6 )
end
if part = 1
  set levels = ( 6 7 8 9 10 11 12 )
end
if part = 2
  set levels = ( 12 13 14 15 16 17 18 )
end
if part = 3
  set levels = ( 18 19 20 21 22 23 24 25 )
end
if part = 4
  set levels = ( 25 26 27 28 29 30 31 )
end
if part = 5
  set levels = ( 0 4 8 12 16 )
end
if part = 6
  set levels = ( 20 24 28 31 )
end

* A 1 ps step, where main takes 0.5 ps: at ff_cold, levels 25 to 31 moved by at most 0.0004 dB
* and the peaks by at most 0.8 mV against 0.5 ps, in half the time (ngspice on the deck of
* levels part 4 at commit adfeaaa).
if part < 7
  foreach level $levels
    alterparam level = $level
    reset
    tran 1p 11n
    set record = levels_$level
    write {$record}.raw v(out) v(drain) v(xpa.xcore.mid) v(xpa.cascode_gate) i(vbias)
  end
end

* idle: full power with the LO running from 1 ns, drive_en falls at 4 ns with a standard
* cell's edge, and the currents and the output are read from 12 ns; the choke's current has
* rung down through the load within about 6 ns of the gate at tt and ff_hot
if part = 7
  alterparam gate_at = 4n
  reset
  tran 1p 17n
  meas tran drain_avg avg i(vdrain) from=12n to=17n
  meas tran pin_avg avg i(vbias) from=12n to=17n
* magnitudes, because at ss_cold both are femtoamperes of either sign
  let idle_drain_ua = 1e6*abs(drain_avg)
  let idle_pin_ua = 1e6*abs(pin_avg)
  print idle_drain_ua idle_pin_ua
  write levels_idle.raw v(out) v(drain) v(xpa.cascode_gate) i(vdrain)
end
.endc
