# Lowest level at ff_cold

With leg 31's replica and switch at 478 um, level 0 gave -22.05 dBm at tt, -24.08 dBm at ss_hot, -21.61 dBm at ss_cold, -22.25 dBm at ff_hot and -19.54 dBm at ff_cold (`levels`, parts 0 and 5, extracted core, commit c935992). The bound is -26 to -20 dBm, so ff_cold missed by 0.46 dB. The cold corners sit high and the hot corners low, by about 4.5 dB from ss_hot to ff_cold. The pattern points to the replicas' temperature coefficient. At level 0 the gate sits a few tens of millivolts above the replicas, and if the replicas run further below threshold than the cascode does at -22 dBm, their voltage falls faster with temperature than the gate voltage that a fixed output power needs. No run separated this from the other corner parameters.

The spread leaves room to move level 0 down by about 1 dB, which keeps both ends inside the bound. Leg 31 is on only at level 0, so widening its replica (and its switch with it) from 478 um to 1440 um lowers the replicas' current density at level 0 by about half and moves no other level. A smaller spread would need replicas nearer the cascode's own current density, which raises every low level, and was not tried.
