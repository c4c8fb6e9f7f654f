# Driver-ripple sideband at ss_cold

With stage 1 and the input stages all on `vdd_quiet`, the driver-ripple sideband was -32.5 dBc at ss_cold, 0.5 dB over the limit, and -38.3 dBc at tt (ripple_driver bench, schematic). Splitting the output into AM and PM showed a phase deviation of 0.029 rad at ss_cold, lagging the rail ripple by about 90 degrees, and an AM index of 0.023 in phase with it. The stage-2 turn-off edge moved in phase with the raw rail (+0.09 ps/mV) as planned, but the residual ripple on the quiet stages had passed the RC filter, which shifts it by about 75 degrees at 48.8 MHz. The two can only cancel in phase, so the quadrature part of the quiet stages' timing was left over. Resizing stage 2 (100 to 130 um NMOS, 160 to 240 um PMOS) moved the sideband by less than 0.5 dB.

## Fix

Stage 1 is split into two inverters. The one that drives the stage-2 PMOS (`xs1pp`, `xs1pn`) runs on the raw rail, so its timing moves in phase with stage 2, and it also holds the PMOS off while the filtered rails lag at power-up, which replaces the former hold-off device. The one that drives the stage-2 NMOS (`xs1np`, `xs1nn`) stays on `vdd_quiet`. The LO buffer and the predriver run on `vdd_input`, which a second RC section filters from `vdd_quiet`, so their residual ripple is smaller as well.

The two sections share the 64000 um2 of MOS gate that the single section had, so the decoupling still fits under the MIM capacitors. A first cut with a 32 ohm second resistor dropped `vdd_input` by 43 mV at ss_cold, and with stage 1 scaled for the wider stage 2 the switch-gate duty followed the lagging input rail so long that start-up took 56.3 ns at ss_cold. Equal 16 ohm resistors and a lighter stage 1 fixed it.

| Element | Value | Gate area |
|---|---|---|
| `xrq` | 16 ohm | |
| `xcq` | 513 pF | 40000 um2 |
| `xrq2` | 16 ohm | |
| `xcq2` | 308 pF | 24000 um2 |

The time constants of the ladder are 15.5 ns and 2.6 ns at typical values. In an AC run at ss_cold, `vdd_quiet` is 10.7 dB down at 48.8 MHz and `vdd_input` 16.1 dB down from the raw rail. Note that the slow time constant is longer than the 12 ns of settling before the ripple bench's window, so part of the input-rail start transient falls inside the window.

## Results

All figures are from the schematic with stage 2 at 300/150 um (signoff sim, `--schematic`).

| Bench | Corner | Figure | Value | Limit |
|---|---|---|---|---|
| ripple_driver | tt | sideband_dbc | -40.3 dBc | -33 dBc |
| ripple_driver | ss_hot | sideband_dbc | -37.3 dBc | -33 dBc |
| ripple_driver | ss_cold | sideband_dbc | -35.5 dBc | -33 dBc |
| ripple_driver | ff_hot | sideband_dbc | -45.3 dBc | -33 dBc |
| ripple_driver | ff_cold | sideband_dbc | -44.9 dBc | -33 dBc |
| startup | ss_cold | settle_ns | 43.6 ns | 50 ns |
| startup | ff_cold | settle_ns | 14.1 ns | 50 ns |
| duty | tt, 16 samples | duty_pct | 50.5 to 53.1% | 45 to 55% |

At ss_cold the turn-on edge moves by +0.063 ps/mV and the turn-off edge by +0.013 ps/mV, and the AM sideband is -51.1 dBc, so the sideband is now almost all PM from the turn-on edge.
