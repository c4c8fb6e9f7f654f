# Start-up with best-case passives at ss

At the crossings of the ranges, start-up from a dead driver rail took 53.1 ns at ss_hot_bcs and 53.5 ns at ss_cold_bcs against the 50 ns row (`make crossings`, extracted core), while the five corners took at most 46.9 ns (ss_cold). The switch gate did not swing at all until `vdd_input` came within about 0.1 V of the raw rail, about 40 ns into the run at ss_cold_bcs. The predriver runs on `vdd_input` and drives `xs1pp`, which sits on the raw rail, so while the input rail lags that device stays partly on and holds `xs2p` off. The duty then climbed to 45% only as the input rail settled, at about 0.4% per mV, with the 15.5 ns mode of the two filter sections.

The two direct fixes collide with other rows. A faster filter lets more driver-rail ripple through, and the driver-rail sideband at ss_cold_bcs is -33.8 dBc against -33 dBc. A higher steady duty at ss moves tt towards the 55% edge of the duty row, where the highest of 16 mismatch samples reads 54.0%.

## Fix

The decoupling cell shorts both filter resistors while the driver rail comes up. An RC timer on the raw rail (29 kohm, 1 pF) drives two inverters, and their output holds the gates of two PMOS devices from the raw rail to `vdd_quiet` and `vdd_input` low until the timer crosses the first inverter's trip. After that the bypass gates sit at the raw rail with Vgs = 0 and the filter works as before. The operating point already has the timer at the rail, so the ripple, duty, loop and main benches see the filter unchanged.

Attempts 1 to 3 ran the startup deck that signoff wrote for the extracted core, with the cell changed and ngspice called directly. The kept design was then run with `signoff sim benches/crossings.toml startup` at the five corners and six crossings.

| Attempt | Bypass (quiet, input) | Timer | Result |
|---|---|---|---|
| 1 | 1200 um, 800 um | 20 ns | settles in 3.0 ns at ss_cold_bcs and 24.3 ns at ss_hot, but the raw rail rings to 1.43 to 1.45 V at the 1.32 V corners (1.35 V without the bypass), because the 1 nH lead now charges 821 pF with little loss |
| 2 | 300 um, 180 um | 20 ns | the rail peak stays at 1.35 V, but at ss_hot_bcs the timer lets go at 19 ns before the weaker bypass has charged the rails, and start-up takes 33.3 ns |
| 3 | 300 um only on `vdd_quiet` | 30 ns | 41.1 ns at ss_hot_bcs, as `vdd_input` then lags through its own section |
| 4 | 300 um, 180 um | 30 ns | kept: 2.0 to 29.6 ns over the five corners and six crossings, raw-rail peak at most 1.349 V (`driver_rail_peak`) |

The settle figure now takes the run of good cycles that lasts to the end of the record. With the bypass the duty can rise above its steady value while the rails sit at the raw level, and an earlier run of ten good cycles that later leaves the window is no longer counted. At ss_hot, where the worst-case passives give the largest filter drop, the duty reaches 55.0% while bypassed, and the settle time is 29.6 ns against 10.7 ns by the first-run count.

Start-up is not faster in two cases that the benches do not run, and it is no slower than before in either (ss_hot, scratch runs). With a 50 ns ramp the drive settles 7.6 ns after the rail reaches 90%, against 34.8 ns without the bypass. After a 10 ns dropout to 0 V the timer does not re-arm, and the drive settles 41.4 ns after the rail returns, against 39.4 ns without the bypass.
