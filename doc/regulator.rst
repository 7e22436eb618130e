Regulator
=========

The regulator makes VREG (1.2 V) from VDDA (3.0 to 3.6 V) and follows VREF. It feeds both oscillators and the compensation network, and only sg13_hv devices touch VDDA. The cell is ``xschem/regulator.sch``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 3.0 to 3.6 V rail
   * - VDDD
     - supply
     - 1.08 to 1.32 V, used by the REG_EN input inverter only
   * - VSS
     - ground
     - common ground
   * - VREF
     - input
     - 1.2 V reference, gate input only
   * - REG_EN
     - input
     - VDDD level, high to regulate
   * - VREG
     - output
     - regulated rail
   * - VFB
     - input
     - sense input, tied to VREG by the level above

Load
----

The regulator sees three loads on VREG. We measured them in scratch runs of the oscillator cells with VREG from a stiff source at 1.19, 1.20 and 1.21 V, at each corner's own temperature, averaging the current over whole periods once the rings had started. The compensation ring is the ten-stage one.

.. list-table::
   :header-rows: 1

   * - Load at VREG = 1.2 V (schematic)
     - tt
     - slow
     - fast
   * - ptat_ring, running
     - 31.5 uA, 71 uS
     - 31.4 uA, 82 uS
     - 33.0 uA, 64 uS
   * - comp_ring, running
     - 52.1 uA, 152 uS
     - 39.6 uA, 138 uS
     - 69.7 uA, 171 uS
   * - comp_bias (network)
     - 7.6 uA, 24 uS
     - 5.5 uA, 23 uS
     - 9.9 uA, 22 uS

The conductance is dI/dVREG. The network alone is a light load with a low conductance, and that case sets the size of the minimum load described below.

Loop
----

A five-transistor OTA drives the gate of an sg13_hv PMOS pass device. VREG goes to the non-inverting input (M1), because the pass stage inverts. The input pair runs in weak inversion at 1.2 V of common mode, so the tail keeps headroom at the slow corner.

- The dominant pole is at the pass gate, which carries CG (cap_cmim, 50 by 50 um, about 3.8 pF) to VDDA. Above the loop bandwidth the gate follows VDDA, so the rail reaches VREG only through the output conductance of the pass device.
- The output pole is set by the load conductance and CL (cap_cmim, 35 by 35 um, about 1.9 pF) with the rings' own capacitance. With the rings running it lies far above the unity-gain frequency, and with the network alone it sets the light-load margin.
- The OTA tail (M5, 4 um by 4 um) carries half the bias current, 1 uA at tt. That puts the unity-gain frequency at 0.79, 0.57 and 1.09 MHz at tt, slow and fast.
- The pass device (100 um by 1 um in ten fingers) carries about 85 uA at tt. The 1 um channel keeps its output conductance low for line regulation and for rejection at 1 MHz.
- The input pair (8 um by 4 um) and the mirror (2 um by 4 um) use long channels for gain and matching. The DC loop gain is 60.5 dB or more at every corner.
- The bias is an rhigh resistor (0.5 um by 440 um, about 1.3 Mohm) into an sg13_hv diode (8 um by 4 um), about 2 uA at tt. Every other current is a ratio of it.

The first drawn core used a 7.4 pF gate capacitor, 22 pF on VREG and a tail of 0.5 uA, which gave 0.17 to 0.34 MHz. The small-signal settling then took about 0.7 us a decade at slow, too slow for a settle count of 32 cycles. A smaller load capacitor moves the light-load pole up, so the loop can be three times faster and keep more margin than before.

Rejection and the gate node
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 MHz the loop gain is near one, so the rejection comes from the gate following VDDA through CG. Whatever capacitance the gate has to VSS divides that coupling, and the pass device turns the remainder into current. CL does not help much, because the load conductance of about 270 uS dominates at 1 MHz. The rejection is therefore sensitive to wiring on GATE. We added a capacitor from GATE to VSS in scratch copies of ``regulator_ac`` (schematic, same corners):

