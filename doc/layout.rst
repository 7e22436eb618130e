Layouts
=======

All four analog leaves are drawn in Magic. Each has one Tcl script in ``layout/`` that
places the kit's device generators (``sg13g2::sg13_lv_pmos``, ``sg13_lv_nmos``,
``sg13_hv_pmos``, ``sg13_hv_nmos`` and ``cap_cmim`` from ``libs.tech/magic``) and paints the
wires, rails and taps between them, with the shared procedures of ``layout/draw.tcl``.
``make layout`` runs the four scripts in Magic without a display and writes
``build/layout/CELL.mag`` (with one ``.mag`` for every generated device) and
``build/layout/CELL.gds``. ``make plots`` redraws the four pictures in ``doc/`` with
``klayout -zz`` and ``doc/plot_layout.py``.

Every device has the total width and the length of its schematic in ``xschem/``, where
every device has ``ng=1``. Some are drawn as several fingers or pieces in parallel, and the
regulator's bias resistor as rhigh segments in series. LVS merges them back, adding the
widths of parallel devices and the lengths of series resistors.

ptat_ring, comp_bias and comp_ring share one style:

- PMOS in one row over NMOS in another, each gate contacted on the side that faces the
  other row.
- A VREG rail over an n-well tap along the top of the PMOS row, a VSS rail over a
  substrate tap under the NMOS row, and a substrate tap ring with Metal1 all round.
- Metal1 for device wiring and rails, Metal2 for tracks along the cell, Metal3 for
  drops across the rows.

The regulator has its own style, described in its section.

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

The extracted wiring per ring node, from ``signoff extract signoff/ptat_ring.toml
ptat_ring`` and the same in the rings bench's netlist of the CI run of 48d0fba, is 4.47 to 4.56 fF for n[1] to n[15], 4.58 to 4.69 fF
for n[0], n[7], n[8] and n[9], and 5.38 fF for n[16], which also reaches the output
buffer. About half of it is coupling to other ring nodes: about 1.1 fF between the gate
and drain strips inside the stage that drives the node and the stage that it drives, and
about 1.2 fF to the nodes of the neighbouring columns.

comp_bias
---------

.. image:: layout_comp_bias.png

Each device is drawn as two fingers of 0.5 by 2 µm, and both pairs are common-centroid.
The NMOS row holds six columns at a pitch of 3.2 µm: a dummy, N1, N2, N2, N1 and a dummy.
P3, P1, P1 and P3 stand over the four inner columns, and a PMOS dummy over each NMOS dummy.
The left half has its drains on the right and the right half on the left, so the NMOS and
PMOS drains of a column line up. The NMOS dummies have every terminal on VSS and the PMOS
dummies on VREG.

Two Metal2 tracks run between the rows, BIASN under BIASP. Every gate and drain reaches its
track on its own Metal1 strip. In the outer columns the N1 and P3 strips meet on BIASN. In
the inner columns the N2 drains and the P1 strips meet on BIASP, and the N2 gates stop at
BIASN underneath. Both tracks leave at the right edge.

Magic gives the two NMOS dummies the area of the substrate tap ring as their source area
(``as`` of 14.6 and 35.6 µm² in the extraction of the CI run of 48d0fba). All their
terminals are on VSS, so this has no effect in simulation.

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
bottom rail, within the 20 µm that the kit's latch-up rule LU.b allows between N+ active
in the p-well and a substrate tie. LU.a sets the same distance for P+ active in the n-well
and its tie, which the n-well tap under VREG meets.

The extracted wiring per ring node, summed from the extracted netlist of the rings bench at
tt in the CI run of 48d0fba (1.65 µm capacitors), is 4.25 to 4.48 fF for n[0] to n[9] and
5.07 fF for n[10], which also reaches the output buffer. About half of it is coupling to
the neighbouring stages and to the other half of the fold. The p[k] and q[k] nodes carry
1.7 to 1.9 fF. BIASP carries 49 fF of wiring and BIASN 53 fF, mostly to VREG and VSS, so
the extraction carries the bias lines and ``spice/comp_osc.sp`` has no estimate of them.

regulator
---------

.. image:: layout_regulator.png

