# Predriver drive gate at the slow corners

After the predriver gained its drive gate (commit 5583e20), the ripple benches at ss read far below the earlier figures. At ss_cold the driver-rail sideband rose from -36.6 to -25.9 dBc with a carrier of 4.19 dBm, and at ss_hot the carrier was 5.02 dBm (extracted core, `signoff sim signoff/paveclass.toml ripple_driver ripple_drain --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` at commit 8ec242e). The model bench's whole-amplifier run gives 5.81 dBm at ss_hot against the 6 dBm of row `pout`, and the switch-gate duty of its driver run is 50.5% at tt, 46.0% at ss_hot and 45.1% at ss_cold.

To separate the gate from the rest, the ripple_driver decks that signoff wrote for ss_cold and for the ss_cold_bcs_d085_r108_b160 crossing (best-case passives, both rails and the bias pin at their low ends) were run again with ngspice directly, with the predriver's netlist changed as in the table.

| Deck | Predriver | Carrier | Driver-rail sideband | Floor |
|---|---|---|---|---|
| ss_cold | with drive gate | 4.19 dBm | -25.9 dBc | -40.5 dBc |
| ss_cold | as at commit a0d0db1 | 8.20 dBm | -35.4 dBc | -56.0 dBc |
| crossing | with drive gate | -5.68 dBm | -11.4 dBc | -32.5 dBc |
| crossing | `xpp`'s well on the header node | -1.86 dBm | -13.6 dBc | -34.6 dBc |
| crossing | header 384 um instead of 96 um | 6.12 dBm | -27.5 dBc | -49.6 dBc |
| crossing | `xpp`'s source on `vdd_input`, clamp and input stage kept | 7.29 dBm | -32.2 dBc | -55.4 dBc |
| crossing | as at commit a0d0db1 | 7.40 dBm | -33.0 dBc | -56.4 dBc |

## Cause

The header pmos in series with the pull-up `xpp` sets the loss. With the header out of the path the crossing comes within 0.8 dB of the predriver without a gate, and four times the header width recovers most but not all of it. Moving `xpp`'s well to the header node helps little, so the body effect is not the main part. At the low driver rail and cold the header's gate drive is small, the predriver's rising edge comes late, and the switch-gate duty falls.

## Fix

Not made here, because the predriver belongs to the power-control part. A gate outside the pull-up path, for example one that acts on the predriver's input, would avoid the series loss. That was not run. Rows `pout` and `driver_ripple` at ss and `driver_duty` should be read again once the gate is reworked.

## Later

The gate was reworked with the predriver for the LO restart: a 30 um pull-up behind a 120 um header and a 15 um pull-down (notes "Drive-gate header and the duty at ss" and "First switch pulse after an LO park"). The ripple rows were read again on that predriver; the figures are in *Error budget*, section Supply ripple.