.. list-table::
   :header-rows: 1

   * - GATE to VSS
     - tt
     - slow
     - fast
   * - none (schematic)
     - 38.2 dB
     - 38.2 dB
     - 38.6 dB
   * - 20 fF
     - 32.9 dB
     - 32.4 dB
     - 34.0 dB
   * - 50 fF
     - 28.4 dB
     - 27.6 dB
     - 29.9 dB
   * - 100 fF
     - 24.0 dB
     - 23.1 dB
     - 25.6 dB

The design target of 26 dB holds up to about 60 fF, and the 20 dB row up to well over 100 fF. GATE must be drawn short and away from VSS.

Ripple on VREG
~~~~~~~~~~~~~~

The rings draw their current in pulses at every edge, and the regulator cannot follow them, so the capacitance on VREG alone smooths them. With 1.9 pF the ripple in the start-up runs below is 10.4, 9.9 and 17.8 mV peak to peak at tt, slow and fast once settled, against 1.2 mV with the 22 pF of the first drawn core. The ripple is locked to the PTAT ring and is the same in free-running and whole-circuit runs. The rings bench at tt gave speed ratios of 5.8188, 6.8301 and 8.2057 at -40, 27 and 120 °C against 5.8169, 6.8269 and 8.2036 with the first drawn core's regulator (``signoff sim``, regulator from its schematic, rings extracted), which is 0.03 to 0.05 % and removed by the trim. Whether the ripple pulls the two rings towards each other at some temperature has not been examined beyond the trim bench's seven points.

Minimum load
~~~~~~~~~~~~

If a ring stalls while REG_EN is high, only the network loads VREG, with 24 uS at 7.7 uA. MBL, a diode-connected sg13_hv NMOS of 1 um by 2 um, adds conductance at a low current (about 9 uA at tt). With 1.9 pF on VREG the light-load pole lies well above the unity-gain frequency, and the margin with the network alone is 69.3, 74.2 and 61.5 deg at tt, slow and fast. MBL of 1.5 um, as in the first drawn core, gave 73.7, 77.1 and 67.2 deg for about 4 uA more.

Enable and turn-off
-------------------

REG_EN is inverted on VDDD and drives a cross-coupled level shifter on VDDA. Its NMOS devices are wide (4 um) so that it flips at VDDD = 1.08 V, and its PMOS loads are weak. ENH is high while enabled, and ENBH is its complement.

When REG_EN falls, ENH is pulled low directly by the level shifter, which turns on the gate pull-up MPU (2 um by 0.45 um). ENBH rises only after that, through the weak PMOS of the latch, and turns on the VREG pull-down MPD (1 um by 2 um). The pass device is therefore off before VREG is discharged, so VREG never rises when the rings stop on the same edge. ENBH also turns off the bias and pulls the mirror gates to VSS. MBL helps to discharge VREG and draws nothing once VREG is below its threshold.

Reset state
-----------

With REG_EN low and VDDD present, every node of the regulator is pulled to a rail by a device that the enable signals turn on:

.. list-table::
   :header-rows: 1

   * - Node
     - Held by
     - Level while disabled
   * - GATE
     - MPU, gate ENH
     - VDDA
   * - VREG
     - MPD, gate ENBH
     - VSS
   * - NB
     - MBO, gate ENBH
     - VSS
   * - DET
     - MDU, gate ENH
     - VDDA
   * - SOFT
     - MS2, gate ENBH
     - VSS
   * - MIR
     - MOM, gate ENH
     - VDDA
   * - PB
     - MOP, gate ENH
     - VDDA
   * - TAIL
     - MOT, gate ENH
     - VDDA
   * - CT
     - MOC, gate ENH
     - VDDA
   * - BST
     - MOB, gate ENBH
     - VSS

