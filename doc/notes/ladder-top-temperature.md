# Top of the ladder against temperature

Levels 30 and 31 missed the step rows at two corners that CI does not judge over all 32 levels. With leg 1 at 8.2 kohm of rppd and leg 2 at 5.1 kohm (commit adfeaaa's parent), `signoff sim signoff/paveclass.toml levels --at part=4` (levels 25 to 31, extracted core) gave:

| Corner | 25 to 26 | 26 to 27 | 27 to 28 | 28 to 29 | 29 to 30 | 30 to 31 |
|---|---|---|---|---|---|---|
| tt | 1.20 | 1.03 | 0.88 | 1.03 | 1.34 | 0.47 |
| ss_hot | 1.31 | 1.14 | 0.99 | 1.24 | **2.10** | 1.03 |
| ss_cold | 1.26 | 1.06 | 0.88 | 1.05 | 1.56 | 0.63 |
| ff_hot | 1.16 | 0.98 | 0.80 | 0.88 | 1.08 | 0.38 |
| ff_cold | 1.04 | 0.77 | 0.52 | 0.48 | 0.50 | **0.13** |

Steps in dB; the rows ask for 0.3 to 2 dB above -10 dBm.

## Cause

At ff_cold the pin is at 1.8 V and the threshold is low, so the output saturates: from a gate of 1.59 V to the pin it rises by 0.13 dB, and the five steps above level 26 share only 2.4 dB. At ss_hot the pin is at 1.6 V and the output still climbs 6.6 dB/V near the pin. Level 30 held the gate at a fixed share of the pin less a replica's drop, which put it too high for ff_cold and leg 2 too strong for ss_hot.

## Attempts

Attempts 2 and 3 were judged before any transistor run by a DC run of the dac alone at each corner (gate voltage at every level) and the output against gate voltage at each corner, taken from the part-4 runs above and from the level-31 circuit with the pin at five to six voltages between 1.32 and 1.72 V (ngspice on the decks that signoff wrote, extracted core). The curves are scratch work and are not kept.

| Attempt | Change | Smallest step at ff_cold | Largest step at ss_hot | Source |
|---|---|---|---|---|
| 1 | one level-30 share of the pin, by hand from the runs above | - | - | no share gives both: ss_hot needs the leg at least 2.4 times the feed resistor and ff_cold at most 2.2 times |
| 2 | leg 1 at 2.5 kohm rppd and 2.2 kohm rsil, leg 2 unchanged | 0.35 dB | 2.16 dB | DC run and curves; level 29 falls with leg 1 |
| 3 | leg 1 at 4.45 kohm rppd, leg 2 at 10 kohm | 0.30 dB | 1.87 dB | DC run and curves |
| 4 (kept) | leg 1 at 2.5 kohm rppd and 1.5 kohm rsil, leg 2 at 10 kohm | 0.35 dB | 1.89 dB | levels part 4 at every corner, commit adfeaaa |

Attempt 4 came out of a coordinate search over the lengths of legs 1 to 3 (40 DC runs), scored by the smallest margin to 0.3 and 2 dB over the five corners, with levels 0 to 22 held within 8 mV of where they were. The rsil part (+3100 ppm/K against rppd's +170 ppm/K, and +14/-14% at the passive corners against rppd's +10/-10%) lowers level 30 at -40 C and with best-case passives and raises it at 85 C with worst-case passives. Against attempt 3, which rebalances legs 1 and 2 in rppd alone, it adds 0.05 dB at ff_cold. Levels 0 to 24 moved by at most 10 mV at any corner in the DC run.

Measured with the kept legs (levels part 4, extracted core, commit adfeaaa):

| Corner | 25 to 26 | 26 to 27 | 27 to 28 | 28 to 29 | 29 to 30 | 30 to 31 |
|---|---|---|---|---|---|---|
| tt | 1.18 | 1.02 | 0.88 | 1.04 | 0.86 | 1.07 |
| ss_hot | 1.32 | 1.13 | 0.99 | 1.23 | 1.22 | 1.89 |
| ss_cold | 1.24 | 1.06 | 0.89 | 1.05 | 0.96 | 1.48 |
| ff_hot | 1.16 | 0.98 | 0.80 | 0.89 | 0.68 | 0.82 |
| ff_cold | 1.04 | 0.80 | 0.57 | 0.53 | 0.35 | 0.41 |

The margins stay thin: 0.05 dB over 0.3 dB at ff_cold and 0.11 dB under 2 dB at ss_hot. CI now judges the steps over levels 25 to 31 at tt, ss_hot and ff_cold as well (part 4 there), so the top of the ladder is held at every corner.
