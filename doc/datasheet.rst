paveclass datasheet
===================

paveclass is a 2.44 GHz cascode Class-E power amplifier for the radio of a
wireless microcontroller, in IHP SG13G2. It delivers 9.3 dBm into 50 ohms at
41% drain efficiency from a 0.9 V drain rail at typical, and at least 6.87 dBm
at 33% over the corners, with 32 static power levels set on the cascode gate
(section Power control). The LO enters through an AC-coupled, resistively
self-biased sg13_lv inverter and a predriver, a tapered sg13_lv chain drives an
sg13_lv switch, and an sg13_hv common-gate device above it holds the drain
swing. The choke, the series resonator and the L-match are off chip.

The electrical characteristics are from ``signoff run signoff/paveclass.toml``
in the CI run of commit 18f25df, on the extracted core with the LO buffer,
predriver, ramp DAC and decoupling as schematics, written into the table by
``doc/datasheet_table.py``. The schematics carry no wiring on ``lo``,
``buffered`` and ``in`` there. The rows with the estimated wiring in the same
run add 5 fF on each of ``buffered`` and ``in`` and 20 fF on ``lo``, and give
at least 6.74 dBm at 33.5% drain efficiency and a driver-rail sideband of
at most -37.5 dBc at ss_hot and ss_cold. A drawn LO buffer and predriver must
keep each of ``buffered`` and ``in`` within 5 fF, because the switch-gate duty
at the slow corners falls steeply with the capacitance on these nets. Other
figures name their runs. The core figures
are from ``signoff run signoff/pa_core.toml`` in the same CI run. The plots
below are from the CI run of 1ed4e45, whose cells are the same.

Block diagram
-------------

::

   lo --|Cc|--+--[inv]--[predriver]--+--[stage 1, raw]---[stage 2 pmos]--+-- gate --+
              +--Rfb--+              +--[stage 1, quiet]-[stage 2 nmos]--+          |
          lo_buffer      vdd_input                                          hv | cascode_gate
                                                                            lv | mid
   decoupling: vdd_driver -R- vdd_quiet -R- vdd_input, R bypassed at power-up   pa_core: drain
   off chip: vdd -- choke -- drain -- resonator (X 15 ohm) -- L-match -- 50 ohm

   ramp_dac: bias_cascode pin -- 2k --+-- cascode_gate (50 pF), the hv gate of pa_core
                                      +-- leg k: R -- replica -- switch -- vss   (k = 1 to 31, thermometer)
                                      +-- off switch -- vss (gate_off)
   predriver: drive_en low holds the switch off with the LO running

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - ``lo``
     - input
     - 0 to 1.2 V, 2.44 GHz, from 50 ohm, 25 ps edges
     - AC-coupled on chip; parks low between bursts
   * - ``drain``
     - output
     - up to 3.05 V peak over the corners
     - to the choke and the series resonator
   * - ``bias_cascode``
     - bias
     - 1.6 to 1.8 V, static; source at most 10 ohm with power control
     - feeds the cascode gate through 2 kohm; draws nothing at full power or
       in idle, up to 0.7 mA at other levels
   * - ``drive_en``
     - input
     - driver-rail CMOS
     - high runs the switch drive; low holds the switch off with the LO
       running; an inverter of 6 um of lv gate in the predriver
   * - ``gate_off``
     - input
     - driver-rail CMOS
     - high pulls the cascode gate to ``vss``; 40 um of hv gate
   * - ``leg1`` to ``leg31``
     - input
     - driver-rail CMOS
     - thermometer code: level L has ``leg1`` to ``leg(31-L)`` high, all low
       is full power; each drives one hv switch, 9.5 to 63.5 um of gate on
       legs 1 to 29, 190.5 um on leg 30 and 1440 um on leg 31
   * - ``vdd_driver``
     - supply
     - 1.08 to 1.32 V
     - driver rail, filtered on chip into ``vdd_quiet`` and ``vdd_input``
   * - ``vss``
     - ground
     -
     - one substrate ground

Port rules
----------

The chain from ``lo`` to the switch gate has four inversions, so a low ``lo``
holds the switch off. A burst must end with ``lo`` low. A high park holds the
switch on until the buffer's input bias recovers, and the release overdrives
the drain: the main bench with the LO parked high for 3 ns gave 3.42 V at tt
and 4.90 V at ff_cold on restart (schematic, run once outside CI), against the
3.6 V rating of the drain.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Drain rail
     - Driver rail
     - Bias pin
     - Temperature
     - Passives
   * - tt
     - tt
     - 0.90 V
     - 1.20 V
     - 1.70 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 0.85 V
     - 1.08 V
     - 1.60 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 0.85 V
     - 1.08 V
     - 1.60 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 0.95 V
     - 1.32 V
     - 1.80 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 0.95 V
     - 1.32 V
     - 1.80 V
     - -40 C
     - bcs

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

The supply power at the ff corners exceeds 35 mW. The specification limits it
at typical only (29.7 mW). The drain voltage at turn-on is the transistors'
(``von_transistors_v`` of the model bench, the 40th rising gate edge). The
switch-gate duty over 16 mismatch samples at tt is 50.7 to 52.6%. The ripple
sidebands are measured over two ripple periods from 32 ns. The jitter floor is
an estimate from ``.noise`` of each stage of the driver chain, because
ngspice has no periodic noise analysis (see *Class-E model*).

