Switch and load sizing
======================

The output switch is a cascode of two IHP SG13G2 NMOS devices. An
``sg13_lv_nmos`` (l = 0.13 um) is driven from 0 V to the driver rail, and an
``sg13_hv_nmos`` common-gate device (l = 0.45 um) above it has its gate on the
static cascode bias pin. The hv drain is the Class-E node ``drain``. It
carries a ``cap_cmim`` shunt capacitor to ground and the lumped load of
``cells/load_network.sp``, which contains the drain choke (``lch``, Q 15),
the series resonator (loaded Q ``ql``, element Q 20) with the excess reactance
``xe`` and an L-match (Q 20) from ``rl`` to the 50 ohm load.

The infinite-choke Class-E values for a load ``rl`` at the carrier
(omega = 2 pi x 2.44 GHz) are used as the reference for the shunt capacitance
and the excess reactance:

* C_E = 0.1836 / (omega rl)
* X = 1.152 rl

Both devices use one finger per 5 um of width. The shunt capacitor is a
square cmim sized at the ``cap_typ`` density (1.5 fF/um2 plus 40 aF/um of
edge) and keeps its geometry at every corner.

Exploration map
---------------

``sizing/classe_map.py`` runs a stack-only testbench per grid point: the two
devices, the cmim and the load network, with a 0.90 V or 0.85 V drain rail
and no predriver. The gate is driven by an ideal trapezoid source from 0 V to
the driver rail through 1 ohm, with 25 ps (10-90 %) edges and the duty cycle
taken at half the rail. This source is a bench source used only for the
exploration, so every result in this document is from a schematic-level
simulation (stack only, ideal drive) and does not include the driver.

The map was run once per corner with 3 jobs:

.. code-block:: sh

   python3 sizing/classe_map.py --corner tt --out build/sizing/map_tt.csv
   python3 sizing/classe_map.py --corner ss_hot --out build/sizing/map_ss_hot.csv

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS models
     - Capacitor models
     - Temperature
     - Drain rail
     - Driver rail
     - Cascode bias
   * - tt
     - ``mos_tt``
     - ``cap_typ``
     - 27 C
     - 0.90 V
     - 1.20 V
     - 1.70 V
   * - ss_hot
     - ``mos_ss``
     - ``cap_wcs``
     - 85 C
     - 0.85 V
     - 1.08 V
     - 1.60 V

The grid has 324 points: ``rl`` of 30, 40 and 49 ohm, ``ql`` of 1.0 and
2.0, ``lch`` of 3.5, 5 and 8 nH, lv widths of 200 and 400 um, hv widths of
300, 500 and 800 um and duty cycles of 0.45, 0.50 and 0.55. At each point
four runs are made with ``cx`` at 0.5 and 1.0 x C_E and ``xe`` at 0.3 and
1.0 x X. The run with the highest drain efficiency among those of 6 dBm or
more is kept, or the most efficient run when none reaches 6 dBm (column
``pick``). Every run is a 20 ns transient (gear, reltol 1e-4, 0.5 ps maximum
step). The figures are taken over the last 20 carrier periods:

* output power from the carrier amplitude A of ``v(out)``, P = A^2 / 100 W
* drain efficiency, P over the mean drain-rail power
* peaks of ``v(drain)`` and of the common node ``v(mid)``
* ``von``, the drain voltage when the gate rises through half the driver
  rail, averaged over the window

The 1296 runs took 861 s at tt and 881 s at ss_hot. No run failed at either
corner, so the status column reads ``ok`` for all 324 points of both maps.

