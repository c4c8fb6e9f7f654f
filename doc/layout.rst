Layout
======

The core ``pa_core`` is drawn by ``layout/pa_core.tcl``, a Magic script that
places the kit's own device generators and draws the wiring between them in a
few rectangles of its own. The switch is in the middle of the cell: one row
of lv fingers between two rows of hv fingers, so that every lv drain meets an
hv source across a short Metal3 band. The drivers are placed to the left of
the switch and the shunt capacitor to its right. The cell measures 147.2 um
by 27.4 um (4033 um2, ``pa_core.area_um2``) and the switch is symmetric about
the lv row.

.. figure:: figures/pa_core_layout.png

   pa_core as drawn. The image is made by ``make layout-png`` from
   ``build/layout/pa_core.gds`` with ``layout/pa_core_png.py``.

Floorplan
---------

Coordinates are in the cell's own um, with the centre of the lv row at the
origin.

.. list-table::
   :header-rows: 1

   * - Region, left to right
     - Contents
   * - Stage 1, quiet half, x -74.4 to -71.6
     - ``xs1np`` over ``xs1nn``, on ``vdd_quiet``
   * - ``in`` spine, x -70.6
     - Metal2 spine with the gate pads of all four stage-1 devices
   * - Stage 1, raw half, x -69.0 to -63.6
     - ``xs1pp`` over ``xs1pn``, on ``vdd_driver``
   * - Stage-2 gate spines, x -62.1 and -61.3
     - ``s1p`` to the ``xs2p`` gate rows, ``s1n`` to the ``xs2n`` gate rows
   * - Stage 2, x -60.1 to -39.4
     - ``xs2p`` above y = 0, ``xs2n`` below, both right-aligned to the switch
   * - Spines, x -38.1 to -34.5
     - substrate-tie column, cascode-bias spine (Metal3), switch-gate spine
       (Metal2)
   * - Switch, x -33.4 to 33.4
     - drain bus, hv row A, Metal3 band ``mid``, lv row, Metal3 band ``mid``,
       hv row B, drain bus, from top to bottom
   * - Shunt capacitor, x 35.9 to 61.0
     - vss landing, then ``xcx`` with its top plate joined to both drain
       buses on TopMetal2

Stage 1 is split by the stage-2 device that it drives. The pair on the raw
rail (``xs1pp``, ``xs1pn``) drives the ``xs2p`` gate through ``s1p``, and the
pair on the quiet rail (``xs1np``, ``xs1nn``) drives the ``xs2n`` gate through
``s1n``. The raw pair sits next to stage 2 and shares one n-well with
``xs2p``. The quiet pair has its own well and supply bus at the far left, and
the ``in`` spine lies between the two pairs, so that both are fed from the
same short spine. Each pair collects its drains on a Metal2 line on y = 0.
``s1p`` runs straight to its spine, and ``s1n`` crosses the raw pair on
Metal3 at y = 0 to reach the second spine.

Stage-2 drains meet a Metal2 collector on y = 0 (``gate``), 1 um wide, which
runs into the switch-gate spine at the left end of the lv row, about 5 um
from the nearest stage-2 drain.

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
     - 600/0.13 um, 120 fingers
     - one row of 120 x 5 um, 61.5 um long
     - 61 vss strips including both ends, 60 ``mid`` strips each shared by
       two fingers
   * - ``xhv``
     - 800/0.45 um, 160 fingers (80 instances of 2)
     - two rows of 80 x 5 um, 66.7 um long
     - per row 41 ``mid`` strips including both ends, 40 drain strips each
       shared by two fingers
   * - ``xs2p``, ``xs2n``
     - 200/0.13 um, 40; 100/0.13 um, 20
     - 40 x 5 um; 20 x 5 um
     - sources to the rails, drains to ``gate``
   * - ``xs1pp``, ``xs1pn``
     - 24/0.13 um, 6; 30/0.13 um, 10
     - 6 x 4 um; 10 x 3 um
     - sources to ``vdd_driver`` and vss, drains to ``s1p``
   * - ``xs1np``, ``xs1nn``
     - 14/0.13 um, 4; 16/0.13 um, 5
     - 4 x 3.5 um; 5 x 3.2 um
     - sources to ``vdd_quiet`` and vss, drains to ``s1n``
   * - ``xcx``
     - cap_cmim 20 x 20 um
     - the kit's generator
     - top plate to ``drain``, bottom plate to vss

The lv drains and hv sources are not merged into one contactless diffusion,
because the two devices differ in oxide, width and finger count and the
generator draws each in its own active area. Each lv ``mid`` strip instead
has a Via1 and Via2 landing at both ends, and each hv ``mid`` strip a Via2
landing at the end that faces the lv row. Both land on a Metal3 band 2.6 um
tall that spans the row, so the path from an lv drain to an hv source is
about 3 um. The contacts of the switch strips cover 60% of the finger width
(``strip_contacts``), and the generator's Metal2 is kept only near the end
where a strip leaves its row, because Metal2 along the whole strip coupled
neighbouring strips and added about 40 fF from drain to ``mid`` and 70 fF
from ``mid`` to vss.

