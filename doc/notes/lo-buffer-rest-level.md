# Buffer rest level against the predriver

The buffer's rest level is set by a resistor from its gate node to a rail, which shifts the output away from the gate by the ratio of the feedback resistor to that resistor. The first version tied it to vdd_quiet, so the output rested 0.11 V under the gate for a following stage skewed high. The chain then gained a predriver skewed low (trip point 0.48 to 0.58 V over the corners), which must see the buffer rest above its trip point. With the resistor to vdd_quiet the buffer rested under the predriver trip point at four of the five corners, and with no LO that would have left the switch on. The resistor now goes to vss at ten times the feedback resistor, so the output rests 60 mV above the gate and 86 to 212 mV above the predriver trip point. It moves the running duty of the buffer up by about 1%. It was later cut to twice the feedback resistor, for the reason given in the note "Drain overshoot at every LO start".
