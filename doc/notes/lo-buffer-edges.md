# Skewed buffer with a weak PMOS

The first input buffer was an NMOS 2 um, PMOS 1 um inverter, chosen so that its trip point (0.54 V at tt) sat under the stage 1 trip point. In this kit the lv PMOS is about as strong as the NMOS near threshold but about three times weaker in strong inversion, so the skew bought little trip-point shift and cost a lot of edge rate. Into the stage 1 load the output rose in 98 ps and fell in 33 ps, and the self-bias loop, which holds the mean of the output, settled at 38% duty. The fix was to size the inverter for equal rise and fall (PMOS about three times the NMOS) and to set the rest level with a resistor at the gate instead of with the device ratio. The final buffer has 20 to 30 ps edges and 52 to 53% duty at every corner.
