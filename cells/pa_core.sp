.subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss

* stage 1, quiet rail
* fan-out 4 into stage 2; the pmos is trimmed for 50% duty at the switch gate
xs1p s1 in vdd_quiet vdd_quiet sg13_lv_pmos w=40u l=0.13u ng=8
xs1n s1 in vss vss sg13_lv_nmos w=20u l=0.13u ng=8

* quiet-rail lag hold-off
* off in normal running (source-gate under 100 mV). While vdd_quiet lags the raw rail at
* power-up it pulls s1 to the raw rail, so stage 2 cannot turn the switch on from a half-dead stage 1.
xhold s1 vdd_quiet vdd_driver vdd_driver sg13_lv_pmos w=4u l=0.13u ng=2

* stage 2, raw rail
* 100 um nmos pulls 520 fF of switch gate down in about 45 ps (turn-off edge)
xs2p gate s1 vdd_driver vdd_driver sg13_lv_pmos w=200u l=0.13u ng=40
xs2n gate s1 vss vss sg13_lv_nmos w=100u l=0.13u ng=20

* switch
* 400 um: about 1.7 ohm on at 1.2 V gate, a quarter of the stack resistance
xlv mid gate vss vss sg13_lv_nmos w=400u l=0.13u ng=80
* 500 um: 5 ohm at 1.7 V gate; wider adds more common-node charge than it saves
xhv drain bias_cascode mid vss sg13_hv_nmos w=500u l=0.45u ng=100

* shunt capacitor
* 500 fF with the stack charge makes the map's best drain efficiency at tt
xcx drain vss cap_cmim w=18.26u l=18.26u

* wire estimates
cw_drain drain vss 30f
cw_mid mid vss 10f
cw_gate gate vss 20f
cw_s1 s1 vss 5f
.ends pa_core
