.subckt predriver in out drive_en vdd_input vss
xpp out in header vdd_input sg13_lv_pmos w=30u l=0.13u ng=3 $ in series with xgh as strong as 24 um alone; 24 um behind the header gave 43% duty at ss_hot
xpn out in vss vss sg13_lv_nmos w=15u l=0.13u ng=5 $ sets the duty against the larger buffer: 48 to 54% over process, temperature, passives and driver rail

* drive gate
* With drive_en low the header opens and the clamp holds out low, so stage 1 rests high and
* the switch stays off while the lo buffer keeps running.
xgh header disable vdd_input vdd_input sg13_lv_pmos w=120u l=0.13u ng=10 $ four times xpp
xgc out disable vss vss sg13_lv_nmos w=2u l=0.13u $ holds a static low only
xgp disable drive_en vdd_input vdd_input sg13_lv_pmos w=4u l=0.13u $ input stage, about 1 ns into the header gate
xgn disable drive_en vss vss sg13_lv_nmos w=2u l=0.13u
.ends predriver
