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

.. list-table:: Chosen point (``cells/pa_core.sp``, ``cells/load_network.sp``)
   :header-rows: 1

   * - Element
     - Value
   * - lv switch
     - 600 um, 120 fingers
   * - hv cascode
     - 800 um as 80 instances of 10 um with 2 fingers
   * - Shunt capacitor
     - 20 um x 20 um cmim, 603 fF at ``cap_typ``
   * - ``rl``
     - 26 ohm (C_E 460.6 fF, X 29.95 ohm)
   * - ``lch``
     - 4 nH (61 ohm at the carrier, 2.36 ``rl``)
   * - ``ql``
     - 1.0
   * - ``xe``
     - 15 ohm (0.58 ``rl``)

The hv device is written as eighty 10 um devices (``m=80`` on the kit's
model) because the kit's hv model carries its own gate resistance in every
instance, and the layout draws it the same way.

Sizing rule
-----------

The infinite-choke Class-E values for a load ``rl`` at the carrier
(omega = 2 pi x 2.44 GHz) are the reference for the shunt capacitance and the
excess reactance:

* C_E = 0.1836 / (omega rl)
* X = 1.152 rl

The specification places a shunt capacitor of C_E less the stack's own output
capacitance and asks for an ``rl`` at which that capacitance stays below C_E
at every corner. The output capacitance is the small-signal drain capacitance
of the switch with its gate low and the drain at twice the drain rail. The
``stack`` bench measures it on ``pa_core`` (row ``stack_cout``), and the map
below measures it on its own stack, which adds the wiring capacitance of the
extracted core to the schematic devices.

.. list-table:: Stack output capacitance and on-resistance (lv 600 um, hv 800 um)
   :header-rows: 1

   * - Source
     - Corner
     - C_out (fF)
     - r_on, lv + hv at 30 mA (ohm)
     - omega r_on C_out
   * - ``stack`` bench, schematic
     - tt
     - 367.0
     - 1.06 + 3.46 = 4.52
     - 0.025
   * - ``stack`` bench, schematic
     - ss_hot
     - 368.8
     - 1.51 + 5.87 = 7.37
     - 0.042
   * - map stack, schematic with extracted wiring
     - tt
     - 468.7
     - 4.52
     - 0.033
   * - map stack, schematic with extracted wiring
     - ss_hot
     - 470.5
     - 7.37
     - 0.053

At ss_hot the stack's omega r_on C_out is 0.042 on the schematic and 0.053
with the extracted wiring added. The product is nearly independent of the hv
width, because a wider hv device lowers r_on as much as it raises C_out
(0.052 at 1200 um and 0.053 at 1600 um in the map). The map's stack reads
469 to 472 fF over the corners at 800 um, above C_E at 26 ohm, while the
extracted core reads 435 to 440 fF in the ``stack`` bench. The map's wiring
is taken from an extraction of the 500 um core and kept at every width, so
the rule is judged on the extracted figure.

Class-E map
-----------

``sizing/classe_map.py`` runs a stack-only testbench per grid point: the two
devices, the wiring capacitance of the extracted core, the cmim and the load
network, at the corner's models, temperature, drain rail and bias pin. The
gate is driven by an ideal trapezoid from 0 V to the corner's driver rail
through 1 ohm, with equal rising and falling 10-90 % edges of 60 ps or 90 ps
and the duty cycle taken at half the rail. This source is used only for the
exploration and does not include the driver. Every run is a 20 ns transient
(gear, reltol 1e-4, 0.5 ps maximum step), and the figures are taken over the
last 20 carrier periods:

* output power from the carrier amplitude A of ``v(out)``, P = A^2 / 100 W
* drain efficiency, P over the mean drain-rail power
* peaks of ``v(drain)`` and of the common node ``v(mid)``
* ``von``, the drain voltage when the gate rises through half the driver
  rail, averaged over the window

The real drive lies between and a little beyond the two edges. With the
extracted core the switch gate's edges run from 38 ps at ff_cold to 82 ps at
ss_hot (``make gate-edges``, which reads them from the ``main`` bench), and on
the schematic they are 58 ps at tt and 82 ps at ss_hot (the runs of ``make
nominal`` read by ``sizing/gate_edges.py measure``). At ss_hot and ss_cold the
whole amplifier is within 0.06 dB of the map's 60 ps figure, although its
edges are 75 to 82 ps, and its drain efficiency is up to 1.7 % lower. At tt,
ff_hot and ff_cold it is 0.16 to 0.24 dB above the 60 ps figure.

