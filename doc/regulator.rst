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

A five-transistor OTA drives the gate of an sg13_hv PMOS pass device. VREG goes to the non-inverting input (M1), because the pass stage inverts. The input pair runs in weak inversion at 1.2 V of common mode, so the tail keeps headroom at the slow corner (the tail node sits at 0.43 V there).

- The dominant pole is at the pass gate, which carries CG (cap_cmim, 70 by 70 um, about 7.4 pF) to VDDA. Above the loop bandwidth the gate follows VDDA, so the rail reaches VREG only through the output conductance of the pass device.
- The output pole is set by the load conductance and CL (three cap_cmim of 70 by 70 um, about 22 pF). With the rings running the load gives about 240 uS at tt, which puts the output pole near 1.7 MHz.
- The OTA tail (M5) carries a quarter of the bias current, 0.5 uA at tt. That puts the unity-gain frequency at 0.26 MHz at tt, well below the output pole.
- The pass device (100 um by 1 um in ten fingers) carries about 85 uA at tt. The 1 um channel keeps its output conductance low for line regulation and for rejection at 1 MHz.
- The input pair (8 um by 4 um) and the mirror (2 um by 4 um) use long channels for gain and matching. The DC loop gain is 62 dB or more at every corner.
- The bias is an rhigh resistor (0.5 um by 440 um, about 1.3 Mohm) into an sg13_hv diode (8 um by 4 um), about 2 uA at tt. Every other current is a ratio of it.

Minimum load
~~~~~~~~~~~~

If a ring stalls while REG_EN is high, only the network loads VREG, with 24 uS at 7.7 uA. The output pole then falls to about 0.17 MHz, below the unity-gain frequency, and the margin was 29, 34 and 24 deg at tt, slow and fast (``regulator_ac``, schematic, without MBL). MBL, a diode-connected sg13_hv NMOS of 1.5 um by 2 um, is therefore placed on VREG. It draws 13.5, 11.7 and 14.5 uA at tt, slow and fast, and its steep characteristic (about 3.5 uS per uA at tt) adds conductance at a low current. It raises the margin with the network alone to 46.6 deg or more, and it also raises the margin and the rejection with the rings running.

We compared other ways before choosing MBL, all in ``regulator_ac`` at the schematic level.

- A tail of half the width (M5 at 1 um) gives 39 and 32 deg at tt and fast, and the loop with the light load has no operating point at slow.
- A second gate capacitor of 70 by 70 um gives 41 and 34 deg. Trading one load capacitor for it gives 48 and 41 deg, but both change the start-up kick, which was tuned against CG.
- MBL at 1 um width (9.3 uA) gives 40 deg at fast.

Enable and turn-off
-------------------

REG_EN is inverted on VDDD and drives a cross-coupled level shifter on VDDA. Its NMOS devices are wide (4 um) so that it flips at VDDD = 1.08 V, and its PMOS loads are weak. ENH is high while enabled, and ENBH is its complement.

When REG_EN falls, ENH is pulled low directly by the level shifter, which turns on the gate pull-up MPU (2 um by 0.45 um). ENBH rises only after that, through the weak PMOS of the latch, and turns on the VREG pull-down MPD (1 um by 2 um). The pass device is therefore off before VREG is discharged, so VREG never rises when the rings stop on the same edge. ENBH also turns off the bias and pulls the mirror gates to VSS. MBL helps to discharge VREG and draws nothing once VREG is below its threshold.

Operating point in the reset state
----------------------------------

The conversion bench starts with REG_EN low, so its operating point is the reset state: VREG at 0 V, the pass gate at VDDA, DET at VDDA and ENH low. No node of that state is floating or bistable. The level shifter is held by ML2N once ENB is at VDDD, and every other node has at least a leakage path. Many nodes are held by nothing stronger, though:

- the rings and the network, about 80 nodes at VREG = 0 V with every device at zero bias,
- TAIL, CT and BST, between devices that are all off,
- MIR, PB and CLAMP, on diode-connected PMOS devices that carry no current.

At slow (-40 °C) their conductance is far below that of the rest of the matrix. With a 1 pS shunt on every node TAIL settles at 0.68 V and with 10 fS at 0.77 V, while the transient fallback left it at 0.60 or 1.33 V depending on the nodesets, so its own conductance is well below 10 fS. From the all-zero start the Newton iteration diverged at every corner. Dynamic gmin stepping recovered it at tt and fast, while at slow gmin and source stepping both failed and ngspice fell back to its transient operating point. Nodesets of VREG, the pass gate and the level-shifter outputs alone did not help, and a complete set of nodesets alone still needed the fallback at slow.

