Layouts
=======

ptat_ring and comp_bias are drawn in Magic. Each has one Tcl script in ``layout/`` that
places the kit's device generators (``sg13g2::sg13_lv_pmos``, ``sg13_lv_nmos`` and
``cap_cmim`` from ``libs.tech/magic``) and paints the wires, rails and taps between them.
``make layout`` runs both scripts in Magic without a display and writes
``build/layout/CELL.mag`` (with one ``.mag`` for every generated device) and
``build/layout/CELL.gds``. ``make plots`` redraws the two pictures in ``doc/`` with
``klayout -zz`` and ``doc/plot_layout.py``.

Every device has the size of its schematic in ``xschem/``, one finger each, as the
schematics have ``ng=1``. comp_ring is not drawn yet.

Both cells share one style:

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

Results
-------

Every cell has its own configuration of kind analog (``signoff/ptat_ring.toml``,
``signoff/comp_bias.toml``) with the ``rings`` bench. The other leaves are listed there
with ``layout = ""`` and are simulated from their schematics. ``signoff/rubtsense.toml``
now gives both drawn cells their layout, so the whole project simulates their extraction.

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

DRC, LVS and the areas (``CELL.area_um2``) come from ``signoff run -j 2
signoff/ptat_ring.toml`` and ``signoff run -j 2 signoff/comp_bias.toml``, whose verdict
is SIGNOFF OPEN with only the spec row open. Antenna and density rules are not run by
that check.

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

The last column is ``signoff sim -j 2 signoff/rubtsense.toml rings --corner tt``. The
extracted PTAT period is 13.9 % longer than the schematic one, which is the wiring above
added to 8 fF of cap_cmim on every node. Over the corners of ``signoff run
signoff/ptat_ring.toml``, with ptat_ring extracted, the period is 18.72, 22.24 and
26.98 ns at tt, 21.46, 25.59 and 31.00 ns at slow, and 16.27, 19.35 and 23.61 ns at fast
(-40, 27 and 120 °C), all within 10 to 40 ns. ``signoff run signoff/comp_bias.toml``
gives a speed ratio of 6.41, 5.24 and 7.81 at tt, slow and fast with comp_bias
extracted, the same as the schematic to three digits.

Neither spec row is signed off yet. signoff judges a row on a drawn circuit only when
every cell of its bench has a layout, and the regulator and comp_ring are not drawn.
Both rows are listed in ``signoff/pending``. The trim and supply benches have not been
run on the extracted cells, so the longer PTAT period has not been checked against the
residual.

Planted fault
-------------

``tests/faults/ptat_ring_missing_via.patch`` removes the Via1 that joins n[16] to the
gate strip of MNP2 and MNN1 in the NAND. The ``[[fault]]`` of
``signoff/ptat_ring.toml`` rebuilds the layout with ``make layout`` and expects ``lvs``
to fail. It does: the layout then has one net more than the schematic, with the two
floating gates on it.