ENB, ENH and ENBH come from the inverter and the level shifter, DETB from the inverter on DET, and RTOP sits at NB through RB. TAIL and CT are pulled up, not down. With either at VSS the input device on VREF (M2 or MC2) would conduct from GATE or DET, which are at VDDA, and draw several microamperes while disabled. Pulled up, every device of both pairs has its drain and source at VDDA, and the pulls add no current. The new pulls are 0.5 um by 0.45 um sg13_hv devices that are off while enabled.

The conversion deck no longer seeds any regulator node. We checked its operating point in scratch copies of ``benches/conversion.sp`` with the corner header and cells of a ``signoff sim`` folder (rings extracted, regulator from its schematic at 8ebc7d1), keeping the rings' nodesets and ``rshunt=1e14``. The Newton iteration converged directly in 49, 42 and 34 iterations at tt, slow and fast, with no gmin, source or transient stepping, and put TAIL, CT, MIR and PB at VDDA and BST at VSS. The VDDA current while disabled is 20 pA, 3 pA and 5 nA at tt, slow and fast, the same as with the first drawn core. Without any nodesets the regulator's nodes still land on their rails, but the unpowered rings need dynamic gmin stepping at tt and fast and the transient fallback at slow. Without ``rshunt`` the slow corner also falls back. Both stay in the deck for the rings.

Start-up aid
------------

While VREG is low, three things act on the loop.

- A detector (MC1 to MC4) compares VREG with VREF. MC1 is 16 times wider than MC2 and the load is a quarter of the detector tail, so DET is low until VREG is within about 56 mV of VREF at tt. DET is held at VDDA while disabled.
- While DET is low, CD (cap_cmim, 26 by 26 um, about 1 pF) is switched from VREG to the gate through MS1. It was held at VSS while disabled, so the gate is kicked down at once by about a fifth of VDDA. During the ramp CD acts as a Miller capacitor, and VREG rises at the rate set by the OTA current and CD whatever the load draws.
- While DET is low, MB3 adds MB2 (66 um by 4 um in six fingers, 8.25 times the bias current) to the OTA tail. The loop stays closed during the ramp, so the OTA itself brakes VREG as it approaches VREF.

CDET (6 by 6 um) makes DET rise slowly, so the boosted loop settles before the boost and CD are released.

Compared with the first drawn core, the boost is three times stronger and CD half as large, so the ramp is about six times faster, and the smaller CG takes less of the OTA current while the gate moves. At slow VREG now reaches about 1.19 V 1.0 us after REG_EN. Releasing the boost cuts the OTA tail by a factor of nine, and the mirror and the tail node take a moment to follow, so the gate is pulled up briefly and VREG dips by about 27 mV at slow. The faster small-signal loop removes that dip within about 1.3 us.

The gate clamp of the first drawn core (MQ1, MQ2) is removed. It held the pass current at about 200 times the OTA current while DET was low, and it gave the loop a second operating point at the crossing described below.

Start-up with both rings
~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck outside the tree includes the corner header and the cells of a ``signoff sim`` folder (rings extracted, regulator from its schematic), drives REG_EN and both RUN inputs from one bench source through sg13g2_buf_2 cells on VDDD, and runs 6 us with the free-running integration settings (trapezoidal, ``chgtol=1e-16``, ``reltol=5e-4``). REG_EN rises at 0.2 us. VREG is averaged over one PTAT period, and its own loaded value is the mean over the last 0.5 us. The rings' nodesets and ``rshunt`` are those of the conversion deck. Each run took 9 to 17 minutes of one core.

.. list-table::
   :header-rows: 1

   * - Start-up deck, both rings, schematic
     - tt
     - slow
     - fast
   * - VREG 3.2 us after REG_EN against its own value
     - -0.012 mV
     - -0.040 mV
     - +0.012 mV
   * - Within 1 mV from
     - 1.74 us
     - 2.44 us
     - 1.28 us
   * - Within 0.3 mV from
     - 1.98 us
     - 2.78 us
     - 1.49 us
   * - Highest VREG
     - 1.2111 V
     - 1.2045 V
     - 1.2742 V
   * - VDDA current, settled
     - 107.0 uA
     - 89.2 uA
     - 133.3 uA
   * - First drawn core, VREG 3.2 us after REG_EN
     - -6.9 mV
     - -8.3 mV
     - not run
   * - First drawn core, within 0.3 mV from
     - 4.79 us
     - 5.20 us
     - not run

