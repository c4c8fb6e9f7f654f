# Stage 2 wider than 1.5 times

Stage 2 is 300/150 um (PMOS/NMOS), 1.5 times its first size, with stage 1 at a fan-out of 3.8 to 4.5 and the predriver unchanged at 24/12 um. Wider stages fail at the slow corner or on supply power before they gain anything at typical.

At 400/200 um, with stage 1 scaled to 188 um of gate, the supply power at tt was 30.9 mW and the drain efficiency rose by only 0.05 points over 300/150 um at the same duty. At ss_hot the switch-gate duty fell to 34.6%, the output power to 4.6 dBm and the drain efficiency to 30.4% (main bench, schematic). The predriver then drives a fan-out above 5, and at the slow corner its edges are slow enough that the two stage-1 inverters, whose trip points differ because they sit on different rails, switch far apart. With the predriver widened by half as well, the duty at ss_hot was still 42.2%. At 500/250 um the supply power at tt was 33.4 mW, above the 33 mW that the drive may take. A wider stage 2 therefore needs a wider predriver and LO buffer, which load the input-rail filter and lower `vdd_input`.

Scaling stage 1 by exactly 1.5 times also failed, in a milder way. The duty at ss_hot fell from 53.8% to 47.9% and the output power from 7.05 to 6.70 dBm. A stronger turn-on NMOS (`xs1pn`) does not restore it, because its gate loads the predriver: from 60 to 75 um the duty at ss_hot fell from 49.5% to 48.7%. The fix is a lighter stage 1 (30/36 um into the PMOS, 18/22 um into the NMOS), whose weaker pull-up `xs1np` delays the turn-off edge slightly and holds the duty between 51.7% and 52.4% at tt, ss_hot and ss_cold.

## Duty on the extracted core

The drawn core added about 140 fF of wiring on the switch gate, and with stage 1 as trimmed on the schematic the duty over 16 mismatch samples at tt rose to 53.1 to 55.3%, two samples above the row (`signoff run signoff/paveclass.toml`, extracted core). A stronger quiet-rail pull-up (`xs1np` 24 um) centred tt at 50.1% but dropped ss_cold to 44.7%, so `startup` never settled there, and the output power at ss_hot fell to 6.69 dBm. A weaker turn-on NMOS (`xs1pn` 30 um in place of 36 um) gave 51.6 to 54.0% at tt with every other row met, and it was kept. The duty at the slow corners is where the two stage-1 inverters' trip points part most, so that is where a trim moves it most.
