Design review
=============

The plan was reviewed against the specification before design work, and a
second review of the plan added two cases on burst stop and power-up. The
first landing was then read as a whole (cells, benches, configuration, open
list, documents, notes and the ``main`` waveforms at ss_hot), which gave
cases L1 to L6. The driver-ripple change of L4 was read by a reviewer with no
part in the design before it was built, which gave D1 to D3, and the power-up
bypass of the driver-rail filter was read the same way, which gave P1 to P5.
The third landing was read as a whole before the power-control path, which
gave repairs X1 to X4. The plan's power-control section was reviewed before
design (PC1 to PC6), building it and running it at the crossings turned up
G1 to G4, and the built path was
read by a reviewer with no part in it, which gave B1 to B8. Each
row gives the failing case, its severity, the change made or the reason for
none, and the bench or run that covers it. Rows still open are also on the
sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - With no LO a self-biased chain rests at its trip points, the switch is
       half on and the choke carries 50 to 120 mA. The first LO edge then
       drives the drain to 3.8 to 5 V.
     - high
     - A resistor from the buffer's gate to ground (half the feedback
       conductance) makes the buffer rest at 1.5 times its gate voltage, about
       0.3 V above the predriver's trip point. With no LO the chain rests with
       stage 1 high and the switch gate low, and the idle drain current is
       under 1 uA at every corner.
     - ``main`` prints ``idle_drain_ma`` before the LO starts, and the
       ``drain_peak`` and ``mid_peak`` rows take the whole run.
   * - R2
     - Cancelling the choke with a capacitor does not give soft switching
       with a choke of 2.5 to 4 R_L.
     - high
     - The infinite-choke values and the finite-choke solution are recorded
       in the sizing document. With the kit stack no zero-voltage point keeps
       the efficiency, so the first cut switches on near 1 V (see the budget).
     - ``make soft-switching``; ``main`` prints ``von`` at every corner.
   * - R3
     - The stack loss dominates, and output power and efficiency at ss_hot
       fall below the limits.
     - high
     - Widths, R_L, resonator Q and choke come from the map at five corners
       (L2). The extracted core gives 7.06 dBm and 33.3% at ss_hot.
     - ``make map``; rows ``pout`` and ``drain_efficiency`` at every corner.
   * - R4
     - With the bias at 1.8 V the common node rises to 1.25 to 1.45 V at the
       ff corners.
     - medium
     - The cascode is written and drawn as many instances (L5), and the
       common node peaks at 1.17 V at ff_cold on the extracted core.
     - ``mid_peak`` and ``startup_mid_peak`` at every corner.
   * - R5
     - A model with a constant on-resistance and a linear output capacitance
       reads 0.8 to 1.35 dB high at ss.
     - high
     - The model solves the actual network with the stack's DC table and
       off-state charge from block runs at the corner. It reads 0.17 to
       0.82 dB high (Class-E model).
     - ``model_agreement`` at every corner.
   * - R6
     - Balancing both edges of stage 2 leaves half of one edge's timing
       shift, because the output phase weights the turn-off edge near 0.8.
     - medium
     - The sideband budget uses the weighted timing, and stage 2 runs on the
       raw rail with its input at quiet levels.
     - ``driver_ripple`` at every corner; edge sensitivities in the budget.
   * - S1
     - A burst that ends with the LO low holds the switch on until the
       feedback resistor recharges the buffer input, and its release
       overdrives the drain.
     - high
     - The chain has four inversions, so a low LO turns the switch off. The
       ``lo`` pin must park low. A high park is not safe: the ``main``
       bench with the LO parked high for 3 ns instead gave 3.42 V at tt and
       4.90 V at ff_cold on restart (schematic, run once outside CI). It is
       stated as a port requirement.
     - ``main`` stops the LO low for 3 ns and restarts it inside the peak
       window (``restart_drain_peak``).
   * - S2
     - At power-up the quiet rail lags the raw rail, stage 1 cannot pull
       stage 2's input above its trip point, and the switch is held on.
     - high
     - Stage 1 is split. The half that drives the stage-2 PMOS runs on the
       raw rail and holds the switch gate low while the filtered rails lag.
       It replaced the first cut's 24 um hold-off PMOS.
     - Project rows ``startup_drain_peak`` and ``startup_mid_peak`` with a
       10 ns ramp at every corner.
   * - L1
     - The first cut's shunt capacitor (500 fF) and excess reactance
       (15 ohm) departed from the sizing rule of the specification (C_E less
       the stack's capacitance, X = 1.152 R_L) without saying so, and the
       stack's capacitance was checked at tt only. The drain peaked at
       1.7 V_DD at ss_hot and the switch turned on near 1.0 V.
     - high
     - R_L is chosen from the stack's capacitance: the ``stack_cout`` row
       holds it under C_E(26 ohm) = 460.6 fF at every corner on the
       extracted core. The nominal point of the rule was run on the whole
       amplifier beside the chosen one (sizing document). The chosen point
       still departs from it, because the nominal point misses 6 dBm and
       30% at ss_hot (5.80 dBm, 27.7%, schematic). The departure stands in
       the open list as ``classe_sizing`` with those figures.
     - ``stack`` bench and ``stack_cout`` in both configurations;
       ``make nominal``.
   * - L2
     - Output power at ss_hot was 1.6 dB short, and the map never reached
       the region of its own chosen point (shunt above C_E, choke under
       3.5 nH, duty near 55%, wider hv).
     - high
     - The map covers that region at all five corners (sizing document).
       hv 800 um as eighty instances, lv 600 um, R_L 26 ohm, a 4 nH choke,
       15 ohm of excess reactance and stage 2 at 300/150 um. The row is met
       at every corner on the extracted core, with 7.06 dBm at ss_hot.
     - ``make map``; ``pout`` and ``drain_efficiency`` at every corner.
   * - L3
     - The harmonics at the load were not reported (H2 -26.6 dBc and H3
       -31.0 dBc at ss_hot in the first cut). The specification sets no
       limit.
     - medium
     - ``main`` prints ``harmonic2_dbc`` and ``harmonic3_dbc`` at every
       corner, and the README table gives them as not specified.
     - ``main`` at every corner.
   * - L4
     - The quiet stages saw the driver-rail ripple through the RC filter
       about 75 degrees late, so the in-phase stage-2 edge could not cancel
       it, and the sideband was -32.5 dBc at ss_cold.
     - medium
     - Stage 1 split between the raw rail (into the stage-2 PMOS) and the
       quiet rail (into the stage-2 NMOS), and a second RC section feeds the
       LO buffer and the predriver (note "Driver-ripple sideband at
       ss_cold"). Read before it was built; cases D1 to D3.
     - ``driver_ripple`` at every corner.
   * - L5
     - The common node peaked at 1.42 V (``main``) and 1.44 V
       (``startup``) at ff_cold at each LO start, against 1.40 V.
     - medium
     - The cause was the cascode's gate resistance, which the kit's hv model
       places in every instance. With the hv device written and drawn as
       many instances the internal gate follows the decoupled pin, and the
       peaks are 1.17 V and 1.16 V on the extracted core with the bias range
       unchanged (note "Cascode
       gate resistance per instance").
     - ``mid_peak`` and ``startup_mid_peak`` at ff_cold.
   * - L6
     - An extracted netlist that splits the hv device into another number
       of instances changes the bias-pin coupling and the output power.
     - low
     - The schematic writes eighty two-finger instances and the extraction
       gives 160 one-finger ones. The bias-pin ripple and the output power of
       both are compared in the note "Cascode gate resistance per
       instance".
     - ``main`` prints ``bias_ripple_mv``; schematic and extracted runs at
       tt and ss_hot.
   * - D1
     - The second filter section slows the input rail at power-up, and the
       ``startup`` settle time at ss_cold came to 48.96 ns against 50 ns.
     - high
     - Both resistors at 16 ohm (time constants 15.5 ns and 2.6 ns) and a
       lighter stage 1. The reviewer's 48.96 ns did not reproduce on the
       schematic of the change (40.3 ns); the final design settles in
       43.6 ns at ss_cold (schematic).
     - ``startup`` at every corner.
   * - D2
     - The loop bench must see the LO buffer on its new rail, behind both
       filter sections.
     - medium
     - ``benches/loop.sp`` feeds the buffer and predriver from
       ``vdd_input`` through the decoupling cell.
     - ``loop`` at every corner.
   * - D3
     - The second filter capacitor as first proposed brought the MOS
       decoupling to about 111,600 um2, 32,000 um2 of it outside the MIM
       area.
     - medium
     - The two sections share the 64,000 um2 of MOS gate that the single
       section had (513 pF and 308 pF). Found in P5: with the damper's
       15,600 um2 the MOS gate comes to 79,600 um2 against 78,750 um2 of
       MIM, so 850 um2 of it lies outside the MIM area.
     - Device sizes in ``cells/decoupling.sp``; the area estimate in the
       datasheet.
   * - P1
     - While bypassed the filtered rails sit at the raw rail, and the duty
       rises above its steady value. At ss_hot it reaches 55.3 to 55.5% for
       about 17 ns with the first proposal, and start-up depends on when the
       timer lets go, which spreads from about 12 to 32 ns with the kit's
       rhigh and MIM tolerances.
     - medium
     - The bypass devices were cut to 300 and 180 um and the timer set to
       30 ns, so the rails are charged before it lets go at every corner.
       At ss_hot the duty still reaches 55.0% while bypassed, and start-up
       takes 29.6 ns there, the longest of the five corners and six
       crossings (note "Start-up with best-case passives at ss").
     - ``startup`` at every corner, and ``make crossings``.
   * - P2
     - The settle figure took the first run of ten good cycles and never
       looked at later ones, so a drive that passes through the window and
       leaves it again would read as settled.
     - medium
     - The settle figure is now the start of the run of good cycles that
       lasts to the end of the record, with at least ten cycles.
     - Unit tests of the settle measure with a run that leaves the window
       and a drive that fails before the end.
   * - P3
     - With 1200 and 800 um bypass devices the 821 pF of filter
       capacitance charges straight from the 1 nH lead, and the raw rail
       rings to 1.166 V at ff_hot_low, against 1.103 V before.
     - high
     - With 300 and 180 um the bypass limits the charging current, and the
       raw rail peaks at 1.349 V at ff_cold against 1.352 V without the
       bypass (1.45 V with the first proposal).
     - ``startup`` prints ``driver_rail_peak`` at every corner.
   * - P4
     - The bypass helps only a fast ramp from a dead rail. It lets go
       before the rail is up in a ramp much longer than the timer, and a
       short dropout does not re-arm it.
     - low
     - Neither case is slower than before (ss_hot, scratch runs of the
       startup deck): a 50 ns ramp settles 7.6 ns after the rail is up
       (34.8 ns before), and a 10 ns dropout to 0 V settles 41.4 ns after
       the rail returns (39.4 ns before).
     - Not a bench; the note gives the runs.
   * - P5
     - The bypass adds devices outside the MIM area, and the MOS
       decoupling already exceeds it by 850 um2 (see D3).
     - low
     - The datasheet's decoupling estimate counts both.
     - The area estimate in the datasheet.

   * - X1
     - Every crossing moved the drain rail and the driver rail together. With
       the two rails at opposite ends the LO restart drove the drain to 3.68
       to 4.12 V, and at ss with the 1.08 V driver rail the duty stayed under
       45%, so start-up never settled (first run at a37529e: 19 crossings
       missed a row, every one with the 1.08 V rail).
     - high
     - ``benches/crossings.py`` writes all 96 crossings of process,
       temperature, passives, both rails and the bias pin. The drive chain
       was mended at the causes (X2 and G1), and every crossing that missed
       a row is a project row at its corner with ``at``. The one crossing
       still over a row is open: 3.65 V at ss_cold_wcs_d095_r108_b180
       against 3.6 V (see X2).
     - ``make crossings`` (tables in *Error budget*), and the 35 crossing
       rows in CI.
   * - X2
     - After the 3 ns LO park the first switch-gate pulse lasts about
       0.65 ns: the coupling capacitor's 1.1 ns bias time constant leaves the
       buffer gate near 0.30 V in the first LO-low half-period, and with a
       1.08 V rail at -40 C the predriver crosses its threshold late.
     - high
     - Coupling capacitor from 0.49 to 0.26 pF (0.65 ns), buffer 1.5 times
       wider to give back the duty, predriver pull-down 15 um. The drain
       peak at tt_cold_wcs_d095_r108_b180 falls from 4.12 to 2.80 V. At
       ss_cold_wcs_d095_r108_b180 it reads 3.65 V after eight recorded
       attempts (note "First switch pulse after an LO park"); that row is
       open. With power control the LO stops and starts only while the
       drive is gated.
     - ``main`` at every corner and the crossing rows on its drain peak.
   * - X3
     - The ripple sidebands read -56 to -62 dBc with no ripple at all: the
       output's drift leaks through the two-period window, so a figure was
       uncertain by 0.9 to 2 dB and a 0.2 dB miss could not be told from it.
     - medium
     - Each ripple deck runs its record with and without the ripple in one
       run folder, and the sidebands are those of the difference of the two
       complex spectra. The quiet record's own bins are printed as
       ``floor_dbc`` beside each figure (note "Measurement floor of the
       ripple sidebands").
     - Unit tests on a known two-tone with and without drift;
       ``ripple_driver`` and ``ripple_drain`` at every corner.
   * - X4
     - The model's drain efficiency was 5 to 10 points above the
       transistors' while its output power agreed within 0.2 to 1.4 dB.
     - medium
     - The model held the stack as one device, so the common node's charge
       and the gate's coupling into it counted as lossless. It now holds the
       common node as a state, with the switch's gate-drain capacitance
       moving its charge: ``de_error_pts`` 0.07 to 1.83 points over the five
       corners at db11541 (note "Model efficiency above the transistors'").
     - ``model`` prints ``de_error_pts`` at every corner; stretch row
       ``model_efficiency`` at 3 points.
   * - PC1
     - A code of 1.69 kohm moves from about -3 dBm to -28 dBm when the pin
       is fed through the benches' 1 kohm instead of a stiff source.
     - high
     - With power control the bias pin must come from at most 10 ohm
       (datasheet, ports). Full power and idle draw nothing from it.
     - ``levels`` through 10 ohm at every corner; ``make levels-weak-pin``
       through 1 kohm at tt, recorded in *Power control*.
   * - PC2
     - A quarter-step settling budget needs about 34 ohm on a 50 pF node.
     - high
     - No settling row. The time constant is part of the ramp's shape and
       is printed per transition and corner: 86 to 128 ns for the slowest
       step, the last step up to full power.
     - ``ramp_dac`` at every corner. The waits that use it come with the
       sequencer and its burst bench, not built yet.
   * - PC3
     - A fixed-ratio ladder leaves dead codes at ss_cold, because the knee
       moves with the hv threshold.
     - medium
     - Each leg returns through a diode-connected hv replica of the
       cascode's length, so the low levels sit a replica's drop above
       ground and follow the threshold.
     - ``levels`` with all 32 levels at ss_cold and ff_hot in CI, at every
       corner in ``make levels``.
   * - PC4
     - A real-time burst at 1 us ramps would take about 50 minutes a corner.
     - medium
     - Only the step interval is compressed in the burst bench; real-time
       bursts go to the model.
     - The burst bench of the sequencer, not built yet.
   * - PC5
     - Every fourth level cannot judge a step between neighbours.
     - medium
     - CI runs all 32 levels at ss_cold and ff_hot, and every fourth level
       with both ends at tt, ss_hot and ff_cold.
     - The step rows at ss_cold and ff_hot; ``make levels`` at every corner.
   * - PC6
     - With the drive gated and the gate at a 1.8 V pin the stack leaks
       1.34 uA at ff_hot, over a 1 uA budget.
     - medium
     - Idle keeps the gate at the pin; the budget is the stack's own
       leakage, at most 2 uA on the drain and 1 uA from the pin.
     - The idle rows of ``levels`` at every corner, read from 12 ns after
       ``drive_en`` falls at 4 ns.
   * - G1
     - The drive gate's 96 um header in series with the predriver's pull-up
       cut the duty at ss to 41 to 44% and output power at ss_cold from 8.35
       to 6.22 dBm.
     - high
     - 30 um pull-up behind a 120 um header, the conductance of the ungated
       device (note "Drive-gate header and the duty at ss").
     - ``duty`` and ``main`` at every corner, ``make crossings``.
   * - G2
     - An inverter pair on each dac input made every amplifier bench about
       six times slower (main at tt 213 s against 33 s).
     - medium
     - The legs' hv switches are driven straight from the inputs, which the
       logic drives at driver-rail levels; ``leg31`` carries the largest
       gate (1440 um of hv gate). The rail and start-up benches hold the
       amplifier without the dac (``benches/amplifier_reference.inc``),
       which ``full_power`` holds equal to it within its rows.
     - Note "Ramp DAC input stages and simulation time"; ``full_power`` at
       every corner.
   * - G3
     - Level 0 read -19.5 dBm at ff_cold, above the -20 dBm bound.
     - medium
     - Leg 31's replica and switch widened from 478 to 1440 um (note
       "Lowest level at ff_cold").
     - ``levels_lowest`` at ss_cold and ff_hot, ``levels_lowest_coarse`` at
       the other corners.
   * - G4
     - ``make levels`` at the 32 crossings of ss_hot and ff_cold: the step
       from level 30 to full power reads 2.07 to 2.56 dB at six ss_hot
       crossings with the pin at 1.60 V and a higher rail, and the last steps
       0.25 to 0.28 dB at four ff_cold crossings with the drain rail at
       0.85 V. The ladder does not see the rails that move the output's
       saturation near the pin.
     - high
     - Not mended. Each crossing is a project row at its corner with ``at``
       (``levels_bcs`` and ``levels_wcs`` swap the passives), listed open
       (note "Top of the ladder at the crossings").
     - The ten ``levels_step_*`` crossing rows in CI.
   * - B1
     - At the top of the ladder the output saturates at -40 C with the pin
       at 1.8 V, and the step from level 30 to 31 read 0.13 dB at ff_cold,
       while at ss_hot the step from 29 to 30 read 2.10 dB. CI judges the
       steps at ss_cold and ff_hot only, so neither was seen.
     - high
     - Leg 1 takes part of its resistance in rsil, whose temperature
       coefficient lowers level 30 at cold and raises it when hot, and leg 2
       is weakened to hold level 29. Three recorded attempts (note "Top of
       the ladder against temperature"). The steps from level 25 to 31 are
       0.35 to 1.89 dB at every corner.
     - ``levels`` part 4 at every corner; ``make levels`` at every corner.
   * - B2
     - With the drive chain resized for the LO restart, level 0 at ff_cold was
       estimated by hand at 0.03 dB inside -20 dBm.
     - medium
     - ``levels`` was run again at every corner with the drive chain that
       stands: level 0 reads -20.03 dBm at ff_cold and -24.50 dBm at ss_hot,
       so the bound is met with 0.03 dB to spare at ff_cold. Not changed: a
       wider leg 31 would move level 0 down but adds hv gate to the input
       that already carries the most.
     - ``levels_lowest`` and ``levels_lowest_coarse`` (ff_cold is in the
       coarse row).
   * - B3
     - The longest gate time constant, 128 ns at ss_hot, makes a burst's
       record 1.3 to 2.2 us long.
     - medium
     - For the sequencer's burst bench.
     - The burst bench, not built yet.
   * - B4
     - The full-power reference carries the same drive gate, so the gate's
       own cost is not in the full-power rows.
     - medium
     - The gate's cost against the ungated predriver is in note "Drive-gate
       header and the duty at ss"; the rows compare the product with and
       without the dac, as the specification's full-power row asks.
     - Note only; not a bench.
   * - B5
     - ``leg31`` presents 1.4 to 3.4 pF of hv gate, more than a small
       standard cell drives in a clock period with clean edges.
     - low
     - The ports table gives the input capacitance; the sequencer's
       synthesis must size that driver.
     - The sequencer's flow, not built yet.
   * - B6
     - The off-state pin current (0.97 mA at ff_cold) was printed but held
       by no row.
     - low
     - Row ``dac_off_pin_current`` at 1 mA, and row ``dac_driver_current``
       on the driver-rail current a level adds.
     - ``ramp_dac`` at every corner.
   * - B7
     - The full-power pin-current row's description and the decoupling's
       ripple comment were stale.
     - low
     - Both rewritten from the runs of this landing.
     - Read of ``signoff/paveclass.toml`` and ``cells/decoupling.sp``.
   * - B8
     - The idle state started with the drive already gated, where the
       specification asks for a transient after gating.
     - low
     - Part 7 of ``levels`` runs at full power, drops ``drive_en`` at 4 ns
       with a 100 ps edge and reads the currents and the output from 12 ns.
     - The idle rows at every corner; unit tests of the idle window.
   * - W1
     - Benches carried no wiring on ``lo``, ``buffered`` and ``in``, where
       the slow-corner switch-gate duty falls steeply with capacitance.
     - medium
     - An estimate in ``benches/wiring.inc``, which drawn blocks must keep within.
     - Rows ``*_wiring`` at ss_hot and ss_cold.
