# Driver-rail sideband with best-case passives at ss

Once the ripple benches measured from 32 ns, the driver-rail sideband at the ss_cold_bcs crossing (ss devices, -40 C, best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.6 V bias) read -32.8 dBc against the -33 dBc row, where the earlier window from 12 ns had read -33.8 dBc (`signoff sim benches/crossings.toml ripple_driver --corner ss_cold_bcs`, extracted core). The five corners and the other crossings meet the row, the worst of them ss_hot_bcs at -34.7 dBc. The power-up bypass is not the cause: with its devices taken out of the deck the figure is -32.76 dBc.

The two sidebands are far apart, -32.8 dBc below the carrier and -44.3 dBc above it, so amplitude and phase modulation of similar size meet in quadrature. The AM part is -40.6 dBc, against -51.4 dBc at ss_cold with worst-case passives, and the turn-off edge moves by -0.116 ps/mV in phase with the rail, against -0.029 ps/mV there. With best-case passives the steady switch-gate duty at ss is about 50%, against about 53% with worst-case ones. Why the amplitude part grows this much was not run down.

## Attempts

The first three change both rail-filter resistors together, on the ripple_driver deck that signoff wrote for ss_cold_bcs, with ngspice run directly.

| Attempt | Filter resistors | Sideband | Carrier |
|---|---|---|---|
| design | 16 ohm | -32.8 dBc | 7.40 dBm |
| 1 | 24 ohm | -29.3 dBc | 6.15 dBm |
| 2 | 12 ohm | -32.8 dBc | 7.74 dBm |
| 3 | 8 ohm | -31.3 dBc | 7.96 dBm |

A larger resistor filters the quiet and input rails more but drops them further, and at ss_cold the first stage on `vdd_quiet` and the predriver then lose so much drive that the edges grow more sensitive and the output falls. A smaller one keeps the rails up but lets more ripple through. Neither direction passes the row.

Two further attempts moved the source and well of stage 1's NMOS half (`xs1np`, which sets the turn-off edge through `xs2n`) in the extracted core's netlist of the same deck, without redrawing it:

| Attempt | `xs1np` rail | Sideband | AM, PM | Turn-off edge | Carrier |
|---|---|---|---|---|---|
| 4 | raw rail | -25.9 dBc | -34.3, -28.3 dBc | -0.498 ps/mV | 7.63 dBm |
| 5 | `vdd_input` | -32.2 dBc | -33.2, -45.4 dBc | -0.037 ps/mV | 7.04 dBm |

On the raw rail the turn-off edge follows the rail four times as strongly. On the input rail the edge is almost still and the phase part drops by 8 dB, but the amplitude part rises by 7 dB, because the weaker stage 1 lowers the output and leaves it more dependent on the raw-rail gate drive. The row stands in the open list as `crossing_driver_ripple` with its best figure, -32.8 dBc.

## Later

With the predriver and LO buffer resized for the LO restart (note "First switch pulse after an LO park"), the differential figure at ss_cold_bcs_d085_r108_b160 reads -34.9 dBc over a floor of -57.0 dBc, and every ss crossing with the 1.08 V driver rail meets the row (at most -34.6 dBc; `signoff sim benches/crossings.toml ripple_driver` at commit b16f420, extracted core). The open row was taken out.