The highest VREG at fast comes from the ramp, 0.3 us after REG_EN, before the detector releases. The first drawn core's figures are against its mean over the last 0.5 us of the same 6 us run, where it had not quite settled.

Attempts
~~~~~~~~

We chose the sizes with a faster deck that loads VREG with the replica diodes and the network of ``regulator_ac`` instead of the rings (about 3 s a run), and checked the choice with the rings above. Every row changes the one before it unless it says otherwise. The margins are from ``regulator_ac`` copies, the settling from the replica deck at slow, where it is slowest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Within 0.3 mV at slow
     - Margin with rings, light (fast)
     - Rejection (slow)
     - Highest VREG (fast)
   * - First drawn core
     - 4.64 us
     - 80.2, 46.6 deg
     - 37.9 dB
     - 1.200 V
   * - Boost three times stronger (MB2 66 um)
     - 4.28 us
     - 80.2, 46.6 deg
     - 38.0 dB
     - 1.284 V
   * - CL one 70 um square (7.4 pF)
     - 4.33 us
     - 85.4, 66.9 deg
     - 37.4 dB
     - 1.200 V
   * - CG 50 um square
     - 3.10 us
     - 81.6, 53.6 deg
     - 32.8 dB
     - 1.431 V
   * - CD 26 um square
     - 3.19 us
     - 81.6, 53.6 deg
     - 32.8 dB
     - 1.247 V
   * - Inverter on DET switching lower, so the boost ends before CD is released
     - 3.56 us
     - unchanged
     - unchanged
     - not run
   * - Instead, M5 at 4 um and CL 50 um square
     - 2.37 us
     - 81.6, 55.2 deg
     - 33.4 dB
     - 1.213 V
   * - M5 at 6 um
     - 2.05 us
     - 79.8, 49.4 deg
     - 34.0 dB
     - 1.215 V
   * - M5 at 4 um, gate clamp removed
     - 2.31 us
     - 81.6, 55.2 deg
     - 33.4 dB
     - 1.222 V
   * - M5 at 3 um, CG 40 um, CL 40 um square
     - 2.06 us
     - 81.1, 57.6 deg
     - 30.8 dB
     - 1.269 V
   * - M5 at 4 um, CG 50 um, CL 35 um square
     - 2.34 us
     - 83.7, 66.3 deg
     - 33.6 dB
     - 1.213 V
   * - Off-state pulls, no estimated wire loads
     - 2.33 us
     - 84.0, 67.2 deg
     - 38.3 dB
     - 1.211 V
   * - MBL at 1 um (chosen)
     - 2.29 us
     - 83.8, 61.5 deg
     - 38.2 dB
     - 1.213 V
   * - CL 50 um square with MBL at 1 um
     - 2.26 us
     - 81.5, 48.9 deg
     - 38.0 dB
     - not run

M5 at 6 um left the DC loop gain at 59.7 dB at fast, under the 60 dB that the line budget needs. CG at 40 um gave more peak and less rejection for little speed. The rise in rejection from 33.6 to 38.3 dB with the off-state pulls comes from the removed estimate of 20 fF on GATE (see above), not from the pulls.

The crossing fast_passives_high
-------------------------------

With ff devices, wcs passives and VDDA 3.6 V the first drawn core held VREG at 1.1107 V with the rings stopped at -40 °C, 89 mV low, and let it fall by 13.7 mV across one PTAT period at 27 °C (``make crossings``, 2026-12-23). We repeated the operating point of the free-running deck at that crossing in a scratch copy. With a sink of 60 uA VREG sat at 1.1999 V. With sinks of 100, 115 and 130 uA it sat at 1.1107 V every time, with DET at 1.46 V, DETB at 0.58 V and the clamp node 13 to 18 mV above the gate. At 27 °C the same happened at 130 uA, at 1.0928 V.

