.subckt ramp_dac bias_cascode cascode_gate gate_off leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8
+ leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24
+ leg25 leg26 leg27 leg28 leg29 leg30 leg31 vdd_driver vss

* feed from the pin
* The same poly as the legs, so the ratio that sets each level holds over the resistor corners.
xtop bias_cascode cascode_gate vss rppd w=1u l=7.45u $ 2 kohm: 0.5 to 0.7 mA from the pin with every leg on, and a time constant near 100 ns on 50 pF

* off switch
xoff cascode_gate off_gate vss vss sg13_hv_nmos w=40u l=0.45u ng=4 $ holds the gate under 0.2 V against the pin at 1.08 V of drive
xoff_input gate_off off_gate vdd_driver vss ramp_input

* legs, thermometer from leg1
* Leg k is on at every level up to 31 - k. Lengths set about 1 dB a level at tt, and each
* replica is sized for about 3 uA/um at the level where its leg turns on.
xleg1 cascode_gate switch1 vss ramp_leg rw=1u rl=31.31u dw=30.5u ng=4 $ 8.2 kohm, level 30
xleg2 cascode_gate switch2 vss ramp_leg rw=1u rl=19.31u dw=37u ng=4 $ 5.1 kohm
xleg3 cascode_gate switch3 vss ramp_leg rw=1u rl=34.24u dw=18.5u ng=2 $ 8.9 kohm
xleg4 cascode_gate switch4 vss ramp_leg rw=1u rl=42.19u dw=13.5u ng=2 $ 11 kohm
xleg5 cascode_gate switch5 vss ramp_leg rw=1u rl=34.79u dw=14.5u ng=2 $ 9.1 kohm
xleg6 cascode_gate switch6 vss ramp_leg rw=1u rl=28.09u dw=16u ng=2 $ 7.3 kohm
xleg7 cascode_gate switch7 vss ramp_leg rw=1u rl=31.99u dw=12.5u ng=2 $ 8.3 kohm
xleg8 cascode_gate switch8 vss ramp_leg rw=1u rl=39.27u dw=9.5u ng=1 $ 10 kohm
xleg9 cascode_gate switch9 vss ramp_leg rw=1u rl=34.12u dw=10u ng=1 $ 8.9 kohm
xleg10 cascode_gate switch10 vss ramp_leg rw=1u rl=29.31u dw=10.5u ng=2 $ 7.6 kohm
xleg11 cascode_gate switch11 vss ramp_leg rw=1u rl=24.85u dw=11.5u ng=2 $ 6.5 kohm
xleg12 cascode_gate switch12 vss ramp_leg rw=1u rl=20.74u dw=12u ng=2 $ 5.4 kohm
xleg13 cascode_gate switch13 vss ramp_leg rw=1u rl=16.97u dw=13u ng=2 $ 4.5 kohm
xleg14 cascode_gate switch14 vss ramp_leg rw=1u rl=13.53u dw=14u ng=2 $ 3.6 kohm
xleg15 cascode_gate switch15 vss ramp_leg rw=1u rl=11.25u dw=14u ng=2 $ 3.0 kohm
xleg16 cascode_gate switch16 vss ramp_leg rw=1u rl=14.97u dw=9.5u ng=1 $ 3.9 kohm
xleg17 cascode_gate switch17 vss ramp_leg rw=1u rl=12.41u dw=10u ng=1 $ 3.3 kohm
xleg18 cascode_gate switch18 vss ramp_leg rw=1u rl=10.04u dw=10.5u ng=2 $ 2.7 kohm
xleg19 cascode_gate switch19 vss ramp_leg rw=1u rl=7.87u dw=11.5u ng=2 $ 2.1 kohm
xleg20 cascode_gate switch20 vss ramp_leg rw=1u rl=5.89u dw=12u ng=2 $ 1.6 kohm
xleg21 cascode_gate switch21 vss ramp_leg rw=1u rl=4.11u dw=13u ng=2 $ 1.1 kohm
xleg22 cascode_gate switch22 vss ramp_leg rw=1u rl=2.52u dw=14u ng=2 $ 720 ohm
xleg23 cascode_gate switch23 vss ramp_leg rw=1u rl=1.13u dw=15u ng=2 $ 360 ohm

