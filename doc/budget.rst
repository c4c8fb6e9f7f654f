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
ripple_driver ripple_drain --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2``
at commit 8ec242e, on the extracted core. That commit carries the predriver's
drive gate, which lowers the output and raises the driver-rail sideband at
ss (note "Predriver drive gate at the slow corners"). Both benches share the
quiet record at a corner, so the floor is the same for both.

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
     - -43.8 dBc
     - -57.2 dBc
     - -44.5 dBc
     - -45.0 dBc
     - -50.1 dBc
   * - ss_hot
     - -45.3 dBc
     - -49.8 dBc
     - -49.6 dBc
     - -47.4 dBc
     - -49.7 dBc
   * - ss_cold
     - -46.9 dBc
     - -40.5 dBc
     - -44.5 dBc
     - -49.4 dBc
     - -50.7 dBc
   * - ff_hot
     - -44.0 dBc
     - -63.8 dBc
     - -44.3 dBc
     - -45.1 dBc
     - -50.6 dBc
   * - ff_cold
     - -43.9 dBc
     - -61.9 dBc
     - -44.3 dBc
     - -45.0 dBc
     - -50.6 dBc

At ss the one-record figure was off by 2.4 to 4.3 dB. At ss_cold the floor
lies above the figure, and only the difference of the two records can read it.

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
     - -0.002 ps/mV
     - +0.026 ps/mV
     - -39.4 dBc
     - -57.2 dBc
     - -39.3 dBc
     - -54.9 dBc
     - -40.9 dBc
   * - ss_hot
     - +0.032 ps/mV
     - -0.151 ps/mV
     - -32.5 dBc
     - -49.8 dBc
     - -31.9 dBc
     - -38.6 dBc
     - -38.5 dBc
   * - ss_cold
     - +0.028 ps/mV
     - -0.198 ps/mV
     - -25.9 dBc
     - -40.5 dBc
     - -25.2 dBc
     - -28.9 dBc
     - -35.1 dBc
   * - ff_hot
     - -0.004 ps/mV
     - +0.017 ps/mV
     - -44.7 dBc
     - -63.8 dBc
     - -44.5 dBc
     - -61.1 dBc
     - -46.0 dBc
   * - ff_cold
     - -0.004 ps/mV
     - +0.017 ps/mV
     - -43.9 dBc
     - -61.9 dBc
     - -43.8 dBc
     - -60.2 dBc
     - -45.3 dBc

The row ``driver_ripple`` (-33 dBc) misses at ss_cold and ss_hot in this run.
The same deck at ss_cold with the predriver of commit a0d0db1 (no drive gate,
ngspice run directly) gives -35.4 dBc over a floor of -56.0 dBc, a carrier
of 8.20 dBm against 4.19 dBm, and a turn-off edge of -0.029 ps/mV against
-0.198 ps/mV, so the amplitude part that grows at ss comes with the drive
gate.

Crossings
~~~~~~~~~

Both ripple benches were run at the 96 crossings of ``benches/crossings.toml``
on the extracted core, with the benches and cells of commit 8ec242e, three
crossings at a time (``signoff sim benches/crossings.toml ripple_driver
--corner A,B,C --samples 0 -j 3 --out build/crossings-ripple/ripple_driver_NN``,
and the same for ``ripple_drain``). The four crossings that equal a lock
corner (ss_hot, ss_cold, ff_hot and ff_cold) are taken from the corner run
above. The carrier is the driver-rail bench's. The drain-rail bench ran at
the 32 ss and tt crossings with the drain rail at 0.85 V (two of them lock
corners) and at ff_hot and ff_cold. The other 62 were not reached in the time of that session and are
marked "not run".

