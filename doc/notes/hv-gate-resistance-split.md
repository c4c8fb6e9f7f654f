# The extracted hv device gains 1.1 dB through its gate resistance

On the extracted core the main bench at tt gave 7.82 dBm and 45.0% drain efficiency, against 6.73 dBm and 37.4% on the schematic of the first cut. The kit's hv model carries a fixed gate resistance (rgo, 35 ohm) in every instance. The schematic has one instance of 100 fingers, so about 35 ohm sits between the bias pin and the cascode gate, while the extraction gives 100 instances of one finger, about 0.35 ohm in parallel. A schematic with the hv device written as 100 one-finger instances (same total width, the extraction's junction areas, the first cut's wire estimates) gave 7.89 dBm and 44.8%, so the gain comes from the model and not from the layout. The drawn gate is a poly finger of 5 um fed from one end through a Metal1 strip and Metal3 spines, whose resistance is not extracted (capacitance only). Figures from the extracted core should be compared with the split schematic, not with the single-instance one.