The lv gate contacts on both edges of the row each lie under a Metal1 and
Metal2 bus with Via1 along its whole length. The two buses are joined at both
ends of the row, and the left join is the gate spine fed by the stage-2
collector, so every lv finger is driven from both of its ends and the whole
row from one bus pair 68.9 um long. Each edge bus is Metal1 0.33 um wide under
Metal2 0.30 um wide, about 13 ohm from end to end, and the two edges in
parallel about 6.4 ohm.

The hv gate strips that face the lv row run to a Metal3 spine at each end of
the switch, which carries the ``bias_cascode`` label. The outer side of each
hv row has no gate contact, which keeps bias metal out from under the drain
buses.

Substrate ties
--------------

The kit's latch-up rule (LU.b) requires every part of an N+ area outside a
well to lie within 20 um of a substrate tie. A p+ tie row runs beyond each
drain bus along the whole switch, and a tie column at the left end joins the
two rows and drops to the vss band through a Metal1 to TopMetal1 stack. Each
driver row has a tie strip along its source side, 0.45 um from its active
area, with Via1 to every source riser: p+ for the NMOS rows and n+ in the
well for the PMOS rows, so the bodies are tied to the sources along the whole
row. The farthest N+ point is on the centre line of the lv row, 13.31 um from
the tie rows (``make rules``).

Two of the kit's rules are also measured by the project's own scripts, which
``make rules`` runs on ``build/layout/pa_core.gds`` as part of ``make test``.
``layout/check_latchup.py`` checks that every part of every N+ area lies
within 20 um of a substrate tie, which is stricter than the kit's deck. The
deck flags only N+ areas with no part within 20 um of a tie, so a long row
tied at one end passes it. The derivations follow the kit's deck. N+ is
Activ outside pSD, nSD:block, NWell and PWell:block, and a tie is Activ under
pSD outside NWell and PWell:block that holds a contact.
``layout/check_wide_spacing.py`` checks the space beside wide lines.

.. list-table::
   :header-rows: 1

   * - Layers
     - Wide line
     - Parallel run
     - Space
   * - Metal1
     - wider than 0.3 um
     - above 1 um
     - 0.22 um
   * - Metal2 to Metal5
     - wider than 0.39 um
     - above 1 um
     - 0.24 um
   * - Metal1 to Metal5
     - wider than 10 um
     - above 10 um
     - 0.6 um
   * - TopMetal2
     - wider than 5 um
     - above 50 um
     - 5 um

Both scripts read the layer numbers from the kit's KLayout layer properties
and fail when the GDS, the cell or a layer that the rule needs is missing.
The wide-line check runs without shielding, because the edges of a wide part
coincide with the edges of its own metal and would hide the space between two
wide lines. ``tests/test_rules.py`` runs both on small layouts written by
``tests/cases/rule_layouts.py``.

Buses and current density
-------------------------

The switch buses are sized for a peak switch current of 120 mA, the peak at
ff_cold. The limits are the DC current densities of the kit's technology LEF
(``DCCURRENTDENSITY AVERAGE``), applied to the peak rather than to the mean.
The cut limits are taken for one cut.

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
     - TopMetal1, 4.0 um, 67.4 um long
     - 60 mA
     - 60 mA
   * - Drain stack, one on each of the 40 drain strips of a row
     - 4 cuts each of Via2 to Via4 on a 0.3 um Metal2 to Metal4 column,
       2 TopVia1 from a Metal5 pad; 4 Via1 from the generator
     - 1.6 mA
     - 1.5 mA
   * - Drain arm, one for each bus
     - TopMetal2, 4.0 um, on 12 TopVia2 over the last 13 um of the bus
     - 64 mA (cuts 120 mA)
     - 60 mA
   * - Drain join over the shunt capacitor
     - TopMetal2, 5.4 um
     - 86 mA
     - 60 mA each way from ``drain``
   * - vss band over the lv row
     - TopMetal1, 8.4 um
     - 126 mA
     - 120 mA
   * - lv source plate
     - Metal3 to Metal5, 2.0 um tall over the whole row; 146 TopVia1 to the
       band; 5 Via1 and 5 Via2 on each source strip
     - 2.0 mA a strip
     - 2.0 mA a strip
   * - Capacitor landing
     - Metal5 and TopMetal1, 10 um
     - 150 mA
     - the capacitor's own current only

The common node is sized for the mean switch current, which is the drain
rail's DC current (24 mA at tt and 28 mA at ff_cold, from the drain-rail power
of the ``main`` bench on the extracted core). Each lv ``mid`` strip end has 1 Via1 and 2 Via2,
and each hv ``mid`` strip 2 Via2 and the generator's 4 Via1. Together these
carry 48 mA by the same rule, which covers the mean but not the 120 mA
peak, because the rule bounds the average current. Every further cut would add Metal2 and Metal3 on
``mid`` beside vss strips.

