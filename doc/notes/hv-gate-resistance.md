# Cascode gate behind the hv model's own resistance

The common node reached 1.42 V at ff_cold at each LO start (1.31 V in steady running), and the output power at ss_hot was 4.40 dBm (main bench, schematic). Both were first put down to the hv on-resistance and to the drain overshoot after the long first on-times. The waveforms showed that the common-node peak follows the drain's rise and the turn-off current rather than the clamp level: the second drain pulse after the LO start (2.30 V, 36 mA at turn-off) lifted the common node to 1.42 V, steady pulses (1.89 V) to 1.31 V.

The cause is the gate resistance that the kit's hv model places in every instance (35 ohm, whatever the width or finger count, as in the note "Thick-oxide MOS capacitor on the cascode bias"). Behind it the 500 um cascode has about 1 pF of gate, so its internal gate is not held by the decoupled bias pin at the carrier. In a stack-only run at ss_hot with one 800 um instance (ideal 25 ps drive, `sizing/classe_map.py` testbench) the internal gate node swung from 1.03 V to 2.15 V while the pin stayed at 1.60 V. The falling common node pulls it down while the switch conducts, which raises the hv resistance, and the rising drain kicks it up through the gate-drain capacitance, which lifts the clamp and the common node with it.

The cascode was split into instances of 100 um, each with its own gate connection. Each instance then has a gate time constant of a few picoseconds.

| Run (schematic) | hv as | Common-node peak | Drain peak | Output power | Drain efficiency |
|---|---|---|---|---|---|
| main, ff_cold | 1 x 500 um | 1.423 V | 2.30 V | 8.20 dBm | 41.0% |
| main, ff_cold | 4 x 125 um | 1.182 V | 2.61 V | 9.10 dBm | 47.4% |
| main, ff_cold | 8 x 100 um | 1.143 V | 2.80 V | 9.37 dBm | 44.7% |
| main, ss_hot | 1 x 500 um | 1.008 V | 2.20 V | 4.40 dBm | 31.3% |
| main, ss_hot | 4 x 125 um | 0.994 V | 2.27 V | 5.41 dBm | 36.2% |
| main, ss_hot | 10 x 50 um | 0.986 V | 2.29 V | 5.62 dBm | 37.4% |
| main, ss_hot | 8 x 100 um | 0.959 V | 2.66 V | 6.43 dBm | 38.9% |
| stack only, ss_hot, 800 um | 1 x 800 um | 1.032 V | 1.49 V | 5.73 dBm | 30.1% |
| stack only, ss_hot, 800 um | 8 x 100 um | 0.865 V | 1.84 V | 7.55 dBm | 39.3% |
| stack only, ss_hot, 800 um | 16 x 50 um | 0.864 V | 1.86 V | 7.69 dBm | 40.3% |

All other sizes were those of the first cut in these runs (stack-only runs: lv 400 um, 3.2 nH, 500 fF, no excess reactance, 55% duty). With the common node at 1.14 V at ff_cold it no longer follows the drain, and the mid-peak rows no longer bind. The drain now swings further at each LO start, because the long first on-times at ss (1.1 to 1.6 ns) build the choke current through a stronger switch. The layout must draw the cascode as separate devices of 100 um, each with its own gate contact, because extraction gives one gate resistance per device. The earlier maps and the soft-switching search used one hv instance and overstate the hv loss.