The regulator is built from rows of devices stacked from the bottom up, with a channel of
Metal2 tracks under every row and the capacitors on top. Every device in a row sits with its
diffusion on one baseline and its gate contacted on top. Sources and drains drop straight
down to their tracks on Metal1, and each gate drops on Metal3 from a Via1 and Via2 stack
just above its contact. A channel has one track for each net of its row. A net that reaches more
than one channel runs up a Metal3 spine at the left edge, where it meets each of its tracks
with one Via2. There is no other routing, so a device is added by adding it to a row.

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - logic (NMOS)
     - ML1N, ML2N, MBO, MS2, MPD, MBL, MDIN, MB3, MC2, MC1 (two fingers of 8 µm), MOB,
       and the thin-oxide MI1N 5 µm apart at the right end
   * - bias (NMOS)
     - dummy, MBD (two fingers), M5, MPBN, MC3 (two fingers), MB2 (six fingers of
       11 µm), dummy, all at l = 4 µm with their gates on NB
   * - pair (NMOS)
     - dummy, M1, M2, M2, M1, dummy, each piece 4 by 4 µm
   * - mirror (PMOS)
     - dummy, M3, M4, MPBP, MC4, dummy, all at l = 4 µm
   * - switches (PMOS)
     - ML1P, ML2P, MBS, MDU, MDIP, MS1, MPU, MOM, MOP, MOT, MOC, and the thin-oxide
       MI1P on VDDD in its own n-well at the right end
   * - pass (PMOS)
     - MP, one device of ten fingers of 10 by 1 µm
   * - loop
     - CG (50 by 50 µm), CDET (6 by 6 µm) and RB
   * - load
     - CL (35 by 35 µm) and CD (26 by 26 µm)

The input pair is common-centroid. M1 and M2 are each two pieces of 4 by 4 µm in the order
M1, M2, M2, M1, with the sources of each piece on the outer side, and a dummy of the same
size at each end. The NB mirrors share one row at l = 4 µm with a dummy at each end, and so
do the OTA mirror and the PMOS mirrors of PB. Dummies have every terminal on VSS or VDDA.

Every row has a tap column at each end and a tap strip along its top, joined on Metal1:
thick-oxide substrate taps on VSS over the NMOS rows and thick-oxide n-taps on VDDA over
the PMOS rows, each PMOS row in one n-well. The REG_EN inverter has thin-oxide taps of its
own, on VSS and on VDDD. It stands 5 µm from the thick-oxide devices so that the
thick-oxide marker that Magic grows around them in the GDS does not reach it.

GATE is the node that sets the rejection, since its capacitance to VSS works against CG.
CG therefore sits right over the pass device, and GATE has the spine next to the rows with
VDDA beside it. GATE carries 12 fF to VSS and 32 fF to VDDA in the extraction.

Each cap_cmim unit has TopMetal1 over its whole top plate and a TopMetal1 strip down to
a landing under the unit, and its bottom plate has a Metal5 tab down to a second
landing. Both landings drop on Metal3 to the channel under the capacitor row. The units of
one capacitor are placed 2 µm apart, and the side and the number of units of each
capacitor are variables at the top of the script.
A capacitor of several units is strapped on Metal5 and TopMetal1, and LVS adds the units'
areas and perimeters, so the schematic must hold the same units (today every capacitor
is one unit). Magic's generator limits a cap_cmim to 30 µm, so the script raises that
limit to the unit's size. The kit's KLayout deck checks no upper size of a MIM.

RB is eight rhigh segments of 0.5 by 55 µm in series, joined on Metal1 at alternate ends,
with both ends at the bottom. Magic's rhigh generator writes no EXTBlock and no nSD to the
GDS, so LVS finds no resistor in it. The script has KLayout stretch the kit's own rhigh
cell from ``sg13g2_pr.gds`` to the segment's size (``layout/rhigh_segment.py``) and reads it
into Magic with ``gds readonly true``, which keeps the kit's layers.

The cell measures 88.5 by 209.3 µm (18520 µm²), of which the MIM takes 4437 µm². The
extracted wiring on VREG, GATE, MIR and DET is 86, 60, 30 and 59 fF (``signoff extract
signoff/regulator.toml regulator``), against the 100, 20, 5 and 5 fF of the wire loads
that the schematic carried before it was drawn. The wiring of the whole cell is 659 fF.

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
   * - regulator
     - VDDA, VSS, VREF, REG_EN, VREG
     - Metal3, each net's spine at the left edge
   * - regulator
     - VDDD, VFB
     - Metal2, their tracks under the switches row and under the input pair

