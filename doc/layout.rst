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

The extracted wiring per ring node, from the extraction of ``signoff extract
signoff/ptat_ring.toml ptat_ring``, is 4.47 to 4.56 fF for n[1] to n[15], 4.58 to 4.69 fF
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

Magic gives the left NMOS dummy the area of the substrate tap ring as its source area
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

The cell measures 88.3 by 209.3 µm (18520 µm²), of which the MIM takes 4437 µm². The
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
``signoff/rubtsense.toml`` gives all four cells their layout too.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC (KLayout deck)
     - LVS
   * - regulator
     - 88.3 by 209.3 µm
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

The tables below are from earlier drawings and schematics, with the regulator from its
schematic, and are kept for the history of the oscillator layouts.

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

Planted fault
-------------

``tests/faults/ptat_ring_missing_via.patch`` removes the Via1 that joins n[16] to the
gate strip of MNP2 and MNN1 in the NAND. The ``[[fault]]`` of
``signoff/ptat_ring.toml`` rebuilds the layout with ``make layout`` and expects ``lvs``
to fail. It does: the layout then has one net more than the schematic, with the two
floating gates on it.

``tests/faults/regulator_short_input.patch`` (a ``[[fault]]`` of ``signoff/rubtsense.toml``
on ``supply_shift``) shortens M2 of the regulator's input pair to 0.45 µm in the schematic
and in ``layout/regulator.tcl`` alike, so LVS still matches and the extracted regulator
carries the slip. Its build is ``make netlists layout``. We ran the supply bench at slow
by hand on 2026-12-24, in copies of this branch at the frozen device list, with the
free-running deck and search that go with the present regulator schematic. With the regulator extracted it read a
shift of 6.20 °C with the patch and 0.096 °C without it (limit 1.0 °C). The fault has not
been run through ``signoff run`` on the drawn regulator.