* bottom legs
* Here the gate sits a few tens of mV over the replicas, so the level is set by the replicas'
* total width rather than by the resistors, and follows the hv threshold.
xleg24 cascode_gate switch24 vss ramp_leg rw=2u rl=0.5u dw=17u ng=2 $ 100 ohm from here down
xleg25 cascode_gate switch25 vss ramp_leg rw=2u rl=0.5u dw=21.5u ng=3
xleg26 cascode_gate switch26 vss ramp_leg rw=2u rl=0.5u dw=27.5u ng=3
xleg27 cascode_gate switch27 vss ramp_leg rw=2u rl=0.5u dw=36u ng=4
xleg28 cascode_gate switch28 vss ramp_leg rw=2u rl=0.5u dw=47.5u ng=5
xleg29 cascode_gate switch29 vss ramp_leg rw=2u rl=0.5u dw=63.5u ng=7
xleg30 cascode_gate switch30 vss ramp_leg rw=2u rl=0.5u dw=190.5u ng=20
xleg31 cascode_gate switch31 vss ramp_leg rw=2u rl=0.5u dw=478u ng=48 $ level 0: about 0.2 uA/um of replica, near the cascode's density at -22 dBm

* leg inputs
xin1 leg1 switch1 vdd_driver vss ramp_input
xin2 leg2 switch2 vdd_driver vss ramp_input
xin3 leg3 switch3 vdd_driver vss ramp_input
xin4 leg4 switch4 vdd_driver vss ramp_input
xin5 leg5 switch5 vdd_driver vss ramp_input
xin6 leg6 switch6 vdd_driver vss ramp_input
xin7 leg7 switch7 vdd_driver vss ramp_input
xin8 leg8 switch8 vdd_driver vss ramp_input
xin9 leg9 switch9 vdd_driver vss ramp_input
xin10 leg10 switch10 vdd_driver vss ramp_input
xin11 leg11 switch11 vdd_driver vss ramp_input
xin12 leg12 switch12 vdd_driver vss ramp_input
xin13 leg13 switch13 vdd_driver vss ramp_input
xin14 leg14 switch14 vdd_driver vss ramp_input
xin15 leg15 switch15 vdd_driver vss ramp_input
xin16 leg16 switch16 vdd_driver vss ramp_input
xin17 leg17 switch17 vdd_driver vss ramp_input
xin18 leg18 switch18 vdd_driver vss ramp_input
xin19 leg19 switch19 vdd_driver vss ramp_input
xin20 leg20 switch20 vdd_driver vss ramp_input
xin21 leg21 switch21 vdd_driver vss ramp_input
xin22 leg22 switch22 vdd_driver vss ramp_input
xin23 leg23 switch23 vdd_driver vss ramp_input
xin24 leg24 switch24 vdd_driver vss ramp_input
xin25 leg25 switch25 vdd_driver vss ramp_input
xin26 leg26 switch26 vdd_driver vss ramp_input
xin27 leg27 switch27 vdd_driver vss ramp_input
xin28 leg28 switch28 vdd_driver vss ramp_input
xin29 leg29 switch29 vdd_driver vss ramp_input
xin30 leg30 switch30 vdd_driver vss ramp_input
xin31 leg31 switch31 vdd_driver vss ramp_input
.ends ramp_dac

* One leg: poly resistor, diode-connected hv replica, hv switch with its source at vss.
* The switch sits below the replica so that its gate drive is the full driver rail at every
* corner. A switch above a shared floor near the hv threshold gets 0.3 to 0.5 V of drive.
.subckt ramp_leg top switch vss rw=1u rl=1u dw=10u ng=1
xr top replica vss rppd w={rw} l={rl}
xreplica replica replica foot vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ the cascode's length, so it tracks the cascode's threshold
xswitch foot switch vss vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ as wide as the replica: under 10 mV of drop at 1.08 V of drive
.ends ramp_leg

* Input pair on the driver rail, from a logic output to an hv switch gate.
.subckt ramp_input in out vdd_driver vss
xap middle in vdd_driver vdd_driver sg13_lv_pmos w=1u l=0.13u
xan middle in vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp out middle vdd_driver vdd_driver sg13_lv_pmos w=2u l=0.13u $ under 2 ns into the widest switch, against a 100 ns gate node
xbn out middle vss vss sg13_lv_nmos w=1u l=0.13u
.ends ramp_input
