.subckt decoupling vdd_driver vdd_quiet vdd_input bias_cascode vss

* raw rail
xcr1 vdd_driver vss cap_cmim w=75u l=75u $ 8 x 8.4 pF: 8 to 18 mV peak to peak of stage 2 carrier ripple
xcr2 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr3 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr4 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr5 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr6 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr7 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1
xcr8 vdd_driver vss cap_cmim w=75u l=75u $ as xcr1

* raw rail damper
* The mos gate capacitors here and on the quiet rail would take eight times their area as mim,
* so they are thin-oxide nmos (80000 um2 of gate) with the mim placed over them.
xrd vdd_driver damp vss rsil w=10u l=2.5u $ 2.7 ohm: near the optimum for 1 nH against 68 pF (3.8 ohm)
xcd vss damp vss vss sg13_lv_nmos w=3900u l=4u ng=390 $ 200 pF, 15600 um2 of gate: the lead resonance peaks at 3 ohm, not 13

* quiet rail filter
* The two sections share the 64000 um2 of gate that the single section had, so the mos
* capacitors still fit under the mim. Time constants 15.5 ns and 2.6 ns.
xrq vdd_driver vdd_quiet vss rppd w=50u l=2.8u $ 16 ohm, carries the quiet and input rail loads
xcq vss vdd_quiet vss vss sg13_lv_nmos w=10000u l=4u ng=1000 $ 513 pF, 40000 um2 of gate: 10.7 dB down at 48.8 MHz (ss_cold)

* input rail filter, lo buffer and predriver
xrq2 vdd_quiet vdd_input vss rppd w=50u l=2.8u $ 16 ohm: a larger resistor drops the input rail, which lowers duty and delays start-up at ss_cold
xcq2 vss vdd_input vss vss sg13_lv_nmos w=6000u l=4u ng=600 $ 308 pF, 24000 um2 of gate: 16 dB down from the raw rail at 48.8 MHz (ss_cold)

* power-up bypass of both filter sections
* The filter's 15.5 ns mode held the drive off for 53 ns after a dead driver rail at ss with
* best-case passives. Both sections are shorted while a timer runs, then let go with Vgs = 0.
xrt vdd_driver timer vss rhigh w=1u l=21u $ 29 kohm against 1 pF: lets go 22 to 39 ns after a 10 ns ramp
xct timer vss cap_cmim w=26u l=26u $ 1.0 pF
xtp release timer vdd_driver vdd_driver sg13_lv_pmos w=2u l=0.13u
xtn release timer vss vss sg13_lv_nmos w=1u l=0.13u
xbp bypass release vdd_driver vdd_driver sg13_lv_pmos w=40u l=0.13u ng=4 $ turns the bypass off within 1 ns
xbn bypass release vss vss sg13_lv_nmos w=20u l=0.13u ng=2
xbq vdd_quiet bypass vdd_driver vdd_driver sg13_lv_pmos w=300u l=0.13u ng=60 $ a 1200 um bypass rang the raw rail to 1.45 V at 1.32 V; 300 um keeps 1.35 V, as without it
xbi vdd_input bypass vdd_driver vdd_driver sg13_lv_pmos w=180u l=0.13u ng=36 $ scaled to xcq2 against xcq

* cascode bias
* mim rather than hv mos gate, because the kit's hv model puts 35 ohm of gate resistance in every instance
xcb1 bias_cascode vss cap_cmim w=75u l=75u $ 6 x 8.4 pF on the cascode gate node: 19 to 41 mV of carrier ripple peak to peak at full power over the corners (full_power at b16f420), as without power control
xcb2 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb3 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb4 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb5 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb6 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1

.ends decoupling
