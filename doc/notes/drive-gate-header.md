# Drive-gate header and the duty at ss

The drive gate put a 96 um PMOS header in series with the predriver's 24 um pull-up. At ss with a 1.08 V driver rail the predriver output then rose about 10 ps later, and the tapered chain narrowed the switch-gate pulse further, so the duty fell from 54.2% to 43.6% at ss_hot and from 53.7% to 41.4% at ss_cold. The first crossing run at a37529e (`signoff sim benches/crossings.toml main startup`, extracted core) gave 5.81 dBm at ss_hot_wcs_d085_r108_b160, which is the ss_hot corner, and 1.30 to 2.60 dBm with 20 to 24% efficiency at the eight ss crossings with best-case passives and the 1.08 V rail. Start-up never settled at the sixteen ss crossings with the 1.08 V rail, because the duty stayed under 45%.

The duty figures come from the duty deck run with ngspice directly on the extracted core, with the predriver changed by hand.

| Predriver | tt | ss_hot | ss_cold | ss_cold_bcs_d085_r108_b160 | ff_cold |
|---|---|---|---|---|---|
| 24 um pull-up to the rail, before the gate | 53.2% | 54.2% | 53.7% | 50.1% | 50.8% |
| 24 um behind a 96 um header (a37529e) | 50.5% | 43.6% | 41.4% | 31.2% | 49.2% |
| 30 um behind a 120 um header | 53.3% | 53.8% | 52.7% | 48.3% | 50.8% |

The 30 um pull-up behind a 120 um header has the conductance of the 24 um device alone and restores the duty within 1.8 points. The header keeps four times the pull-up's width, so the drive gate works as before. The buffer and the pull-down were changed afterwards for the LO restart, which moved these figures again (note "First switch pulse after an LO park").

The loop bench had not been given the predriver's new `drive_en` port and no longer parsed. Its two predriver copies now have `drive_en` held high through 2 kohm, as in the amplifier fixture.
