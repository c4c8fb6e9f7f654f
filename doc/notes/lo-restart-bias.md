# First switch pulse after an LO park

The `main` bench stops the LO low for 3 ns and starts it again. At the first crossing run (a37529e, `signoff sim benches/crossings.toml main`, extracted core) the restart drove the drain to 4.12 V at tt_cold_wcs_d095_r108_b180, 3.88 V at tt_cold_wcs_d095_r108_b160, 3.68 V at tt_cold_wcs_d085_r108_b180 and 3.89 V at ss_cold_bcs_d095_r108_b180, against 3.6 V. Every miss has the 1.08 V driver rail at -40 C.

The coupling capacitor holds the LO's mean. While the LO runs the buffer gate averages its trip point with the LO averaging 0.6 V, and during the park the gate relaxes to its rest level with the LO at 0 V, so the capacitor must shift by 0.6 V when the LO returns. With 0.49 pF the bias time constant was 1.1 ns, and the first LO-low half-period took the gate only to 0.30 V at tt_cold_wcs_d095_r108_b180, against about -0.05 V in steady running. With the low rail at cold the buffer output then rose too slowly, the predriver output fell for about 70 ps only, stage 1 did not follow, and the switch stayed on for about 0.65 ns. The choke current built to 77 to 86 mA and its release drove the drain peak.

The first start at 2 ns has the same cause, and its peak sits close to the restart's.

## Attempts

Each attempt ran the `main` deck as signoff writes it for the crossing, with ngspice called directly on the extracted core of a37529e and the cells changed by hand. All but the first start from the predriver of note "Drive-gate header and the duty at ss" (30 um pull-up behind a 120 um header), which alone gave 4.20 V and 4.08 V at the two crossings below. Duty is from the `duty` deck run the same way.

| Attempt | Change | Drain peak, tt_cold_wcs_d095_r108_b180 | Drain peak, ss_cold_bcs_d095_r108_b180 | Other result |
|---|---|---|---|---|
| 1 | bias resistors at 0.7 times (2.0 and 4.1 kohm) | 4.07 V | 3.52 V | 2.24 dBm at ss_cold_bcs_d095_r108_b180, because the feedback resistor loads the buffer output and the duty collapses |
| 1b | bias resistors at half (1.45 and 2.9 kohm) | 3.19 V | 2.68 V | no output at ss_cold_bcs_d095_r108_b180 (-65.9 dBm) |
| 2 | buffer 1.5 times wider | 4.14 V | 3.93 V | |
| 3 | rest resistor at 1.5 times the feedback resistor | 4.12 V | 3.84 V | 0.39 dBm at ss_cold_bcs_d095_r108_b180 |
| 4 | NMOS from the buffer gate to ground, gated by the buffer output | 2.70 V | 3.98 V | the rest state latches with the output at the rail, so the loop bench finds no unity-gain crossing; this is no longer a resistive self-bias and was dropped |
| 5 | coupling capacitor 13 um (0.26 pF) | 3.24 V | 2.60 V | duty 45.0% at ss_cold_bcs_d085_r108_b160, where start-up never settles (41.5% at the end of the record) |
| 5b | coupling capacitor 15 um | 4.07 V | 3.18 V | |
| 6 | 13 um capacitor, buffer 1.5 times wider, predriver pull-down 15 um | 2.80 V | 2.44 V | kept |

The smaller capacitor is the fix at the cause. With the same bias resistors the time constant falls to about 0.65 ns by the component values, and the first LO-low half-period takes the gate well under the trip point. The lower LO swing at the gate cost 3 points of duty at ss with the 1.08 V rail and best-case passives, and the wider buffer gives that back. The buffer also lifted the duty at ss_hot to 57.6%, and a 15 um pull-down in the predriver brings the 24 ends of process, temperature, passives and driver rail (duty deck, drain rail 0.85 V, bias pin 1.6 V) to 48.2 to 53.8%, with 51.8% at tt.

| Predriver pull-down | ss_cold_bcs_d085_r108_b160 | tt_hot_bcs_d085_r108_b160 | tt | ss_hot |
|---|---|---|---|---|
| 12 um | 54.9% | | 54.3% | 57.6% |
| 14 um | 49.7% | 54.6% | 52.4% | 53.2% |
| 15 um (kept) | 48.2% | 53.8% | 51.8% | 51.8% |
| 16 um | 45.5% | 52.4% | 50.8% | 49.7% |

The same change mends the duty above 55% at tt with the 1.08 V rail. Before the drive gate the duty read 55.2% at tt_hot_bcs_d085_r108_b160 and 55.4% at tt_hot_wcs_d085_r108_b160, and with the kept sizes it reads 53.8% and 53.5%.

## Still open

The kept sizes were checked at the two crossings above before the whole run. The crossing run at 273d9ea (`make crossings CROSSING_BENCHES="main startup loop duty stack"`, extracted core) then gave 3.65 V at ss_cold_wcs_d095_r108_b180, where a37529e had read 3.36 V. There the first LO-low half-period pulls the switch gate down only to 0.75 V, so the switch stays on from 25.2 to about 25.9 ns and its release gives the peak. At a37529e the gate stayed high longer but came down in two partial steps, at 26.0 and 26.4 ns, and the drain peaked lower. The next ss crossings with the 1.08 V rail read 3.31 V (ss_cold_wcs_d085_r108_b180) and 3.26 V (ss_cold_wcs_d095_r108_b160). The row `drain_peak_ss_cold_wcs_d095_r108_b180` holds that crossing and stays open with 3.65 V as its best figure. A resistive self-bias cannot make the first LO-low half-period after a park as deep as a running one, and at ss with a 1.08 V rail at -40 C the chain needs nearly all of it.
