.subckt predriver in out vdd_quiet vss
* skewed low: 2:1 nmos over pmos puts the trip point under the buffer's self-bias level,
* so with no LO the output rests low and the switch gate two stages later rests low too
xpp out in vdd_quiet vdd_quiet sg13_lv_pmos w=24u l=0.13u ng=2
xpn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=4
.ends predriver
