.subckt predriver in out drive_en vdd_input vss
xpp out in header vdd_input sg13_lv_pmos w=24u l=0.13u ng=2 $ twice the nmos for equal edges, so duty holds over the corners
xpn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ fan-out 2 into stage 1; its trip point sits 0.3 V under the buffer rest level

* drive gate
* With drive_en low the header opens and the clamp holds out low, so stage 1 rests high and
* the switch stays off while the lo buffer keeps running.
xgh header disable vdd_input vdd_input sg13_lv_pmos w=768u l=0.13u ng=64 $ 32 times xpp: at 96 um its drop cost 2.1 dB at ss_cold, here 0.13 dB
xgc out disable vss vss sg13_lv_nmos w=2u l=0.13u $ holds a static low only
xgp disable drive_en vdd_input vdd_input sg13_lv_pmos w=4u l=0.13u $ input stage into the header gate
xgn disable drive_en vss vss sg13_lv_nmos w=2u l=0.13u
.ends predriver
