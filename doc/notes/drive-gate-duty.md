# Drive gate cut the duty at ss

The drive gate put a 96 um header PMOS in series with the predriver's 24 um pull-up. At tt this moved the `main` figures by 0.15 dB, but at the slow corners the slower rising edge of the predriver reached the switch gate as a shorter on-time. With every leg of the ramp DAC off, the `full_power` bench gave 5.81 dBm and 32.4% at ss_hot and 6.22 dBm at ss_cold (extracted core, commit 2444239), against 7.06 dBm and 8.35 dBm before the gate. The amplifier without power control in the same runs gave the same figures, so the DAC was not the cause. The 6 dBm output-power row failed at ss_hot.

A scratch deck ran three copies of the amplifier without the DAC in one transient at ss_cold, ss_hot and tt, each with its own rails and load, and read output power and the switch gate's time above half swing from 12 ns for 24 periods:

| Predriver | tt | ss_hot | ss_cold |
|---|---|---|---|
| no gate, 24 um pull-up | 9.42 dBm, 52.9% | 7.06 dBm, 53.9% | 8.35 dBm, 53.3% |
| 96 um header, 24 um pull-up (as built) | | 5.81 dBm, 44.7% | |
| 96 um header, 32 um pull-up | | | 8.25 dBm, 52.3% |
| 192 um header, 28 um pull-up | 9.44 dBm, 53.3% | 7.12 dBm, 54.8% | 8.39 dBm, 53.7% |
| 192 um header, 27 um pull-up (fix) | 9.42 dBm, 52.9% | 7.02 dBm, 53.4% | |

The header is now 192 um and the pull-up 27 um, which in series are as strong as the lone 24 um pull-up. The time above half swing is a coarser measure than the duty bench's, so the duty row itself comes from the `duty` bench.

## Later

The predriver that stands is a 30 um pull-up behind a 120 um header, with a 15 um pull-down, sized together with the LO buffer for the restart after an LO park (notes "Drive-gate header and the duty at ss" and "First switch pulse after an LO park"). The 192 um and 27 um sizes above were not kept. The `full_power` rows hold the amplifier at every corner on the predriver that stands.
