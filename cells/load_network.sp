* rl 26 ohm keeps C_E = 0.1836/(omega rl), 461 fF, above the drawn stack's 373 to 380 fF
* lch 4 nH and xe 15 ohm: flat optimum of output power and efficiency at ss_hot
.subckt load_network vdd drain out rl=26 ql=1.0 xe=15 lch=4n
.param w0 = {2*3.141592654*2.44e9}
.param xres = {ql*rl}
.param qmatch = {sqrt(50/rl - 1)}

* choke, Q 15, its loss carries the dc current
lch vdd choke {lch}
rch choke drain_feed {w0*lch/15}
vsense_choke drain_feed drain 0

* series resonator, Q 20, carries the excess reactance xe
vsense_res drain res1 0
ls res1 res2 {(xres + xe)/w0}
rs res2 res3 {(xres + xe)/20}
cs res3 match1 {1/(w0*xres)}

* l-match to 50 ohm, each element Q 20
lm match1 match2 {qmatch*rl/w0}
rlm match2 out {qmatch*rl/20}
cm out match3 {qmatch/(50*w0)}
rcm match3 0 {50/qmatch/20}

rload out 0 50
.ends load_network
