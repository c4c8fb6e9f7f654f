# Cascode gate resistance per instance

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

## Extracted core against schematic

In the first drawing the hv device was one schematic instance of 100 fingers and the extraction gave 100 one-finger instances. There the main bench at tt gave 7.82 dBm and 45.0% drain efficiency, against 6.73 dBm and 37.4% on the schematic of the first cut. The kit's hv model carries a fixed gate resistance (rgo, 35 ohm) in every instance. The schematic has one instance of 100 fingers, so about 35 ohm sits between the bias pin and the cascode gate, while the extraction gives 100 instances of one finger, about 0.35 ohm in parallel. A schematic with the hv device written as 100 one-finger instances (same total width, the extraction's junction areas, the first cut's wire estimates) gave 7.89 dBm and 44.8%, so the gain comes from the model and not from the layout. The drawn gate is a poly finger of 5 um fed from one end through a Metal1 strip and Metal3 spines, whose resistance is not extracted (capacitance only). Figures from the extracted core should be compared with the split schematic, not with the single-instance one.

## Final core

The schematic writes the 800 um cascode as eighty instances of two 5 um fingers (about 0.44 ohm of model gate resistance in parallel), and Magic extracts the drawn device as 160 one-finger instances (about 0.22 ohm). The benches simulate that extraction with the parallel fingers merged through m, which keeps one gate resistance per finger. The table compares the bias pin's ripple (peak to peak from 12 to 22 ns) and the output of both.

| Corner | Netlist | Bias-pin ripple | Output power | Drain efficiency |
|---|---|---|---|---|
| tt | schematic | 34.8 mV | 9.26 dBm | 41.3% |
| tt | extracted | 31.5 mV | 9.42 dBm | 41.1% |
| ss_hot | schematic | 23.3 mV | 6.83 dBm | 33.9% |
| ss_hot | extracted | 20.7 mV | 7.06 dBm | 33.3% |

Schematic rows are `signoff sim signoff/paveclass.toml main --corner tt,ss_hot --schematic`, extracted rows the `main` bench of `signoff run signoff/paveclass.toml` on the final core. On the extracted core the pin ripple is about a tenth lower and the output power 0.16 to 0.23 dB higher. Both the halved model gate resistance and the extracted wiring and junction areas contribute, and no run separated the two. The difference between the two netlists is small against the 1.1 dB of the first drawing, because eighty instances already put the cascode's gate time constant near a picosecond.