The conversion deck (``benches/conversion.sp``) therefore seeds every named node of the reset state (0 V, VDDD or VDDA, no internal device nodes) and adds ``rshunt=1e14``, 10 fS from every node to ground. The Newton iteration then converges directly in 32, 46 and 29 iterations at tt, slow and fast, with no gmin, source or transient stepping (operating point of a copy of the deck with the corner header and cells of a ``signoff sim`` folder, the drawn rings extracted and the regulator from its schematic). The circuit is unchanged. The shunt draws 12 fA a node at 1.2 V, and it only moves the leakage-held nodes of the reset state (TAIL 0.90, 0.77 and 0.89 V at tt, slow and fast), which the bias charges within nanoseconds of enable.

A 2 us transient of the same copy at tt gave VREG 0.4148, 1.1636 and 1.1029 V at 1.0, 1.5 and 2.0 us, against 0.4153, 1.1640 and 1.1021 V in the quiet conversion of the ``signoff sim`` run without the change. At slow VREG waits near 0.2 V after the kick and reaches 0.56 V at 2 us, as before. The whole conversion bench has not been run with the change.

Start-up aid
------------

Without help the OTA would slew the 7.4 pF gate by about 0.9 V with 0.5 uA, which takes more than 10 us. While VREG is low, three things act on the loop.

- A detector (MC1 to MC4) compares VREG with VREF. MC1 is 16 times wider than MC2 and the load is a quarter of the detector tail, so DET is low until VREG is within about 56 mV of VREF at tt. DET is held at VDDA while disabled.
- While DET is low, CD (cap_cmim, 37 by 37 um, about 2 pF) is switched from VREG to the gate through MS1. It was held at VSS while disabled, so the gate is kicked down at once by about a fifth of VDDA. During the ramp CD acts as a Miller capacitor, and VREG rises at the rate set by the OTA current and CD whatever the load draws. The diode MQ1 clamps the gate, so the pass current stays near 200 times the clamp current if the kick goes too far.
- While DET is low, MB3 adds MB2 (22 um by 4 um, 2.75 times the bias current) to the OTA tail. The loop stays closed during the ramp, so the OTA itself brakes VREG as it approaches VREF.

CDET (6 by 6 um) makes DET rise slowly. Falling is fast (the detector tail is the bias current, so DET falls within about 0.1 us at enable), but the rise is driven by the quarter-current load only. The boosted, Miller-compensated loop therefore settles before the boost and CD are released, and the release leaves a few mV (about 7 mV at the slow corner) for the normal loop.

Results
-------

Every figure below is from the schematic, through ``signoff sim`` at each corner. The ``startup`` bench runs the regulator with both real rings, the network and the output buffers (``rubtsense_analog``), all enabled by one edge. The ``regulator_ac`` bench loads the regulator with the comp_bias cell itself and with a replica of the running rings. An enabled ring at its operating point sits at its switching point, so the replica is a pair of diodes (sg13_hv NMOS, l = 1 um, and sg13_lv NMOS, l = 2 um) whose widths are set per corner to the rings' current and dI/dVREG in the load table. The replica draws 83.6, 71.1 and 102.7 uA with 223, 220 and 235 uS at tt, slow and fast, within 0.2 % of both rings together. The ``startup`` figures are from the sixteen-stage compensation ring and from the first circuit's startup bench, which no longer exists. The conversion bench now takes the settle error from its quiet conversion, against the loop's own VREG with both rings running (``doc/benches.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
   * - phase_margin_deg
     - regulator_ac, schematic
     - 82.0
     - 83.6
     - 80.2
   * - unity_gain_mhz
     - regulator_ac, schematic
     - 0.24
     - 0.17
     - 0.34
   * - psrr_1mhz_db
     - regulator_ac, schematic
     - 37.3
     - 37.9
     - 36.8
   * - loop_gain_dc_db
     - regulator_ac, schematic
     - 63.3
     - 63.7
     - 61.8
   * - line_mv_per_v
     - regulator_ac, schematic
     - 0.057
     - 0.046
     - 0.098
   * - phase_margin_light_deg (network alone)
     - regulator_ac, schematic
     - 55.7
     - 61.6
     - 46.6
   * - settle_error_mv
     - startup, schematic
     - 0.001
     - 0.093
     - 0.011
   * - settle_time_us
     - startup, schematic
     - 3.0
     - 4.4
     - 1.4
   * - vreg_peak_v
     - startup, schematic
     - 1.2005
     - 1.2003
     - 1.2054
   * - supply_current_ua (VDDA, settled)
     - startup, schematic
     - 89.6
     - 75.7
     - 109.3

VREG moves by 0.034, 0.027 and 0.059 mV from VDDA 3.0 to 3.6 V at tt, slow and fast (line_mv_per_v times 0.6 V).

The replica widths were set again when the compensation ring went back to ten stages. The earlier widths matched a ring that drew about 20 uA less at tt. With the new widths the loop sees more conductance on VREG, which moves its output pole up, so the margin and the rejection both improve slightly:

.. list-table::
   :header-rows: 1

   * - regulator_ac, schematic
     - tt
     - slow
     - fast
   * - replica (hv / lv width, um), before
     - 1.733 / 0.395
     - 1.593 / 0.317
     - 1.877 / 0.645
   * - replica (hv / lv width, um), after
     - 2.196 / 0.563
     - 2.075 / 0.429
     - 2.601 / 0.881
   * - replica current and conductance, before
     - 63.3 uA, 170 uS
     - 55.6 uA, 173 uS
     - 75.2 uA, 170 uS
   * - replica current and conductance, after
     - 83.6 uA, 223 uS
     - 71.1 uA, 220 uS
     - 102.7 uA, 235 uS
   * - phase_margin_deg, before / after
     - 80.0 / 82.0
     - 82.1 / 83.6
     - 76.8 / 80.2
   * - psrr_1mhz_db, before / after
     - 36.9 / 37.3
     - 37.6 / 37.9
     - 36.0 / 36.8

The margin with the network alone does not depend on the replica and stays at 55.7, 61.6 and 46.6 deg.

The regulator's own current is the VDDA current less the measured loads, 18.6, 14.9 and 24.1 uA at tt, slow and fast. MBL makes up most of it (5.1, 3.2 and 9.6 uA without it). The block budget of 15 uA is therefore exceeded at tt and fast, while the active current of the whole IP stays far below the specification's 200 uA.

At the slow corner VREG waits near 0.2 V for about 0.5 us after the kick, ramps, and is about 7 mV low when DET releases the boost near 3 us. The normal loop then removes that error with a time constant of about 0.7 us, which sets the 4.4 us. Without MBL the same bench gave 3.6 us.

A run of the first circuit's ``startup`` bench took 5 to 9 min of one core (tt 7.5, slow 5.1, fast 9.1), against 2 min for a whole-circuit run. Every time point costs about 5 ms with the PSP models, and the comp_ring edges hold the step near 0.1 ns once the rings run. The deck enables at 0.1 us, takes the final value over 8.1 to 9.1 us and uses the default reltol with gear, which is as short as the 6.4 us settle count allows.

Transient rejection
-------------------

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

- The ``startup`` run time is 5 to 9 min per corner, against 2 min.
- The settling time at the slow corner is 4.4 us, against the design target of 4 us. The settle count of 6.4 us is met with an error of 0.093 mV. A later release of the boost, or a boost that also lifts the normal loop bandwidth, would shorten the tail.
- The regulator's own current is 18.6 uA at tt and 24.1 uA at fast, over the block budget of 15 uA, because of MBL.
- The ``startup`` bench has not been run with the ten-stage compensation ring. The conversion bench covers start-up with the settle error and the peak VREG.
- The kick of CD scales with VDDA rather than with the threshold of the pass device, which is what makes VREG wait near 0.2 V at the slow corner.
- The operating point of ``regulator_ac`` needs nodesets on VREG and on the pass gates, and larger gmin and source stepping counts, to converge at tt.

Loop gain against the supply shift
----------------------------------

The supply bench runs every point on the loop's own VREG, so an error in the loop reaches its shift. A slip in the regulator must show there, and we looked for one that a designer could make, that the ``supply_shift`` row catches, and that still lets the free-running search read a figure.

With about 64 dB of loop gain the line error is 0.05 mV/V at slow. To move the shift past 1.0 °C at -40 °C the line error must reach about 2.5 mV over 3.0 to 3.6 V. If the slip only scales the loop gain, that needs less than about 25 dB. Sizing slips do not come near it:

- The OTA mirror (M3, M4) at the minimum length of 0.45 µm. The DC loop gain falls from 63.9 to 51.2 dB and the line sensitivity rises from 0.047 to 0.089 mV/V at slow (``regulator_ac``), but the supply bench still reads 0.06 °C. The pass device at the minimum length moves even less (66 dB, 0.05 to 0.14 mV/V over the corners).
- M4 wired as a second diode. The loop gain collapses (6.8 dB at fast), VREG sits 84 mV below VREF at slow, the start-up detector comes into play, and the free-running search does not hold VREG still within eight rounds, so the bench fails instead of reading a shift.

A symmetric cut in the gain leaves the line error small because the drains of M1 and M2 both follow VDDA (MIR through the diode M3, GATE through the pass gate), and their drain conductances cancel. What VDDA really moves is the drain of each input device, so a slip that unbalances the pair turns the supply step straight into an input offset, whatever the loop gain.

The planted fault is therefore M2, the VREF side of the pair, left at the minimum length of 0.45 µm while M1 keeps its 4 µm (``tests/faults/regulator_short_input.patch``, one ``[[fault]]`` on ``spec:supply_shift``). A designer who edits the length of one device of the pair and not the other makes exactly this. It cuts the loop gain by 24 dB and raises VREG by 70 to 150 mV over the corners and temperatures. VREG then sits above VREF, so the start-up detector stays out of the loop and the search converges at every corner. The rejection and margin rows of ``regulator_ac`` are still met, so only ``supply_shift`` catches it.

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