.. list-table:: Switch-gate edges and the chosen point, map against the whole amplifier
   :header-rows: 1

   * - Corner
     - Gate rise / fall, extracted (ps)
     - ``main``, extracted (dBm at %)
     - Map, 60 ps (dBm at %)
     - Map, 90 ps (dBm at %)
   * - tt
     - 52.4 / 59.2
     - 9.42 at 41.1
     - 9.18 at 41.2
     - 8.94 at 40.3
   * - ss_hot
     - 75.1 / 88.5
     - 7.06 at 33.3
     - 7.12 at 35.0
     - 6.71 at 34.0
   * - ss_cold
     - 68.2 / 81.9
     - 8.35 at 41.3
     - 8.34 at 42.7
     - 7.76 at 40.9
   * - ff_hot
     - 41.5 / 45.3
     - 9.90 at 39.5
     - 9.74 at 38.5
     - 9.63 at 37.6
   * - ff_cold
     - 37.0 / 39.6
     - 10.86 at 46.6
     - 10.65 at 45.3
     - 10.51 at 44.5

The grid is bounded by count. It has 24 points per corner, and each point is
run at 12 combinations of shunt capacitor and excess reactance:

.. list-table:: Map grid
   :header-rows: 1

   * - Parameter
     - Values
   * - ``rl`` / hv width
     - 26 ohm / 800 um, 18 ohm / 1200 um, 14 ohm / 1600 um
   * - lv width
     - 600 um
   * - ``lch``
     - 1.0 and 2.4 x ``rl``/omega
   * - ``ql``
     - 1.0
   * - Duty cycle
     - 0.50 and 0.55
   * - Gate edges (10-90 %)
     - 60 ps and 90 ps
   * - Shunt capacitor
     - C_E less the map's stack capacitance at tt, then 1.0, 1.6 and 2.5 x C_E
   * - ``xe``
     - -0.4, 0.6 and 1.152 x ``rl``

Each hv width is paired with the highest ``rl`` whose C_E stays above the
map's stack capacitance at every corner (14 ohm at 1600 um and 18 ohm at 1200
um), except 26 ohm at 800 um, which is the chosen point. The common-node peak
over the window stays at or under 1.11 V in every run up to 1600 um, so the
1.4 V row does not bound the hv width in this map. Note that the map sees no
LO start, where the whole amplifier has its highest common-node peaks. The
chosen point itself is run twice more at each corner, at 60 ps and at 90 ps.
That is 290 runs per corner and 1450 in all. A grid with twice the steps on
any one axis would not fit in an hour at two runs at a time, so the shunt
capacitor, the excess reactance and the choke are stepped coarsely. C_E less
the stack is under half the smallest cmim at every ``rl`` of the grid, so
those runs have no shunt capacitor. The five corners took 525, 513, 436, 329
and 305 s (tt, ss_hot, ss_cold, ff_hot, ff_cold) at two runs at a time, and no
run failed.

.. code-block:: sh

   make map MAP_JOBS=2

Frontier
~~~~~~~~

The frontier at a corner is the set of runs that no other run of that corner
beats in both output power and drain efficiency. ``sizing/read_map.py``
prints it with every run's figures. The table gives its two ends, the highest
output power at three efficiency levels, and the chosen point with its
distance below the frontier at the same efficiency.

.. list-table:: Frontier of output power against drain efficiency (``sizing/classe_map.py``, stack only, ideal drive, schematic devices with extracted wiring)
   :header-rows: 1

   * - Corner
     - Frontier runs
     - Highest power (dBm at %)
     - Highest efficiency (% at dBm)
     - Best dBm at 30 / 35 / 40 %
     - Chosen, 60 ps (dBm at %, dB under)
     - Chosen, 90 ps (dBm at %, dB under)
   * - tt
     - 5
     - 12.14 at 38.3
     - 41.8 at 8.30
     - 12.14 / 12.14 / 10.38
     - 9.18 at 41.2, 0.64
     - 8.94 at 40.3, 1.45
   * - ss_hot
     - 9
     - 9.48 at 30.7
     - 36.9 at 6.49
     - 9.48 / 8.43 / none
     - 7.12 at 35.0, 1.30
     - 6.71 at 34.0, 1.97
   * - ss_cold
     - 19
     - 10.79 at 37.4
     - 44.2 at 7.42
     - 10.79 / 10.79 / 9.82
     - 8.34 at 42.7, 0.25
     - 7.76 at 40.9, 1.94
   * - ff_hot
     - 8
     - 12.86 at 36.1
     - 39.7 at 10.67
     - 12.86 / 12.86 / none
     - 9.74 at 38.5, 1.28
     - 9.63 at 37.6, 2.53
   * - ff_cold
     - 5
     - 14.02 at 43.0
     - 46.7 at 12.16
     - 14.02 / 14.02 / 14.02
     - 10.65 at 45.3, 2.65
     - 10.51 at 44.5, 2.79

