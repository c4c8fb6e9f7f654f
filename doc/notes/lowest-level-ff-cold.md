# Lowest level at ff_cold

With leg 31's replica and switch at 478 um, level 0 gave -22.05 dBm at tt, -24.08 dBm at ss_hot, -21.61 dBm at ss_cold, -22.25 dBm at ff_hot and -19.54 dBm at ff_cold (`levels`, parts 0 and 5, extracted core, commit c935992). The bound is -26 to -20 dBm, so ff_cold missed by 0.46 dB. The cold corners sit high and the hot corners low, by about 4.5 dB from ss_hot to ff_cold. The pattern points to the replicas' temperature coefficient. At level 0 the gate sits a few tens of millivolts above the replicas, and if the replicas run further below threshold than the cascode does at -22 dBm, their voltage falls faster with temperature than the gate voltage that a fixed output power needs. No run separated this from the other corner parameters.

Leg 31 is on only at level 0, so widening its replica (and its switch with it) moves no other level. At 1440 um it was expected to move level 0 down by about 1 dB. The same part 5 runs at commit 506f8e4 gave -20.11 dBm at ff_cold and -24.55 dBm at ss_hot, a shift of only 0.5 to 0.6 dB, because the replicas' voltage falls with the logarithm of their width. Level 0 is now inside the bound at every corner, with 0.11 dB to spare at ff_cold.

A wider margin needs the spread itself to shrink. One candidate that was not built is a bleed path switched by `leg31`, a narrow hv device from the gate to `vss` whose current is largest at ff_cold and smallest at ss_hot, so that it lowers the replicas' current most where level 0 sits highest.
