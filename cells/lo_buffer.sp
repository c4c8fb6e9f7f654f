.subckt lo_buffer lo out vdd_input vss

* ac coupling, top plate on the gate
xcc gate lo cap_cmim w=13u l=13u $ 0.26 pF: bias time constant 0.65 ns, so the 0.6 V step of the lo mean at an lo start is gone within two cycles; 18 um let the first switch pulse last 0.7 ns

* self bias
xrf out gate vss rhigh w=1u l=2u $ 2.9 kohm; a lower value loads the output and cuts the duty at ss with a 1.08 V rail
xrs gate vss vss rhigh w=1u l=4u $ twice xrf: output rests at 1.5 times the gate, so the predriver input sits far above its trip with no lo and the first lo cycle releases the switch cleanly

* inverter
xmp out gate vdd_input vdd_input sg13_lv_pmos w=25.5u l=0.13u ng=6 $ 1.5 times 17 um, with xmn: keeps the duty at ss with a 1.08 V rail above 48%, where the smaller coupling capacitor lowers the input swing
xmn out gate vss vss sg13_lv_nmos w=9u l=0.13u ng=3 $ scaled with xmp, so the trip point stays put

.ends lo_buffer