The driver-rail row misses at 16 crossings, all at ss with the driver rail at
1.08 V: -24.6 to -32.5 dBc with worst-case passives and -11.4 to -15.5 dBc
with best-case ones, where the carrier falls to -5.7 dBm at cold. The same
crossings with the driver rail at 1.32 V meet the row (-39.2 to -41.4 dBc).
The predriver's drive gate is the cause (note "Predriver drive gate at the
slow corners"). Every other crossing meets the row, the closest
tt_cold_bcs_d095_r108_b180 at -35.1 dBc. The driver-rail floor lies 14 to 23 dB
under its figure at every crossing.

The drain-rail row is met at every crossing that was run but one,
ss_cold_bcs_d085_r108_b180 at -38.8 dBc, where the carrier is -5.2 dBm with
the same drive gate. The others lie at -41.9 to -47.2 dBc.

.. csv-table:: Ripple sidebands at the crossings, extracted core
   :header: Crossing, Driver rail (dBc), Floor (dBc), Carrier (dBm), Drain rail (dBc), Floor (dBc)
   :widths: 34, 13, 13, 13, 13, 13

   ss_cold_wcs_d085_r108_b160, -25.9, -40.5, 4.2, -46.9, -40.5
   ss_cold_wcs_d085_r108_b180, -25.2, -39.6, 4.4, -43.7, -39.6
   ss_cold_wcs_d085_r132_b160, -40.4, -55.4, 9.0, -43.9, -55.4
   ss_cold_wcs_d085_r132_b180, -40.6, -55.2, 9.2, -43.1, -55.2
   ss_cold_wcs_d095_r108_b160, -25.3, -39.8, 4.7, not run, not run
   ss_cold_wcs_d095_r108_b180, -24.6, -38.8, 5.0, not run, not run
   ss_cold_wcs_d095_r132_b160, -40.2, -55.4, 9.9, not run, not run
   ss_cold_wcs_d095_r132_b180, -40.4, -55.2, 10.2, not run, not run
   ss_cold_bcs_d085_r108_b160, -11.4, -32.5, -5.7, -46.7, -32.5
   ss_cold_bcs_d085_r108_b180, -11.8, -32.8, -5.2, -38.8, -32.8
   ss_cold_bcs_d085_r132_b160, -39.3, -59.1, 9.0, -43.8, -59.1
   ss_cold_bcs_d085_r132_b180, -39.5, -58.9, 9.3, -43.0, -58.9
   ss_cold_bcs_d095_r108_b160, -11.5, -32.8, -5.5, not run, not run
   ss_cold_bcs_d095_r108_b180, -11.6, -32.6, -5.1, not run, not run
   ss_cold_bcs_d095_r132_b160, -39.2, -59.2, 9.9, not run, not run
   ss_cold_bcs_d095_r132_b180, -39.4, -58.9, 10.3, not run, not run
   ss_hot_wcs_d085_r108_b160, -32.5, -49.8, 5.0, -45.3, -49.8
   ss_hot_wcs_d085_r108_b180, -32.4, -49.4, 5.5, -43.1, -49.4
   ss_hot_wcs_d085_r132_b160, -41.2, -57.1, 7.6, -44.4, -57.1
   ss_hot_wcs_d085_r132_b180, -41.4, -57.0, 8.1, -43.2, -57.0
   ss_hot_wcs_d095_r108_b160, -32.2, -49.2, 5.7, not run, not run
   ss_hot_wcs_d095_r108_b180, -32.0, -48.8, 6.3, not run, not run
   ss_hot_wcs_d095_r132_b160, -41.1, -57.1, 8.4, not run, not run
   ss_hot_wcs_d095_r132_b180, -41.2, -57.0, 9.1, not run, not run
   ss_hot_bcs_d085_r108_b160, -15.2, -37.5, -2.3, -47.2, -37.5
   ss_hot_bcs_d085_r108_b180, -15.5, -37.7, -1.9, -41.9, -37.7
   ss_hot_bcs_d085_r132_b160, -40.1, -60.7, 7.6, -44.4, -60.7
   ss_hot_bcs_d085_r132_b180, -40.3, -60.7, 8.2, -43.1, -60.7
   ss_hot_bcs_d095_r108_b160, -15.1, -37.5, -2.1, not run, not run
   ss_hot_bcs_d095_r108_b180, -15.3, -37.5, -1.7, not run, not run
   ss_hot_bcs_d095_r132_b160, -40.0, -60.8, 8.4, not run, not run
   ss_hot_bcs_d095_r132_b180, -40.1, -60.6, 9.1, not run, not run
   tt_cold_wcs_d085_r108_b160, -36.1, -53.3, 8.7, -43.4, -53.3
   tt_cold_wcs_d085_r108_b180, -36.2, -53.0, 8.8, -42.6, -53.0
   tt_cold_wcs_d085_r132_b160, -42.5, -56.7, 9.3, -43.5, -56.7
   tt_cold_wcs_d085_r132_b180, -42.7, -56.7, 9.5, -42.9, -56.7
   tt_cold_wcs_d095_r108_b160, -35.9, -53.5, 9.6, not run, not run
   tt_cold_wcs_d095_r108_b180, -36.0, -53.1, 9.8, not run, not run
   tt_cold_wcs_d095_r132_b160, -42.3, -56.8, 10.3, not run, not run
   tt_cold_wcs_d095_r132_b180, -42.5, -56.6, 10.5, not run, not run
   tt_cold_bcs_d085_r108_b160, -35.2, -57.2, 8.6, -43.4, -57.2
   tt_cold_bcs_d085_r108_b180, -35.2, -57.0, 8.8, -42.5, -57.0
   tt_cold_bcs_d085_r132_b160, -41.4, -60.1, 9.4, -43.4, -60.1
   tt_cold_bcs_d085_r132_b180, -41.6, -60.2, 9.6, -42.8, -60.2
   tt_cold_bcs_d095_r108_b160, -35.1, -57.3, 9.5, not run, not run
   tt_cold_bcs_d095_r108_b180, -35.1, -57.0, 9.8, not run, not run
   tt_cold_bcs_d095_r132_b160, -41.3, -60.2, 10.4, not run, not run
   tt_cold_bcs_d095_r132_b180, -41.5, -60.0, 10.6, not run, not run
   tt_hot_wcs_d085_r108_b160, -37.7, -55.6, 7.6, -43.7, -55.6
   tt_hot_wcs_d085_r108_b180, -37.8, -55.4, 8.0, -42.8, -55.4
   tt_hot_wcs_d085_r132_b160, -43.3, -58.5, 8.2, -43.8, -58.5
   tt_hot_wcs_d085_r132_b180, -43.6, -58.6, 8.5, -43.0, -58.6
   tt_hot_wcs_d095_r108_b160, -37.5, -55.7, 8.5, not run, not run
   tt_hot_wcs_d095_r108_b180, -37.6, -55.5, 9.0, not run, not run
   tt_hot_wcs_d095_r132_b160, -43.2, -58.6, 9.1, not run, not run
   tt_hot_wcs_d095_r132_b180, -43.4, -58.5, 9.5, not run, not run
   tt_hot_bcs_d085_r108_b160, -36.8, -59.4, 7.6, -43.6, -59.4
   tt_hot_bcs_d085_r108_b180, -36.9, -59.3, 7.9, -42.7, -59.3
   tt_hot_bcs_d085_r132_b160, -42.2, -61.8, 8.2, -43.8, -61.8
   tt_hot_bcs_d085_r132_b180, -42.4, -62.0, 8.6, -42.9, -62.0
   tt_hot_bcs_d095_r108_b160, -36.7, -59.5, 8.4, not run, not run
   tt_hot_bcs_d095_r108_b180, -36.8, -59.3, 8.9, not run, not run
   tt_hot_bcs_d095_r132_b160, -42.1, -61.8, 9.1, not run, not run
   tt_hot_bcs_d095_r132_b180, -42.3, -61.8, 9.6, not run, not run
   ff_cold_wcs_d085_r108_b160, -38.2, -53.4, 9.2, not run, not run
   ff_cold_wcs_d085_r108_b180, -38.4, -53.4, 9.2, not run, not run
   ff_cold_wcs_d085_r132_b160, -44.9, -58.8, 9.6, not run, not run
   ff_cold_wcs_d085_r132_b180, -45.2, -58.9, 9.6, not run, not run
   ff_cold_wcs_d095_r108_b160, -38.0, -53.5, 10.2, not run, not run
   ff_cold_wcs_d095_r108_b180, -38.2, -53.4, 10.3, not run, not run
   ff_cold_wcs_d095_r132_b160, -44.7, -58.8, 10.6, not run, not run
   ff_cold_wcs_d095_r132_b180, -45.0, -58.8, 10.7, not run, not run
   ff_cold_bcs_d085_r108_b160, -37.1, -57.0, 9.3, not run, not run
   ff_cold_bcs_d085_r108_b180, -37.2, -57.1, 9.3, not run, not run
   ff_cold_bcs_d085_r132_b160, -43.9, -61.9, 9.7, not run, not run
   ff_cold_bcs_d085_r132_b180, -44.1, -62.2, 9.7, not run, not run
   ff_cold_bcs_d095_r108_b160, -37.0, -57.0, 10.2, not run, not run
   ff_cold_bcs_d095_r108_b180, -37.1, -56.9, 10.4, not run, not run
   ff_cold_bcs_d095_r132_b160, -43.8, -61.9, 10.7, not run, not run
   ff_cold_bcs_d095_r132_b180, -43.9, -61.9, 10.8, -43.9, -61.9
   ff_hot_wcs_d085_r108_b160, -39.8, -56.1, 8.2, not run, not run
   ff_hot_wcs_d085_r108_b180, -40.1, -56.2, 8.4, not run, not run
   ff_hot_wcs_d085_r132_b160, -45.7, -60.9, 8.5, not run, not run
   ff_hot_wcs_d085_r132_b180, -46.0, -61.1, 8.7, not run, not run
   ff_hot_wcs_d095_r108_b160, -39.6, -56.1, 9.1, not run, not run
   ff_hot_wcs_d095_r108_b180, -39.8, -56.1, 9.4, not run, not run
   ff_hot_wcs_d095_r132_b160, -45.5, -60.8, 9.5, not run, not run
   ff_hot_wcs_d095_r132_b180, -45.7, -60.9, 9.8, not run, not run
   ff_hot_bcs_d085_r108_b160, -38.7, -59.5, 8.2, not run, not run
   ff_hot_bcs_d085_r108_b180, -38.9, -59.6, 8.4, not run, not run
   ff_hot_bcs_d085_r132_b160, -44.6, -63.8, 8.6, not run, not run
   ff_hot_bcs_d085_r132_b180, -44.8, -64.1, 8.8, not run, not run
   ff_hot_bcs_d095_r108_b160, -38.5, -59.5, 9.2, not run, not run
   ff_hot_bcs_d095_r108_b180, -38.7, -59.5, 9.5, not run, not run
   ff_hot_bcs_d095_r132_b160, -44.5, -63.6, 9.5, not run, not run
   ff_hot_bcs_d095_r132_b180, -44.7, -63.8, 9.8, -44.0, -63.8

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

