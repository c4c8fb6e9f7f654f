.. Written by doc/power_tables.py; do not edit by hand.
.. Runs: levels parts 0 to 3 (signoff sim signoff/paveclass.toml levels --at part=0,1,2,3) and part 4 (--at part=4) at commit adfeaaa; levels part 7, ramp_dac and full_power at commit b16f420; every corner, extracted core, pin through 10 ohm. Crossings: signoff sim benches/crossings.toml levels --at part=0,1,2,3,4 at the 32 crossings of ss_hot and ff_cold, and --at part=7 at the 16 of ff_hot, commit 1ed4e45

Output power per level (dBm)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 31
     - 9.35
     - 6.93
     - 8.04
     - 9.86
     - 10.80
   * - 30
     - 8.28
     - 5.04
     - 6.56
     - 9.04
     - 10.39
   * - 29
     - 7.42
     - 3.82
     - 5.60
     - 8.36
     - 10.04
   * - 28
     - 6.38
     - 2.59
     - 4.55
     - 7.47
     - 9.51
   * - 27
     - 5.50
     - 1.60
     - 3.66
     - 6.67
     - 8.94
   * - 26
     - 4.48
     - 0.47
     - 2.60
     - 5.69
     - 8.14
   * - 25
     - 3.30
     - -0.85
     - 1.36
     - 4.53
     - 7.10
   * - 24
     - 2.31
     - -1.91
     - 0.32
     - 3.58
     - 6.20
   * - 23
     - 1.55
     - -2.71
     - -0.45
     - 2.86
     - 5.52
   * - 22
     - 0.73
     - -3.57
     - -1.28
     - 2.08
     - 4.78
   * - 21
     - -0.19
     - -4.50
     - -2.21
     - 1.22
     - 3.95
   * - 20
     - -1.18
     - -5.50
     - -3.21
     - 0.27
     - 3.02
   * - 19
     - -2.25
     - -6.55
     - -4.27
     - -0.75
     - 2.01
   * - 18
     - -3.40
     - -7.68
     - -5.40
     - -1.86
     - 0.90
   * - 17
     - -4.64
     - -8.89
     - -6.62
     - -3.06
     - -0.32
   * - 16
     - -5.89
     - -10.09
     - -7.83
     - -4.27
     - -1.57
   * - 15
     - -6.70
     - -10.86
     - -8.61
     - -5.06
     - -2.38
   * - 14
     - -7.54
     - -11.67
     - -9.41
     - -5.89
     - -3.23
   * - 13
     - -8.47
     - -12.53
     - -10.32
     - -6.78
     - -4.19
   * - 12
     - -9.44
     - -13.43
     - -11.27
     - -7.73
     - -5.20
   * - 11
     - -10.44
     - -14.34
     - -12.22
     - -8.71
     - -6.25
   * - 10
     - -11.49
     - -15.28
     - -13.20
     - -9.74
     - -7.36
   * - 9
     - -12.56
     - -16.23
     - -14.18
     - -10.80
     - -8.51
   * - 8
     - -13.65
     - -17.17
     - -15.15
     - -11.90
     - -9.70
   * - 7
     - -14.75
     - -18.11
     - -16.11
     - -13.05
     - -10.93
   * - 6
     - -15.89
     - -19.08
     - -17.07
     - -14.24
     - -12.19
   * - 5
     - -16.96
     - -20.00
     - -17.93
     - -15.43
     - -13.36
   * - 4
     - -18.01
     - -20.87
     - -18.74
     - -16.64
     - -14.52
   * - 3
     - -18.97
     - -21.66
     - -19.44
     - -17.81
     - -15.62
   * - 2
     - -19.82
     - -22.33
     - -20.05
     - -18.94
     - -16.64
   * - 1
     - -21.00
     - -23.23
     - -20.84
     - -20.64
     - -18.14
   * - 0
     - -22.42
     - -24.50
     - -21.83
     - -22.88
     - -20.03

