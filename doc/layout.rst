Layout
======

The core ``pa_core`` is drawn by ``layout/pa_core.tcl``, a Magic script that
places the kit's own device generators and draws the wiring between them in a
few rectangles of its own. The switch is in the middle of the cell: one row
of lv fingers between two rows of hv fingers, so that every lv drain meets an
hv source across a short Metal3 band. The drivers are placed to the left of
the switch and the shunt capacitor to its right. The cell measures 111.9 um
by 27.3 um (3049 um2, ``pa_core.area_um2``) and is symmetric about the lv
row.

.. figure:: figures/pa_core_layout.png

   pa_core as drawn. The image is made by ``make layout-png`` from
   ``build/layout/pa_core.gds`` with ``layout/pa_core_png.py``.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Region, left to right
     - Contents
   * - Stage 1 and hold-off, x -61 to -50 um
     - ``xs1p`` over ``xs1n``, the ``in`` spine at their left, ``xhold``
       between them and stage 2
   * - Stage 2, x -48 to -27 um
     - ``xs2p`` above y = 0, ``xs2n`` below, both right-aligned to the switch
   * - Spines, x -26 to -22 um
     - substrate-tie column, cascode-bias spine (Metal3), gate spine (Metal2)
   * - Switch, x -21 to 21 um
     - hv row A, Metal3 band ``mid``, lv row, Metal3 band ``mid``, hv row B,
       with a drain bus beyond each hv row
   * - Shunt capacitor, x 23 to 51 um
     - ``xcx`` inside a vss ring of Metal5 and TopMetal1

Stage 1 and stage 2 drains meet two Metal2 collectors on y = 0, ``s1`` and
``gate``. The ``gate`` collector runs straight into the gate spine at the
left end of the lv row, about 5 um from the nearest stage-2 drain.

Finger arrangement
------------------

Every device is interdigitated, with the finger width of the schematic
(total width over fingers).

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
     - Strips
   * - ``xlv``
     - 400/0.13 um, 80 fingers
     - one row of 80 x 5 um, 41.1 um long
     - 41 vss strips including both ends, 40 ``mid`` strips each shared by
       two fingers
   * - ``xhv``
     - 500/0.45 um, 100 fingers
     - two rows of 50 x 5 um, 41.8 um long
     - per row 26 ``mid`` strips including both ends, 25 drain strips each
       shared by two fingers
   * - ``xs2p``, ``xs2n``
     - 200/0.13 um, 40; 100/0.13 um, 20
     - 40 x 5 um; 20 x 5 um
     - sources to the rails, drains to ``gate``
   * - ``xs1p``, ``xs1n``
     - 36/0.13 um, 8; 28/0.13 um, 8
     - 8 x 4.5 um; 8 x 3.5 um
     - sources to the rails, drains to ``s1``
   * - ``xhold``
     - 24/0.13 um, 4
     - 4 x 6 um
     - sources to ``vdd_driver``, drains to ``s1``, gate to ``vdd_quiet``
   * - ``xcx``
     - cap_cmim 18.26 x 18.26 um
     - the kit's generator
     - top plate to ``drain``, bottom plate to vss

The lv drains and hv sources are not merged into one contactless diffusion,
because the two devices differ in width and finger count and the generator
draws each in its own active area. Instead each lv ``mid`` strip has a Via1
and Via2 pad at both ends, and each hv ``mid`` strip a Via2 landing at the
end that faces the lv row. Both land on a Metal3 band 2.6 um tall that spans
the row, so the path from an lv drain to an hv source is about 2 um.

The generator's Metal2 is kept only near the end where a strip leaves its row
(``viasrc``, ``viadrn`` at 25 to 65% coverage). Full-length Metal2 on every
strip coupled neighbouring strips and added 40 fF from drain to ``mid`` and
70 fF from ``mid`` to vss.

The lv gate contacts on both edges of the row each lie under a Metal1 and
Metal2 bus with Via1 along its whole length. The two buses are joined at both
ends of the row, and the left join is the gate spine fed by the stage-2
collector, so every finger is driven from both ends through the bus. The hv
gate strips that face the lv row run to a Metal3 spine at each end of the
switch, which carries the ``bias_cascode`` label. The outer hv gate strips
are tied only through the poly fingers, which keeps bias metal out from under
the drain buses.

Substrate ties
--------------

The kit's latch-up rule (LU.b) requires every part of an N+ area outside a
well to lie within 20 um of a substrate tie. A p+ tie row runs beyond each
drain bus along the whole switch, 11.5 um from the centre of the lv row, and
a tie column at the left end joins the two rows and drops to the vss band
through a Metal1 to TopMetal1 stack. Each driver row has a tie strip along
its source side, 0.45 um from its active area, with Via1 to every source
riser: p+ for the NMOS rows and n+ in the well for the PMOS rows, so the
bodies are tied to the sources along the whole row. The farthest N+ point is
the centre line of the lv row, 11.5 um from a tie.

Buses and current density
-------------------------

The buses are sized for a peak switch current of 100 mA. The limits are the
DC current densities of the kit's technology LEF, applied to the peak rather
than the mean, which is 15 mA at tt (main bench on the extracted core).

.. list-table::
   :header-rows: 1

   * - Layer
     - Limit
   * - Metal1
     - 1 mA/um
   * - Metal2 to Metal5
     - 2 mA/um
   * - TopMetal1, TopMetal2
     - 15 mA/um, 16 mA/um
   * - Via1 to Via4, TopVia1, TopVia2
     - 0.4 mA, 1.4 mA, 10 mA a cut

