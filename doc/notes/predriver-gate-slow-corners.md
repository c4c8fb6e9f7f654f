# Predriver drive gate at the slow corners

After the predriver gained its drive gate (commit 5583e20), the ripple benches at ss read far below the earlier figures. At ss_cold the driver-rail sideband rose from -36.6 to -25.9 dBc with a carrier of 4.19 dBm, and at ss_hot the carrier was 5.02 dBm (extracted core, `signoff sim signoff/paveclass.toml ripple_driver ripple_drain --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` at commit 8ec242e). The model bench's whole-amplifier run gives 5.81 dBm at ss_hot against the 6 dBm of row `pout`, and the switch-gate duty of its driver run is 50.5% at tt, 46.0% at ss_hot and 45.1% at ss_cold.

To separate the gate from the rest, the ripple_driver deck that signoff wrote for ss_cold was run again with ngspice directly, with the predriver of commit a0d0db1 (no header, clamp or input stage) in its netlist.

| Deck | Carrier | Driver-rail sideband | Floor |
|---|---|---|---|
| ss_cold, predriver with drive gate | 4.19 dBm | -25.9 dBc | -40.5 dBc |
| ss_cold, predriver without it | 8.20 dBm | -35.4 dBc | -56.0 dBc |
| ss_cold_bcs crossing, without it | 7.40 dBm | -33.0 dBc | -56.4 dBc |

## Cause

The loss follows the drive gate. The header pmos sits in series with the pull-up `xpp`, whose source is now below its well at `vdd_input`, so the predriver's rising edge is weaker and later. At ss the lower duty follows, and the output and its sensitivity to the rail with it. The mechanism was not traced edge by edge.

## Fix

Not made here, because the predriver belongs to the power-control part. Its rows at ss (`pout`, `drain_efficiency` and `driver_ripple`) and `driver_duty` should be read again once the gate is reworked, for example with `xpp`'s well on the header node or a wider header.