Start-up is measured from the driver rail reaching 90% to the first of the
good cycles (full swing, 45 to 55% duty) that last to the end of the run.
While the rail comes up, a timer in the decoupling cell holds both filter
resistors shorted, and it lets go 22 to 39 ns after a 10 ns ramp. The drive
settles no later than without the bypass after a slower ramp or a short
dropout (note "Start-up with best-case passives at ss").

Typical characteristics
-----------------------

The plots are drawn by ``doc/plot_datasheet.py``. The waveforms, the corners
and the ripple spectrum are read from the run folders of the CI run of commit
1ed4e45 (main, model and ripple benches), and the drain-rail sweep from
``signoff sim benches/model_sweep.toml model_only --corner tt --at
vdd=0.85,0.875,0.9,0.925,0.95`` and ``signoff sim signoff/paveclass.toml model
--corner tt --at vdd=0.85,0.95`` at commit cc7ad4c, whose cells are those of
1ed4e45; ``make datasheet-plots`` runs all of them afresh.

.. figure:: figures/datasheet_waveforms.png

   Drain, common node (``mid``), switch gate and output over three carrier
   periods from 12 ns, the start of the steady window, at tt and ss_hot. The
   dashed lines are the 3.6 V drain and 1.4 V common-node limits. The drain
   peaks in the table occur when the LO starts and restarts, and in the steady
   window the drain reaches 2.07 V at tt and 1.66 V at ss_hot. Main bench on
   the extracted core (CI run of 1ed4e45).

.. figure:: figures/datasheet_corners.png

   Output power and drain efficiency at every corner, the Class-E model beside
   the transistors. The dashed lines are the 6 dBm and 30% limits, which the
   transistors must meet. Model bench, with its block runs and the whole
   amplifier on the extracted core (CI run of 1ed4e45).

.. figure:: figures/datasheet_drain_rail.png

   Output power and drain efficiency against the drain rail at tt. The line is
   the model at five points, each with its own block runs, and the squares are
   the transistors at the ends of the range. Model bench on the extracted core
   (the two sweeps named above, commit cc7ad4c).

.. figure:: figures/datasheet_ripple_spectrum.png

   Output spectrum around the carrier at tt with 10 mV of ripple on the drain
   rail and 20 mV on the driver rail, both at 48.8 MHz. The bins are those of
   the sideband measurement, two ripple periods from 32 ns and so 24.4 MHz
   apart. The ripple sidebands are marked with their levels, and the dashed
   lines are the limits. Ripple benches on the extracted core
   (CI run of 1ed4e45).

Power control
-------------

Output power is set in 32 static levels by the cascode gate's voltage
(*Power control* gives the circuit). Level 31, every leg low, is the full-power
amplifier; each lower level switches on one more leg of the ``ramp_dac``
ladder. ``gate_off`` high pulls the gate to ``vss`` and ``drive_en`` low holds
the switch off while the LO runs; together with every leg low that is the idle
state. The LO may start, stop or glitch only while the drive is gated. The
inputs are driver-rail CMOS levels and drive the hv switch gates directly, so
the logic that drives ``leg31`` carries up to 1440 um of hv gate.

With power control the bias pin must come from a source of at most 10 ohm,
because the ladder draws up to 0.7 mA from it at intermediate levels. Through
1 kohm the levels stay in order but fall by up to several dB at tt (*Power
control*, section Bias pin). At full power and in idle the pin draws nothing
and works from 1 kohm as before.

Every figure below is from runs on the extracted core with the pin through
10 ohm, named in the header of the tables: the levels at every corner, the
``ramp_dac`` block bench (gate time constants and static currents), the idle
state from part 7 of ``levels``, and ``full_power``. The gate node's time
constant is a designed part of a ramp's shape: the sequencer counts its waits
from the longest one at the slowest corner.

.. figure:: figures/power_levels.png

   Output power against level at every corner, all 32 levels, extracted core
   (``doc/plot_power.py`` from the levels runs named below). The grey band is
   the bound on level 0, -26 to -20 dBm.

.. include:: power_tables.rst

Area
----

The drawn core (switch devices, shunt capacitor, last two driver stages)
measures 4033 um2 from its layout. The decoupling is not drawn. From its
devices it takes about 0.08 mm2, an estimate: 78750 um2 of MIM (fourteen
75 um squares) placed over 79600 um2 of thin-oxide MOS gate, so 850 um2 of
the gate lies outside the MIM. The power-up bypass adds a 676 um2 MIM and
542 um of thin-oxide device width (70 um2 of gate) beside them. Resistors,
wells and spacing are not counted.

.. figure:: figures/pa_core_layout.png

   The drawn core, from ``build/layout/pa_core.gds`` (layout, made by
   ``make layout-png``).

Not in this datasheet
---------------------

The driver jitter floor, an estimate from ``.noise``, is given in *Class-E
model* at tt and ss_cold only.
