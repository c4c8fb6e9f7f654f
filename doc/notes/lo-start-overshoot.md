# Drain overshoot at every LO start

With the buffer's rest offset at a tenth of its gate voltage, the first LO cycle of every burst held the switch on for most of a carrier period. At rest the buffer input sits just under its trip point, and the LO's first low half-period returns it there, so the buffer output crawls back towards its rest level with almost no drive and the chain reads it as high. The choke current then built to about 70 mA and its release took the drain to 3.40 V at tt, 0.2 V under the limit, and the common node to 1.45 V at ff_cold (main bench, schematic). The fix was a stronger rest offset: the resistor from the buffer gate to ground is now twice the feedback resistor, so the output rests at 1.5 times the gate voltage and the LO-low half-period pulls it up hard. The start peak fell to 2.48 V at tt. The common node still reaches 1.43 V at ff_cold at each LO start, against the 1.40 V limit, while steady running gives 1.31 V, and that row stays open.
