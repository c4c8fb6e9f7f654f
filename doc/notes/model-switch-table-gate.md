# Model bench: switch table refused at cold and hot corners

The model bench builds its switch table from a DC sweep in which the core's driver-rail port sets the switch gate, and it first checked that the gate followed that port within 5 mV at every point. The first runs (`signoff sim signoff/paveclass.toml model`, extracted core) stopped at ss_cold (gate 75 mV off the port) and ff_cold (19 mV), and `make model-sweeps` stopped at tt 56 C and 85 C.

Cause: with the port under 0.25 V, stage 2 no longer holds the gate, and leakage through the stage-2 devices lifts it off the port. The switch is off there, so the table was right, but the check failed the bench. A first fix, which ignored those rows and let the switch carry at most 1 uA in them, still refused ff_cold and the hot points, whose subthreshold leakage at 3.4 V on the drain is real (4 to 38 uA).

Fix: the gate must follow the port wherever the port is at 0.25 V or more. Where the gate leaves the port, the switch may carry at most 1e-4 of the table's largest current. Every corner and every sweep point then passed, with unchanged figures where the old check had passed.