The high-power end of every frontier is the same point of the grid: ``rl``
14 ohm, hv 1600 um, the smallest choke (0.91 nH), duty 0.55, 60 ps edges and
``xe`` of -0.4 ``rl``, a resonator that is capacitive at the carrier, with a
shunt of 1.6 C_E (1.0 C_E at the ff corners). It lies on the edge of the grid
in hv width, ``rl``, choke, duty, edge and excess reactance, so the map does
not bound the highest output power. At tt and at the ss corners the
high-efficiency end is at ``rl`` 26 ohm with the larger choke and ``xe`` of
1.152 ``rl``. At the ff corners it keeps the smallest choke and ``xe`` of -0.4
``rl``. The chosen point lies 0.25 to 2.65 dB under the frontier at 60 ps,
closest at ss_cold and farthest at ff_cold, and is 0.1 to 0.6 dB weaker at
90 ps.

At ss_hot the best output power at 30 % drain efficiency or more is 9.48 dBm
at 30.7 % (``rl`` 14 ohm, hv 1600 um, ``lch`` 0.91 nH, duty 0.55, 60 ps, shunt
1368 fF or 1.6 C_E, ``xe`` -5.6 ohm). The strongest drive tried is duty 0.55
with 60 ps edges at the corner's 1.08 V driver rail, well ahead of the 94 ps
of the extracted driver at this corner, and the best run above is one of the
72 runs at that drive. Its drain draws 28.9 mW at ss_hot and 42.8 mW at tt,
over the 35 mW of total supply that the specification allows at typical.

.. figure:: figures/classe_map.png

   Output power against drain efficiency of every run at each corner, with the
   frontier in black and the chosen point as stars, and the worst of the five
   corners for each design. The 6 dBm and 30 % limits are dashed
   (``make map``, which runs ``sizing/classe_map.py``, ``sizing/read_map.py``
   and ``sizing/plot_map.py``; stack only, ideal drive, schematic devices with
   extracted wiring).

Every corner together
~~~~~~~~~~~~~~~~~~~~~

A design is one run label, the same parameters at every corner. Of the 290
designs, 104 meet 6 dBm, 30 %, 3.6 V at the drain and 1.4 V at the common node
at all five corners on this testbench, and 61 of them also keep the map's
stack capacitance under C_E. The lowest output power is at ss_hot for all but
one design. The chosen point reaches 7.12 dBm and 35.0 % at ss_hot (60 ps).
Among the 40 designs that also draw at most 31 mW from the drain rail at tt
(35 mW less 4 mW for the driver), the best worst-corner output power is
8.74 dBm at 32.8 % (``rl`` 14 ohm, hv 1600 um, ``lch`` 2.19 nH, duty 0.55,
60 ps, shunt C_E, ``xe`` 1.152 ``rl``). The drain peak limit is missed by 34
designs at tt, ff_hot or ff_cold, up to 5.2 V at ff_cold. Of these, 29 have no
shunt capacitor, and the other five have a shunt of C_E with ``xe`` of 1.152
``rl``.

Nominal point on the whole amplifier
------------------------------------

``make nominal`` runs the ``main`` bench on the whole amplifier at tt and
ss_hot twice, once as designed and once at the specification's nominal point
at ``rl`` 26 ohm. The nominal variant is written under ``build/nominal/`` by
``sizing/nominal.py``. It keeps every device, the choke and the resonator Q,
and changes two values: the shunt capacitor becomes C_E less the ``stack``
bench's output capacitance at tt (460.6 - 367.0 = 93.6 fF, drawn as a 7.84 um
square cmim of 93.5 fF) and ``xe`` becomes X = 30.0 ohm. Both columns are the
schematic (``signoff sim signoff/paveclass.toml main --corner tt,ss_hot
--schematic`` for the chosen point, and the same bench under the variant's
configuration for the nominal one).

