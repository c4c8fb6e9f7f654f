.subckt ramp_dac bias_cascode cascode_gate gate_off leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8
+ leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24
+ leg25 leg26 leg27 leg28 leg29 leg30 leg31 vss

* feed from the pin
* The same poly as the legs, so the ratio that sets each level holds over the resistor corners.
xtop bias_cascode cascode_gate vss rppd w=1u l=7.45u $ 2 kohm: 0.4 to 0.7 mA from the pin with every leg on, and 86 to 128 ns on the last step up

* off switch
xoff cascode_gate gate_off vss vss sg13_hv_nmos w=40u l=0.45u ng=4 $ holds the gate under 0.25 V against the pin at 1.08 V of drive

* legs, thermometer from leg1
* Leg k is on at every level up to 31 - k. Lengths were set for about 1 dB a level at tt, and
* each replica for about 3 uA/um at the level where its leg turns on.
xleg1 cascode_gate leg1 vss ramp_leg_tc rw=1u rl=9.5u sl=221u dw=30.5u ng=4 $ 2.5 kohm rppd and 1.5 kohm rsil, level 30: rsil's +3100 ppm/K lowers this level at -40 C, where the output saturates near the pin (0.13 dB from level 30 to 31 at ff_cold with 8.2 kohm of rppd), and raises it at 85 C, where the last steps are largest (2.10 dB at ss_hot)
xleg2 cascode_gate leg2 vss ramp_leg rw=1u rl=38.6u dw=37u ng=4 $ 10 kohm, weaker than the 5.1 kohm it replaced so that legs 1 and 2 together hold level 29 where it was
xleg3 cascode_gate leg3 vss ramp_leg rw=1u rl=34.24u dw=18.5u ng=2 $ 8.9 kohm
xleg4 cascode_gate leg4 vss ramp_leg rw=1u rl=42.19u dw=13.5u ng=2 $ 11 kohm
xleg5 cascode_gate leg5 vss ramp_leg rw=1u rl=34.79u dw=14.5u ng=2 $ 9.1 kohm
xleg6 cascode_gate leg6 vss ramp_leg rw=1u rl=28.09u dw=16u ng=2 $ 7.3 kohm
xleg7 cascode_gate leg7 vss ramp_leg rw=1u rl=31.99u dw=12.5u ng=2 $ 8.3 kohm
xleg8 cascode_gate leg8 vss ramp_leg rw=1u rl=39.27u dw=9.5u ng=1 $ 10 kohm
xleg9 cascode_gate leg9 vss ramp_leg rw=1u rl=34.12u dw=10u ng=1 $ 8.9 kohm
xleg10 cascode_gate leg10 vss ramp_leg rw=1u rl=29.31u dw=10.5u ng=2 $ 7.6 kohm
xleg11 cascode_gate leg11 vss ramp_leg rw=1u rl=24.85u dw=11.5u ng=2 $ 6.5 kohm
xleg12 cascode_gate leg12 vss ramp_leg rw=1u rl=20.74u dw=12u ng=2 $ 5.4 kohm
xleg13 cascode_gate leg13 vss ramp_leg rw=1u rl=16.97u dw=13u ng=2 $ 4.5 kohm
xleg14 cascode_gate leg14 vss ramp_leg rw=1u rl=13.53u dw=14u ng=2 $ 3.6 kohm
xleg15 cascode_gate leg15 vss ramp_leg rw=1u rl=11.25u dw=14u ng=2 $ 3.0 kohm
xleg16 cascode_gate leg16 vss ramp_leg rw=1u rl=14.97u dw=9.5u ng=1 $ 3.9 kohm
xleg17 cascode_gate leg17 vss ramp_leg rw=1u rl=12.41u dw=10u ng=1 $ 3.3 kohm
xleg18 cascode_gate leg18 vss ramp_leg rw=1u rl=10.04u dw=10.5u ng=2 $ 2.7 kohm
xleg19 cascode_gate leg19 vss ramp_leg rw=1u rl=7.87u dw=11.5u ng=2 $ 2.1 kohm
xleg20 cascode_gate leg20 vss ramp_leg rw=1u rl=5.89u dw=12u ng=2 $ 1.6 kohm
xleg21 cascode_gate leg21 vss ramp_leg rw=1u rl=4.11u dw=13u ng=2 $ 1.1 kohm
xleg22 cascode_gate leg22 vss ramp_leg rw=1u rl=2.52u dw=14u ng=2 $ 720 ohm
xleg23 cascode_gate leg23 vss ramp_leg rw=1u rl=1.13u dw=15u ng=2 $ 360 ohm

* bottom legs
* Here the gate sits a few tens of mV over the replicas, so the level is set by the replicas'
* total width rather than by the resistors, and follows the hv threshold.
xleg24 cascode_gate leg24 vss ramp_leg rw=2u rl=0.5u dw=17u ng=2 $ 100 ohm from here down
xleg25 cascode_gate leg25 vss ramp_leg rw=2u rl=0.5u dw=21.5u ng=3
xleg26 cascode_gate leg26 vss ramp_leg rw=2u rl=0.5u dw=27.5u ng=3
xleg27 cascode_gate leg27 vss ramp_leg rw=2u rl=0.5u dw=36u ng=4
xleg28 cascode_gate leg28 vss ramp_leg rw=2u rl=0.5u dw=47.5u ng=5
xleg29 cascode_gate leg29 vss ramp_leg rw=2u rl=0.5u dw=63.5u ng=7
xleg30 cascode_gate leg30 vss ramp_leg rw=2u rl=0.5u dw=190.5u ng=20
xleg31 cascode_gate leg31 vss ramp_leg rw=2u rl=0.5u dw=1440u ng=144 $ level 0: at 478 um the lowest level read -19.5 dBm at ff_cold and -24.1 dBm at ss_hot, so it is widened to move level 0 down by about 1 dB

.ends ramp_dac

* The top leg: as ramp_leg, with part of its resistance in rsil, whose temperature coefficient
* (+3100 ppm/K against rppd's +170 ppm/K) moves level 30 with temperature.
.subckt ramp_leg_tc top switch vss rw=1u rl=1u sl=1u dw=10u ng=1
xr top mid vss rppd w={rw} l={rl}
xs mid replica vss rsil w=1u l={sl} $ 1 um wide, 7 ohm per square
xreplica replica replica foot vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ as in ramp_leg
xswitch foot switch vss vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ as in ramp_leg
.ends ramp_leg_tc

* One leg: poly resistor, diode-connected hv replica, hv switch with its source at vss.
* The switch sits below the replica so that its gate drive is the full driver rail at every
* corner. A switch above a shared floor near the hv threshold gets 0.3 to 0.5 V of drive.
.subckt ramp_leg top switch vss rw=1u rl=1u dw=10u ng=1
xr top replica vss rppd w={rw} l={rl}
xreplica replica replica foot vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ the cascode's length, so it tracks the cascode's threshold
xswitch foot switch vss vss sg13_hv_nmos w={dw} l=0.45u ng={ng} $ as wide as the replica, so that its drop stays small beside the replica's at 1.08 V of drive
.ends ramp_leg