.. list-table:: Selected map points (``sizing/classe_map.py``, schematic level, stack only, ideal drive)
   :header-rows: 1

   * - Corner
     - Selection
     - rl (ohm)
     - ql
     - lch (nH)
     - lv / hv (um)
     - Duty
     - cx (fF)
     - xe (ohm)
     - Pout (dBm)
     - Drain eff. (%)
     - Peak drain (V)
     - Peak mid (V)
     - von (V)
   * - tt
     - best efficiency at 6 dBm
     - 49
     - 1.0
     - 8
     - 400 / 500
     - 0.50
     - 244
     - 16.9
     - 6.29
     - 35.8
     - 1.65
     - 1.10
     - 1.10
   * - tt
     - second
     - 49
     - 1.0
     - 8
     - 400 / 500
     - 0.55
     - 244
     - 16.9
     - 6.78
     - 35.5
     - 1.74
     - 1.09
     - 1.17
   * - tt
     - highest power
     - 30
     - 1.0
     - 3.5
     - 400 / 800
     - 0.55
     - 399
     - 10.4
     - 7.66
     - 28.9
     - 1.74
     - 1.37
     - 0.96
   * - ss_hot
     - best efficiency
     - 49
     - 1.0
     - 8
     - 400 / 500
     - 0.50
     - 244
     - 56.5
     - 3.96
     - 31.5
     - 1.93
     - 0.94
     - 0.62
   * - ss_hot
     - highest power
     - 49
     - 1.0
     - 5
     - 400 / 800
     - 0.55
     - 244
     - 16.9
     - 5.44
     - 29.3
     - 1.55
     - 1.05
     - 1.08
   * - ss_hot
     - tt best point
     - 49
     - 1.0
     - 8
     - 400 / 500
     - 0.50
     - 244
     - 16.9
     - 4.30
     - 31.1
     - 1.47
     - 0.96
     - 0.99

At tt, 97 of the 324 points reach 6 dBm and 50 of them also reach 30 %
drain efficiency. At ss_hot no point reaches 6 dBm. The larger shunt
capacitor (1.0 x C_E) was kept at 299 points at tt and 317 at ss_hot, and
the lower excess reactance (0.3 x X) at 236 and 204. The inner search never
goes above C_E, so the region near 400 to 500 fF at ``rl`` of 45 to 49 ohm
is not covered by this map. The highest drain voltage of any run is 3.26 V
at tt and 2.48 V at ss_hot, and the highest common-node voltage is 1.65 V
(tt).

.. figure:: figures/classe_map.png

   Output power against drain efficiency at tt and ss_hot, one marker per
   grid point, with the 6 dBm and 30 % limits dashed
   (``sizing/classe_map.py`` then ``sizing/plot_map.py``, schematic level,
   stack only, ideal drive).

Soft switching
--------------

``sizing/soft_switching.py`` solves for the shunt capacitor ``cx`` and the
excess reactance ``xe`` that put the drain at zero volts with zero slope
when the gate rises through half the driver rail, with the finite choke and
the kit devices in place. It uses the testbench and the ideal drive of the
map, starts from C_E and X, and takes at most 10 damped Newton steps. A
residual (``von`` and the drain slope divided by omega, both in volts) below
0.05 V counts as soft switching. It also reports the small-signal drain
capacitance of the switch with the gate low. With ``--ron-small`` the stack
is replaced by one ``sg13_lv_nmos`` 4000 um wide with its drain on
``drain``, a switch of about 0.2 ohm. Its drain swings to about 3 V, above
the rating of the lv device, so these runs only check the method.

All runs are at tt with ``ql`` 1.0, ``lch`` 5 nH and duty 0.5:

.. code-block:: sh

   python3 sizing/soft_switching.py --corner tt
   python3 sizing/soft_switching.py --corner tt --ron-small
   python3 sizing/soft_switching.py --corner tt --ron-small --rl 4