.. list-table::
   :header-rows: 1

   * - Bus
     - Layers and width
     - Limit
     - Peak current
   * - Drain bus, one for each hv row
     - Metal2 to TopMetal2 stacked, 2.2 um; 352 cuts of each of Via2 to
       Via4, 100 TopVia1, 21 TopVia2
     - 86 mA (cuts 140 mA)
     - 50 mA
   * - Drain join over the shunt capacitor
     - TopMetal2, 17.9 um
     - 286 mA
     - 100 mA
   * - vss band over the lv row
     - TopMetal1, 7.2 um, on Metal3 to Metal5 plates 2.9 um tall; 147
       TopVia1
     - 108 mA (cuts 206 mA)
     - 100 mA
   * - Shunt-capacitor return
     - Metal5 plate and TopMetal1 ring 3.06 um wide on all four sides; 330
       TopVia1
     - 46 mA a side
     - about 15 mA

The capacitor's own current is estimated as C dv/dt for the 2.7 V drain swing
in about 100 ps. The finger strips carry at most 2.5 mA at the peak (2 mA on an hv strip).
Their cuts (three Via1 on each hv strip, two Via1 and two Via2 at each end
of an lv ``mid`` strip) carry 1.2 to 1.6 mA by the average-current limit,
several times the mean strip current of 0.3 to 0.4 mA, so only the
conduction peak exceeds the limit.

Running the script
------------------

.. code-block:: sh

   make layout        # build/layout/pa_core.gds, Magic's output in build/layout/magic.log
   make layout-png    # doc/figures/pa_core_layout.png
   signoff run signoff/pa_core.toml

``make layout`` runs ``magic -dnull -noconsole -rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl``
from the project's root, and ``make signoff`` builds the GDS first.
``PA_CORE_GDS`` moves the output. Every device size is in the table at the
top of the script, as total width, length and fingers; the hv finger count
must be even, and a unit test holds the table equal to
``cells/pa_core.sp``. The floorplan follows the sizes, so new sizes are a
table edit and a rerun.

Results
-------

All figures are from ``signoff run signoff/pa_core.toml`` on the extracted
core at this commit, unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors (density and antenna rules not run)
   * - LVS
     - match, 8 devices and 6 ports
   * - Extraction (capacitance only)
     - 419 fF of wiring (``pa_core.wiring_fF``); drain 103 fF, ``mid``
       163 fF, ``gate`` 116 fF, ``s1`` 51 fF
   * - ``stack_cout``, at most 244 fF
     - 279.1 fF at tt, 281.1 fF at ss_hot, 278.0 fF at ff_cold: missed

On the schematic the same bench gives 189.6 fF, or 219.6 fF with the wire
estimates of the first cut. The drain wiring is 36 fF to ``mid`` and 24 fF to
the cascode gate, both from neighbouring finger strips and poly fingers of
the hv device, and 42 fF to vss, mostly the two drain buses (doubling their
width added 6.5 fF in a trial extraction) and the capacitor's ring.

The extracted netlist is flat and numbered by Magic. The lv device becomes
80 one-finger instances (X4, X5, X8, ...), the hv device 100 (X2, X7, X13,
...) and the shunt capacitor X66, whose inner node is ``v(xpa.xcore.x66.1)``.
The numbers change with the layout, so the main bench probes only labelled
nets, and the split of the stack loss by device is the ``split`` bench
(``make loss-split``), which runs on the schematic.

.. list-table:: Main bench at tt
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
     - Schematic, hv as 100 instances
   * - Output power
     - 7.82 dBm
     - 6.74 dBm
     - 7.89 dBm
   * - Drain efficiency
     - 45.0%
     - 37.4%
     - 44.8%
   * - Power-added efficiency
     - 31.3%
     - 26.0%
     - 32.0%
   * - Stack loss
     - 5.35 mW
     - 6.23 mW
     - 5.45 mW
   * - Peak drain, common node
     - 2.69 V, 1.04 V
     -
     - 2.73 V, 1.02 V

The extracted column is ``signoff sim signoff/paveclass.toml main --corner
tt``, the schematic column the ``split`` bench on the schematic, and the last
column a schematic of the first cut (with its wire estimates) in which the hv
device is written as 100 one-finger instances. The kit's hv model adds a
fixed gate resistance to every instance, so the extracted device sees about
0.35 ohm where the single schematic instance sees 35 ohm, and that accounts
for the gain. On the schematic the stack loss splits into 1.38 mW in the lv
channel, 3.39 mW in the hv channel and 0.001 mW in the shunt ESR.

Shunt-capacitor re-centring
---------------------------

The total drain capacitance with the switch off (``stack.cdrain_ff``) must
equal the schematic's design value within 2% at tt once the shunt capacitor
is re-centred. The sizes are not frozen yet, so it has not been re-centred.

.. list-table::
   :header-rows: 1

   * - Run, tt
     - ``cdrain_ff``
     - ``cshunt_ff``
   * - Schematic of the first cut, with its wire estimates (design value)
     - 722.6 fF
     - 503.1 fF
   * - Schematic without wire estimates
     - 692.7 fF
     - 503.1 fF
   * - Extracted core
     - 782.1 fF (+8.2%)
     - 503.1 fF

At these sizes a shunt capacitor of 17.14 um (443 fF) would bring the
extracted total back to the design value.
