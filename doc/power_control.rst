Power control
=============

Output power is set by the voltage on the cascode's gate. The ``ramp_dac``
cell feeds the core's hv gate (node ``cascode_gate`` in ``pa``) from the bias
pin through a 2 kohm poly resistor and pulls it down with a thermometer of 31
switched legs. With every leg off no current flows in the feed resistor, so the
gate sits at the pin and the amplifier is the full-power design. Each leg that
is switched on lowers the gate, which lowers the common node's ceiling and the
hv device's current, and the output falls by about a decibel. The switch drive,
the switch, the shunt capacitor and the load network are the same at every
level, so ``pa_core`` is unchanged and only its ``bias_cascode`` port moves to
the new node. The decoupling cell's 50 pF sits on ``cascode_gate``.

A separate off switch pulls the gate to ``vss``, and the drive gate in
``predriver`` (input ``drive_en``) holds the switch off while the LO buffer
keeps running. The sequencer that orders these inputs during a burst is not
part of this document. Until it exists, the benches drive the inputs.

Ladder
------

Each leg is a poly resistor (rppd), a diode-connected sg13_hv replica of the
cascode's length (0.45 um) and an sg13_hv switch below it with its source at
``vss``. The replica makes the low end of the ladder follow the hv threshold,
so that the lowest level stays inside its bound at every corner. The
switch sits below the replica, where its gate sees the whole driver rail. A
switch whose source rode on a shared floor near the hv threshold would get
only 0.3 to 0.5 V of gate drive from a 1.08 V rail, too little at ss_cold
(a hand estimate, which no run checked).

Leg k is on at every level up to 31 - k, so leg 1 is the first to turn on
below full power and leg 31 the last. The feed resistor and the legs are the
same poly, so the ratios that set the levels hold over the resistor corners.
The upper legs' resistors set about 1 dB a level at tt. In the bottom eight
legs the gate sits a few tens of millivolts above the replicas, and the level
is set by the replicas' total width. Leg 31 has the widest replica (1440 um),
so that at level 0 the replicas run at a low current density and the gate
sits close to the hv threshold.

Leg 1 alone takes part of its resistance in rsil. At -40 C with the pin at
1.8 V the output saturates as the gate nears the pin, and at 85 C with the pin
at 1.6 V it still climbs steeply there, so no fixed share of the pin suits
level 30 at both. Rsil's temperature coefficient (+3100 ppm/K against rppd's
+170 ppm/K) lowers level 30 at cold and raises it when hot, and leg 2 was
weakened to hold level 29 (note "Top of the ladder against temperature").

.. list-table::
   :header-rows: 1

   * - Leg
     - On at levels up to
     - Resistor (kohm, nominal)
     - Resistor w x l (um)
     - Replica and switch width (um)
   * - 1
     - 30
     - 2.5 rppd and 1.5 rsil
     - 1 x 9.5 rppd, 1 x 221 rsil
     - 30.5
   * - 2
     - 29
     - 10.1
     - 1 x 38.6
     - 37
   * - 3
     - 28
     - 8.92
     - 1 x 34.24
     - 18.5
   * - 4
     - 27
     - 10.97
     - 1 x 42.19
     - 13.5
   * - 5
     - 26
     - 9.06
     - 1 x 34.79
     - 14.5
   * - 6
     - 25
     - 7.33
     - 1 x 28.09
     - 16
   * - 7
     - 24
     - 8.34
     - 1 x 31.99
     - 12.5
   * - 8
     - 23
     - 10.22
     - 1 x 39.27
     - 9.5
   * - 9
     - 22
     - 8.89
     - 1 x 34.12
     - 10
   * - 10
     - 21
     - 7.65
     - 1 x 29.31
     - 10.5
   * - 11
     - 20
     - 6.49
     - 1 x 24.85
     - 11.5
   * - 12
     - 19
     - 5.43
     - 1 x 20.74
     - 12
   * - 13
     - 18
     - 4.46
     - 1 x 16.97
     - 13
   * - 14
     - 17
     - 3.57
     - 1 x 13.53
     - 14
   * - 15
     - 16
     - 2.98
     - 1 x 11.25
     - 14
   * - 16
     - 15
     - 3.94
     - 1 x 14.97
     - 9.5
   * - 17
     - 14
     - 3.28
     - 1 x 12.41
     - 10
   * - 18
     - 13
     - 2.66
     - 1 x 10.04
     - 10.5
   * - 19
     - 12
     - 2.10
     - 1 x 7.87
     - 11.5
   * - 20
     - 11
     - 1.59
     - 1 x 5.89
     - 12
   * - 21
     - 10
     - 1.13
     - 1 x 4.11
     - 13
   * - 22
     - 9
     - 0.72
     - 1 x 2.52
     - 14
   * - 23
     - 8
     - 0.36
     - 1 x 1.13
     - 15
   * - 24
     - 7
     - 0.10
     - 2 x 0.5
     - 17
   * - 25
     - 6
     - 0.10
     - 2 x 0.5
     - 21.5
   * - 26
     - 5
     - 0.10
     - 2 x 0.5
     - 27.5
   * - 27
     - 4
     - 0.10
     - 2 x 0.5
     - 36
   * - 28
     - 3
     - 0.10
     - 2 x 0.5
     - 47.5
   * - 29
     - 2
     - 0.10
     - 2 x 0.5
     - 63.5
   * - 30
     - 1
     - 0.10
     - 2 x 0.5
     - 190.5
   * - 31
     - 0
     - 0.10
     - 2 x 0.5
     - 1440

