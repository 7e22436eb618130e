Layouts
=======

ptat_ring, comp_bias and comp_ring are drawn in Magic. Each has one Tcl script in
``layout/`` that places the kit's device generators (``sg13g2::sg13_lv_pmos``, ``sg13_lv_nmos`` and
``cap_cmim`` from ``libs.tech/magic``) and paints the wires, rails and taps between them.
``make layout`` runs the three scripts in Magic without a display and writes
``build/layout/CELL.mag`` (with one ``.mag`` for every generated device) and
``build/layout/CELL.gds``. ``make plots`` redraws the three pictures in ``doc/`` with
``klayout -zz`` and ``doc/plot_layout.py``.

Every device has the size of its schematic in ``xschem/``, one finger each, as the
schematics have ``ng=1``.

The cells share one style:

- PMOS in one row over NMOS in another, each gate contacted on the side that faces the
  other row.
- A VREG rail over an n-well tap along the top of the PMOS row, a VSS rail over a
  substrate tap under the NMOS row, and a substrate tap ring with Metal1 all round.
- Metal1 for device wiring and rails, Metal2 for tracks along the cell, Metal3 for
  drops across the rows.

ptat_ring
---------

.. image:: layout_ptat_ring.png

The NAND and the sixteen inverters sit on one line at a pitch of 4 µm. The line is
folded, so the order is NAND, stage 16, stage 1, stage 15, stage 2 and so on up to
stage 8 at the right end. Stages 1 to 8 drive to the right on one Metal2 track and stages
9 to 16 drive to the left on another, 1.8 µm away. Every ring node runs 7.41 µm of
Metal2 from its driver's drain to the gate two positions on. The two nodes where the line
turns, n[8] and n[16], run on a third track, drawn to the same length. The inverters of
stages 1 to 8 have the drain on the right and those of stages 9 to 16 have it on the
left, so the two halves are mirror images of one stage.

Each node drops on Metal3 from its driver's drain to a via stack beside its cap_cmim.
The capacitor sits under its stage, TopMetal1 reaches its top plate, and its Metal5
bottom plate is tied down to the bottom VSS rail. The run buffer and the output buffer
(l = 0.13 µm) stand to the left of the NAND. The output buffer is one pitch away, which
is where the 7.41 µm of n[16] ends.

The extracted wiring per ring node, from the extraction of ``signoff extract
signoff/ptat_ring.toml ptat_ring``, is 4.47 to 4.56 fF for n[1] to n[15], 4.58 to 4.69 fF
for n[0], n[7], n[8] and n[9], and 5.38 fF for n[16], which also reaches the output
buffer. About half of it is coupling to other ring nodes: about 1.1 fF between the gate
and drain strips inside the stage that drives the node and the stage that it drives, and
about 1.2 fF to the nodes of the neighbouring columns.

comp_bias
---------

.. image:: layout_comp_bias.png

The NMOS row holds four devices at a pitch of 3.2 µm: a dummy, N1, N2 and a dummy, all
with the drain on the right. With one finger each, interdigitating the mirror pair comes
down to this order. The dummies have gate, source and drain on VSS. P3 stands over N1
and P1 over N2, so each branch is one column: the diode P3 over the diode N1 on BIASN,
and the diode P1 over N2 on BIASP. N2's gate takes BIASN on Metal2 from N1's gate strip.
BIASN and BIASP leave on Metal2 at the right edge.

Magic gives the left dummy the area of the substrate tap ring as its source area
(``as`` of about 28 pF in the extraction). All four terminals of that device are on VSS,
so it has no effect in simulation.

comp_ring
---------

.. image:: layout_comp_ring.png

comp_ring is built in columns at a pitch of 4 µm, one for the NAND and one for every
stage. From the bottom up a column holds the NMOS starving mirror, the inverter NMOS, the
three Metal2 ring tracks, the inverter PMOS and the PMOS starving mirror. The eleven
14.4/2 µm mirrors of each kind stand in one row, all drawn the same way round, with the
source on the left, the drain on the right and the gate contacted on the side that faces
the inverters. BIASN and BIASP run on Metal2 along those gate contacts, one Via1 to each
gate, and enter at the left edge. Each mirror source goes straight to its rail, and each
mirror drain reaches the source of its inverter on a short Metal1 bar (p[k] and q[k]).

