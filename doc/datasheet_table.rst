.. Written by doc/datasheet_table.py; do not edit by hand.
.. Run: signoff run signoff/paveclass.toml in the CI run of commit 18f25df, extracted core

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Output power (dBm)
     - 9.34
     - 6.87
     - 7.91
     - 9.85
     - 10.80
   * - Drain efficiency (%)
     - 41.4
     - 33.5
     - 40.9
     - 39.8
     - 46.9
   * - Power-added efficiency (%)
     - 28.7
     - 22.6
     - 28.4
     - 26.0
     - 32.1
   * - Drain-rail power (mW)
     - 20.8
     - 14.5
     - 15.1
     - 24.3
     - 25.7
   * - Driver-rail power (mW)
     - 8.49
     - 6.14
     - 6.10
     - 11.87
     - 11.13
   * - Bias-pin power (mW)
     - 0.006
     - 0.003
     - 0.003
     - 0.008
     - 0.008
   * - Total supply power (mW)
     - 29.3
     - 20.7
     - 21.2
     - 36.2
     - 36.8
   * - Drain at switch turn-on (V)
     - 0.80
     - 0.74
     - 0.65
     - 0.90
     - 0.84
   * - Drain peak (V)
     - 2.25
     - 1.99
     - 3.05
     - 2.33
     - 2.56
   * - Common-node peak (V)
     - 1.05
     - 1.00
     - 1.03
     - 1.16
     - 1.16
   * - Second harmonic (dBc)
     - -22.5
     - -26.4
     - -23.3
     - -21.6
     - -21.4
   * - Third harmonic (dBc)
     - -40.1
     - -36.2
     - -35.6
     - -42.8
     - -41.0
   * - Driver-rail sideband, 20 mV at 48.8 MHz (dBc)
     - -39.7
     - -37.0
     - -36.5
     - -45.0
     - -44.3
   * - Its floor, no ripple (dBc)
     - -57.5
     - -57.3
     - -55.3
     - -65.0
     - -62.8
   * - Drain-rail sideband, 10 mV at 48.8 MHz (dBc)
     - -43.9
     - -44.4
     - -44.3
     - -44.0
     - -43.9
   * - Start-up from a dead driver rail (ns)
     - 4.5
     - 10.7
     - 11.5
     - 2.0
     - 2.0
   * - Drain peak during a 10 ns rail ramp (V)
     - 2.07
     - 1.67
     - 1.85
     - 2.22
     - 2.42
   * - Common-node peak during a 10 ns rail ramp (V)
     - 1.02
     - 0.97
     - 0.98
     - 1.16
     - 1.14
   * - Driver-rail peak during a 10 ns rail ramp (V)
     - 1.22
     - 1.09
     - 1.10
     - 1.35
     - 1.35
   * - Self-bias loop phase margin (deg)
     - 85.8
     - 84.2
     - 82.9
     - 97.0
     - 92.2
   * - Stack output capacitance (fF)
     - 376.4
     - 379.6
     - 380.0
     - 373.1
     - 374.7
   * - Model output power (dBm)
     - 9.43
     - 7.06
     - 8.11
     - 9.93
     - 10.85
   * - Model less transistors, output power (dB)
     - +0.08
     - +0.19
     - +0.20
     - +0.08
     - +0.04
   * - Model less transistors, drain efficiency (points)
     - +0.35
     - +0.74
     - +0.64
     - +0.35
     - +0.06
   * - Driver jitter floor, estimate (dBc/Hz)
     - -157.7
     - -152.9
     - -155.2
     - -159.9
     - -162.5