This is a second operating point of the start-up aid. With DET between the rails, MQ2 connects the clamp diode MQ1 to the gate, so the pass current is about 200 times the current that the OTA pulls from the gate, and DETB is partly high, so MB3 sets how much boost the OTA tail gets. VREG, DET, DETB, the tail current and the pass current then close a loop of their own, and the detector regulates VREG at its own trip point instead of VREF. That loop exists wherever the rings need more than the clamp passes with the OTA's normal tail, which happens with fast devices, a high supply and the low bias that high-resistance passives give. At 27 °C the free-running search could not find a sink that held VREG still. Every sink large enough for the rings put the operating point on the detector's loop, and every smaller one let VREG fall once the rings ran.

The clamp is removed. Without it the OTA pulls the gate down whenever VREG is below VREF, so the only operating point with the regulator enabled is VREG at VREF. The same scratch operating point with the final netlist (8ebc7d1) gave 1.2000, 1.1999 and 1.1998 V for sinks of 60, 100 and 160 uA at -40 °C, and 1.2000 to 1.1997 V for sinks of 60, 100, 130, 200 and 250 uA at 27 °C. The other sinks tried (115, 130, 200 and 250 uA at -40 °C, 115 and 160 uA at 27 °C) failed every stepping method, as a few sinks do at other corners, and the free-running search moves the sink by a percent or two when that happens. The highest VREG of the replica deck stays at or below 1.213 V at all six crossings and all three temperatures, so the clamp is not needed to limit the kick.

The stepping failures at some sinks came from the stopped rings, and the free-running deck now seeds their nodes. Every crossing of ``make crossings`` then ran ``regulator_ac`` and ``rings`` without a failure, with the loop's own VREG within 0.1 mV of VREF at fast_passives_high and -40 °C (crossing notes).

Results
-------

The AC figures come from ``signoff sim signoff/rubtsense.toml regulator_ac --corner CORNER`` at commit 8ebc7d1, regulator from its schematic and comp_bias extracted. The start-up figures are from the scratch start-up deck above with the same netlist. The regulator's own current is the settled VDDA current of the start-up deck less the loads of the load table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
   * - phase_margin_deg
     - regulator_ac, schematic
     - 84.8
     - 85.7
     - 83.8
   * - phase_margin_light_deg (network alone)
     - regulator_ac, schematic
     - 69.3
     - 74.2
     - 61.5
   * - unity_gain_mhz
     - regulator_ac, schematic
     - 0.79
     - 0.57
     - 1.09
   * - psrr_1mhz_db
     - regulator_ac, schematic
     - 38.2
     - 38.2
     - 38.6
   * - loop_gain_dc_db
     - regulator_ac, schematic
     - 62.4
     - 62.6
     - 60.5
   * - line_mv_per_v
     - regulator_ac, schematic
     - 0.090
     - 0.067
     - 0.145
   * - VREG 3.2 us after REG_EN against its own value
     - start-up deck, schematic
     - -0.012 mV
     - -0.040 mV
     - +0.012 mV
   * - Highest VREG
     - start-up deck, schematic
     - 1.2111 V
     - 1.2045 V
     - 1.2742 V
   * - Own current
     - start-up deck, schematic
     - 15.8 uA
     - 12.7 uA
     - 20.7 uA

By the same method the first drawn core drew 19.4 and 15.5 uA of its own at tt and slow. MBL makes up about 9 uA of it at tt. The capacitors take 4437 um² of cap_cmim (CG 2500, CL 1225, CD 676, CDET 36), against 21005 um² before.

VREG moves by 0.054, 0.040 and 0.087 mV from VDDA 3.0 to 3.6 V at tt, slow and fast (line_mv_per_v times 0.6 V).

The load replica of ``regulator_ac`` was set for the ten-stage compensation ring. It draws 83.6, 71.1 and 102.7 uA with 223, 220 and 235 uS at tt, slow and fast, within 0.2 % of both rings together.

