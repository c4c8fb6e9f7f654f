.subckt pa_core in drain bias_cascode vdd_driver vdd_quiet vss

* stage 1 into xs2n, quiet rail
* Stage 1 is held to a fan-out of 3.8 to 4.5, because a heavier load slows the predriver
* at ss_cold and its duty then follows the lagging input rail at start-up.
xs1np s1n in vdd_quiet vdd_quiet sg13_lv_pmos w=18u l=0.13u ng=5 $ sets the switch turn-off edge through xs2n
xs1nn s1n in vss vss sg13_lv_nmos w=22u l=0.13u ng=7 $ releases xs2n ahead of the xs2p turn-on

* stage 1 into xs2p, raw rail
* Its timing moves in phase with the rail, as stage 2 does. Because it sits on the raw rail,
* it also holds xs2p off while the quiet rails lag at power-up.
xs1pp s1p in vdd_driver vdd_driver sg13_lv_pmos w=30u l=0.13u ng=8 $ turns xs2p off ahead of the xs2n turn-on
xs1pn s1p in vss vss sg13_lv_nmos w=30u l=0.13u ng=10 $ sets the switch turn-on edge through xs2p; trimmed on the extracted core for 51.6 to 54.0% duty over mismatch at tt

* stage 2, raw rail
xs2p gate s1p vdd_driver vdd_driver sg13_lv_pmos w=300u l=0.13u ng=60 $ 32 to 45 ps turn-on (20 to 80%, tt to ss_hot) into the switch gate
xs2n gate s1n vss vss sg13_lv_nmos w=150u l=0.13u ng=30 $ 34 to 51 ps turn-off; wider fails at ss_hot, where the predriver cannot drive the larger stage 1

* switch
xlv mid gate vss vss sg13_lv_nmos w=600u l=0.13u ng=120 $ 1.1 ohm at 1.2 V; its low drop also lifts the hv gate drive, +0.5 dB at ss_hot over 400 um
xhv drain bias_cascode mid vss sg13_hv_nmos w=10u l=0.45u ng=2 m=80 $ 800 um: as wide as C_E at 26 ohm allows; eighty instances, because the kit model puts 35 ohm of gate in each

* shunt capacitor
xcx drain vss cap_cmim w=20u l=20u $ 600 fF beside the stack, flat optimum of pout and efficiency at ss_hot
.ends pa_core