Steps and level 0
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Smallest step (dB, levels)
     - 0.76 (23 to 24)
     - 0.67 (2 to 3)
     - 0.60 (2 to 3)
     - 0.68 (29 to 30)
     - 0.36 (29 to 30)
   * - Largest step against its bound (dB of dB, levels)
     - 1.25 of 2 (16 to 17)
     - 1.89 of 2 (30 to 31)
     - 1.48 of 2 (30 to 31)
     - 2.24 of 3 (0 to 1)
     - 1.90 of 3 (0 to 1)
   * - Level 0 (dBm)
     - -22.42
     - -24.50
     - -21.83
     - -22.88
     - -20.03
   * - Gate at level 0 (V)
     - 0.631
     - 0.643
     - 0.729
     - 0.534
     - 0.615
   * - Gate at level 30 (V)
     - 1.401
     - 1.360
     - 1.349
     - 1.455
     - 1.433

Gate time constants (ns)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps down
     - Steps up
     - Into the off state
     - Off state to level 0
     - Longest (tau_max_ns)
   * - tt
     - 7.3 to 75.0
     - 9.6 to 106.0
     - 16.2
     - 25.0
     - 106.0
   * - ss_hot
     - 10.6 to 94.1
     - 13.7 to 128.0
     - 51.9
     - 27.3
     - 128.0
   * - ss_cold
     - 8.8 to 88.0
     - 11.2 to 125.9
     - 59.1
     - 35.4
     - 125.9
   * - ff_hot
     - 6.2 to 63.1
     - 8.3 to 87.9
     - 8.4
     - 15.7
     - 87.9
   * - ff_cold
     - 5.0 to 58.7
     - 6.7 to 86.3
     - 6.6
     - 19.5
     - 86.3

Static current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Full power, every leg off, pin (uA)
     - 6.9e-05
     - 0.0007
     - 3.1e-07
     - 0.017
     - 1.8e-06
   * - Levels 0 to 30, largest, pin (mA)
     - 0.54
     - 0.43
     - 0.40
     - 0.70
     - 0.66
   * - Off switch closed, every leg on, pin (mA)
     - 0.80
     - 0.62
     - 0.65
     - 0.93
     - 0.97
   * - Levels 0 to 30, driver rail over full power (uA)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Idle, pin (uA)
     - 0.17
     - 0.096
     - 0.074
     - 0.24
     - 0.29
   * - Idle, drain rail (uA)
     - 0.025
     - 0.03
     - 1.6
     - 1.4
     - 0.013
   * - Idle, output (dBm)
     - -114
     - -121
     - -129
     - -109
     - -113

Full power against the amplifier without power control
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power (dBm)
     - Difference (dB)
     - Drain efficiency (%)
     - Difference (points)
     - PAE difference (points)
     - Supply difference (mW)
     - Drain peak difference (mV)
     - Common-node peak difference (mV)
     - Gate ripple (mV)
     - Ripple ratio
   * - tt
     - 9.34
     - -0.0020
     - 41.4
     - -0.005
     - +0.003
     - -0.017
     - -0.6
     - -0.0
     - 29.3
     - 0.990
   * - ss_hot
     - 6.87
     - -0.0040
     - 33.5
     - -0.015
     - -0.007
     - -0.013
     - -1.8
     - -0.0
     - 19.2
     - 0.991
   * - ss_cold
     - 7.91
     - -0.0022
     - 40.9
     - -0.011
     - -0.002
     - -0.010
     - -2.4
     - -0.0
     - 20.4
     - 0.992
   * - ff_hot
     - 9.85
     - -0.0016
     - 39.8
     - +0.002
     - +0.006
     - -0.022
     - -0.2
     - -2.8
     - 39.4
     - 0.989
   * - ff_cold
     - 10.80
     - -0.0002
     - 46.9
     - +0.009
     - +0.015
     - -0.019
     - +0.0
     - -2.4
     - 41.3
     - 0.990