The ring is folded as in ptat_ring. The order is NAND, stage 10, stage 1, stage 9,
stage 2 and so on up to stage 5 at the right end. Stages 1 to 5 drive to the right on the
lower Metal2 track and stages 6 to 10 drive to the left on the upper one, 1.8 µm away,
and the two halves are mirror images of one inverter. The mirrors are not mirrored with
them, so the p[k] and q[k] bars are 1.45 µm long in stages 1 to 5 and 0.94 µm long in
stages 6 to 10. Every ring node runs 7.41 µm of Metal2 from its driver's drain to the
gate two positions on, and n[5] and n[10] turn round on the middle track, drawn to the
same length. n[0] runs 8.0 µm, because the NAND's drain bar lies in the middle of its
column.

Each cap_cmim (1.65 by 1.65 µm, 2.4 by 2.4 µm in the first drawing) sits over the NMOS mirror of its own column, just under
the BIASN track. The node drops on Metal3 from its driver's drain to a via stack above
the capacitor, TopMetal1 reaches the top plate, and a Metal5 strip ties the bottom plate
down to the bottom VSS rail. The run buffer and the output buffer (l = 0.13 µm) stand to
the left of the NAND with their sources straight on the rails, and the output buffer's
gate is where the 7.41 µm of n[10] ends.

The cell measures 54.0 by 41.0 µm. The substrate tap ring and the bottom rail carry VSS,
and the n-well tap under VREG runs over the whole PMOS half. There is no substrate tap
between the NMOS mirrors and the inverter NMOS. The inverter NMOS lie about 17 µm from the
bottom rail, within the 20 µm of the kit's latch-up rule.

The extracted wiring per ring node, from ``signoff extract signoff/comp_ring.toml
comp_ring``, is 4.39 to 4.61 fF for n[0] to n[9] and 5.20 fF for n[10], which also
reaches the output buffer. For n[3] it splits into 1.3 fF to VSS, 1.1 fF to n[2] and
n[4] (the gate and drain strips inside the stages), 1.2 fF to the nodes of the other
half of the fold (n[6], n[7] and n[8]), 0.3 fF to BIASN, which its drop crosses, and
0.5 fF to VREG, p and q. The p[k] and q[k] nodes carry 1.7 to 1.9 fF. BIASP carries
49 fF of wiring, 39 fF of it to VREG, and BIASN 54 fF, 43 fF of it to VSS, against the
10 fF that each line was estimated at in ``spice/comp_osc.sp``. Those estimates are
removed, since the extraction now carries the lines.

Ports
-----

Every port is a label in the top cell, named as in the schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
   * - ptat_ring
     - VREG, VSS
     - Metal1 rails
   * - ptat_ring
     - PTAT_RUN, PTAT_OUT
     - Metal1, the gate strip of the first run inverter and the drain strip of the
       output buffer
   * - comp_bias
     - VREG, VSS
     - Metal1 rails
   * - comp_bias
     - BIASP, BIASN
     - Metal2 at the right edge
   * - comp_ring
     - VREG, VSS
     - Metal1 rails
   * - comp_ring
     - BIASP, BIASN
     - Metal2 at the left edge
   * - comp_ring
     - COMP_RUN, COMP_OUT
     - Metal1, the gate strip of the first run inverter and the drain strip of the
       output buffer

Results
-------

Every cell has its own configuration of kind analog (``signoff/ptat_ring.toml``,
``signoff/comp_bias.toml``, ``signoff/comp_ring.toml``) with the ``rings`` bench. The
other leaves are listed there with ``layout = ""`` and are simulated from their
schematics. ``signoff/rubtsense.toml`` now gives the three drawn cells their layout, so
the whole project simulates their extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC (KLayout deck)
     - LVS
   * - ptat_ring
     - 77.6 by 16.0 µm
     - 1241.6 µm²
     - 0 errors
     - match
   * - comp_bias
     - 14.6 by 7.4 µm
     - 108.0 µm²
     - 0 errors
     - match
   * - comp_ring
     - 54.0 by 41.0 µm
     - 2214 µm²
     - 0 errors
     - match

