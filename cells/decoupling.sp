.subckt decoupling vdd_driver vdd_quiet bias_cascode vss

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
xrq vdd_driver vdd_quiet vss rppd w=50u l=2.8u $ 16 ohm: 27 to 40 mV drop at 1.6 to 2.7 mA of quiet-rail load
xcq vss vdd_quiet vss vss sg13_lv_nmos w=16000u l=4u ng=1600 $ 820 pF, 64000 um2 of gate: 13 ns with xrq, 12 dB down at 48.8 MHz

* cascode bias
* mim rather than hv mos gate, because the kit's hv model puts 35 ohm of gate resistance in every instance
xcb1 bias_cascode vss cap_cmim w=75u l=75u $ 6 x 8.4 pF: 12 to 26 mV peak to peak from the cascode gate charge
xcb2 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb3 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb4 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb5 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1
xcb6 bias_cascode vss cap_cmim w=75u l=75u $ as xcb1

.ends decoupling