Levels at crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Level 0 (dBm)
     - Smallest step (dB, from level)
     - Largest step (dB of dB, from level)
     - Level 31 (dBm)
     - Drain peak (V)
     - Common-node peak (V)
   * - ff_cold_bcs_d085_r108_b160
     - -21.80
     - 0.61 (29)
     - 1.23 of 2 (16)
     - 9.37
     - 2.21
     - 1.00
   * - ff_cold_bcs_d085_r108_b180
     - -21.50
     - 0.28 (30)
     - 2.01 of 3 (0)
     - 9.42
     - 2.22
     - 1.15
   * - ff_cold_bcs_d085_r132_b160
     - -20.43
     - 0.59 (29)
     - 1.23 of 2 (16)
     - 9.69
     - 2.26
     - 1.01
   * - ff_cold_bcs_d085_r132_b180
     - -20.11
     - 0.28 (29)
     - 1.24 of 2 (16)
     - 9.75
     - 2.27
     - 1.16
   * - ff_cold_bcs_d095_r108_b160
     - -21.73
     - 0.74 (23)
     - 1.22 of 2 (16)
     - 10.35
     - 2.49
     - 1.11
   * - ff_cold_bcs_d095_r108_b180
     - -21.42
     - 0.38 (29)
     - 2.09 of 3 (0)
     - 10.47
     - 2.51
     - 1.14
   * - ff_cold_bcs_d095_r132_b160
     - -20.36
     - 0.74 (23)
     - 1.22 of 2 (16)
     - 10.69
     - 2.54
     - 1.12
   * - ff_cold_bcs_d095_r132_b180
     - -20.04
     - 0.36 (29)
     - 1.90 of 3 (0)
     - 10.80
     - 2.56
     - 1.15
   * - ff_cold_wcs_d085_r108_b160
     - -21.79
     - 0.59 (29)
     - 1.29 of 2 (16)
     - 9.30
     - 2.32
     - 1.00
   * - ff_cold_wcs_d085_r108_b180
     - -21.52
     - 0.25 (30)
     - 1.30 of 2 (8)
     - 9.33
     - 2.39
     - 1.15
   * - ff_cold_wcs_d085_r132_b160
     - -20.45
     - 0.57 (29)
     - 1.29 of 2 (16)
     - 9.62
     - 2.30
     - 1.01
   * - ff_cold_wcs_d085_r132_b180
     - -20.16
     - 0.26 (30)
     - 1.31 of 2 (16)
     - 9.67
     - 2.35
     - 1.17
   * - ff_cold_wcs_d095_r108_b160
     - -21.73
     - 0.75 (29)
     - 1.29 of 2 (16)
     - 10.28
     - 2.58
     - 1.11
   * - ff_cold_wcs_d095_r108_b180
     - -21.45
     - 0.36 (29)
     - 1.30 of 2 (16)
     - 10.39
     - 2.65
     - 1.15
   * - ff_cold_wcs_d095_r132_b160
     - -20.38
     - 0.73 (2)
     - 1.29 of 2 (16)
     - 10.61
     - 2.56
     - 1.12
   * - ff_cold_wcs_d095_r132_b180
     - -20.09
     - 0.34 (29)
     - 1.31 of 2 (16)
     - 10.72
     - 2.61
     - 1.16
   * - ss_hot_bcs_d085_r108_b160
     - -24.46
     - 0.72 (15)
     - 1.94 of 2 (30)
     - 6.76
     - 1.81
     - 1.00
   * - ss_hot_bcs_d085_r108_b180
     - -24.16
     - 0.70 (23)
     - 1.91 of 3 (0)
     - 7.36
     - 1.91
     - 1.03
   * - ss_hot_bcs_d085_r132_b160
     - -23.17
     - 0.64 (2)
     - 2.17 of 2 (30)
     - 7.69
     - 1.88
     - 1.01
   * - ss_hot_bcs_d085_r132_b180
     - -22.89
     - 0.74 (23)
     - 1.19 of 2 (16)
     - 8.30
     - 1.97
     - 1.05
   * - ss_hot_bcs_d095_r108_b160
     - -24.41
     - 0.72 (15)
     - 2.24 of 2 (30)
     - 7.50
     - 1.99
     - 1.10
   * - ss_hot_bcs_d095_r108_b180
     - -24.11
     - 0.72 (23)
     - 1.35 of 2 (30)
     - 8.26
     - 2.13
     - 1.10
   * - ss_hot_bcs_d095_r132_b160
     - -23.12
     - 0.66 (2)
     - 2.56 of 2 (30)
     - 8.48
     - 2.09
     - 1.11
   * - ss_hot_bcs_d095_r132_b180
     - -22.84
     - 0.76 (23)
     - 1.46 of 2 (30)
     - 9.25
     - 2.21
     - 1.11
   * - ss_hot_wcs_d085_r108_b160
     - -24.50
     - 0.67 (2)
     - 1.89 of 2 (30)
     - 6.93
     - 1.94
     - 1.00
   * - ss_hot_wcs_d085_r108_b180
     - -24.22
     - 0.74 (23)
     - 1.22 of 2 (16)
     - 7.47
     - 2.14
     - 1.03
   * - ss_hot_wcs_d085_r132_b160
     - -23.17
     - 0.53 (2)
     - 2.07 of 2 (30)
     - 7.67
     - 1.90
     - 1.01
   * - ss_hot_wcs_d085_r132_b180
     - -22.88
     - 0.75 (2)
     - 1.26 of 2 (16)
     - 8.24
     - 2.03
     - 1.04
   * - ss_hot_wcs_d095_r108_b160
     - -24.46
     - 0.70 (2)
     - 2.20 of 2 (30)
     - 7.71
     - 2.09
     - 1.10
   * - ss_hot_wcs_d095_r108_b180
     - -24.18
     - 0.77 (23)
     - 1.28 of 2 (30)
     - 8.40
     - 2.34
     - 1.09
   * - ss_hot_wcs_d095_r132_b160
     - -23.12
     - 0.55 (2)
     - 2.44 of 2 (30)
     - 8.48
     - 2.10
     - 1.11
   * - ss_hot_wcs_d095_r132_b180
     - -22.83
     - 0.77 (2)
     - 1.38 of 2 (30)
     - 9.20
     - 2.25
     - 1.11