The off switch is an sg13_hv device of 40 um, which holds the gate at 0.06 to
0.24 V against the pin. The feed resistor is 1 x 7.45 um of rppd (2 kohm).
Every device that touches the gate node is sg13_hv, and no input is driven
above the driver rail.

Ports
-----

``pa`` gains 33 inputs. All are driver-rail CMOS levels, as a standard cell on
``vdd_driver`` drives them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - ``drive_en``
     - input
     - driver-rail CMOS
     - high lets the switch drive run; low holds the switch off with the LO
       running
   * - ``gate_off``
     - input
     - driver-rail CMOS
     - high pulls ``cascode_gate`` to ``vss`` (output off)
   * - ``leg1`` to ``leg31``
     - input
     - driver-rail CMOS
     - thermometer code; level L has ``leg1`` to ``leg(31-L)`` high, level 31
       (full power) has every leg low
   * - ``bias_cascode``
     - bias
     - 1.6 to 1.8 V, source impedance at most 10 ohm
     - feeds the gate node through 2 kohm, with no ladder current at full
       power or in idle

The leg and off inputs drive the hv switch gates directly, so the logic that
drives them carries the gate charge of each switch, which is largest on
``leg31`` (1440 um of hv gate) and under 40 um on most legs. The inputs draw
nothing from ``vdd_driver`` themselves. ``drive_en`` enters through the
predriver's own inverter. An inverter pair on each input was tried first and
made every amplifier bench about six times slower (note "Ramp DAC input
stages and simulation time").

Bias pin
--------

At full power and in idle the ladder draws nothing from the pin (at most
0.02 uA, at ff_hot), and the pin works from a source of 1 kohm as before power
control. With the drive running at full power the pin also carries the
cascode gate's rectified carrier current, 3 to 5 uA in the ``levels`` runs
through 10 ohm, as the amplifier without power control does. At intermediate
levels the ladder draws up to 0.70 mA, so with power control the pin must be
driven from a source of at most 10 ohm. A weaker source moves every level,
because the pin itself then drops with the ladder's current.

With the pin through 1 kohm (``signoff sim benches/levels_weak_pin.toml
levels_weak_pin --corner tt --at part=5,6``, every fourth level with both ends,
at commit b16f420, extracted core; the 10 ohm figures are the ``levels`` runs
at adfeaaa, whose cells are the same) the ladder's current drops the pin, and
the intermediate levels fall by up to 4.7 dB at tt. Full power is unchanged,
because the ladder then draws nothing. The levels stay in order, but their
spacing is no longer the designed one.

.. list-table::
   :header-rows: 1

   * - Level
     - 10 ohm (dBm)
     - 1 kohm (dBm)
     - Shift (dB)
     - Gate at 10 ohm (V)
     - Gate at 1 kohm (V)
   * - 0
     - -22.42
     - -22.97
     - -0.55
     - 0.631
     - 0.608
   * - 4
     - -18.01
     - -20.21
     - -2.20
     - 0.729
     - 0.695
   * - 8
     - -13.65
     - -17.39
     - -3.74
     - 0.783
     - 0.737
   * - 12
     - -9.44
     - -13.96
     - -4.52
     - 0.838
     - 0.779
   * - 16
     - -5.89
     - -10.56
     - -4.67
     - 0.892
     - 0.822
   * - 20
     - -1.18
     - -5.52
     - -4.34
     - 0.985
     - 0.899
   * - 24
     - 2.31
     - -1.36
     - -3.66
     - 1.078
     - 0.981
   * - 28
     - 6.38
     - 4.18
     - -2.20
     - 1.248
     - 1.145
   * - 31
     - 9.35
     - 9.35
     - -0.00
     - 1.690
     - 1.689

Levels
------

Output power against level, from ``signoff sim signoff/paveclass.toml levels``
on the extracted core with the pin through 10 ohm, all 32 levels at every
corner: parts 0 to 3 with ``--at part=0,1,2,3`` and part 4 with ``--at
part=4``, both at commit adfeaaa. The tables in *Figures* below are written
from those runs by ``doc/power_tables.py``. CI runs all 32 levels at ss_cold
and ff_hot, levels 25 to 31 and every fourth level at tt, ss_hot and ff_cold.

The figure is drawn from the same runs by ``doc/plot_power.py``. The grey band
is the bound on level 0.

.. image:: figures/power_levels.png

Gate time constants
-------------------

The gate node is fed through kilohms and carries 50 pF, so each code change
settles with a time constant of tens of nanoseconds. The time constant is a
designed part of the ramp's shape rather than a settling error, and it is
longest at the top, where only the feed resistor drives the node. The
``ramp_dac`` bench steps the code from level 31 down to level 0, closes and
opens the off switch, and steps back up to level 31. Each step's time
constant is the time to 63.2% of the way from one settled gate voltage to the
next. The sequencer counts its waits from the longest of these
(``tau_max_ns``) at the slowest corner.

The figures are in *Figures* below, from ``signoff sim
signoff/paveclass.toml ramp_dac full_power ripple_driver ripple_drain --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`` at commit b16f420 (the dac as a schematic on
the extracted core's gate).

The shortest steps are at the bottom of the ladder, where every leg is on, and
the longest is the last step up, from level 30 to full power. The off switch
is slowest at ss, where its 40 um get 1.08 V of drive and hold the gate at
0.18 to 0.24 V.

Static current
--------------

The DAC has no connection to ``vdd_driver``, so its own draw from the
driver rail is zero in every mode. The ``ramp_dac`` bench prints the rail's
current that a level adds over full power, which is the leakage change of the
decoupling cell and the held-off core. The bias pin's current per mode comes
from the same ``ramp_dac`` runs (pin through 10 ohm, settled values at the end
of each step) and the idle state from part 7 of ``levels`` (``signoff sim
signoff/paveclass.toml levels --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at
part=7`` at commit b16f420, extracted core). Idle is full power with the LO
running, ``drive_en`` falling at 4 ns with a 100 ps edge, and the currents and
output read from 12 to 17 ns; the choke's current has rung down within about
6 ns. The drain current in idle is the switch stack's own leakage with the
gate at the pin, largest at ff_hot (1.35 uA, flat from 10 ns). At ss_cold
the figure is a tail that is still falling in the window, 2.2 uA at 12 ns and
1.2 uA at 16 ns, and it read 0.64 uA from 21 to 26 ns in a longer run of the
same part; there it bounds the leakage from above. The pin current in idle is the gate
node's 50 pF recharging through 2 kohm from the carrier's rectified drop.

Full power
----------

With every leg off, the off switch open and the drive enabled, the amplifier
matches the same LO buffer, predriver, core and decoupling with the core's
gate on the pin. The ``full_power`` bench runs both in one transient as the
``main`` bench runs the amplifier (pin through 1 kohm, LO start, a 3 ns park
and a restart) and prints the differences. Its rows hold output power within
0.1 dB, drain efficiency and power-added efficiency within 0.5 points, total
supply power within 0.3 mW (1% at tt) and both voltage peaks within 30 mV.

The figures are in *Figures* below, with the gate node's carrier ripple,
taken as the largest peak to peak within one carrier period over the window,
so that the node's slow settling after the LO start is left out. The row holds
its ratio to the amplifier without power control at 1.03 or less.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - ``ramp_dac``
     - the cell on its next stage, the extracted core's hv gate with the switch
       held off and the decoupling cell on the gate node, pin through 10 ohm;
       every level down and up, 800 ns a step
   * - ``levels``
     - the whole amplifier held at one level after another from the operating
       point, pin through 10 ohm, LO from 1 ns, output power over 12 carrier
       periods from 6 ns; the run's ``part`` picks its levels
   * - ``full_power``
     - the amplifier at full power beside the amplifier without power control
   * - ``levels_weak_pin``
     - ``levels`` with the pin through 1 kohm, by ``make levels-weak-pin``

Parts 0 to 4 of ``levels`` hold levels 0 to 6, 6 to 12, 12 to 18, 18 to 25 and
25 to 31, so that every step between neighbouring levels falls inside one
run. CI runs them at ss_cold and ff_hot, where the hv threshold sits highest
and lowest, and the step rows are judged there over all 32 levels. Parts 5 and
6 hold every fourth level with both ends (0, 4, 8, 12, 16 and 20, 24, 28, 31)
and run at tt, ss_hot and ff_cold, where they judge the lowest level, full
power, the peaks, the ripple and the pin current but no step. Part 4 also runs at
tt, ss_hot and ff_cold, where rows judge the steps from level 25 to 31. Part
7 is the idle state at every corner. ``make levels`` runs parts 0 to 4 and 7
at every corner and at the crossings' ends. For this landing its corner runs
were made, and of its crossing runs the 32 crossings of ss_hot and ff_cold
with all 32 levels and the 16 of ff_hot with the idle part (tables below);
the other 64 crossings were not run. Ten of the 32 miss a step row at the top
of the ladder (note "Top of the ladder at the crossings"); each is a project
row at its corner and stands in the open list.

Figures
-------

.. include:: power_tables.rst