DRC, LVS and the areas (``CELL.area_um2``) come from ``signoff run -j 2
signoff/CELL.toml`` for each cell, whose verdict is SIGNOFF OPEN with only the spec row
open. Antenna and density rules are not run by that check.

Extracted against schematic, ``rings`` bench at tt (3.3 V) and 27 °C. The extracted
figures come from ``signoff sim -j 2 signoff/CELL.toml rings --corner tt``, and the
schematic ones from the same command with ``--schematic``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - ptat_ring extracted
     - comp_bias extracted
     - both extracted
   * - ptat_period_ns
     - 19.53
     - 22.24
     - 19.53
     - 22.24
   * - comp_period_ns
     - 3.048
     - 3.048
     - 3.048
     - 3.048
   * - speed_ratio
     - 6.408
     - 7.295
     - 6.407
     - 7.296

The last column is ``signoff sim -j 2 signoff/rubtsense.toml rings --corner tt``. This
table was run with the sixteen-stage compensation ring, before comp_ring went back to ten
stages with 9 fF a node, so its compensation figures are not those of the current
schematic. The extracted PTAT period is 13.9 % longer than the schematic one, which is
the wiring above added to 8 fF of cap_cmim on every node. Over the corners of ``signoff run
signoff/ptat_ring.toml``, with ptat_ring extracted, the period is 18.72, 22.24 and
26.98 ns at tt, 21.46, 25.59 and 31.00 ns at slow, and 16.27, 19.35 and 23.61 ns at fast
(-40, 27 and 120 °C), all within 10 to 40 ns. ``signoff run signoff/comp_bias.toml``
gives a speed ratio of 6.41, 5.24 and 7.81 at tt, slow and fast with comp_bias
extracted, the same as the schematic to three digits.

The ten-stage comp_ring was run the same way, ``signoff sim -j 2
signoff/comp_ring.toml rings --corner tt`` with and without ``--schematic``, after the
estimated bias wire loads were taken out of ``spice/comp_osc.sp``. The last column is
``signoff sim -j 2 signoff/rubtsense.toml rings --corner tt`` with all three cells
extracted and the regulator from its schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - comp_ring extracted
     - all three extracted
   * - ptat_period_ns
     - 19.54
     - 19.54
     - 22.24
   * - comp_period_ns
     - 3.344
     - 4.875
     - 4.874
   * - speed_ratio
     - 5.843
     - 4.008
     - 4.563

The extracted compensation period is 45.8 % longer than the schematic one. The ring is
light (9 fF of cap_cmim and inverters at l = 0.13 µm), so the 4.4 to 5.2 fF of wiring on
every node weighs far more than in ptat_ring. ``signoff run -j 2 signoff/comp_ring.toml``
gives a speed ratio of 4.01, 3.27 and 4.91 at tt, slow and fast (27 °C) with comp_ring
extracted, against a limit of 3. With all three cells extracted at tt the compensation
period is 4.80, 4.87 and 4.93 ns at -40, 27 and 120 °C.

These figures are from the first drawing, with 9 fF of cap_cmim a node. The cap_cmim
was then cut to 1.65 by 1.65 µm (4.5 fF), so the node carries about the total of the
schematic sizing again (``doc/comp_bias.rst``), and the layout script draws the smaller
capacitor at the same pitch, so the area is unchanged. With all three cells extracted,
``signoff sim signoff/rubtsense.toml rings`` gives a compensation period of 3.21, 3.25
and 3.29 ns at tt (-40, 27 and 120 °C) and a speed ratio at 27 °C of 6.83 at tt and 5.73
at slow. DRC and LVS of the smaller capacitor pass (``signoff run
signoff/comp_ring.toml --only drc,lvs,pex``).

No spec row of the drawn cells is signed off. signoff judges a row on a drawn circuit
only when every cell of its bench has a layout, and the regulator is not drawn. The three
rows are listed in ``signoff/pending``.

Planted fault
-------------

``tests/faults/ptat_ring_missing_via.patch`` removes the Via1 that joins n[16] to the
gate strip of MNP2 and MNN1 in the NAND. The ``[[fault]]`` of
``signoff/ptat_ring.toml`` rebuilds the layout with ``make layout`` and expects ``lvs``
to fail. It does: the layout then has one net more than the schematic, with the two
floating gates on it.
