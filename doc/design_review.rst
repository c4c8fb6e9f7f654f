Design review
=============

The plan was reviewed against the specification before design work, and a
second review of the plan added two cases on burst stop and power-up. Each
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
     - Widths, R_L, resonator Q and choke were chosen from the map of output
       power against drain efficiency at tt and ss_hot. Output power at
       ss_hot still misses and is pending.
     - ``make map``; rows ``pout`` and ``drain_efficiency`` at ss_hot.
   * - R4
     - With the bias at 1.8 V the common node rises to 1.25 to 1.45 V at the
       ff corners.
     - medium
     - Open. The first cut reaches 1.31 V in steady running at ff_cold and
       1.42 V at each LO start.
     - ``mid_peak`` at ff_hot and ff_cold.
   * - R5
     - A model with a constant on-resistance and a linear output capacitance
       reads 0.8 to 1.35 dB high at ss.
     - high
     - Open. It belongs to the Class-E model, which is not built yet.
     - ``model_agreement`` (pending).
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
     - A 24 um hold-off PMOS from the raw rail to stage 1's output, gated
       by ``vdd_quiet``, pulls stage 2's input high while the quiet rail lags
       by more than a threshold voltage. The common-node row still misses at
       ff_cold (1.44 V) at the LO start that follows the ramp.
     - Project rows ``startup_drain_peak`` and ``startup_mid_peak`` with a
       10 ns ramp at every corner.
