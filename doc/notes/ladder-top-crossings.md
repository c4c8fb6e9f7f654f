# Top of the ladder at the crossings

`signoff sim benches/crossings.toml levels --at part=0,1,2,3,4` at the 32 crossings of ss_hot and ff_cold (commit 1ed4e45, extracted core, pin through 10 ohm) found the step rows missed at ten crossings, every miss at the top of the ladder:

| Crossing | Figure | Row |
|---|---|---|
| ss_hot_wcs_d085_r132_b160 | level 30 to 31: 2.07 dB | at most 2 dB |
| ss_hot_wcs_d095_r108_b160 | level 30 to 31: 2.20 dB | at most 2 dB |
| ss_hot_wcs_d095_r132_b160 | level 30 to 31: 2.44 dB | at most 2 dB |
| ss_hot_bcs_d085_r132_b160 | level 30 to 31: 2.17 dB | at most 2 dB |
| ss_hot_bcs_d095_r108_b160 | level 30 to 31: 2.24 dB | at most 2 dB |
| ss_hot_bcs_d095_r132_b160 | level 30 to 31: 2.56 dB | at most 2 dB |
| ff_cold_bcs_d085_r108_b180 | level 30 to 31: 0.28 dB | at least 0.3 dB |
| ff_cold_bcs_d085_r132_b180 | level 29 to 30: 0.28 dB | at least 0.3 dB |
| ff_cold_wcs_d085_r108_b180 | level 30 to 31: 0.25 dB | at least 0.3 dB |
| ff_cold_wcs_d085_r132_b180 | level 30 to 31: 0.26 dB | at least 0.3 dB |

Level 0 stays inside -26 to -20 dBm at all 32 (closest -20.04 dBm at ff_cold_bcs_d095_r132_b180), and every drain and common-node peak is inside its row.

## Cause

The same as at the corners (note "Top of the ladder against temperature"), moved by the rails. The ladder sets level 30 as a share of the pin above a replica's drop, and the output's saturation near the pin depends on the drain rail and the drive. With the pin at 1.60 V and a higher drain or driver rail at ss_hot, full power rises by 0.7 to 1.6 dB while level 30 stays where the pin puts it, so the last step grows. With the pin at 1.80 V and the drain rail at 0.85 V at ff_cold, the output saturates earlier and the last steps shrink. The dac does not see either rail, so no setting of legs 1 and 2 alone follows both; the kept legs were chosen over the corners (four attempts in that note) before these crossings ran.

## State

Not mended. Each of the ten crossings is a project row at its corner with `at` (the best-case passives at ss_hot and the worst-case ones at ff_cold through the `levels_bcs` and `levels_wcs` command benches), so CI holds them, and they stand in the open list. Candidate fixes, none run: a leg 1 whose drop follows the drain rail, or a finer step near the top that spends two codes where the output saturates.
