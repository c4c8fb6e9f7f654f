# Wiring check through .save broke the ripple bench

The first cut of the wiring estimate checked that each wired net runs from inside ngspice: `.save` and `.meas tran ... pp` lines beside the capacitors printed the swing of `xpa.buffered`, `xpa.in` and `lo`. `main_wiring` ran, but `ripple_driver_wiring` failed at ss_cold and ss_hot with "vector driver_src is not available" in its second record. After `reset`, ngspice rebuilt the save list from the netlist's `.save` lines alone and dropped the control section's `save`, so the quiet record lacked the vectors the deck writes. The check now runs in `paveclass.passives` before ngspice starts: each wired net must be a net of the deck or a net of the subcircuit that the named instance holds, and the wiring file adds no `.save` or `.meas`.
