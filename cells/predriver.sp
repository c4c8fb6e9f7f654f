.subckt predriver in out drive_en vdd_input vss
xpp out in header vdd_input sg13_lv_pmos w=27u l=0.13u ng=3 $ with xgh in series, as strong as a lone 24 um: twice the nmos for equal edges, so duty holds over the corners
xpn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ fan-out 2 into stage 1; its trip point sits 0.3 V under the buffer rest level

* drive gate
* With drive_en low the header opens and the clamp holds out low, so stage 1 rests high and
* the switch stays off while the lo buffer keeps running.
xgh header disable vdd_input vdd_input sg13_lv_pmos w=192u l=0.13u ng=16 $ 96 um with a 24 um xpp cut duty to 45% and output power to 5.8 dBm at ss_hot
xgc out disable vss vss sg13_lv_nmos w=2u l=0.13u $ holds a static low only
xgp disable drive_en vdd_input vdd_input sg13_lv_pmos w=4u l=0.13u $ input stage, about 1 ns into the header gate
xgn disable drive_en vss vss sg13_lv_nmos w=2u l=0.13u
.ends predriver
