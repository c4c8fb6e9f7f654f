# Ramp DAC input stages and simulation time

The first `ramp_dac` gave each of its 33 inputs an inverter pair on the driver rail ahead of the hv switch, as logic inputs usually get. That put 132 thin-oxide devices and 63 thick-oxide devices into `pa`, against about 30 MOS instances in the amplifier before power control. With ngspice's OSDI models nearly all of the run time is device evaluation, so every bench that holds `pa` slowed down by about the ratio of device counts. The `main` bench at tt (schematic cells, extracted core, `rusage all` added to a scratch copy of the deck) took 213 s, of which 190 s was matrix load, against 33 s and 29 s for the same chain and core with the gate on the pin. The iteration count was the same (179000 against 173000 over 62672 time points), so the slowdown is not a convergence problem.

Each leg's hv switch is now driven straight from its input, and the off switch likewise, which removes the 132 thin-oxide devices. The same `main` run then took 94 s (82 s of matrix load). The gate node's time constants are tens of nanoseconds, so the switch edges do not matter, and the levels did not move (gate voltage at every level identical to six digits in the `ramp_dac` bench at tt). The logic that drives the legs now sees the hv switch gates as its load, largest on `leg31` (478 um of hv gate then, 1440 um since the change of the note "Lowest level at ff_cold").

The 63 thick-oxide devices that remain still make each amplifier bench about three times slower than before power control. A shared replica for the upper legs would save about 22 of them, and that was not tried.