.. list-table::
   :header-rows: 1

   * - Crossing
     - Idle drain (uA)
     - Idle pin (uA)
     - Idle output (dBm)
   * - ff_hot_bcs_d085_r108_b160
     - 1.2
     - 0.21
     - -108
   * - ff_hot_bcs_d085_r108_b180
     - 1.2
     - 0.19
     - -104
   * - ff_hot_bcs_d085_r132_b160
     - 1.2
     - 0.22
     - -111
   * - ff_hot_bcs_d085_r132_b180
     - 1.2
     - 0.2
     - -108
   * - ff_hot_bcs_d095_r108_b160
     - 1.3
     - 0.24
     - -119
   * - ff_hot_bcs_d095_r108_b180
     - 1.3
     - 0.23
     - -106
   * - ff_hot_bcs_d095_r132_b160
     - 1.3
     - 0.24
     - -123
   * - ff_hot_bcs_d095_r132_b180
     - 1.4
     - 0.24
     - -109
   * - ff_hot_wcs_d085_r108_b160
     - 1.2
     - 0.097
     - -108
   * - ff_hot_wcs_d085_r108_b180
     - 1.2
     - 0.086
     - -104
   * - ff_hot_wcs_d085_r132_b160
     - 1.2
     - 0.1
     - -111
   * - ff_hot_wcs_d085_r132_b180
     - 1.2
     - 0.09
     - -108
   * - ff_hot_wcs_d095_r108_b160
     - 1.3
     - 0.11
     - -119
   * - ff_hot_wcs_d095_r108_b180
     - 1.3
     - 0.11
     - -105
   * - ff_hot_wcs_d095_r132_b160
     - 1.3
     - 0.11
     - -123
   * - ff_hot_wcs_d095_r132_b180
     - 1.3
     - 0.11
     - -109

