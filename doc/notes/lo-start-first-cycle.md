# First LO cycle at slow and cold with high supplies

The first crossing run (`make crossings`, schematic, first-landing sizes) gave a drain peak of 3.89 V at ss_cold_high (ss devices, -40 C, 0.95 V drain rail, 1.32 V driver rail, 1.8 V bias), against the 3.6 V limit, and a common-node peak of 1.48 V at ff_cold_wcs. Both peaks come from the first LO cycle after a long park. At rest the buffer gate sits at its trip point with the output at 1.5 times the gate. The first LO rise lifts the gate by about 1.05 V and the first LO fall returns it to within 0.1 V of its rest level, because the self-bias time constant (5.8 kohm with 11.6 kohm against 0.54 pF, 2.1 ns) has drained little charge in one half-period. The buffer output then crawls up over 0.6 ns and the switch stays on for two carrier periods, which builds the choke current.

Three changes were simulated with the main and duty benches at ss_cold_high, ff_cold, tt and ss_hot (schematic, one run each):

| Change | First drain peak, ss_cold_high | Mid peak, ff_cold | Duty, ss_hot | Pout, ss_hot |
|---|---|---|---|---|
| first landing (xrs 11.6 kohm, xrf 5.8 kohm) | 3.89 V | 1.42 V | 53.2% | 4.40 dBm |
| xrs 5.8 kohm (rest output at twice the gate) | 2.64 V | 1.38 V | 42.1% | 2.59 dBm |
| xrs 8.7 kohm | 3.64 V | 1.40 V | 49.7% | 3.91 dBm |
| xrf 2.9 kohm, xrs 5.8 kohm (same ratio, faster bias) | 2.57 V | 1.378 V | 52.8% | 4.31 dBm |
| xrf 2.0 kohm, xrs 4.0 kohm | 2.29 V | 1.36 V | 51.7% | 4.17 dBm |

A stronger rest offset moves the running duty down by 4 to 11% depending on the corner, because the same divider sets the gate's DC level with the LO running. A faster bias with the same ratio keeps the duty and makes the first LO fall take the gate 0.2 V under its rest level, which releases the switch after one period. The feedback resistor is now 2.9 kohm and the rest resistor 5.8 kohm. The loop margin is 89 deg or more, and the extra load on the buffer output costs 0.09 dB of output power at ss_hot.

The first peak is not monotonic in the time constant, because the overshoot depends on where the late turn-off falls in the drain ringing. At ss_cold the first start now peaks at 3.03 V (2.48 V before), still under the limit, and the driver-ripple sideband at ss_cold moved from -32.5 to -32.1 dBc. A resistive bias cannot make the first LO fall as strong as the running ones, so the margin at the first cycle stays smaller than in steady running.