.. list-table:: Soft-switching search (``sizing/soft_switching.py``, tt, schematic level, stack only, ideal drive)
   :header-rows: 1

   * - Switch
     - rl (ohm)
     - Point
     - cx (fF)
     - xe (ohm)
     - Pout (dBm)
     - Drain eff. (%)
     - von (V)
     - Slope / omega (V)
   * - lv 400 um, hv 500 um
     - 49
     - C_E, X
     - 244.4
     - 56.4
     - 5.78
     - 31.7
     - 0.631
     - -0.064
   * - lv 400 um, hv 500 um
     - 49
     - closest
     - 252.0
     - 143.9
     - 1.60
     - 18.8
     - 0.337
     - -0.106
   * - lv 4000 um
     - 49
     - C_E, X
     - 244.4
     - 56.4
     - 7.51
     - 23.7
     - 2.370
     - -4.600
   * - lv 4000 um
     - 49
     - minimum von
     - 238.7
     - 16.9
     - 10.10
     - 35.5
     - 2.221
     - -4.207
   * - lv 4000 um
     - 4
     - C_E, X
     - 2993.9
     - 4.6
     - 13.45
     - 37.6
     - 0.861
     - -1.085
   * - lv 4000 um
     - 4
     - closest
     - 255.4
     - 10.6
     - 12.25
     - 45.2
     - 0.061
     - 0.029

.. list-table:: Switch drain capacitance, gate low (``sizing/soft_switching.py``, tt)
   :header-rows: 1

   * - Switch
     - At 0.2 V (fF)
     - At 0.9 V (fF)
     - At 1.8 V (fF)
   * - lv 400 um, hv 500 um
     - 1082
     - 366
     - 190
   * - lv 4000 um
     - 2393
     - 2064
     - 1769

None of the three searches met the 0.05 V residual. With the kit stack the
drain does not come below about 0.33 V before turn-on, and it gets there only
at an excess reactance near 140 ohm, where the resonator loss brings the
drain efficiency down to 19 %. The cause is the common node. At 1.8 V the
stack presents only 190 fF to the drain, but near 0 V the hv device
conducts and the drain also sees the common node, so the capacitance rises
to about 1.1 pF and the charge of the common node holds the drain up until
the lv device turns on. The 4000 um switch
at ``rl`` 49 ohm has no solution with ``cx`` >= 0, because its own drain
capacitance is seven to ten times C_E. At ``rl`` 4 ohm, where C_E is larger
than that capacitance, the same search brings the drain to 0.06 V with
a slope near zero. The finite-choke solution therefore reaches near-zero ``von``
when the switch is close to ideal, and the ``von`` of about 1 V in the
stack maps is set by the cascode and not by the load tuning. The stack is
best tuned for efficiency at a low excess reactance (0.3 x X) and about
1 V at turn-on rather than for zero-voltage switching. The solver was not
run at ss_hot.

First cut
---------

The map keeps the shunt capacitor at or under C_E, and its best points
missed the hand search that preceded it. That search ran the same stack-only
testbench by hand at tt over ``rl`` of 45 to 49 ohm, ``ql`` of 0.8 to 2.0,
``cx`` of 0.2 to 0.5 pF and ``xe`` of 15 to 55 ohm, and found 6.9 to
7.0 dBm at 37 to 38% with ``rl`` 49 ohm, ``ql`` 1.0, ``lch`` 5 nH,
``cx`` 500 fF and ``xe`` 15 ohm (lv 400 um, hv 500 um, duty 0.5). That point
was taken for the first cut and checked on the whole amplifier, where the
real driver gives 6.73 dBm and 37.4% at tt and 4.40 dBm and 31.3% at ss_hot
(``main`` bench, schematic). With ``cx`` 54 fF (C_E less the stack's 190 fF
above its clamp) the whole amplifier gave 5.90 dBm at ``xe`` 15 ohm and
6.66 dBm at 39.0% at ``xe`` -20 ohm, a resonator that is capacitive at the
carrier. Neither was adopted: the first loses output power, and the second
is no longer a Class-E load.

The stack's drain capacitance above the clamp (190 fF at tt) stays below
C_E (244 fF) at ``rl`` 49 ohm, as the specification asks. It has been
computed at tt only.
