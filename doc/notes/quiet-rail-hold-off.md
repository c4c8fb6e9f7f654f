# Quiet-rail hold-off too weak

The hold-off PMOS that pulls stage 1's output to the raw rail while vdd_quiet lags was first 4 um wide. With the driver rail ramped to 1.32 V in 10 ns, vdd_quiet was still near 0.55 V at the end of the ramp, stage 1's NMOS won against the 4 um device, the switch gate sat between 0.7 V and the rail, and the choke current built to 60 mA before the LO drive took over (startup bench, ff_cold, schematic). Without the device the same run reached 75 mA, so it was doing little. At 24 um it holds the choke current at zero until vdd_quiet is within about 0.5 V of the raw rail, and the start-up drain peak at ff_cold fell from 2.85 V to 2.62 V. The device adds 45 fF to stage 1's output and is off in normal running, where its source-gate voltage is the quiet-rail drop. The common-node peak of 1.44 V during the ramp comes from the LO start that follows, not from the lag.

The device was later removed. Stage 1 is now split, and the half that drives the stage-2 PMOS runs on the raw rail, so it holds the switch gate low while the filtered rails lag (note "Driver-ripple sideband at ss_cold").
