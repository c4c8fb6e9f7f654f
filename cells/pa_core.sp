.subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss

* stage 1, quiet rail
xs1p s1 in vdd_quiet vdd_quiet sg13_lv_pmos w=36u l=0.13u ng=8 $ fan-out 4 into stage 2; sets the switch turn-off edge
xs1n s1 in vss vss sg13_lv_nmos w=28u l=0.13u ng=8 $ sets the turn-on edge, trimmed for 49.6 to 53.2% duty over the corners

* quiet-rail lag hold-off
* off in normal running, where its source-gate voltage is the quiet-rail drop (under 100 mV).
* While vdd_quiet lags the raw rail at power-up it pulls s1 to the raw rail, so stage 2
* cannot turn the switch on from a stage 1 that has too little supply to reach its trip point.
xhold s1 vdd_quiet vdd_driver vdd_driver sg13_lv_pmos w=24u l=0.13u ng=4 $ 24 um: outpulls the stage-1 nmos until vdd_quiet is within 0.5 V of the raw rail; adds 45 fF on s1

* stage 2, raw rail
xs2p gate s1 vdd_driver vdd_driver sg13_lv_pmos w=200u l=0.13u ng=40 $ 50 to 60 ps turn-on into the switch gate
xs2n gate s1 vss vss sg13_lv_nmos w=100u l=0.13u ng=20 $ 40 to 50 ps turn-off of 520 fF of switch gate

* switch
xlv mid gate vss vss sg13_lv_nmos w=600u l=0.13u ng=120 $ 1.1 ohm at 1.2 V; its low drop also lifts the hv gate drive, +0.5 dB at ss_hot over 400 um
xhv drain bias_cascode mid vss sg13_hv_nmos w=10u l=0.45u ng=2 m=80 $ 800 um: as wide as C_E at 26 ohm allows; eighty instances, because the kit model puts 35 ohm of gate in each

* shunt capacitor
xcx drain vss cap_cmim w=20u l=20u $ 600 fF beside the stack, flat optimum of pout and efficiency at ss_hot
.ends pa_core
