# CI time with the dac in every amplifier bench

With the ramp DAC inside `pa`, every bench that holds the amplifier ran about three times slower: the dac's 63 hv devices and 32 poly resistors are evaluated at every time step although they are static at full power. Measured on the extracted core with `signoff sim` at ss_cold: `ripple_driver` took 656 s of CPU with the dac and 185 s without it, and `main` at tt about 120 s (beside seven other runs) against the 33 s it took before power control. Added up over CI's runs (five corners, the crossing rows' `at` points, the levels parts and the planted faults), the estimate came to about 33 minutes on 8 cores, over the 30-minute aim.

## Fix

The benches of the rails, of start-up and of the crossing rows on `main` hold the amplifier without the dac (`benches/amplifier_reference.inc`, and `--without-dac` of `paveclass.passives`), as the duty and model decks already did. `full_power` holds the two amplifiers equal at every corner within its rows (0.005 dB and 0.02 points in the CI run of f264761), and `main`, `full_power` and `levels` still run the amplifier with its dac. The levels bench also moved to a 1 ps step (note in `benches/levels.inc`: 0.0004 dB against 0.5 ps). The CI run of f264761 took 1330 s on 8 cores.
