Error budget
============

paveclass converts drain-rail power into carrier power at the 50 ohm load
through a cascode switch, a choke, a series resonator and an L-match. Every
element between the rail and the load takes a share of the drain power, and
the driver's own power comes on top. The budget below is first the plan,
then the first cut as simulated.

All measured figures come from ``signoff run signoff/paveclass.toml`` on
schematics with estimated wire loads (``main``, ``ripple_driver`` and
``ripple_drain`` benches), unless a row names another run. No layout has
been drawn, so no figure is from an extracted netlist.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - Class-E load R_L
     - 49 ohm
     - the L-match loss nearly vanishes (match Q 0.14)
   * - C_E = 0.1836/(omega R_L), X = 1.152 R_L
     - 244 fF, 56.4 ohm
     - infinite-choke reference
   * - Shunt capacitor (cap_cmim)
     - 500 fF
     - best drain efficiency of the whole amplifier at tt
   * - Excess reactance in the resonator
     - 15 ohm
     - same
   * - Resonator loaded Q
     - 1.0
     - resonator loss falls with its reactance
   * - Choke
     - 5 nH (X_ch = 1.6 R_L), Q 15, 5.1 ohm
     - DC drop against RF current
   * - lv switch, hv cascode
     - 400 um, 500 um
     - 1.7 ohm and 5.1 ohm at tt

The finite-choke soft-switching conditions have no solution with the kit
stack: below its clamp the common node adds about 1 pF to the drain, and the
closest point (drain at 0.33 V at turn-on) costs half the output power. The
first cut therefore switches on with the drain near 1 V. The search and the
map behind these values are in the sizing document.

Loss budget
-----------

Shares are of the drain-rail power. The plan's figures assumed an ideal
25 ps gate drive and a resonator of loaded Q near 2.

.. list-table::
   :header-rows: 1

   * - Element
     - Plan, tt
     - Measured, tt
     - Measured, ss_hot
   * - Drain-rail power
     -
     - 12.60 mW
     - 8.79 mW
   * - Stack, total (lv, hv, common node, shunt capacitor)
     - 30 to 40%
     - 6.22 mW (49.4%)
     - 5.11 mW (58.2%)
   * - of which lv channel
     -
     - 1.39 mW (11.0%)
     - 1.15 mW (13.1%)
   * - of which hv channel
     -
     - 3.40 mW (26.9%)
     - 3.20 mW (36.4%)
   * - of which shunt-capacitor ESR
     - under 0.5%
     - 0.001 mW
     - 0.001 mW
   * - Choke, DC drop and RF
     - 12 to 16%
     - 1.25 mW (9.9%)
     - 0.69 mW (7.9%)
   * - Resonator, Q 20
     - 8 to 11%
     - 0.31 mW (2.5%)
     - 0.18 mW (2.1%)
   * - L-match, Q 20
     - 4 to 7%
     - 0.07 mW (0.5%)
     - 0.04 mW (0.5%)
   * - Carrier at the load
     - about 34%
     - 4.72 mW, 6.73 dBm (37.4%)
     - 2.75 mW, 4.40 dBm (31.3%)
   * - Driver rail (buffer, predriver, stages 1 and 2, filter)
     - 4 mW or less
     - 5.06 mW
     - 3.64 mW
   * - Total supply power
     - 25 mW or less
     - 17.67 mW
     - 12.43 mW

The stack total is exact (drain voltage times the current into the stack).
The lv and hv rows count channel current only, so about 1.4 mW at tt is
spent elsewhere in the stack: gate and junction currents of both devices and
the charge that the hard turn-on dumps through them. The stack takes half
the drain power, and the hv device alone more than a quarter. The resonator
and the L-match take far less than planned because the loaded Q is 1.0 and
R_L is close to 50 ohm. At ss_hot the hv device's share grows to 36% and
the output power misses 6 dBm by 1.6 dB.

Supply ripple
-------------

A 48.8 MHz ripple is f0/50, so two ripple periods (41 ns) put the carrier and
both sidebands on FFT bins. The post script also splits the output into its
amplitude and phase modulation, each given as the sideband it would make
alone.

Drain rail
~~~~~~~~~~

The output amplitude follows the drain rail, so 10 mV on 0.9 V was planned
at -45 dBc for each sideband.

.. list-table::
   :header-rows: 1

   * - Corner
     - Larger sideband
     - AM part
     - PM part
   * - tt
     - -42.8 dBc
     - -44.6 dBc
     - -59.3 dBc
   * - ss_hot
     - -42.5 dBc
     - -45.5 dBc
     - -59.1 dBc
   * - ss_cold
     - -42.3 dBc
     - -46.0 dBc
     - -58.1 dBc

The AM part is close to the plan. The sidebands are about 2 dB unequal, so
a small phase modulation in quadrature adds to one side.

Driver rail
~~~~~~~~~~~

A timing deviation dt gives a sideband of pi f0 dt, so -33 dBc allows
2.9 ps for 20 mV, and the plan budgets 0.10 ps/mV on the weighted timing
(0.8 of the turn-off edge and 0.2 of the turn-on edge). The edge figures
below are the in-phase part of each switch-gate edge's delay against the
rail at the chip, positive when the edge comes later with a higher rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-on edge
     - Turn-off edge
     - Weighted
     - Larger sideband
     - AM part
     - PM part
   * - tt
     - -0.059 ps/mV
     - +0.048 ps/mV
     - +0.026 ps/mV
     - -38.2 dBc
     - -47.4 dBc
     - -41.2 dBc
   * - ss_hot
     - -0.114 ps/mV
     - +0.101 ps/mV
     - +0.058 ps/mV
     - -34.1 dBc
     - -40.7 dBc
     - -38.5 dBc
   * - ss_cold
     - -0.105 ps/mV
     - +0.091 ps/mV
     - +0.052 ps/mV
     - -32.5 dBc
     - -38.9 dBc
     - -36.8 dBc

The turn-off edge moves later with the rail, as the stage-2 arrangement
intends, and the in-phase weighted timing is well inside the budget. The
phase modulation is nevertheless the larger part, because it lags the rail
by about 90 degrees: the quiet stages see the ripple through the RC filter,
which shifts it by about 75 degrees at 48.8 MHz, and an in-phase edge cannot
cancel a quadrature one. The two edges also move in opposite directions, so
the pulse width follows the rail and adds amplitude modulation. The row
misses at ss_cold by 0.5 dB and stays open.
