.subckt predriver in out vdd_input vss
xpp out in vdd_input vdd_input sg13_lv_pmos w=24u l=0.13u ng=2 $ twice the nmos for equal edges, so duty holds over the corners
xpn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ fan-out 2 into stage 1; its trip point sits 0.3 V under the buffer rest level
.ends predriver