Results
-------

Every cell has its own configuration of kind analog with one row: ``signoff/ptat_ring.toml``,
``signoff/comp_bias.toml`` and ``signoff/comp_ring.toml`` with the ``rings`` bench, and
``signoff/regulator.toml`` with ``regulator_ac``. Each lists all four leaves with their
layouts, so its row is judged on the drawn and extracted circuit, and
``signoff/rubtsense.toml`` gives all four cells their layout too. In the three oscillator
configurations the ``rings`` bench is the cell bench ``cell_rings``, which runs the rings on a
stiff VREG at the corner's VREF, while ``signoff/rubtsense.toml`` judges the same rows on the
loop's own VREG.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC (KLayout deck)
     - LVS
   * - regulator
     - 88.5 by 209.3 µm
     - 18520 µm²
     - 0 errors
     - match (40 devices after merging, 7 ports)
   * - ptat_ring
     - 77.6 by 16.0 µm
     - 1241.6 µm²
     - 0 errors
     - match
   * - comp_bias
     - 21.0 by 7.4 µm
     - 155.4 µm²
     - 0 errors
     - match
   * - comp_ring
     - 54.0 by 41.0 µm
     - 2214 µm²
     - 0 errors
     - match

DRC, LVS and the areas (``CELL.area_um2``) come from ``signoff run -j 2
signoff/CELL.toml`` for each cell on 2026-12-24, at commit 713186a. ptat_ring, comp_bias
and comp_ring ran in a copy of it with the free-running deck and search that go with the
present regulator schematic. Every verdict is SIGNOFF PASS. Antenna and density rules are
not run by that check.

The regulator's row and the other figures of ``regulator_ac`` come from ``signoff run -j 2
signoff/regulator.toml`` with all four cells extracted, and from ``signoff sim
signoff/regulator.toml regulator_ac --schematic`` at each corner for the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic / extracted
     - slow, schematic / extracted
     - fast, schematic / extracted
   * - phase_margin_deg (row, at least 45)
     - 84.8 / 83.4
     - 85.7 / 84.5
     - 83.8 / 82.2
   * - phase_margin_light_deg
     - 69.3 / 67.0
     - 74.2 / 72.1
     - 61.1 / 58.5
   * - psrr_1mhz_db
     - 38.2 / 38.4
     - 38.2 / 38.3
     - 38.6 / 38.9
   * - unity_gain_mhz
     - 0.79 / 0.80
     - 0.57 / 0.58
     - 1.09 / 1.09
   * - loop_gain_dc_db
     - 62.4 / 62.1
     - 62.6 / 62.3
     - 60.5 / 60.3
   * - line_mv_per_v
     - 0.089 / 0.092
     - 0.067 / 0.070
     - 0.145 / 0.150

The extracted loop keeps its margin within 1.5° and its gain within 0.3 dB of the
schematic, and its rejection is 0.1 to 0.3 dB higher. The margin with the network alone
loses 2.1 to 2.7°, and it is lowest at fast (58.5°).

With every leaf drawn, the same runs read a PTAT period of 16.28 to 31.01 ns over the
corners at -40 to 120 °C (ptat_ring, limit 10 to 40 ns) and a speed ratio at 27 °C of
6.84, 5.75 and 8.13 at tt, slow and fast (comp_bias and comp_ring, limit at least 3).
These rows are now judged on the drawn circuit, so they have left ``signoff/pending``.

Planted fault
-------------

``tests/faults/ptat_ring_missing_via.patch`` removes the Via1 that joins n[16] to the
gate strip of MNP2 and MNN1 in the NAND. The ``[[fault]]`` of
``signoff/ptat_ring.toml`` rebuilds the layout with ``make layout`` and expects ``lvs``
to fail. It does: the layout then has one net more than the schematic, with the two
floating gates on it.

``tests/faults/regulator_short_input.patch`` (a ``[[fault]]`` of ``signoff/rubtsense.toml``
on the project's row ``line_regulation``) shortens M2 of the regulator's input pair to
0.45 µm in the schematic and in ``layout/regulator.tcl`` alike, so LVS still matches and
the extracted regulator carries the slip. Its build is ``make netlists layout``
(``doc/regulator.rst``).