Whole conversion with 32 settle cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the conversion bench in a scratch copy of the project at d5cbd42 with SETTLE_CYCLES at 32 and the counter clear at 16 cycles in the control, and SETTLED_S of the bench at 3.72 us to match (``signoff sim signoff/rubtsense.toml conversion --corner CORNER``, rings extracted, regulator from its schematic). That change to the control is not part of this branch.

.. list-table::
   :header-rows: 1

   * - conversion, 32 cycles, schematic
     - tt
     - slow
     - fast
   * - settle_error_mv
     - 0.201
     - 0.033
     - 0.167
   * - vreg_peak_v
     - 1.2111
     - 1.2054
     - 1.2742
   * - step_shift_c
     - 0.177
     - 0.230
     - 0.157
   * - code_error (code, ratio)
     - 0.24 (109, 109.24)
     - 0.35 (78, 78.35)
     - 0.19 (155, 155.19)
   * - ratio_error_c
     - 0.182
     - 0.140
     - 0.106
   * - supply_ua (analog, logic)
     - 169.6 (114.1, 55.5)
     - not measured
     - not measured

Every row is met. The settle error is 0.201 and 0.167 mV at tt and fast, against the window mean of the free-running run at the loop's own VREG. The search accepts a window within 0.2 mV of the loop's VREG, and the start-up deck at tt shows VREG 3.2 us after REG_EN within 0.012 mV of its own later value, so most of the 0.2 mV is the reference's tolerance and not settling. The bench now takes the loop's operating point as the reference instead (the conversion bench notes). Against the CI run named in the README (64 cycles, first drawn core's regulator) the step shift moved from 0.14, 0.17 and 0.14 °C at tt, slow and fast, and the ratio error from 0.079, 0.0001 and 0.041 °C. We have not separated how much of that comes from the ripple on VREG and how much from the shorter count. The supply current at tt fell from 173.3 to 169.6 uA.

Supply shift
~~~~~~~~~~~~

The supply bench at slow (``signoff sim``, d5cbd42) gave a shift of 0.011 °C and a line error of 0.055 mV, against 0.052 °C in the CI run named in the README. In a scratch copy with ``tests/faults/regulator_short_input.patch`` applied it gave 6.09 °C with a line error of 17.7 mV, so the planted fault is still caught at slow. ``regulator_ac`` found no operating point at slow in that faulty copy. The other corners were not run with the fault.

Transient rejection
-------------------

The runs of this section were made with the first drawn core's regulator (22 pF on VREG, 7.4 pF on the gate).

``benches/regulator_psrr_tran.sp`` puts a 10 mV, 1 MHz sine on VDDA through 0.5 ohm, enables the regulator with both real rings, and takes the 1 MHz component of VDDA and VREG over four whole periods from 5 to 9 us with a Hann window. It is not part of CI, and it was run in a scratch copy with the same corner header and cells as ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Corner
     - psrr_tran_1mhz_db (regulator_psrr_tran, schematic)
     - vreg_ripple_uv (regulator_psrr_tran, schematic)
     - psrr_1mhz_db (regulator_ac, schematic)
     - Run time
   * - tt
     - 38.0
     - 126
     - 36.9
     - 7.3 min
   * - slow
     - 37.4
     - 135
     - 37.6
     - 5.1 min
   * - fast
     - 40.5
     - 94
     - 36.0
     - 9.1 min

The table is from the sixteen-stage compensation ring and the earlier replica widths. At fast the transient then showed 4.5 dB more rejection than the AC bench, outside the 2 dB we expect.

We ran the deck again with the ten-stage rings, in a scratch copy with the corner header and cells of the conversion bench's folder from the CI run named in the README (oscillators extracted, regulator from its schematic), against the AC figures of the same CI run:

.. list-table::
   :header-rows: 1

   * - Corner, reltol
     - psrr_tran_1mhz_db
     - vreg_ripple_uv
     - psrr_1mhz_db (regulator_ac)
     - Run time
   * - tt, 1e-3
     - 37.2
     - 139
     - 37.3
     - 6.7 min
   * - fast, 1e-3
     - 35.6
     - 166
     - 36.8
     - 8.0 min
   * - fast, 1e-4
     - 36.8
     - 144
     - 36.8
     - 22.2 min

The transient and AC figures now agree within 0.1 dB at tt, and within 1.2 dB at fast at the default reltol and 0.05 dB at reltol 1e-4. The gap of the earlier table does not appear with the present rings and replica, so we take it as an error of the default reltol (about 1.2 mV on VREG against a ripple of about 150 uV) with the old ring. The run at slow was not repeated.

Open points
-----------

- The conversion bench with a settle count of 32 cycles was run only in a scratch copy (see Results). CI still runs it with 64 cycles until the control changes.
- VREG carries 10 to 18 mV of ripple from the rings, against about 1 mV before. The rings bench moved the speed ratio by 0.03 to 0.05 % at tt. A larger CL would cut the ripple at the cost of light-load margin and settling.
- The rejection depends on the capacitance of GATE to VSS, which only the extracted layout will give. 26 dB holds up to about 60 fF.
- The highest VREG at fast is 1.274 V in the start-up deck with the rings, against 1.213 V with the replica load. With the rings, start-up was run at three crossings at -40 °C only (crossing notes).
- Variants of ``regulator_ac`` with other capacitor sizes failed their operating point at tt and slow, so the deck's nodesets are tuned to the present sizes.
- The model's settling law (tau_reg) in ``model/laws`` still comes from the first drawn core's regulator until the records are collected again. The model bench at slow (``signoff sim``, 97b69cb, no mismatch samples) gave tau_reg 0.122 us against 0.52 us, a resolution of 0.076 °C and an agreement of 0.22 °C. tt and fast were not run.
- The transient rejection and the supply-shift tables below were made with the first drawn core's regulator and have not been repeated.

Loop gain against the supply shift
----------------------------------

The figures of this section were made with the first drawn core's regulator. The planted fault touches M2 only and still applies to the present schematic and layout.

The fault is now judged by the project's own row line_regulation on ``regulator_ac`` (at most 0.5 mV/V, the VDDA share of the accuracy budget, 0.3 mV over 3.0 to 3.6 V). With the present regulator extracted and the patch applied, ``regulator_ac`` read 29.6, 28.0 and 33.5 mV/V at tt, slow and fast (``signoff sim`` in a patched copy of fb05d7e, layouts rebuilt), against 0.09 to 0.15 mV/V without it. That check takes seconds, where the supply bench at three corners took about 10 CPU-minutes, and in the CI run of 91a665f the supply run at fast with the patch ended in its search rather than in a shift, which signoff does not count as a catch. The supply bench still reads the slip as a shift: 5.28 and 6.22 °C at tt and slow in that run.

The supply bench runs every point on the loop's own VREG, so an error in the loop reaches its shift. A slip in the regulator must show there, and we looked for one that a designer could make, that the ``supply_shift`` row catches, and that still lets the free-running search read a figure.

With about 64 dB of loop gain the line error is 0.05 mV/V at slow. To move the shift past 1.0 °C at -40 °C the line error must reach about 2.5 mV over 3.0 to 3.6 V. If the slip only scales the loop gain, that needs less than about 25 dB. Sizing slips do not come near it:

- The OTA mirror (M3, M4) at the minimum length of 0.45 µm. The DC loop gain falls from 63.9 to 51.2 dB and the line sensitivity rises from 0.047 to 0.089 mV/V at slow (``regulator_ac``), but the supply bench still reads 0.06 °C. The pass device at the minimum length moves even less (66 dB, 0.05 to 0.14 mV/V over the corners).
- M4 wired as a second diode. The loop gain collapses (6.8 dB at fast), VREG sits 84 mV below VREF at slow, the start-up detector comes into play, and the free-running search does not hold VREG still within eight rounds, so the bench fails instead of reading a shift.

A symmetric cut in the gain leaves the line error small because the drains of M1 and M2 both follow VDDA (MIR through the diode M3, GATE through the pass gate), and their drain conductances cancel. What VDDA really moves is the drain of each input device, so a slip that unbalances the pair turns the supply step straight into an input offset, whatever the loop gain.

The planted fault is therefore M2, the VREF side of the pair, left at the minimum length of 0.45 µm while M1 keeps its 4 µm (``tests/faults/regulator_short_input.patch``, one ``[[fault]]``, first on ``spec:supply_shift`` and now on ``spec:line_regulation``). A designer who edits the length of one device of the pair and not the other makes exactly this. It cuts the loop gain by 24 dB and raises VREG by 70 to 150 mV over the corners and temperatures. VREG then sits above VREF, so the start-up detector stays out of the loop and the search converges at every corner. The rejection and margin rows of ``regulator_ac`` are still met, so of the specification's rows only ``supply_shift`` catches it.

.. list-table::
   :header-rows: 1

   * - M2 at 0.45 µm, schematic
     - tt
     - slow
     - fast
   * - loop_gain_dc_db (regulator_ac)
     - 39.5
     - 39.7
     - 38.8
   * - line_mv_per_v (regulator_ac)
     - 26.3
     - 25.0
     - 28.6
   * - phase_margin_deg, psrr_1mhz_db (regulator_ac)
     - 82.5, 36.5
     - 84.2, 37.7
     - 80.4, 34.9
   * - line_mv (supply)
     - 16.64
     - 16.09
     - 17.20
   * - shift_cold_c, shift_hot_c (supply)
     - 4.61, 4.79
     - 5.59, 5.66
     - 4.03, 4.13
   * - shift_c against 1.0 °C (supply)
     - 4.79, missed
     - 5.66, missed
     - 4.13, missed
   * - One supply run, CPU time
     - 3.2 min
     - 2.3 min
     - 3.4 min

The figures come from ``signoff sim`` runs of ``regulator_ac`` and ``supply`` in a copy of the project with the patch applied and the netlists rebuilt. The signoff fault check reruns the supply row at all three corners. In the CI run named in the README it read 4.19 to 5.53 °C and took 227 s after the spec group, and the whole of CI took 197.0 CPU-minutes.

We also tried other slips in a copy of the ``regulator_ac`` deck, with one more closed-loop regulator loaded by the network and a fixed sink of the rings' current, as the search's operating point is. The line error is VREG at VDDA 3.6 V less VREG at 3.0 V. The supply bench was not run on them.

.. list-table::
   :header-rows: 1

   * - Slip
     - Loop gain (tt, slow, fast)
     - Line error with the sink, -40 / 120 °C
   * - M1 and M2 both at 0.45 µm
     - 39.5, 39.9, 38.7 dB
     - 0.43 / 0.67 mV at slow, 0.50 / 0.80 mV at fast
   * - M5 gate on RTOP (tail in triode)
     - 35.6, 50.6, 21.9 dB
     - -0.35 / 1.64 mV at slow, 0.60 / 5.84 mV at fast
   * - MQ2 gate on DETB (clamp always on)
     - no operating point, no operating point, 10.4 dB
     - 32.2 mV at 120 °C, fast
   * - Pass device of 10 µm in ten fingers
     - 53.5, 53.6, 52.6 dB
     - 0.06 / 0.09 mV at slow
   * - RB at 44 µm instead of 440 µm
     - 60.1, 60.5, 56.4 dB
     - 0.08 / 0.14 mV at slow, 0.10 / 0.19 mV at fast

Pairing both input devices at the minimum length cuts the gain as much as the planted slip but leaves the line error under 1 mV, which confirms that the imbalance, not the gain, sets it. The tail on RTOP reaches 5.8 mV only at fast and 120 °C. The clamp slip loads the pass gate with a diode, as the diode-wired M4 does, and the deck found no operating point at tt and slow.
