Error budget
============

paveclass converts drain-rail power into carrier power at the 50 ohm load
through a cascode switch, a choke, a series resonator and an L-match. Every
element between the rail and the load takes a share of the drain power, and
the driver's own power comes on top.

Unless a table names another run, every figure is from ``signoff run
signoff/paveclass.toml`` on the extracted ``pa_core`` at the commit that
trimmed the stage-1 turn-on NMOS to 30 um (the run behind the README's
table at that time). The LO buffer, predriver and decoupling are schematics in
every run.
Schematic figures are from ``signoff sim signoff/paveclass.toml main
ripple_driver ripple_drain startup loop duty stack --corner tt,ss_hot
--schematic`` at the same commit. Two changes came later: the ripple
benches now measure from 32 ns instead of 12 ns (note "Output drift inside
the ripple window"), and the decoupling bypasses its filter at power-up. They
are in these tables only where a row or paragraph says so, and the datasheet
holds every row from a run after both.

This landing resized the LO buffer and predriver for the LO restart and added
the power-control path. The sections Design point, Loss budget, Harmonics and
Schematic against extracted core were not run again and describe the earlier
drive chain; the README and the datasheet hold every row from the CI run of
commit 1ed4e45 (output power at tt 9.34 dBm there against 9.42 dBm in these
tables, and 6.87 dBm against 7.06 dBm at ss_hot). The sections Supply ripple
and Crossings of the ranges are this landing's runs.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - Class-E load R_L
     - 26 ohm
     - the highest load whose C_E stays above the stack capacitance of an 800 um cascode at every corner
   * - C_E = 0.1836/(omega R_L), X = 1.152 R_L
     - 460.6 fF, 30.0 ohm
     - the specification's nominal point; the design departs from it (sizing document)
   * - Shunt capacitor (cap_cmim, 20 um square)
     - 603 fF
     - flat optimum of output power and efficiency at ss_hot
   * - Excess reactance in the resonator
     - 15 ohm
     - same
   * - Resonator loaded Q
     - 1.0
     - resonator loss falls with its reactance
   * - Choke
     - 4 nH, Q 15
     - DC drop against RF current at R_L 26 ohm
   * - lv switch, hv cascode
     - 600 um, 800 um (eighty instances)
     - 0.85 ohm and 2.1 ohm at ff_cold, 1.5 ohm and 5.9 ohm at ss_hot (``stack`` bench)
   * - Stage 2, PMOS and NMOS
     - 300 um, 150 um
     - gate edges of 38 to 89 ps within the supply budget

The stack's own output capacitance is 373 to 380 fF on the extracted core
(``stack_cout``), 81 to 88 fF under C_E. With omega r_on C_out the stack at
ss_hot reads 7.4 ohm times 380 fF, 0.043.

Loss budget
-----------

Shares are of the drain-rail power, from the ``main`` bench. The split of the
stack loss between the devices is the ``split`` bench (``make loss-split``),
which runs on the schematic, so those two rows are schematic figures.

.. list-table::
   :header-rows: 1

   * - Element
     - Plan, tt
     - Extracted, tt
     - Extracted, ss_hot
   * - Drain-rail power
     - 
     - 21.31 mW
     - 15.24 mW
   * - Stack, total (lv, hv, common node, shunt capacitor)
     - 30 to 40%
     - 8.15 mW (38.2%)
     - 7.66 mW (50.3%)
   * - of which lv channel (schematic)
     - 
     - 3.16 mW
     - 2.52 mW
   * - of which hv channel (schematic)
     - 
     - 4.75 mW
     - 4.67 mW
   * - Choke, DC drop and RF
     - 12 to 16%
     - 2.74 mW (12.8%)
     - 1.57 mW (10.3%)
   * - Resonator, Q 20
     - 8 to 11%
     - 0.73 mW (3.4%)
     - 0.42 mW (2.7%)
   * - L-match, Q 20
     - 4 to 7%
     - 0.88 mW (4.1%)
     - 0.50 mW (3.3%)
   * - Carrier at the load
     - about 34%
     - 8.75 mW, 9.42 dBm (41.1%)
     - 5.08 mW, 7.06 dBm (33.3%)
   * - Driver rail (buffer, predriver, stages 1 and 2, filters)
     - 4 mW or less
     - 8.37 mW
     - 6.02 mW
   * - Total supply power
     - 25 mW or less
     - 29.70 mW
     - 21.27 mW

The stack total is exact (drain voltage times the current into the stack).
The lv and hv rows count channel current only. The driver takes more than the
plan because stage 2 was widened to speed the gate edges, which the output
power at ss_hot needed. The total stays under the 35 mW row at tt.

Harmonics
---------

The specification sets no limit on the harmonics. They are given at the 50
ohm load for the radio's integrator, from the ``main`` bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Second harmonic
     - Third harmonic
   * - tt
     - -22.0 dBc
     - -41.9 dBc
   * - ss_hot
     - -26.3 dBc
     - -37.0 dBc
   * - ss_cold
     - -24.1 dBc
     - -36.6 dBc
   * - ff_hot
     - -21.3 dBc
     - -44.8 dBc
   * - ff_cold
     - -21.1 dBc
     - -42.2 dBc

Supply ripple
-------------

A 48.8 MHz ripple is f0/50, so two ripple periods (41 ns) put the carrier and
both sidebands on FFT bins. Each ripple deck runs its record twice in one
run folder, with the ripple and then with it set to zero, and the sidebands
are those of the difference of the two complex spectra. The output's slow
drift is common to both records and cancels. The quiet record's own sideband
bins are printed as the floor (``floor_dbc``), and the figure that the ripple
record alone would give as ``single_record_dbc`` (note "Measurement floor of
the ripple sidebands"). The post script also splits the output into its
amplitude and phase modulation against the quiet record, each given as the
sideband it would make alone.

Figures in this section are from ``signoff sim signoff/paveclass.toml
ripple_driver ripple_drain full_power ramp_dac --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 4`` at commit b16f420, on the extracted
core. Both ripple benches hold the amplifier without the dac
(``benches/amplifier_reference.inc``), which ``full_power`` holds equal to the
amplifier with it. Both benches share the quiet record at a corner, so the
floor is the same for both.

Drain rail
~~~~~~~~~~

The output amplitude follows the drain rail, so 10 mV on 0.9 V was planned
at -45 dBc for each sideband.

.. list-table::
   :header-rows: 1

   * - Corner
     - Larger sideband
     - Floor
     - One record
     - AM part
     - PM part
   * - tt
     - -43.9 dBc
     - -57.5 dBc
     - -44.4 dBc
     - -45.0 dBc
     - -50.3 dBc
   * - ss_hot
     - -44.4 dBc
     - -57.3 dBc
     - -45.7 dBc
     - -46.0 dBc
     - -49.7 dBc
   * - ss_cold
     - -44.3 dBc
     - -55.3 dBc
     - -46.9 dBc
     - -45.8 dBc
     - -49.8 dBc
   * - ff_hot
     - -44.0 dBc
     - -65.0 dBc
     - -44.3 dBc
     - -45.1 dBc
     - -50.8 dBc
   * - ff_cold
     - -43.9 dBc
     - -62.8 dBc
     - -44.3 dBc
     - -45.0 dBc
     - -50.7 dBc

The floor lies 11 to 21 dB under the figure at every corner. The one-record
figure is off by up to 2.7 dB (ss_cold).

Driver rail
~~~~~~~~~~~

A timing deviation dt gives a sideband of pi f0 dt, so -33 dBc allows
2.9 ps for 20 mV. The edge figures are the in-phase part of each switch-gate
edge's delay against the rail at the chip, positive when the edge comes later
with a higher rail. They are taken from the ripple record alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-on edge
     - Turn-off edge
     - Larger sideband
     - Floor
     - One record
     - AM part
     - PM part
   * - tt
     - -0.007 ps/mV
     - +0.026 ps/mV
     - -39.7 dBc
     - -57.5 dBc
     - -39.5 dBc
     - -55.2 dBc
     - -41.2 dBc
   * - ss_hot
     - +0.022 ps/mV
     - -0.006 ps/mV
     - -37.0 dBc
     - -57.3 dBc
     - -37.3 dBc
     - -51.0 dBc
     - -38.8 dBc
   * - ss_cold
     - +0.017 ps/mV
     - -0.034 ps/mV
     - -36.5 dBc
     - -55.3 dBc
     - -37.4 dBc
     - -49.6 dBc
     - -38.2 dBc
   * - ff_hot
     - -0.007 ps/mV
     - +0.017 ps/mV
     - -45.0 dBc
     - -65.0 dBc
     - -44.8 dBc
     - -60.9 dBc
     - -46.5 dBc
   * - ff_cold
     - -0.007 ps/mV
     - +0.016 ps/mV
     - -44.3 dBc
     - -62.8 dBc
     - -44.2 dBc
     - -60.1 dBc
     - -45.7 dBc

The row ``driver_ripple`` (-33 dBc) is met at every corner, by 3.5 dB at
ss_cold. At commit 8ec242e, with the drive gate's 96 um header in series with
the predriver's pull-up, the same bench read -25.9 dBc at ss_cold and
-32.5 dBc at ss_hot (note "Predriver drive gate at the slow corners"); the
predriver that stands (30 um behind 120 um) gives back the duty and the
sideband.

Crossings
~~~~~~~~~

Both ripple benches ran at all 96 crossings with the predriver that stands,
on the extracted core: first at the crossings where the drive chain is
weakest (the 32 ss crossings and the 8 tt crossings at -40 C with the 1.08 V
rail for ``ripple_driver``, the 16 ss crossings with the 1.08 V rail for
``ripple_drain``) at commit b16f420, then at the rest at commit 2b47a21, whose
cells are the same (``signoff sim benches/crossings.toml ripple_driver
ripple_drain --corner ... --samples 0``; tables written by
``benches/crossing_table.py``).

Every crossing meets both rows. The driver-rail sideband is at most
-34.6 dBc (ss_cold_bcs_d095_r108_b160) and the drain-rail sideband at most
-42.6 dBc (ff_cold_bcs_d085_r108_b180).

An earlier run at commit 8ec242e, with the drive gate's 96 um header in series
with the predriver's pull-up, missed the driver-rail row at the 16 ss
crossings with the 1.08 V rail (-11.4 to -32.5 dBc, with the carrier down to
-5.7 dBm) and the drain-rail row at ss_cold_bcs_d085_r108_b180 (-38.8 dBc).
Those misses came with the header (note "Predriver drive gate at the slow
corners") and are gone with the predriver that stands.

.. list-table:: Worst figure of each row over the 96 crossings run, b16f420 and 2b47a21
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Misses
   * - Driver-rail sideband (dBc)
     - -34.6
     - ss_cold_bcs_d095_r108_b160
     - 0
   * - Drain-rail sideband (dBc)
     - -42.6
     - ff_cold_bcs_d085_r108_b180
     - 0

.. list-table:: Every crossing, b16f420 and 2b47a21
   :header-rows: 1

   * - Crossing
     - Driver-rail sideband (dBc)
     - Its floor (dBc)
     - Carrier (dBm)
     - Drain-rail sideband (dBc)
     - Its floor (dBc)
   * - ss_cold_wcs_d085_r108_b160
     - -36.5
     - -55.3
     - 7.63
     - -44.3
     - -55.3
   * - ss_cold_wcs_d085_r108_b180
     - -36.7
     - -55.1
     - 7.89
     - -42.8
     - -55.1
   * - ss_cold_wcs_d085_r132_b160
     - -40.6
     - -55.5
     - 9.04
     - -43.9
     - -55.5
   * - ss_cold_wcs_d085_r132_b180
     - -40.8
     - -55.4
     - 9.31
     - -43.1
     - -55.4
   * - ss_cold_wcs_d095_r108_b160
     - -36.4
     - -54.9
     - 8.44
     - -46.1
     - -54.9
   * - ss_cold_wcs_d095_r108_b180
     - -36.6
     - -55.0
     - 8.82
     - -44.5
     - -55.0
   * - ss_cold_wcs_d095_r132_b160
     - -40.5
     - -55.6
     - 9.94
     - -45.4
     - -55.6
   * - ss_cold_wcs_d095_r132_b180
     - -40.6
     - -55.4
     - 10.30
     - -44.4
     - -55.4
   * - ss_cold_bcs_d085_r108_b160
     - -34.9
     - -57.0
     - 7.18
     - -45.0
     - -57.0
   * - ss_cold_bcs_d085_r108_b180
     - -35.0
     - -57.3
     - 7.56
     - -43.0
     - -57.3
   * - ss_cold_bcs_d085_r132_b160
     - -39.6
     - -59.4
     - 9.11
     - -43.9
     - -59.4
   * - ss_cold_bcs_d085_r132_b180
     - -39.8
     - -59.3
     - 9.39
     - -43.1
     - -59.3
   * - ss_cold_bcs_d095_r108_b160
     - -34.6
     - -56.3
     - 7.89
     - -47.1
     - -56.3
   * - ss_cold_bcs_d095_r108_b180
     - -34.8
     - -56.7
     - 8.42
     - -45.0
     - -56.7
   * - ss_cold_bcs_d095_r132_b160
     - -39.5
     - -59.4
     - 10.00
     - -45.3
     - -59.4
   * - ss_cold_bcs_d095_r132_b180
     - -39.7
     - -59.2
     - 10.39
     - -44.3
     - -59.2
   * - ss_hot_wcs_d085_r108_b160
     - -37.0
     - -57.3
     - 6.78
     - -44.4
     - -57.3
   * - ss_hot_wcs_d085_r108_b180
     - -37.0
     - -56.7
     - 7.30
     - -43.0
     - -56.7
   * - ss_hot_wcs_d085_r132_b160
     - -41.4
     - -57.3
     - 7.68
     - -44.4
     - -57.3
   * - ss_hot_wcs_d085_r132_b180
     - -41.5
     - -57.3
     - 8.23
     - -43.3
     - -57.3
   * - ss_hot_wcs_d095_r108_b160
     - -36.9
     - -57.4
     - 7.56
     - -46.3
     - -57.4
   * - ss_hot_wcs_d095_r108_b180
     - -36.9
     - -56.9
     - 8.23
     - -44.5
     - -56.9
   * - ss_hot_wcs_d095_r132_b160
     - -41.2
     - -57.3
     - 8.49
     - -46.2
     - -57.3
   * - ss_hot_wcs_d095_r132_b180
     - -41.3
     - -57.2
     - 9.20
     - -44.7
     - -57.2
   * - ss_hot_bcs_d085_r108_b160
     - -37.5
     - -61.7
     - 6.54
     - -44.6
     - -61.7
   * - ss_hot_bcs_d085_r108_b180
     - -37.5
     - -61.2
     - 7.12
     - -43.0
     - -61.2
   * - ss_hot_bcs_d085_r132_b160
     - -40.3
     - -60.9
     - 7.70
     - -44.4
     - -60.9
   * - ss_hot_bcs_d085_r132_b180
     - -40.5
     - -61.0
     - 8.29
     - -43.2
     - -61.0
   * - ss_hot_bcs_d095_r108_b160
     - -37.4
     - -61.8
     - 7.27
     - -46.8
     - -61.8
   * - ss_hot_bcs_d095_r108_b180
     - -37.5
     - -61.3
     - 8.01
     - -44.7
     - -61.3
   * - ss_hot_bcs_d095_r132_b160
     - -40.2
     - -60.9
     - 8.50
     - -46.2
     - -60.9
   * - ss_hot_bcs_d095_r132_b180
     - -40.3
     - -60.9
     - 9.25
     - -44.6
     - -60.9
   * - tt_cold_wcs_d085_r108_b160
     - -35.9
     - -52.6
     - 8.85
     - -43.4
     - -52.6
   * - tt_cold_wcs_d085_r108_b180
     - -36.1
     - -52.5
     - 8.97
     - -42.7
     - -52.5
   * - tt_cold_wcs_d085_r132_b160
     - -42.8
     - -57.3
     - 9.39
     - -43.5
     - -57.3
   * - tt_cold_wcs_d085_r132_b180
     - -43.0
     - -57.3
     - 9.53
     - -43.0
     - -57.3
   * - tt_cold_wcs_d095_r108_b160
     - -35.7
     - -52.6
     - 9.79
     - -44.8
     - -52.6
   * - tt_cold_wcs_d095_r108_b180
     - -35.9
     - -52.5
     - 9.99
     - -44.0
     - -52.5
   * - tt_cold_wcs_d095_r132_b160
     - -42.6
     - -57.4
     - 10.36
     - -44.8
     - -57.4
   * - tt_cold_wcs_d095_r132_b180
     - -42.8
     - -57.3
     - 10.56
     - -44.2
     - -57.3
   * - tt_cold_bcs_d085_r108_b160
     - -34.9
     - -56.4
     - 8.90
     - -43.4
     - -56.4
   * - tt_cold_bcs_d085_r108_b180
     - -35.0
     - -56.4
     - 9.05
     - -42.6
     - -56.4
   * - tt_cold_bcs_d085_r132_b160
     - -41.8
     - -60.8
     - 9.47
     - -43.5
     - -60.8
   * - tt_cold_bcs_d085_r132_b180
     - -42.0
     - -60.9
     - 9.62
     - -42.9
     - -60.9
   * - tt_cold_bcs_d095_r108_b160
     - -34.8
     - -56.5
     - 9.83
     - -44.8
     - -56.5
   * - tt_cold_bcs_d095_r108_b180
     - -34.9
     - -56.3
     - 10.06
     - -43.9
     - -56.3
   * - tt_cold_bcs_d095_r132_b160
     - -41.7
     - -60.9
     - 10.43
     - -44.8
     - -60.9
   * - tt_cold_bcs_d095_r132_b180
     - -41.9
     - -60.7
     - 10.65
     - -44.1
     - -60.7
   * - tt_hot_wcs_d085_r108_b160
     - -37.6
     - -55.0
     - 7.76
     - -43.8
     - -55.0
   * - tt_hot_wcs_d085_r108_b180
     - -37.7
     - -55.1
     - 8.11
     - -42.9
     - -55.1
   * - tt_hot_wcs_d085_r132_b160
     - -43.6
     - -59.4
     - 8.19
     - -43.9
     - -59.4
   * - tt_hot_wcs_d085_r132_b180
     - -43.9
     - -59.5
     - 8.55
     - -43.1
     - -59.5
   * - tt_hot_wcs_d095_r108_b160
     - -37.4
     - -55.0
     - 8.65
     - -45.3
     - -55.0
   * - tt_hot_wcs_d095_r108_b180
     - -37.5
     - -55.0
     - 9.11
     - -44.2
     - -55.0
   * - tt_hot_wcs_d095_r132_b160
     - -43.5
     - -59.4
     - 9.10
     - -45.3
     - -59.4
   * - tt_hot_wcs_d095_r132_b180
     - -43.7
     - -59.3
     - 9.56
     - -44.4
     - -59.3
   * - tt_hot_bcs_d085_r108_b160
     - -36.5
     - -58.7
     - 7.79
     - -43.7
     - -58.7
   * - tt_hot_bcs_d085_r108_b180
     - -36.7
     - -58.9
     - 8.17
     - -42.8
     - -58.9
   * - tt_hot_bcs_d085_r132_b160
     - -42.6
     - -62.6
     - 8.24
     - -43.8
     - -62.6
   * - tt_hot_bcs_d085_r132_b180
     - -42.8
     - -62.8
     - 8.62
     - -43.0
     - -62.8
   * - tt_hot_bcs_d095_r108_b160
     - -36.4
     - -58.7
     - 8.66
     - -45.3
     - -58.7
   * - tt_hot_bcs_d095_r108_b180
     - -36.5
     - -58.7
     - 9.16
     - -44.2
     - -58.7
   * - tt_hot_bcs_d095_r132_b160
     - -42.5
     - -62.6
     - 9.13
     - -45.3
     - -62.6
   * - tt_hot_bcs_d095_r132_b180
     - -42.6
     - -62.6
     - 9.62
     - -44.3
     - -62.6
   * - ff_cold_wcs_d085_r108_b160
     - -38.4
     - -53.7
     - 9.28
     - -43.2
     - -53.7
   * - ff_cold_wcs_d085_r108_b180
     - -38.6
     - -53.8
     - 9.31
     - -42.7
     - -53.8
   * - ff_cold_wcs_d085_r132_b160
     - -45.2
     - -59.8
     - 9.61
     - -43.3
     - -59.8
   * - ff_cold_wcs_d085_r132_b180
     - -45.5
     - -59.9
     - 9.66
     - -42.9
     - -59.9
   * - ff_cold_wcs_d095_r108_b160
     - -38.2
     - -53.7
     - 10.27
     - -44.4
     - -53.7
   * - ff_cold_wcs_d095_r108_b180
     - -38.4
     - -53.7
     - 10.37
     - -43.9
     - -53.7
   * - ff_cold_wcs_d095_r132_b160
     - -45.0
     - -59.8
     - 10.61
     - -44.5
     - -59.8
   * - ff_cold_wcs_d095_r132_b180
     - -45.3
     - -59.8
     - 10.72
     - -44.1
     - -59.8
   * - ff_cold_bcs_d085_r108_b160
     - -37.5
     - -57.3
     - 9.35
     - -43.1
     - -57.3
   * - ff_cold_bcs_d085_r108_b180
     - -37.6
     - -57.5
     - 9.40
     - -42.6
     - -57.5
   * - ff_cold_bcs_d085_r132_b160
     - -44.2
     - -62.7
     - 9.70
     - -43.2
     - -62.7
   * - ff_cold_bcs_d085_r132_b180
     - -44.5
     - -63.1
     - 9.75
     - -42.8
     - -63.1
   * - ff_cold_bcs_d095_r108_b160
     - -37.3
     - -57.4
     - 10.34
     - -44.4
     - -57.4
   * - ff_cold_bcs_d095_r108_b180
     - -37.4
     - -57.3
     - 10.45
     - -43.8
     - -57.3
   * - ff_cold_bcs_d095_r132_b160
     - -44.1
     - -62.7
     - 10.69
     - -44.4
     - -62.7
   * - ff_cold_bcs_d095_r132_b180
     - -44.3
     - -62.8
     - 10.80
     - -43.9
     - -62.8
   * - ff_hot_wcs_d085_r108_b160
     - -40.1
     - -56.7
     - 8.24
     - -43.4
     - -56.7
   * - ff_hot_wcs_d085_r108_b180
     - -40.3
     - -56.8
     - 8.44
     - -42.8
     - -56.8
   * - ff_hot_wcs_d085_r132_b160
     - -46.0
     - -62.2
     - 8.53
     - -43.5
     - -62.2
   * - ff_hot_wcs_d085_r132_b180
     - -46.3
     - -62.5
     - 8.74
     - -42.9
     - -62.5
   * - ff_hot_wcs_d095_r108_b160
     - -39.9
     - -56.6
     - 9.19
     - -44.8
     - -56.6
   * - ff_hot_wcs_d095_r108_b180
     - -40.1
     - -56.7
     - 9.49
     - -44.0
     - -56.7
   * - ff_hot_wcs_d095_r132_b160
     - -45.8
     - -62.1
     - 9.49
     - -44.8
     - -62.1
   * - ff_hot_wcs_d095_r132_b180
     - -46.1
     - -62.2
     - 9.79
     - -44.1
     - -62.2
   * - ff_hot_bcs_d085_r108_b160
     - -39.1
     - -60.1
     - 8.29
     - -43.3
     - -60.1
   * - ff_hot_bcs_d085_r108_b180
     - -39.2
     - -60.3
     - 8.52
     - -42.7
     - -60.3
   * - ff_hot_bcs_d085_r132_b160
     - -45.0
     - -64.9
     - 8.58
     - -43.4
     - -64.9
   * - ff_hot_bcs_d085_r132_b180
     - -45.2
     - -65.4
     - 8.82
     - -42.8
     - -65.4
   * - ff_hot_bcs_d095_r108_b160
     - -38.9
     - -60.0
     - 9.23
     - -44.7
     - -60.0
   * - ff_hot_bcs_d095_r108_b180
     - -39.0
     - -60.1
     - 9.55
     - -43.9
     - -60.1
   * - ff_hot_bcs_d095_r132_b160
     - -44.8
     - -64.7
     - 9.54
     - -44.8
     - -64.7
   * - ff_hot_bcs_d095_r132_b180
     - -45.0
     - -65.0
     - 9.86
     - -44.0
     - -65.0



Schematic against extracted core
--------------------------------

Every row at tt and ss_hot, on the schematic and on the extracted core. No
row moves past its limit. The duty row is run at tt only. The start-up row
predates the power-up bypass of the driver-rail filter. With it the extracted
core settles in 4.5 ns at tt and 29.6 ns at ss_hot (``signoff sim
benches/crossings.toml startup``), and the next CI run's figures are in the
datasheet.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
   * - ``pout`` (dBm)
     - 9.26
     - 9.42
     - 6.83
     - 7.06
   * - ``drain_efficiency`` (%)
     - 41.3
     - 41.1
     - 33.9
     - 33.3
   * - ``drain_peak`` (V)
     - 2.47
     - 2.54
     - 2.73
     - 2.72
   * - ``mid_peak`` (V)
     - 1.02
     - 1.05
     - 0.96
     - 1.00
   * - ``driver_ripple`` (dBc)
     - -40.5
     - -38.6
     - -37.5
     - -37.4
   * - ``drain_ripple`` (dBc)
     - -43.5
     - -42.9
     - -44.3
     - -44.9
   * - ``supply_power`` (mW)
     - 28.50
     - 29.70
     - 19.72
     - 21.27
   * - ``buffer_startup`` (ns)
     - 21.1
     - 19.5
     - 44.5
     - 42.4
   * - ``buffer_loop`` (deg)
     - 92.2
     - 92.2
     - 94.3
     - 94.3
   * - ``driver_duty``, 16 samples (%)
     - 49.1 to 51.7
     - 51.6 to 54.0
     - 47.7 to 52.6
     - not run
   * - ``pae``, stretch (%)
     - 28.8
     - 28.7
     - 23.4
     - 22.9
   * - ``startup_drain_peak`` (V)
     - 2.06
     - 2.08
     - 1.67
     - 1.66
   * - ``startup_mid_peak`` (V)
     - 1.02
     - 1.01
     - 0.92
     - 0.94
   * - ``stack_cout`` (fF)
     - 367.0
     - 376.4
     - 368.8
     - 379.6
   * - Second harmonic (dBc)
     - -22.9
     - -22.0
     - -25.6
     - -26.3
   * - Third harmonic (dBc)
     - -38.6
     - -41.9
     - -35.8
     - -37.0

The duty moves most. The drawn core adds 164 fF of wiring on the switch
gate, which slows stage 2's turn-off edge, and with the stage-1 sizes trimmed
on the schematic two of the 16 samples at tt read 55.1 and 55.3%. Stage 1's
turn-on NMOS was trimmed on the extracted core, which gives the column above
(note "Stage 2 wider than 1.5 times"). The output power rises by 0.16 to 0.23
dB with extraction. The cascode's model gate resistance is halved there (160
one-finger instances against eighty two-finger ones), and the note "Cascode
gate resistance per instance" compares the two. The driver-rail sideband at
tt moves by 1.9 dB but stays 5.6 dB inside its limit.

Crossings of the ranges
-----------------------

The drain rail, the driver rail and the bias pin are independent inputs, so
``make crossings`` runs the benches at every end of each, crossed with ss, tt
and ff, both temperature ends and both passive corners: 96 crossings, written
into ``benches/crossings.toml`` by ``benches/crossings.py``. A name gives the
process, the temperature, the passives, then the drain rail, the driver rail
and the bias pin in 10 mV (``ss_cold_bcs_d085_r108_b160`` is ss devices at
-40 C with best-case passives, 0.85 V, 1.08 V and 1.60 V). The crossings of
earlier tables are ``ss_cold_bcs_d085_r108_b160`` (ss_cold_bcs),
``ss_hot_bcs_d085_r108_b160`` (ss_hot_bcs), ``ss_cold_wcs_d095_r132_b180``
(ss_cold_high), ``ff_hot_wcs_d095_r132_b180`` (ff_hot_wcs),
``ff_cold_wcs_d095_r132_b180`` (ff_cold_wcs) and ``ff_hot_bcs_d085_r108_b160``
(ff_hot_low). Every run is on the extracted core without mismatch samples.

The passive corner moves the kit's own devices and nothing else: the MIM
capacitors (coupling, shunt and decoupling) and the rhigh, rppd and rsil
resistors (buffer bias and rail filters). The choke, the resonator and the
L-match are lumped elements with fixed values in ``cells/load_network.sp``,
and they do not move with it. The ``stack`` bench shows the shunt capacitor
moving, 663.1 fF with worst-case and 543.1 fF with best-case passives at
ss_cold_wcs_d085_r108_b160 and ss_cold_bcs_d085_r108_b160, while the stack's
own capacitance stays at 380.0 fF (``signoff sim benches/crossings.toml stack``
at a37529e).

The ripple benches' crossings are in section Supply ripple above. The tables
below cover ``main``, ``startup``, ``loop``, ``duty`` and ``stack``.

After the repairs
~~~~~~~~~~~~~~~~~

``make crossings CROSSING_BENCHES="main startup loop duty stack" JOBS=4`` at
commit adfeaaa, on the extracted core, with the LO buffer and predriver
resized for the restart (notes "First switch pulse after an LO park" and
"Drive-gate header and the duty at ss"), the power-control path at full power,
and ``startup`` holding the amplifier without the dac. The run was stopped
after ``main``, ``startup``, ``loop`` and ``stack`` had run at all 96
crossings, because it went on to run the crossing rows' own ``at`` points at
every crossing, which move the rails away from the crossing and so judge
nothing of it; ``duty`` was then run alone at the 96 crossings (``signoff sim
benches/crossings.toml duty --samples 0 -j 8``) at commit 6762502, whose cells
differ from adfeaaa's by one comment.

One crossing misses a row: the LO restart drives the drain to 3.65 V at
ss_cold_wcs_d095_r108_b180, against 3.6 V. It is a project row at its corner
and stands in the open list with its attempts (note "First switch pulse after
an LO park"). Every other crossing meets every row: output power at least
6.67 dBm and efficiency at least 32.0% (ss_hot with best-case passives and the
1.08 V rail), start-up within 11.9 ns, and duty within 45 to 55%.

.. the two tables below are written by benches/crossing_table.py from the run

.. list-table:: Worst figure of each row over the 96 crossings run, adfeaaa
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Misses
   * - pout (dBm)
     - 6.67
     - ss_hot_bcs_d085_r108_b160
     - 0
   * - Efficiency (%)
     - 32.0
     - ss_hot_bcs_d095_r108_b160
     - 0
   * - Drain peak (V)
     - 3.65
     - ss_cold_wcs_d095_r108_b180
     - 1
   * - Restart peak (V)
     - 3.65
     - ss_cold_wcs_d095_r108_b180
     - 1
   * - Mid peak (V)
     - 1.17
     - ff_cold_wcs_d085_r132_b180
     - 0
   * - Settle (ns)
     - 11.9
     - ss_cold_bcs_d085_r108_b180
     - 0
   * - Start-up drain peak (V)
     - 2.45
     - ff_cold_bcs_d095_r132_b160
     - 0
   * - Start-up mid peak (V)
     - 1.17
     - ff_cold_wcs_d095_r132_b180
     - 0
   * - Duty (%)
     - 53.9
     - tt_hot_bcs_d095_r108_b180
     - 0
   * - Loop margin (deg)
     - 81.9
     - ss_cold_bcs_d085_r132_b160
     - 0
   * - Stack cout (fF)
     - 383.1
     - ss_cold_wcs_d085_r132_b180
     - 0

.. list-table:: Every crossing, adfeaaa
   :header-rows: 1

   * - Crossing
     - pout (dBm)
     - Efficiency (%)
     - Drain peak (V)
     - Restart peak (V)
     - Mid peak (V)
     - Settle (ns)
     - Start-up drain peak (V)
     - Start-up mid peak (V)
     - Duty (%)
     - Loop margin (deg)
     - Stack cout (fF)
   * - ss_cold_wcs_d085_r108_b160
     - 7.91
     - 40.9
     - 3.05
     - 3.05
     - 1.03
     - 11.5
     - 1.85
     - 0.98
     - 49.8
     - 82.9
     - 380.0
   * - ss_cold_wcs_d085_r108_b180
     - 8.19
     - 42.1
     - 3.31
     - 3.31
     - 1.04
     - 11.5
     - 1.83
     - 1.02
     - 49.7
     - 82.9
     - 383.1
   * - ss_cold_wcs_d085_r132_b160
     - 9.04
     - 44.3
     - 2.25
     - 2.25
     - 1.05
     - 4.9
     - 1.98
     - 1.00
     - 50.0
     - 83.4
     - 380.0
   * - ss_cold_wcs_d085_r132_b180
     - 9.32
     - 45.0
     - 2.36
     - 2.36
     - 1.06
     - 4.9
     - 1.98
     - 1.06
     - 50.0
     - 83.4
     - 383.1
   * - ss_cold_wcs_d095_r108_b160
     - 8.75
     - 40.7
     - 3.26
     - 3.26
     - 1.13
     - 11.5
     - 2.08
     - 1.06
     - 49.9
     - 82.9
     - 374.3
   * - ss_cold_wcs_d095_r108_b180
     - 9.14
     - 42.7
     - **3.65**
     - **3.65**
     - 1.13
     - 11.5
     - 2.09
     - 1.10
     - 49.9
     - 82.9
     - 377.8
   * - ss_cold_wcs_d095_r132_b160
     - 9.94
     - 44.5
     - 2.47
     - 2.47
     - 1.15
     - 4.9
     - 2.22
     - 1.07
     - 50.0
     - 83.4
     - 374.3
   * - ss_cold_wcs_d095_r132_b180
     - 10.31
     - 46.1
     - 2.62
     - 2.62
     - 1.14
     - 4.9
     - 2.25
     - 1.13
     - 50.1
     - 83.4
     - 377.8
   * - ss_cold_bcs_d085_r108_b160
     - 7.59
     - 39.4
     - 2.11
     - 2.11
     - 1.03
     - 11.9
     - 1.92
     - 0.98
     - 48.2
     - 86.5
     - 380.0
   * - ss_cold_bcs_d085_r108_b180
     - 7.96
     - 41.5
     - 2.18
     - 2.18
     - 1.03
     - 11.9
     - 1.89
     - 1.01
     - 48.0
     - 86.5
     - 383.1
   * - ss_cold_bcs_d085_r132_b160
     - 9.10
     - 43.8
     - 2.16
     - 2.16
     - 1.05
     - 4.5
     - 2.08
     - 0.98
     - 50.5
     - 81.9
     - 380.0
   * - ss_cold_bcs_d085_r132_b180
     - 9.40
     - 45.1
     - 2.22
     - 2.22
     - 1.05
     - 4.5
     - 2.07
     - 1.03
     - 50.5
     - 81.9
     - 383.1
   * - ss_cold_bcs_d095_r108_b160
     - 8.35
     - 38.7
     - 2.33
     - 2.33
     - 1.13
     - 11.5
     - 2.16
     - 1.06
     - 48.3
     - 86.5
     - 374.3
   * - ss_cold_bcs_d095_r108_b180
     - 8.86
     - 41.5
     - 2.44
     - 2.44
     - 1.13
     - 11.9
     - 2.17
     - 1.10
     - 48.2
     - 86.5
     - 377.8
   * - ss_cold_bcs_d095_r132_b160
     - 10.00
     - 43.7
     - 2.41
     - 2.41
     - 1.15
     - 4.5
     - 2.34
     - 1.06
     - 50.5
     - 81.9
     - 374.3
   * - ss_cold_bcs_d095_r132_b180
     - 10.39
     - 45.9
     - 2.49
     - 2.49
     - 1.14
     - 4.5
     - 2.37
     - 1.12
     - 50.5
     - 81.9
     - 377.8
   * - ss_hot_wcs_d085_r108_b160
     - 6.87
     - 33.5
     - 1.99
     - 1.99
     - 1.00
     - 10.7
     - 1.67
     - 0.97
     - 51.8
     - 84.2
     - 379.6
   * - ss_hot_wcs_d085_r108_b180
     - 7.41
     - 35.5
     - 2.21
     - 2.21
     - 1.03
     - 10.7
     - 1.69
     - 1.03
     - 51.9
     - 84.2
     - 382.5
   * - ss_hot_wcs_d085_r132_b160
     - 7.67
     - 35.2
     - 1.90
     - 1.90
     - 1.01
     - 4.9
     - 1.76
     - 0.99
     - 51.2
     - 86.8
     - 379.6
   * - ss_hot_wcs_d085_r132_b180
     - 8.23
     - 37.0
     - 2.04
     - 2.04
     - 1.05
     - 5.4
     - 1.80
     - 1.05
     - 51.2
     - 86.8
     - 382.5
   * - ss_hot_wcs_d095_r108_b160
     - 7.65
     - 33.3
     - 2.13
     - 2.13
     - 1.10
     - 10.7
     - 1.86
     - 1.03
     - 51.9
     - 84.2
     - 374.0
   * - ss_hot_wcs_d095_r108_b180
     - 8.34
     - 36.1
     - 2.41
     - 2.41
     - 1.08
     - 10.7
     - 1.92
     - 1.05
     - 52.1
     - 84.2
     - 377.1
   * - ss_hot_wcs_d095_r132_b160
     - 8.48
     - 35.2
     - 2.11
     - 2.11
     - 1.11
     - 4.9
     - 1.96
     - 1.03
     - 51.2
     - 86.8
     - 374.0
   * - ss_hot_wcs_d095_r132_b180
     - 9.20
     - 38.0
     - 2.26
     - 2.26
     - 1.10
     - 4.9
     - 2.04
     - 1.07
     - 51.2
     - 86.8
     - 377.1
   * - ss_hot_bcs_d085_r108_b160
     - 6.67
     - 32.6
     - 1.81
     - 1.81
     - 1.00
     - 11.1
     - 1.71
     - 0.97
     - 50.5
     - 87.2
     - 379.6
   * - ss_hot_bcs_d085_r108_b180
     - 7.26
     - 35.2
     - 1.91
     - 1.91
     - 1.03
     - 11.1
     - 1.72
     - 0.98
     - 50.5
     - 87.2
     - 382.5
   * - ss_hot_bcs_d085_r132_b160
     - 7.68
     - 34.6
     - 1.88
     - 1.88
     - 1.01
     - 5.0
     - 1.83
     - 0.99
     - 51.6
     - 85.4
     - 379.6
   * - ss_hot_bcs_d085_r132_b180
     - 8.29
     - 37.0
     - 1.97
     - 1.97
     - 1.05
     - 5.0
     - 1.87
     - 1.05
     - 51.6
     - 85.4
     - 382.5
   * - ss_hot_bcs_d095_r108_b160
     - 7.40
     - 32.0
     - 1.99
     - 1.99
     - 1.10
     - 11.1
     - 1.92
     - 1.04
     - 50.6
     - 87.2
     - 374.0
   * - ss_hot_bcs_d095_r108_b180
     - 8.16
     - 35.4
     - 2.14
     - 2.14
     - 1.08
     - 11.1
     - 1.97
     - 1.05
     - 50.6
     - 87.2
     - 377.1
   * - ss_hot_bcs_d095_r132_b160
     - 8.47
     - 34.3
     - 2.10
     - 2.10
     - 1.11
     - 5.0
     - 2.04
     - 1.04
     - 51.6
     - 85.4
     - 374.0
   * - ss_hot_bcs_d095_r132_b180
     - 9.24
     - 37.7
     - 2.21
     - 2.21
     - 1.10
     - 5.0
     - 2.13
     - 1.08
     - 51.7
     - 85.4
     - 377.1
   * - tt_cold_wcs_d085_r108_b160
     - 8.88
     - 43.5
     - 2.42
     - 2.42
     - 1.02
     - 7.0
     - 1.94
     - 0.98
     - 52.6
     - 82.1
     - 378.1
   * - tt_cold_wcs_d085_r108_b180
     - 9.01
     - 43.4
     - 2.54
     - 2.54
     - 1.10
     - 7.0
     - 1.91
     - 1.10
     - 52.6
     - 82.1
     - 381.5
   * - tt_cold_wcs_d085_r132_b160
     - 9.39
     - 45.5
     - 2.28
     - 2.28
     - 1.03
     - 3.7
     - 2.03
     - 1.01
     - 49.9
     - 89.8
     - 378.1
   * - tt_cold_wcs_d085_r132_b180
     - 9.53
     - 45.0
     - 2.36
     - 2.36
     - 1.11
     - 3.7
     - 2.00
     - 1.12
     - 49.9
     - 89.8
     - 381.5
   * - tt_cold_wcs_d095_r108_b160
     - 9.82
     - 44.0
     - 2.65
     - 2.65
     - 1.12
     - 7.0
     - 2.19
     - 1.06
     - 52.7
     - 82.1
     - 372.2
   * - tt_cold_wcs_d095_r108_b180
     - 10.03
     - 44.7
     - 2.80
     - 2.80
     - 1.10
     - 7.0
     - 2.18
     - 1.10
     - 52.7
     - 82.1
     - 376.0
   * - tt_cold_wcs_d095_r132_b160
     - 10.35
     - 46.3
     - 2.53
     - 2.53
     - 1.13
     - 3.7
     - 2.29
     - 1.08
     - 49.9
     - 89.8
     - 372.2
   * - tt_cold_wcs_d095_r132_b180
     - 10.56
     - 46.6
     - 2.62
     - 2.62
     - 1.12
     - 3.7
     - 2.29
     - 1.12
     - 49.9
     - 89.8
     - 376.0
   * - tt_cold_bcs_d085_r108_b160
     - 8.93
     - 43.1
     - 2.17
     - 2.17
     - 1.02
     - 6.6
     - 2.03
     - 1.00
     - 52.9
     - 83.3
     - 378.1
   * - tt_cold_bcs_d085_r108_b180
     - 9.08
     - 43.6
     - 2.20
     - 2.20
     - 1.09
     - 6.6
     - 1.99
     - 1.06
     - 52.8
     - 83.3
     - 381.5
   * - tt_cold_bcs_d085_r132_b160
     - 9.47
     - 45.3
     - 2.22
     - 2.22
     - 1.03
     - 3.3
     - 2.13
     - 1.01
     - 50.3
     - 85.9
     - 378.1
   * - tt_cold_bcs_d085_r132_b180
     - 9.62
     - 45.4
     - 2.25
     - 2.25
     - 1.10
     - 3.3
     - 2.10
     - 1.08
     - 50.3
     - 85.9
     - 381.5
   * - tt_cold_bcs_d095_r108_b160
     - 9.86
     - 43.4
     - 2.42
     - 2.42
     - 1.12
     - 6.6
     - 2.30
     - 1.07
     - 52.9
     - 83.3
     - 372.2
   * - tt_cold_bcs_d095_r108_b180
     - 10.09
     - 44.6
     - 2.47
     - 2.47
     - 1.10
     - 6.6
     - 2.28
     - 1.09
     - 52.9
     - 83.3
     - 376.0
   * - tt_cold_bcs_d095_r132_b160
     - 10.42
     - 45.8
     - 2.49
     - 2.49
     - 1.13
     - 3.3
     - 2.41
     - 1.08
     - 50.4
     - 85.9
     - 372.2
   * - tt_cold_bcs_d095_r132_b180
     - 10.65
     - 46.7
     - 2.53
     - 2.53
     - 1.12
     - 3.3
     - 2.40
     - 1.10
     - 50.3
     - 85.9
     - 376.0
   * - tt_hot_wcs_d085_r108_b160
     - 7.77
     - 35.6
     - 1.98
     - 1.98
     - 0.98
     - 6.6
     - 1.76
     - 0.95
     - 53.4
     - 86.9
     - 377.3
   * - tt_hot_wcs_d085_r108_b180
     - 8.13
     - 36.3
     - 2.09
     - 2.09
     - 1.08
     - 6.6
     - 1.76
     - 1.08
     - 53.5
     - 86.9
     - 380.4
   * - tt_hot_wcs_d085_r132_b160
     - 8.18
     - 37.1
     - 1.99
     - 1.99
     - 0.99
     - 3.7
     - 1.83
     - 0.97
     - 50.7
     - 93.8
     - 377.3
   * - tt_hot_wcs_d085_r132_b180
     - 8.55
     - 37.6
     - 2.07
     - 2.07
     - 1.09
     - 3.7
     - 1.84
     - 1.10
     - 50.8
     - 93.8
     - 380.4
   * - tt_hot_wcs_d095_r108_b160
     - 8.65
     - 36.0
     - 2.17
     - 2.17
     - 1.08
     - 6.6
     - 1.98
     - 1.05
     - 53.5
     - 86.9
     - 371.5
   * - tt_hot_wcs_d095_r108_b180
     - 9.12
     - 37.6
     - 2.31
     - 2.31
     - 1.08
     - 6.6
     - 2.01
     - 1.08
     - 53.6
     - 86.9
     - 375.0
   * - tt_hot_wcs_d095_r132_b160
     - 9.08
     - 37.6
     - 2.19
     - 2.19
     - 1.10
     - 3.7
     - 2.06
     - 1.05
     - 50.8
     - 93.8
     - 371.5
   * - tt_hot_wcs_d095_r132_b180
     - 9.56
     - 39.1
     - 2.31
     - 2.31
     - 1.09
     - 3.7
     - 2.10
     - 1.10
     - 50.8
     - 93.8
     - 375.0
   * - tt_hot_bcs_d085_r108_b160
     - 7.79
     - 35.2
     - 1.91
     - 1.91
     - 0.98
     - 6.2
     - 1.82
     - 0.95
     - 53.8
     - 86.9
     - 377.3
   * - tt_hot_bcs_d085_r108_b180
     - 8.18
     - 36.4
     - 1.96
     - 1.96
     - 1.08
     - 6.2
     - 1.83
     - 1.09
     - 53.8
     - 86.9
     - 380.4
   * - tt_hot_bcs_d085_r132_b160
     - 8.22
     - 36.8
     - 1.97
     - 1.97
     - 0.99
     - 3.3
     - 1.91
     - 0.95
     - 51.1
     - 90.3
     - 377.3
   * - tt_hot_bcs_d085_r132_b180
     - 8.62
     - 37.8
     - 2.02
     - 2.02
     - 1.10
     - 3.3
     - 1.91
     - 1.11
     - 51.1
     - 90.3
     - 380.4
   * - tt_hot_bcs_d095_r108_b160
     - 8.65
     - 35.3
     - 2.12
     - 2.12
     - 1.08
     - 6.2
     - 2.05
     - 1.05
     - 53.8
     - 86.9
     - 371.5
   * - tt_hot_bcs_d095_r108_b180
     - 9.17
     - 37.4
     - 2.21
     - 2.21
     - 1.08
     - 6.2
     - 2.09
     - 1.09
     - 53.9
     - 86.9
     - 375.0
   * - tt_hot_bcs_d095_r132_b160
     - 9.11
     - 37.0
     - 2.20
     - 2.20
     - 1.10
     - 3.3
     - 2.15
     - 1.04
     - 51.1
     - 90.3
     - 371.5
   * - tt_hot_bcs_d095_r132_b180
     - 9.62
     - 39.0
     - 2.28
     - 2.28
     - 1.10
     - 3.3
     - 2.19
     - 1.11
     - 51.1
     - 90.3
     - 375.0
   * - ff_cold_wcs_d085_r108_b160
     - 9.29
     - 44.7
     - 2.35
     - 2.35
     - 1.00
     - 4.5
     - 1.99
     - 0.98
     - 51.8
     - 86.0
     - 376.6
   * - ff_cold_wcs_d085_r108_b180
     - 9.32
     - 43.5
     - 2.41
     - 2.41
     - 1.15
     - 4.5
     - 1.94
     - 1.15
     - 51.8
     - 86.0
     - 380.4
   * - ff_cold_wcs_d085_r132_b160
     - 9.61
     - 45.9
     - 2.30
     - 2.30
     - 1.01
     - 2.4
     - 2.05
     - 1.00
     - 49.5
     - 97.5
     - 376.6
   * - ff_cold_wcs_d085_r132_b180
     - 9.66
     - 44.5
     - 2.35
     - 2.35
     - 1.17
     - 2.4
     - 2.01
     - 1.17
     - 49.5
     - 97.5
     - 380.4
   * - ff_cold_wcs_d095_r108_b160
     - 10.27
     - 45.7
     - 2.60
     - 2.60
     - 1.11
     - 4.5
     - 2.26
     - 1.05
     - 51.9
     - 86.0
     - 370.4
   * - ff_cold_wcs_d095_r108_b180
     - 10.38
     - 45.4
     - 2.68
     - 2.68
     - 1.15
     - 4.5
     - 2.23
     - 1.15
     - 51.9
     - 86.0
     - 374.7
   * - ff_cold_wcs_d095_r132_b160
     - 10.61
     - 47.1
     - 2.56
     - 2.56
     - 1.12
     - 2.4
     - 2.33
     - 1.05
     - 49.5
     - 97.5
     - 370.4
   * - ff_cold_wcs_d095_r132_b180
     - 10.72
     - 46.5
     - 2.62
     - 2.62
     - 1.17
     - 2.4
     - 2.30
     - 1.17
     - 49.5
     - 97.5
     - 374.7
   * - ff_cold_bcs_d085_r108_b160
     - 9.36
     - 44.7
     - 2.22
     - 2.22
     - 1.00
     - 4.1
     - 2.09
     - 0.97
     - 52.1
     - 84.1
     - 376.6
   * - ff_cold_bcs_d085_r108_b180
     - 9.41
     - 44.1
     - 2.23
     - 2.23
     - 1.15
     - 4.1
     - 2.03
     - 1.13
     - 52.1
     - 84.1
     - 380.4
   * - ff_cold_bcs_d085_r132_b160
     - 9.69
     - 46.1
     - 2.26
     - 2.26
     - 1.01
     - 2.0
     - 2.16
     - 0.98
     - 49.8
     - 92.2
     - 376.6
   * - ff_cold_bcs_d085_r132_b180
     - 9.75
     - 45.1
     - 2.27
     - 2.27
     - 1.16
     - 2.0
     - 2.11
     - 1.15
     - 49.8
     - 92.2
     - 380.4
   * - ff_cold_bcs_d095_r108_b160
     - 10.34
     - 45.5
     - 2.49
     - 2.49
     - 1.11
     - 4.1
     - 2.37
     - 1.07
     - 52.2
     - 84.1
     - 370.4
   * - ff_cold_bcs_d095_r108_b180
     - 10.46
     - 45.6
     - 2.51
     - 2.51
     - 1.14
     - 4.1
     - 2.33
     - 1.13
     - 52.2
     - 84.1
     - 374.7
   * - ff_cold_bcs_d095_r132_b160
     - 10.69
     - 47.0
     - 2.54
     - 2.54
     - 1.12
     - 2.0
     - 2.45
     - 1.06
     - 49.8
     - 92.2
     - 370.4
   * - ff_cold_bcs_d095_r132_b180
     - 10.80
     - 46.9
     - 2.56
     - 2.56
     - 1.16
     - 2.0
     - 2.42
     - 1.14
     - 49.8
     - 92.2
     - 374.7
   * - ff_hot_wcs_d085_r108_b160
     - 8.24
     - 37.1
     - 2.02
     - 2.02
     - 0.96
     - 4.1
     - 1.82
     - 0.96
     - 52.2
     - 93.0
     - 375.2
   * - ff_hot_wcs_d085_r108_b180
     - 8.45
     - 36.8
     - 2.09
     - 2.09
     - 1.13
     - 4.1
     - 1.80
     - 1.13
     - 52.3
     - 93.0
     - 378.7
   * - ff_hot_wcs_d085_r132_b160
     - 8.52
     - 38.1
     - 2.04
     - 2.04
     - 0.98
     - 2.4
     - 1.87
     - 0.98
     - 50.1
     - 101.2
     - 375.2
   * - ff_hot_wcs_d085_r132_b180
     - 8.74
     - 37.6
     - 2.10
     - 2.10
     - 1.15
     - 2.4
     - 1.85
     - 1.15
     - 50.1
     - 101.2
     - 378.7
   * - ff_hot_wcs_d095_r108_b160
     - 9.18
     - 38.0
     - 2.24
     - 2.24
     - 1.07
     - 4.1
     - 2.06
     - 1.04
     - 52.3
     - 93.0
     - 369.1
   * - ff_hot_wcs_d095_r108_b180
     - 9.49
     - 38.5
     - 2.33
     - 2.33
     - 1.13
     - 4.1
     - 2.06
     - 1.13
     - 52.3
     - 93.0
     - 373.1
   * - ff_hot_wcs_d095_r132_b160
     - 9.48
     - 39.2
     - 2.27
     - 2.27
     - 1.08
     - 2.4
     - 2.12
     - 1.05
     - 50.1
     - 101.2
     - 369.1
   * - ff_hot_wcs_d095_r132_b180
     - 9.79
     - 39.5
     - 2.35
     - 2.35
     - 1.15
     - 2.4
     - 2.12
     - 1.15
     - 50.1
     - 101.2
     - 373.1
   * - ff_hot_bcs_d085_r108_b160
     - 8.28
     - 37.0
     - 1.98
     - 1.98
     - 0.97
     - 4.1
     - 1.89
     - 0.97
     - 52.5
     - 90.4
     - 375.2
   * - ff_hot_bcs_d085_r108_b180
     - 8.52
     - 37.1
     - 2.01
     - 2.01
     - 1.14
     - 4.1
     - 1.87
     - 1.14
     - 52.5
     - 90.4
     - 378.7
   * - ff_hot_bcs_d085_r132_b160
     - 8.57
     - 38.1
     - 2.03
     - 2.03
     - 0.99
     - 2.0
     - 1.95
     - 0.99
     - 50.3
     - 97.0
     - 375.2
   * - ff_hot_bcs_d085_r132_b180
     - 8.82
     - 38.1
     - 2.06
     - 2.06
     - 1.16
     - 2.0
     - 1.93
     - 1.16
     - 50.3
     - 97.0
     - 378.7
   * - ff_hot_bcs_d095_r108_b160
     - 9.22
     - 37.6
     - 2.22
     - 2.22
     - 1.07
     - 4.1
     - 2.15
     - 1.05
     - 52.5
     - 90.4
     - 369.1
   * - ff_hot_bcs_d095_r108_b180
     - 9.55
     - 38.7
     - 2.27
     - 2.27
     - 1.14
     - 4.1
     - 2.15
     - 1.15
     - 52.6
     - 90.4
     - 373.1
   * - ff_hot_bcs_d095_r132_b160
     - 9.52
     - 38.9
     - 2.28
     - 2.28
     - 1.08
     - 2.0
     - 2.21
     - 1.05
     - 50.3
     - 97.0
     - 369.1
   * - ff_hot_bcs_d095_r132_b180
     - 9.85
     - 39.8
     - 2.33
     - 2.33
     - 1.16
     - 2.0
     - 2.22
     - 1.16
     - 50.3
     - 97.0
     - 373.1


Before the repairs
~~~~~~~~~~~~~~~~~~

The first run took ``main`` and ``startup`` at a37529e (``signoff sim
benches/crossings.toml main startup --samples 0 -j 2``). Nineteen crossings
missed a row, every one of them with the 1.08 V driver rail. The drive gate's
header had cut the duty at ss (note "Drive-gate header and the duty at ss"),
so output power fell to 1.30 to 2.60 dBm at the eight ss crossings with
best-case passives, the ss_hot corner itself gave 5.81 dBm, and start-up never
settled at the sixteen ss crossings. The LO restart drove the drain to 3.68 to
4.12 V at three tt crossings at -40 C with worst-case passives and to 3.89 V at
ss_cold_bcs_d095_r108_b180 (note "First switch pulse after an LO park"). A
figure that misses its row is set in bold, and a start-up run that never
settles shows the duty of its last cycle.

.. the two tables below are written by benches/crossing_table.py from the run

.. list-table:: Worst figure of each row over the 96 crossings, a37529e
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Misses
   * - pout (dBm)
     - 1.30
     - ss_cold_bcs_d085_r108_b160
     - 9
   * - Efficiency (%)
     - 19.9
     - ss_cold_bcs_d095_r108_b160
     - 8
   * - Drain peak (V)
     - 4.12
     - tt_cold_wcs_d095_r108_b180
     - 4
   * - Restart peak (V)
     - 4.12
     - tt_cold_wcs_d095_r108_b180
     - 4
   * - Mid peak (V)
     - 1.17
     - ff_cold_wcs_d085_r132_b180
     - 0
   * - Settle (ns)
     - 8.2
     - tt_hot_bcs_d085_r108_b180 (16 others give no figure)
     - 16
   * - Start-up drain peak (V)
     - 2.45
     - ff_cold_bcs_d095_r132_b160
     - 0
   * - Start-up mid peak (V)
     - 1.17
     - ff_cold_wcs_d085_r132_b180
     - 0

.. list-table:: Every crossing, a37529e
   :header-rows: 1

   * - Crossing
     - pout (dBm)
     - Efficiency (%)
     - Drain peak (V)
     - Restart peak (V)
     - Mid peak (V)
     - Settle (ns)
     - Start-up drain peak (V)
     - Start-up mid peak (V)
   * - ss_cold_wcs_d085_r108_b160
     - 6.22
     - 36.6
     - 2.87
     - 2.76
     - 1.03
     - **none (38.7%)**
     - 1.79
     - 0.98
   * - ss_cold_wcs_d085_r108_b180
     - 6.54
     - 38.4
     - 3.19
     - 3.19
     - 1.04
     - **none (38.0%)**
     - 1.76
     - 1.01
   * - ss_cold_wcs_d085_r132_b160
     - 8.98
     - 44.4
     - 2.68
     - 2.68
     - 1.05
     - 6.1
     - 1.97
     - 0.99
   * - ss_cold_wcs_d085_r132_b180
     - 9.24
     - 45.1
     - 2.90
     - 2.90
     - 1.06
     - 6.1
     - 1.97
     - 1.05
   * - ss_cold_wcs_d095_r108_b160
     - 6.91
     - 35.8
     - 3.14
     - 2.88
     - 1.13
     - **none (38.9%)**
     - 2.02
     - 1.06
   * - ss_cold_wcs_d095_r108_b180
     - 7.34
     - 38.0
     - 3.36
     - 3.36
     - 1.13
     - **none (38.2%)**
     - 2.01
     - 1.09
   * - ss_cold_wcs_d095_r132_b160
     - 9.88
     - 44.6
     - 2.90
     - 2.90
     - 1.14
     - 6.1
     - 2.22
     - 1.06
   * - ss_cold_wcs_d095_r132_b180
     - 10.24
     - 46.2
     - 3.17
     - 3.17
     - 1.14
     - 6.1
     - 2.24
     - 1.12
   * - ss_cold_bcs_d085_r108_b160
     - **1.30**
     - **21.7**
     - 3.26
     - 3.26
     - 1.03
     - **none (26.9%)**
     - 1.72
     - 0.98
   * - ss_cold_bcs_d085_r108_b180
     - **1.55**
     - **22.8**
     - 3.51
     - 3.51
     - 1.03
     - **none (26.2%)**
     - 1.67
     - 1.00
   * - ss_cold_bcs_d085_r132_b160
     - 9.00
     - 43.9
     - 2.28
     - 2.28
     - 1.05
     - 5.7
     - 2.06
     - 0.97
   * - ss_cold_bcs_d085_r132_b180
     - 9.29
     - 45.3
     - 2.38
     - 2.38
     - 1.06
     - 5.7
     - 2.06
     - 1.00
   * - ss_cold_bcs_d095_r108_b160
     - **1.54**
     - **19.9**
     - 3.50
     - 3.50
     - 1.13
     - **none (27.1%)**
     - 1.94
     - 1.06
   * - ss_cold_bcs_d095_r108_b180
     - **1.89**
     - **21.1**
     - **3.89**
     - **3.89**
     - 1.13
     - **none (26.6%)**
     - 1.90
     - 1.09
   * - ss_cold_bcs_d095_r132_b160
     - 9.89
     - 43.8
     - 2.52
     - 2.52
     - 1.14
     - 5.7
     - 2.32
     - 1.04
   * - ss_cold_bcs_d095_r132_b180
     - 10.27
     - 46.0
     - 2.65
     - 2.65
     - 1.14
     - 5.7
     - 2.35
     - 1.11
   * - ss_hot_wcs_d085_r108_b160
     - **5.81**
     - 32.4
     - 2.71
     - 2.68
     - 1.00
     - **none (41.0%)**
     - 1.64
     - 0.96
   * - ss_hot_wcs_d085_r108_b180
     - 6.30
     - 34.5
     - 3.03
     - 2.96
     - 1.03
     - **none (40.5%)**
     - 1.64
     - 0.99
   * - ss_hot_wcs_d085_r132_b160
     - 7.60
     - 35.6
     - 2.08
     - 2.08
     - 1.01
     - 6.6
     - 1.75
     - 0.99
   * - ss_hot_wcs_d085_r132_b180
     - 8.16
     - 37.4
     - 2.29
     - 2.29
     - 1.05
     - 6.6
     - 1.79
     - 1.05
   * - ss_hot_wcs_d095_r108_b160
     - 6.53
     - 31.9
     - 2.91
     - 2.88
     - 1.10
     - **none (41.1%)**
     - 1.85
     - 1.04
   * - ss_hot_wcs_d095_r108_b180
     - 7.16
     - 34.6
     - 3.32
     - 3.25
     - 1.08
     - **none (40.7%)**
     - 1.87
     - 1.05
   * - ss_hot_wcs_d095_r132_b160
     - 8.42
     - 35.5
     - 2.27
     - 2.27
     - 1.11
     - 6.6
     - 1.96
     - 1.04
   * - ss_hot_wcs_d095_r132_b180
     - 9.12
     - 38.3
     - 2.51
     - 2.51
     - 1.10
     - 6.6
     - 2.03
     - 1.08
   * - ss_hot_bcs_d085_r108_b160
     - **1.74**
     - **21.8**
     - 2.07
     - 2.07
     - 1.00
     - **none (25.7%)**
     - 1.26
     - 0.96
   * - ss_hot_bcs_d085_r108_b180
     - **2.20**
     - **23.6**
     - 2.30
     - 2.30
     - 1.02
     - **none (24.9%)**
     - 1.17
     - 0.96
   * - ss_hot_bcs_d085_r132_b160
     - 7.58
     - 35.0
     - 1.94
     - 1.94
     - 1.01
     - 6.2
     - 1.82
     - 0.98
   * - ss_hot_bcs_d085_r132_b180
     - 8.17
     - 37.4
     - 2.06
     - 2.06
     - 1.05
     - 6.2
     - 1.85
     - 1.04
   * - ss_hot_bcs_d095_r108_b160
     - **2.08**
     - **20.3**
     - 2.21
     - 2.21
     - 1.10
     - **none (26.0%)**
     - 1.42
     - 1.04
   * - ss_hot_bcs_d095_r108_b180
     - **2.60**
     - **22.0**
     - 2.51
     - 2.51
     - 1.08
     - **none (25.3%)**
     - 1.35
     - 1.05
   * - ss_hot_bcs_d095_r132_b160
     - 8.38
     - 34.7
     - 2.16
     - 2.16
     - 1.11
     - 6.2
     - 2.03
     - 1.02
   * - ss_hot_bcs_d095_r132_b180
     - 9.12
     - 38.1
     - 2.30
     - 2.30
     - 1.10
     - 6.2
     - 2.11
     - 1.07
   * - tt_cold_wcs_d085_r108_b160
     - 8.74
     - 43.6
     - 3.52
     - 3.52
     - 1.02
     - 8.2
     - 1.92
     - 0.98
   * - tt_cold_wcs_d085_r108_b180
     - 8.86
     - 43.6
     - **3.68**
     - **3.68**
     - 1.10
     - 8.2
     - 1.89
     - 1.08
   * - tt_cold_wcs_d085_r132_b160
     - 9.35
     - 45.6
     - 2.54
     - 2.54
     - 1.03
     - 4.9
     - 2.02
     - 1.01
   * - tt_cold_wcs_d085_r132_b180
     - 9.49
     - 45.1
     - 2.67
     - 2.67
     - 1.11
     - 4.9
     - 1.99
     - 1.11
   * - tt_cold_wcs_d095_r108_b160
     - 9.68
     - 44.0
     - **3.88**
     - **3.88**
     - 1.12
     - 8.2
     - 2.18
     - 1.06
   * - tt_cold_wcs_d095_r108_b180
     - 9.88
     - 44.8
     - **4.12**
     - **4.12**
     - 1.10
     - 8.2
     - 2.16
     - 1.08
   * - tt_cold_wcs_d095_r132_b160
     - 10.31
     - 46.4
     - 2.79
     - 2.79
     - 1.13
     - 4.9
     - 2.29
     - 1.08
   * - tt_cold_wcs_d095_r132_b180
     - 10.52
     - 46.7
     - 2.94
     - 2.94
     - 1.12
     - 4.9
     - 2.28
     - 1.11
   * - tt_cold_bcs_d085_r108_b160
     - 8.70
     - 43.1
     - 2.44
     - 2.44
     - 1.02
     - 8.2
     - 2.01
     - 0.99
   * - tt_cold_bcs_d085_r108_b180
     - 8.85
     - 43.8
     - 2.55
     - 2.55
     - 1.09
     - 8.2
     - 1.96
     - 1.01
   * - tt_cold_bcs_d085_r132_b160
     - 9.41
     - 45.5
     - 2.33
     - 2.33
     - 1.03
     - 4.1
     - 2.12
     - 0.99
   * - tt_cold_bcs_d085_r132_b180
     - 9.56
     - 45.6
     - 2.39
     - 2.39
     - 1.11
     - 4.1
     - 2.08
     - 1.06
   * - tt_cold_bcs_d095_r108_b160
     - 9.61
     - 43.2
     - 2.68
     - 2.68
     - 1.12
     - 8.2
     - 2.27
     - 1.07
   * - tt_cold_bcs_d095_r108_b180
     - 9.85
     - 44.7
     - 2.82
     - 2.82
     - 1.10
     - 8.2
     - 2.25
     - 1.09
   * - tt_cold_bcs_d095_r132_b160
     - 10.36
     - 45.9
     - 2.59
     - 2.59
     - 1.13
     - 4.1
     - 2.40
     - 1.06
   * - tt_cold_bcs_d095_r132_b180
     - 10.58
     - 46.8
     - 2.66
     - 2.66
     - 1.12
     - 4.1
     - 2.39
     - 1.10
   * - tt_hot_wcs_d085_r108_b160
     - 7.65
     - 36.0
     - 2.46
     - 2.46
     - 0.97
     - 7.8
     - 1.75
     - 0.94
   * - tt_hot_wcs_d085_r108_b180
     - 7.99
     - 36.7
     - 2.70
     - 2.70
     - 1.09
     - 8.2
     - 1.75
     - 1.09
   * - tt_hot_wcs_d085_r132_b160
     - 8.15
     - 37.3
     - 2.12
     - 2.12
     - 0.99
     - 4.5
     - 1.82
     - 0.97
   * - tt_hot_wcs_d085_r132_b180
     - 8.50
     - 37.8
     - 2.25
     - 2.25
     - 1.10
     - 4.5
     - 1.83
     - 1.10
   * - tt_hot_wcs_d095_r108_b160
     - 8.53
     - 36.3
     - 2.65
     - 2.65
     - 1.08
     - 7.8
     - 1.97
     - 1.05
   * - tt_hot_wcs_d095_r108_b180
     - 8.99
     - 37.9
     - 2.95
     - 2.95
     - 1.09
     - 7.8
     - 2.00
     - 1.09
   * - tt_hot_wcs_d095_r132_b160
     - 9.05
     - 37.8
     - 2.32
     - 2.32
     - 1.10
     - 4.5
     - 2.05
     - 1.06
   * - tt_hot_wcs_d095_r132_b180
     - 9.51
     - 39.3
     - 2.49
     - 2.49
     - 1.10
     - 4.5
     - 2.09
     - 1.10
   * - tt_hot_bcs_d085_r108_b160
     - 7.59
     - 35.6
     - 2.01
     - 2.01
     - 0.97
     - 8.2
     - 1.80
     - 0.95
   * - tt_hot_bcs_d085_r108_b180
     - 7.96
     - 36.9
     - 2.11
     - 2.11
     - 1.08
     - 8.2
     - 1.80
     - 1.07
   * - tt_hot_bcs_d085_r132_b160
     - 8.17
     - 37.1
     - 2.02
     - 2.02
     - 0.99
     - 4.1
     - 1.90
     - 0.96
   * - tt_hot_bcs_d085_r132_b180
     - 8.56
     - 38.1
     - 2.10
     - 2.10
     - 1.10
     - 4.1
     - 1.90
     - 1.10
   * - tt_hot_bcs_d095_r108_b160
     - 8.45
     - 35.6
     - 2.21
     - 2.21
     - 1.08
     - 7.8
     - 2.04
     - 1.05
   * - tt_hot_bcs_d095_r108_b180
     - 8.94
     - 37.8
     - 2.35
     - 2.35
     - 1.08
     - 8.2
     - 2.06
     - 1.07
   * - tt_hot_bcs_d095_r132_b160
     - 9.06
     - 37.3
     - 2.24
     - 2.24
     - 1.10
     - 4.1
     - 2.14
     - 1.03
   * - tt_hot_bcs_d095_r132_b180
     - 9.56
     - 39.3
     - 2.35
     - 2.35
     - 1.10
     - 4.1
     - 2.17
     - 1.10
   * - ff_cold_wcs_d085_r108_b160
     - 9.23
     - 44.8
     - 2.81
     - 2.81
     - 1.00
     - 5.3
     - 1.98
     - 0.98
   * - ff_cold_wcs_d085_r108_b180
     - 9.27
     - 43.7
     - 2.95
     - 2.95
     - 1.15
     - 5.3
     - 1.93
     - 1.15
   * - ff_cold_wcs_d085_r132_b160
     - 9.59
     - 46.0
     - 2.48
     - 2.48
     - 1.01
     - 3.6
     - 2.05
     - 1.00
   * - ff_cold_wcs_d085_r132_b180
     - 9.64
     - 44.6
     - 2.57
     - 2.57
     - 1.17
     - 3.6
     - 2.00
     - 1.17
   * - ff_cold_wcs_d095_r108_b160
     - 10.22
     - 45.8
     - 3.08
     - 3.08
     - 1.11
     - 5.3
     - 2.25
     - 1.07
   * - ff_cold_wcs_d095_r108_b180
     - 10.32
     - 45.5
     - 3.24
     - 3.24
     - 1.15
     - 5.3
     - 2.22
     - 1.15
   * - ff_cold_wcs_d095_r132_b160
     - 10.59
     - 47.2
     - 2.74
     - 2.74
     - 1.12
     - 3.6
     - 2.33
     - 1.07
   * - ff_cold_wcs_d095_r132_b180
     - 10.69
     - 46.6
     - 2.84
     - 2.84
     - 1.17
     - 3.6
     - 2.30
     - 1.17
   * - ff_cold_bcs_d085_r108_b160
     - 9.28
     - 44.9
     - 2.37
     - 2.37
     - 1.00
     - 4.9
     - 2.07
     - 0.97
   * - ff_cold_bcs_d085_r108_b180
     - 9.33
     - 44.3
     - 2.43
     - 2.43
     - 1.15
     - 4.9
     - 2.01
     - 1.11
   * - ff_cold_bcs_d085_r132_b160
     - 9.66
     - 46.2
     - 2.35
     - 2.35
     - 1.01
     - 2.8
     - 2.15
     - 0.99
   * - ff_cold_bcs_d085_r132_b180
     - 9.72
     - 45.3
     - 2.38
     - 2.38
     - 1.17
     - 2.8
     - 2.09
     - 1.13
   * - ff_cold_bcs_d095_r108_b160
     - 10.26
     - 45.5
     - 2.64
     - 2.64
     - 1.11
     - 4.9
     - 2.36
     - 1.06
   * - ff_cold_bcs_d095_r108_b180
     - 10.37
     - 45.8
     - 2.70
     - 2.70
     - 1.15
     - 4.9
     - 2.32
     - 1.10
   * - ff_cold_bcs_d095_r132_b160
     - 10.65
     - 47.1
     - 2.63
     - 2.63
     - 1.12
     - 2.8
     - 2.45
     - 1.07
   * - ff_cold_bcs_d095_r132_b180
     - 10.77
     - 47.0
     - 2.67
     - 2.67
     - 1.17
     - 2.8
     - 2.41
     - 1.11
   * - ff_hot_wcs_d085_r108_b160
     - 8.19
     - 37.4
     - 2.21
     - 2.21
     - 0.96
     - 4.9
     - 1.81
     - 0.97
   * - ff_hot_wcs_d085_r108_b180
     - 8.40
     - 37.0
     - 2.33
     - 2.33
     - 1.13
     - 4.9
     - 1.79
     - 1.14
   * - ff_hot_wcs_d085_r132_b160
     - 8.50
     - 38.3
     - 2.15
     - 2.15
     - 0.98
     - 3.3
     - 1.86
     - 0.98
   * - ff_hot_wcs_d085_r132_b180
     - 8.72
     - 37.8
     - 2.24
     - 2.24
     - 1.15
     - 3.3
     - 1.85
     - 1.15
   * - ff_hot_wcs_d095_r108_b160
     - 9.14
     - 38.2
     - 2.43
     - 2.43
     - 1.07
     - 4.9
     - 2.05
     - 1.03
   * - ff_hot_wcs_d095_r108_b180
     - 9.44
     - 38.8
     - 2.57
     - 2.57
     - 1.13
     - 4.9
     - 2.05
     - 1.14
   * - ff_hot_wcs_d095_r132_b160
     - 9.46
     - 39.3
     - 2.37
     - 2.37
     - 1.08
     - 3.3
     - 2.11
     - 1.06
   * - ff_hot_wcs_d095_r132_b180
     - 9.77
     - 39.7
     - 2.48
     - 2.48
     - 1.15
     - 3.3
     - 2.12
     - 1.16
   * - ff_hot_bcs_d085_r108_b160
     - 8.21
     - 37.3
     - 2.05
     - 2.05
     - 0.97
     - 4.9
     - 1.88
     - 0.97
   * - ff_hot_bcs_d085_r108_b180
     - 8.44
     - 37.5
     - 2.11
     - 2.11
     - 1.14
     - 4.9
     - 1.85
     - 1.14
   * - ff_hot_bcs_d085_r132_b160
     - 8.55
     - 38.3
     - 2.08
     - 2.08
     - 0.99
     - 2.8
     - 1.94
     - 0.99
   * - ff_hot_bcs_d085_r132_b180
     - 8.78
     - 38.3
     - 2.13
     - 2.13
     - 1.16
     - 2.8
     - 1.92
     - 1.16
   * - ff_hot_bcs_d095_r108_b160
     - 9.15
     - 37.8
     - 2.29
     - 2.29
     - 1.07
     - 4.9
     - 2.14
     - 1.04
   * - ff_hot_bcs_d095_r108_b180
     - 9.47
     - 38.9
     - 2.36
     - 2.36
     - 1.14
     - 4.9
     - 2.13
     - 1.14
   * - ff_hot_bcs_d095_r132_b160
     - 9.50
     - 39.1
     - 2.32
     - 2.32
     - 1.08
     - 2.8
     - 2.21
     - 1.05
   * - ff_hot_bcs_d095_r132_b180
     - 9.82
     - 39.9
     - 2.39
     - 2.39
     - 1.16
     - 2.8
     - 2.21
     - 1.16