The stage-2 rails carry the charging and discharging current of the switch
gate. The ``vdd_driver`` bus over the raw-rail PMOS row and the vss bus under
the NMOS row are Metal2 and Metal3, 1.2 um wide, under TopMetal1 1.7 um wide
(35 and 42 TopVia1), which gives 30 mA by the same rule. The ``vdd_quiet``
bus, which feeds only ``xs1np``, is Metal2 and Metal3 alone.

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
top of the script, as total width, length and fingers. The hv finger count
must be even, and a unit test holds the table equal to
``cells/pa_core.sp``. The floorplan follows the sizes, so new sizes are a
table edit and a rerun. The stage-1 trim for duty on the extracted core
(``xs1pn`` from 36 to 30 um) was made that way.

Results
-------

All figures are from ``signoff run signoff/pa_core.toml`` on the extracted
core, unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors (density and antenna rules not run)
   * - LU.b, ``make rules``
     - 6 N+ areas, farthest 13.31 um from a tie, 0 violations
   * - Wide-line spacing, ``make rules``
     - 0 violations; smallest space beside a wide line 0.27 um on Metal1,
       0.72 um on Metal3 and 0.84 um on Metal5, none below 0.96 um on
       Metal2 and Metal4
   * - LVS
     - match, 9 devices and 6 ports
   * - Extraction (capacitance only)
     - 503.0 fF of wiring (``pa_core.wiring_fF``)
   * - ``stack_cout``, at most 460.6 fF
     - 376.4 fF at tt, 379.6 fF at ss_hot, 374.7 fF at ff_cold: met

.. list-table:: Drain capacitance with the switch off, ``stack`` bench at tt
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
   * - ``cout_ff`` (stack alone)
     - 376.4 fF
     - 367.0 fF
   * - ``cdrain_ff`` (stack and shunt capacitor)
     - 979.6 fF
     - 970.2 fF
   * - ``cshunt_ff`` (shunt capacitor alone)
     - 603.2 fF
     - 603.2 fF

The schematic column is ``signoff sim signoff/pa_core.toml stack --corner tt
--schematic``. The extracted column is the ``stack`` row of the sign-off run
above. The wiring adds 93 fF to ``drain``: 36 fF to ``mid`` and 18 fF to the
cascode gate, both from neighbouring finger strips and poly fingers of the hv
device, and 38 fF to vss. Of the last, 7 fF is the cost of the four-cut drain
stacks, because an extraction with one cut of each via on every drain strip
gave 31 fF.
The common node carries 176 fF of wiring, 95 fF of it to vss, and the switch
gate 164 fF. Wire resistance is not extracted. The switch gate is fed from its
left end through a Metal1 and Metal2 bus of about 6.4 ohm end to end (an
estimate from sheet resistance), which with about 0.8 pF of lv gate gives a
distributed time constant of about 3 ps, against gate edges of 38 to 89 ps.

The extracted netlist is flat and numbered by Magic. The lv device becomes
120 one-finger instances, the hv device 160, and the numbers change with the
layout, so the benches probe only labelled nets (``mid``, ``gate``, ``s1p``,
``s1n``). About 400 one-finger devices made the ``main`` bench take 11
minutes a corner, so ``make layout`` also writes a copy in which fingers with
the same nets, model and geometry become one instance with ``m`` set to their
count (``layout/merge_fingers.py``, with a unit test). Parallel instances are
exactly one multiplied device, and the kit's hv model keeps its gate
resistance per instance under ``m``. The ``main`` bench at tt gave the same
output power, efficiency, peaks and bias ripple to six digits on both netlists
(9.48466 dBm on the core before the stage-1 trim) in 41 s instead of 11
minutes. Both configurations name the merged copy as the core's extracted
netlist. ``signoff/pa_core.toml`` matches it against the schematic in its
``lvs`` and ``pex`` checks on every run, and ``signoff/paveclass.toml``, of
kind models, simulates it without a check of its own. The ``stack`` bench
gave the same ``cout_ff`` at tt on Magic's netlist and on the merged one
(376.384 fF). The split of the stack loss by device is the ``split`` bench
(``make loss-split``), which runs on the schematic.

Shunt-capacitor re-centring
---------------------------

The total drain capacitance with the switch off (``stack.cdrain_ff``) must
equal the schematic's value within 2% at tt once the shunt capacitor is
re-centred. The sizes were frozen after the driver change, and the drawn core
was then extracted.

.. list-table:: Re-centring record, ``stack`` bench at tt
   :header-rows: 1

   * - Step
     - Shunt capacitor
     - ``cdrain_ff``, extracted
     - ``cdrain_ff``, schematic
     - Difference
   * - Before
     - 20 um square cap_cmim
     - 979.6 fF
     - 970.2 fF
     - +9.4 fF (+1.0%)
   * - After
     - 20 um square cap_cmim, unchanged
     - 979.6 fF
     - 970.2 fF
     - +9.4 fF (+1.0%)

The extracted core is within 2% of the design value before any change, so
the capacitor was not resized. The extracted column
is ``signoff run signoff/pa_core.toml`` on the final core, the schematic
column ``signoff sim signoff/pa_core.toml stack --corner tt --schematic``.
