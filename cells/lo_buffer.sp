.subckt lo_buffer lo out vdd_input vss

* ac coupling, top plate on the gate
xcc gate lo cap_cmim w=18u l=18u $ 0.49 pF: 0.7 to 1 dB loss into the 50 fF inverter input at 2.44 GHz

* self bias
xrf out gate vss rhigh w=1u l=2u $ 2.9 kohm: 1.1 ns bias time constant, so the first lo cycle already pulls the gate under its rest level; 89 deg margin or more
xrs gate vss vss rhigh w=1u l=4u $ twice xrf: output rests at 1.5 times the gate, so the predriver input sits far above its trip with no lo and the first lo cycle releases the switch cleanly

* inverter
xmp out gate vdd_input vdd_input sg13_lv_pmos w=17u l=0.13u ng=4 $ 17 um: rise matches fall into the predriver
xmn out gate vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 6 um: 20 to 30 ps edges into the predriver

.ends lo_buffer