.. list-table:: Chosen and nominal point, ``main`` bench, whole amplifier, schematic, ``make nominal`` on the final sizes
   :header-rows: 1

   * - Figure
     - tt, chosen
     - tt, nominal
     - ss_hot, chosen
     - ss_hot, nominal
   * - Output power (dBm)
     - 9.26
     - 8.45
     - 6.83
     - 5.80
   * - Drain efficiency (%)
     - 41.3
     - 38.1
     - 33.9
     - 27.7
   * - Peak drain voltage (V)
     - 2.47
     - 3.51
     - 2.73
     - 3.58
   * - Drain voltage at turn-on (V)
     - 0.77
     - 0.49
     - 0.72
     - 0.58
   * - Power-added efficiency (%)
     - 28.8
     - 25.8
     - 23.4
     - 18.8
   * - Peak common node (V)
     - 1.02
     - 1.01
     - 0.96
     - 0.96
   * - Second harmonic (dBc)
     - -22.9
     - -17.9
     - -25.6
     - -17.7

The nominal point switches on with the drain 0.15 to 0.3 V lower, but the
larger excess reactance costs resonator loss and the smaller shunt capacitor
lets the drain swing within 0.1 V of the 3.6 V limit. At ss_hot it misses the
6 dBm and 30 % rows (5.80 dBm, 27.7 %), which the chosen point meets on the
schematic. The map shows the same on the stack alone. At ``rl`` 26 ohm with
the 4.07 nH choke, duty 0.5 and 60 ps, ``xe`` of 1.152 ``rl`` and no shunt
give 6.20 dBm and 29.2 % at ss_hot, against 7.12 dBm and 35.0 % at the chosen
point.

Soft switching
--------------

``sizing/soft_switching.py`` solves for the shunt capacitor ``cx`` and the
excess reactance ``xe`` that put the drain at zero volts with zero slope when
the gate rises through half the driver rail, with the finite choke and the kit
devices in place. It uses the testbench of the map, starts from C_E and X, and
takes at most 10 damped Newton steps. A residual (``von`` and the drain slope
divided by omega, both in volts) below 0.05 V counts as soft switching. It
also reports the small-signal drain capacitance of the switch with the gate
low. With ``--ron-small`` the stack is replaced by one ``sg13_lv_nmos`` 4000
um wide with its drain on ``drain``, a switch of about 0.2 ohm. Its drain
swings to about 3 V, above the rating of the lv device, so these runs only
check the method. The results below were taken with 25 ps edges (``--edge``)
on an earlier stack of lv 400 um and hv 500 um at ``rl`` 49 ohm, before the
map's testbench gained the extracted wiring and the hv instances, and the
search was not rerun at the chosen point.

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
at an excess reactance near 140 ohm, where the resonator loss brings the drain
efficiency down to 19 %. The cause is the common node. At 1.8 V the stack
presents only 190 fF to the drain, but near 0 V the hv device conducts and the
drain also sees the common node, so the capacitance rises to about 1.1 pF and
the charge of the common node holds the drain up until the lv device turns on.
The 4000 um switch at ``rl`` 49 ohm has no solution with ``cx`` >= 0, because
its own drain capacitance is seven to ten times C_E. At ``rl`` 4 ohm, where
C_E is larger than that capacitance, the same search brings the drain to 0.06
V with a slope near zero. The finite-choke solution therefore reaches near-
zero ``von`` when the switch is close to ideal, and the ``von`` of about 1 V
in the stack maps is set by the cascode and not by the load tuning. The stack
is therefore tuned for output power and efficiency with 0.5 to 1 V at turn-on
rather than for zero-voltage switching. The solver was not run at ss_hot.

Earlier sizing
--------------

The first cut used lv 400 um, hv 500 um, ``rl`` 49 ohm, ``ql`` 1.0, ``lch``
5 nH, a 500 fF shunt and ``xe`` 15 ohm, found by hand on the stack-only
testbench at tt. On the whole amplifier (``main`` bench, schematic) it gave
6.73 dBm and 37.4 % at tt and 4.40 dBm and 31.3 % at ss_hot. The chosen point
replaced it after the hv device was written as separate instances, both
devices were widened and ``rl`` was lowered to keep the stack capacitance
under C_E. The extracted figures of the chosen point are in the error budget.
