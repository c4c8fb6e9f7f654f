Class-E model
=============

The model (``paveclass/classe.py``) holds the Class-E analysis of
Milosevic, van der Tang and van Roermund, *Analysis of losses in non-ideal
passive components in the Class-E power amplifier*, sections II and III.A,
with the correction of V_CQ and the exchange of the ON and OFF states given in
the notes on a Class-E component calculator kept beside it (*Notes on a
program that computes ideal Class-E component values*, in translation). The
nominal element values, tan psi against the shunt capacitor's Q_c, R_DC and
the ESR loss are the paper's closed forms. The effect of the switch
on-resistance is derived in the module by the same method, because the part of
the paper in the references stops before it.

The chosen design departs from the nominal point (hard switching, a 4 nH
choke, the stack's charge below the clamp), so the closed forms alone do not
predict the transistors. The model therefore also solves the periodic steady
state of the actual network by shooting. The stack is its two devices with
the common node between them as a state of its own. The switch device is a
table of current against gate and common-node voltage, and the cascode a
table of current against common-node and drain voltage, each from a DC sweep.
The common node's charge comes from a ramp of that node, and the drain's own
charge from a drain ramp with the switch off, less the common node's share.
The gate reaches the common node through the switch device's gate-drain
capacitance, taken from an ac run. The shunt capacitor carries its ESR, and the choke, resonator and L-match are
the elements of ``load_network`` with their Q. The gate is a trapezoid with the duty, edges
and levels that the driver gives. With an ideal switch, a very large choke
and a linear capacitor it returns the nominal analysis (a unit test).

Bench
-----

The ``model`` bench of ``signoff/paveclass.toml`` runs at each corner: the
extracted core alone (the two DC sweeps, the two ramps, the gate coupling,
on-resistance), a lone
cap_cmim of the shunt's size (ESR), the ``pa`` cell with its drain fed
through the choke into R_L (gate duty and edges), and the whole amplifier as
the main bench runs it (the transistors' output power and drain efficiency).
It then runs the model and prints ``pout_error_db`` and ``de_error_pts``,
model less transistors, and the power into the drain node of both
(``stack_loss_mw`` and ``stack_loss_transistors_mw``), which holds the stack's
loss and the shunt ESR's. For the sweeps the core is copied with its common
node ``mid`` as a port. The same bench also runs the driver block with a
rippled driver rail and the ``.noise`` decks of the driver chain, described
under *Supply ripple* and *Driver jitter floor*. The ``model_only`` bench of
``make model-sweeps`` leaves both out.

Figures from ``signoff sim signoff/paveclass.toml model --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 3`` on the extracted core (the LO buffer,
predriver and decoupling as schematics) at commit db11541. The ss figures
carry the predriver's drive gate, which lowers the output there (note
"Predriver drive gate at the slow corners").

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power, model
     - Output power, transistors
     - ``pout_error_db``
     - Drain efficiency, model
     - Drain efficiency, transistors
     - ``de_error_pts``
   * - tt
     - 9.35 dBm
     - 9.27 dBm
     - +0.08
     - 42.0%
     - 41.6%
     - +0.35
   * - ss_hot
     - 6.15 dBm
     - 5.81 dBm
     - +0.34
     - 33.3%
     - 32.4%
     - +0.94
   * - ss_cold
     - 6.85 dBm
     - 6.22 dBm
     - +0.62
     - 38.5%
     - 36.7%
     - +1.83
   * - ff_hot
     - 9.90 dBm
     - 9.82 dBm
     - +0.08
     - 40.3%
     - 39.9%
     - +0.36
   * - ff_cold
     - 10.81 dBm
     - 10.77 dBm
     - +0.04
     - 47.1%
     - 47.0%
     - +0.07

The stretch row ``model_efficiency`` asks for ``de_error_pts`` within 3
points. Until commit 224960b the model took the stack as one device, with a
DC table against gate and drain voltage and a lossless charge from a slow
drain ramp. On the same records it read 4.9 to 10.5 points above the
transistors and 0.17 to 1.35 dB above their output power. In the amplifier
the common node lags the drain by up to 0.8 V while it charges through the
cascode, the gate's swing moves it through 293 to 304 fF, and the switch
device empties it at every turn-on, so all three are losses that a one-device
table cannot hold. The model's drain node now takes within 0.18 mW of the
transistors' at every corner. The note "Model efficiency above the
transistors'" has the runs.

The planted fault ``predriver_narrow_pulldown`` moved the one-device model
with the transistors, before the predriver's drive gate: at tt its gate duty goes from 53.1% to 79.7% and the model's
output power from 9.78 to 7.82 dBm, against 7.81 dBm from the transistors
(``signoff sim ... model --corner tt`` on a patched copy).

Supply ripple
-------------

The bench also prints the drain-rail sideband for 10 mV of ripple, from steady
states at the rail plus and minus the ripple. This is quasi-static and leaves
out the choke's response at 48.8 MHz. In ``signoff run
signoff/paveclass.toml`` at the commit that moved the ripple benches' window
to 32 ns (the run behind the datasheet), on the extracted core with the LO
buffer, predriver and decoupling as schematics, it gives -43.1 to -43.7 dBc
over the corners, against -44.3 to -45.7 dBc from the ``ripple_drain`` bench,
so the model reads 0.6 to 2.5 dB high.

Driver rail
~~~~~~~~~~~

For the driver rail the bench runs the driver block a second time with the
rail of the ``ripple_driver`` bench (20 mV peak at 48.8 MHz behind 1 nH and
0.2 ohm) and the LO running from 2 ns. Over two ripple periods from 32 ns it
measures the turn-on and turn-off edge timing and the gate high level against
the ripple at the chip's driver pin. The window starts at about twice the
15.5 ns time constant of the quiet rail, so the start transient of the
filtered rails has mostly settled.

Each sensitivity is a phasor against the rail, because the quiet and input
rails reach the LO buffer, predriver and one half of stage 1 through RC
sections that shift the ripple by up to 90 degrees (see the note
"Driver-ripple sideband at ss_cold"). The model takes the steady states for
the real parts at plus and minus the ripple, and again for the imaginary
parts. With the rail at r cos(W t) the output phasor then moves as
1 + P cos(W t) - Q sin(W t), where P and Q are the two relative changes, the
amplitude in the real part and the phase in the imaginary part. The upper
sideband is \|P + jQ\|/2 and the lower \|P - jQ\|/2, and the bench prints the
larger (``driver_sideband_dbc``). The AM index is \|Re P + j Re Q\| and the
phase deviation \|Im P + j Im Q\| (``driver_am_dbc`` and ``driver_pm_dbc``,
each as the sideband it would make alone).

Figures from ``signoff run signoff/paveclass.toml`` at the commit that moved
the ripple benches' window to 32 ns (the run behind the datasheet), on the
extracted core with the LO buffer, predriver and decoupling as schematics. The
model's figures are those of the ``model`` bench and the bench's those of
``ripple_driver``. Edge timing is in ps/mV and the gate high level in mV/mV,
as in-phase and quadrature parts, and a negative quadrature part lags the
rail. The ripple bench prints the in-phase parts only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sideband, model
     - Sideband, bench
     - AM, model
     - AM, bench
     - PM, model
     - PM, bench
     - Turn-on edge, model
     - Turn-on edge, bench
     - Turn-off edge, model
     - Turn-off edge, bench
     - Gate high level, model
   * - tt
     - -38.1 dBc
     - -39.2 dBc
     - -53.1 dBc
     - -55.8 dBc
     - -39.3 dBc
     - -40.5 dBc
     - -0.005 + j0.030
     - -0.005
     - +0.028 + j0.072
     - +0.028
     - 1.021 + j0.017
   * - ss_hot
     - -35.7 dBc
     - -37.1 dBc
     - -51.4 dBc
     - -53.2 dBc
     - -37.0 dBc
     - -38.0 dBc
     - +0.037 + j0.049
     - +0.036
     - -0.014 + j0.106
     - -0.014
     - 0.999 - j0.015
   * - ss_cold
     - -34.4 dBc
     - -35.9 dBc
     - -50.1 dBc
     - -51.4 dBc
     - -35.7 dBc
     - -36.7 dBc
     - +0.033 + j0.055
     - +0.033
     - -0.028 + j0.124
     - -0.029
     - 1.030 - j0.032
   * - ff_hot
     - -43.7 dBc
     - -44.6 dBc
     - -58.2 dBc
     - -61.4 dBc
     - -45.2 dBc
     - -45.9 dBc
     - -0.006 + j0.018
     - -0.007
     - +0.017 + j0.037
     - +0.018
     - 0.999 + j0.011
   * - ff_cold
     - -42.8 dBc
     - -43.9 dBc
     - -57.5 dBc
     - -60.6 dBc
     - -44.1 dBc
     - -45.2 dBc
     - -0.005 + j0.019
     - -0.006
     - +0.017 + j0.041
     - +0.017
     - 1.000 + j0.010

The model reads 0.8 to 1.5 dB above the bench, most at ss_cold, and its
phase part 0.7 to 1.4 dB above. The ripple at the pin is 20.3 mV at every
corner. The in-phase edge timing of the driver block agrees with the whole
amplifier's within 0.002 ps/mV, and the quadrature parts are as large as the
in-phase parts or larger. Before this run, with the model's figures from
``signoff sim ... model --corner C`` at tt and ss_cold and a scratch script
on the same records, the in-phase parts alone gave -44.7 dBc at tt and
-47.7 dBc at ss_cold, so the model must take the quadrature. The remaining gap
was not run down.

Driver jitter floor
-------------------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run. The jitter of the clocked chain is therefore an estimate from
``.noise`` at a fixed operating point, taken one stage at a time.

The bench first finds the point where the switch gate sits at half the raw
rail, with the predriver input driven from the gate through a bounded gain.
Each stage is then run in its own copy of the chain, with its own rails, rail
filter, bias and drain load, and with every node up to its input held by a
source at that point:

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
   * - LO buffer
     - LO source at 0 V behind 50 ohm and the coupling capacitor, self-biased rest
     - ``buffered``
   * - Predriver
     - ``buffered`` held
     - ``in``
   * - Stage 1, PMOS half
     - ``in`` held
     - ``s1p``
   * - Stage 1, NMOS half
     - ``in`` held
     - ``s1n``
   * - Stage 2
     - ``in``, ``s1n`` and ``s1p`` held
     - ``gate``

The held sources take up the noise of every earlier stage, so each output
carries the stage's own devices, its load and the rail filter. The core's
copy is opened at ``s1n``, ``s1p`` and ``gate``, which are labelled nets of
both the schematic and the extraction.

The output noise density is integrated from 1 MHz to 10 GHz. Noise below
1 MHz is mostly flicker noise, which appears as close-in phase noise and not
as the floor. Noise faster than an edge averages out while the edge crosses.
The fastest 10-90% edge in the chain takes 51 ps (the predriver output
falling at tt), and 0.35 over it is 6.9 GHz, so a band to 10 GHz holds all the
noise that an edge can respond to.
Each stage's deviation is sigma_t = v_n,rms / slew, with the slew taken at the
stage's operating level from the driver block's transient at the same corner.
The stages are independent, so they add in power. The turn-on edge sets the
phase of the output (the LO buffer, predriver, PMOS half of stage 1 and
stage 2), and with one such edge per carrier period and white jitter the
floor is L = 10 log10((2 pi f0 sigma_t)^2 / f0).

Note that the operating point is each stage's point of highest gain and
lowest output pole, which an edge passes in a few tens of picoseconds. The
estimate is therefore likely to read high.

Figures from ``signoff run signoff/paveclass.toml`` at the commit that moved
the ripple benches' window to 32 ns, on the extracted core with the LO buffer,
predriver and decoupling as schematics. Each stage's deviation is in fs, for
the edge it passes on the way to the switch's turn-on and turn-off. The bench
prints them as ``<stage>_on_jitter_fs`` and ``<stage>_off_jitter_fs``. In that
run a stage on both paths printed only its turn-off figure, and its turn-on
figure was read from the same records with the bench's own ``stage_jitter``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - LO buffer, turn-on / turn-off
     - 23.4 / 22.7
     - 34.5 / 27.2
     - 28.5 / 16.4
     - 17.5 / 19.7
     - 14.9 / 14.8
   * - Predriver, turn-on / turn-off
     - 30.1 / 23.9
     - 54.0 / 44.4
     - 39.0 / 32.3
     - 23.6 / 20.0
     - 16.6 / 13.5
   * - Stage 1 PMOS half, turn-on
     - 22.7
     - 41.4
     - 30.6
     - 17.1
     - 13.0
   * - Stage 1 NMOS half, turn-off
     - 41.5
     - 71.2
     - 56.0
     - 30.3
     - 23.7
   * - Stage 2, turn-on / turn-off
     - 9.7 / 13.3
     - 15.9 / 24.1
     - 11.6 / 19.6
     - 8.1 / 9.3
     - 5.9 / 7.3
   * - Turn-on edge (``jitter_fs``)
     - 45.4
     - 78.0
     - 58.3
     - 34.9
     - 26.6
   * - Turn-off edge (``jitter_off_fs``)
     - 54.6
     - 91.4
     - 69.5
     - 42.3
     - 31.9
   * - Floor (``jitter_floor_dbc_hz``)
     - -157.0 dBc/Hz
     - -152.3 dBc/Hz
     - -154.8 dBc/Hz
     - -159.3 dBc/Hz
     - -161.7 dBc/Hz

The slow corners have the slowest edges and so the largest deviation, and
the floor is -152.3 dBc/Hz at ss_hot.

The kit's poly resistors make thermal noise in these runs. A deck of its own
feeds the LO buffer's feedback resistor (rhigh, 1 um by 2 um) and the rail
filter's resistor (rppd, 50 um by 2.8 um) 1 uA each and compares their noise
at 10 MHz with 4kT/R at the run's temperature. The ratio is 1.000 for both at
every corner (27 C, 85 C and -40 C), printed as ``rhigh_noise_ratio`` and
``rppd_noise_ratio``, so no resistor noise is added by hand. Note that rhigh
also has flicker noise that grows with its current, which adds 3% at 1 MHz
and 10 uA.

Sweeps
------

``make model-sweeps`` runs the model at five points of the drain rail, the
bias pin and temperature at tt, each point with its own block runs, and the
whole amplifier at the end points (extracted core). Each folder's
``spec/values.csv`` under ``build/model-sweeps/`` is its record.

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Model efficiency
     - Transistors
     - Transistor efficiency
     - Error
   * - Drain rail 0.85 V
     - 9.26 dBm
     - 46.8%
     - 8.92 dBm
     - 40.5%
     - +0.34 dB
   * - Drain rail 0.875 V
     - 9.53 dBm
     - 47.1%
     - 
     - 
     - 
   * - Drain rail 0.9 V
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Drain rail 0.925 V
     - 10.03 dBm
     - 47.7%
     - 
     - 
     - 
   * - Drain rail 0.95 V
     - 10.27 dBm
     - 47.9%
     - 9.89 dBm
     - 41.5%
     - +0.38 dB
   * - Bias pin 1.6 V
     - 9.65 dBm
     - 47.3%
     - 9.22 dBm
     - 40.4%
     - +0.43 dB
   * - Bias pin 1.65 V
     - 9.73 dBm
     - 47.4%
     - 
     - 
     - 
   * - Bias pin 1.7 V
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Bias pin 1.75 V
     - 9.82 dBm
     - 47.3%
     - 
     - 
     - 
   * - Bias pin 1.8 V
     - 9.85 dBm
     - 47.0%
     - 9.54 dBm
     - 41.2%
     - +0.31 dB
   * - Temperature -40 C
     - 10.24 dBm
     - 50.9%
     - 9.96 dBm
     - 45.2%
     - +0.28 dB
   * - Temperature -9 C
     - 10.04 dBm
     - 49.3%
     - 
     - 
     - 
   * - Temperature 27 C
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Temperature 56 C
     - 9.55 dBm
     - 45.8%
     - 
     - 
     - 
   * - Temperature 85 C
     - 9.30 dBm
     - 44.2%
     - 8.84 dBm
     - 37.2%
     - +0.46 dB

The model stays 0.28 to 0.46 dB above the transistors over every sweep.
