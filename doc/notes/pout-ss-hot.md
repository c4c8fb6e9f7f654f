# Output power at ss_hot

The first cut gave 4.40 dBm at ss_hot (main bench, schematic) against the 6 dBm of row `pout`, with 31.3% drain efficiency. The stack took 36% of the drain power. At ss_hot the hv device has 13.3 ohm at 30 mA and the lv device 2.4 ohm (stack bench, schematic), a third of R_L 49 ohm, so the switch rather than the load line set the current.

## Attempt 1: cascode gate resistance
The kit's hv model puts 35 ohm of gate resistance in every instance (note "Cascode gate resistance per instance"). Writing the 500 um cascode as fifty instances, as the layout draws it, raised the main bench at ss_hot to 5.62 dBm and 37.5% on the schematic and 5.50 dBm and 37.5% on the extracted core. Still 0.5 dB short.

## Attempt 2: lower R_L alone
With the same devices and network, R_L of 40 and 35 ohm gave 5.30 and 5.14 dBm on the extracted core at ss_hot (33.8% and 31.5%), against 5.50 dBm at 49 ohm. A lower load line asks for more current from a switch whose on-resistance already limits it, so R_L alone cannot close the row.

## Attempt 3: wider cascode, R_L from the stack capacitance
Row `stack_cout` holds the stack's capacitance under C_E = 0.1836/(omega R_L), so a wider hv device needs a lower R_L. With hv 800 um (eighty instances), R_L 27 ohm, a 3.5 nH choke, 10 ohm of excess reactance and a 20 um shunt, the extracted core gave 6.39 dBm and 32.6% at ss_hot, with a stack capacitance of 435 to 440 fF (stack bench, extracted, tt to ss_hot).

## Chosen point
The lv device was widened from 400 to 600 um, which lowers its own drop and lifts the cascode's gate drive, and R_L was set to 26 ohm (C_E 460.6 fF), with 15 ohm of excess reactance and a 4 nH choke. In exploration decks (the schematic with the extraction's wiring added as fixed capacitors, main bench drive, shunt 20 um) this gave 6.93 dBm and 33.3% at ss_hot, and 8.1 to 10.7 dBm and 38 to 45% at the other four corners, with the common node at most 1.10 V and the drain at most 3.0 V. The same decks read 0.2 dB above the extracted core at the attempt-3 point.

## Final core
With stage 1 split, stage 2 at 300/150 um and the core drawn again, the extracted core gives 7.06 dBm and 33.3% at ss_hot and 8.35 dBm and 41.3% at ss_cold (`signoff run signoff/paveclass.toml`), so row `pout` is met at every corner. The lowest figure at a crossing of the ranges is 6.54 dBm at 32.5% (ss_hot devices with best-case passives, `make crossings`).