``make crossings`` runs every bench once at the crossings that the
specification's ranges allow, outside CI, on the extracted core and without
mismatch samples. The corners are defined in ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature
     - Drain rail, driver rail, bias
     - Passives
   * - ss_cold_high
     - ss, -40 C
     - 0.95 V, 1.32 V, 1.80 V
     - worst case
   * - ff_hot_low
     - ff, 85 C
     - 0.85 V, 1.08 V, 1.60 V
     - best case
   * - ss_hot_bcs
     - ss, 85 C
     - 0.85 V, 1.08 V, 1.60 V
     - best case
   * - ss_cold_bcs
     - ss, -40 C
     - 0.85 V, 1.08 V, 1.60 V
     - best case
   * - ff_hot_wcs
     - ff, 85 C
     - 0.95 V, 1.32 V, 1.80 V
     - worst case
   * - ff_cold_wcs
     - ff, -40 C
     - 0.95 V, 1.32 V, 1.80 V
     - worst case

.. list-table:: Crossings, extracted core, ``make crossings``
   :header-rows: 1

   * - Row
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
   * - ``pout`` (dBm)
     - 10.40
     - 8.34
     - 6.54
     - 7.85
     - 9.84
     - 10.78
   * - ``drain_efficiency`` (%)
     - 45.8
     - 36.7
     - 32.5
     - 39.8
     - 39.2
     - 46.1
   * - ``drain_peak`` (V)
     - 3.32
     - 2.09
     - 2.33
     - 3.37
     - 2.54
     - 2.91
   * - ``mid_peak`` (V)
     - 1.14
     - 0.96
     - 1.00
     - 1.03
     - 1.14
     - 1.17
   * - ``driver_ripple`` (dBc), 32 ns window
     - -40.1
     - -38.5
     - -34.7
     - -32.8
     - -45.4
     - -44.6
   * - ``drain_ripple`` (dBc), 32 ns window
     - -45.1
     - -43.8
     - -46.4
     - -47.2
     - -44.5
     - -44.5
   * - ``supply_power`` (mW)
     - 33.7
     - 25.9
     - 19.9
     - 21.4
     - 36.0
     - 36.7
   * - ``buffer_startup`` (ns), bypass run
     - 4.9
     - 4.1
     - 12.4
     - 11.9
     - 2.4
     - 2.8
   * - ``buffer_loop`` (deg)
     - 89.3
     - 96.8
     - 98.3
     - 96.9
     - 100.4
     - 96.1
   * - ``startup_drain_peak`` (V), bypass run
     - 2.27
     - 1.90
     - 1.70
     - 1.93
     - 2.14
     - 2.32
   * - ``startup_mid_peak`` (V), bypass run
     - 1.12
     - 0.97
     - 0.97
     - 0.99
     - 1.15
     - 1.17
   * - ``stack_cout`` (fF)
     - 377.8
     - 375.2
     - 379.6
     - 380.0
     - 373.1
     - 374.7
   * - ``duty``, no mismatch (%)
     - 51.5
     - 53.8
     - 49.4
     - 50.1
     - 51.1
     - 50.6

The first run missed the start-up row at ss with best-case passives, 53.1 ns
(ss_hot_bcs) and 53.5 ns (ss_cold_bcs) against 50 ns, because the filtered
input rail held the drive off (note "Start-up with best-case passives at
ss"). The decoupling cell now bypasses both filter sections while the driver
rail comes up, and the rows marked as the bypass run are from ``signoff sim
benches/crossings.toml startup`` with it, on the extracted core. The other
benches start from the operating point, where the bypass is off, and were not
run again. The ripple rows marked with the 32 ns window are from
``signoff sim benches/crossings.toml ripple_driver ripple_drain`` after the
ripple benches' window moved (note "Output drift inside the ripple window").
With the earlier window the driver-rail sideband at ss_cold_bcs read
-33.8 dBc. It now reads -32.8 dBc against -33 dBc, so the row misses at that
crossing by 0.2 dB (note "Driver-rail sideband with best-case passives at
ss"), and it stands in the open list as ``crossing_driver_ripple``. The
supply power exceeds 35 mW at ff_hot_wcs and ff_cold_wcs (36.0 and 36.7 mW),
where the specification bounds it at typical only. The drain efficiency stays at
or above 32.5% and the output power at or above 6.54 dBm at every crossing.
