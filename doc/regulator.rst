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

Loop
----

A five-transistor OTA drives the gate of an sg13_hv PMOS pass device. VREG goes to the non-inverting input (M1), because the pass stage inverts. The input pair runs in weak inversion at 1.2 V of common mode, so the tail keeps headroom at the slow corner (the tail node sits at 0.43 V there).

- The dominant pole is at the pass gate, which carries CG (cap_cmim, 70 by 70 um, about 7.4 pF) to VDDA. Above the loop bandwidth the gate follows VDDA, so the rail reaches VREG only through the output conductance of the pass device.
- The output pole is set by the load conductance and CL (three cap_cmim of 70 by 70 um, about 22 pF). The running rings give about 150 uS at 80 uA and the network about 100 uS.
- The OTA tail (M5) carries a quarter of the bias current, 0.5 uA at tt. That puts the unity-gain frequency at 0.33 MHz, well below the output pole.
- The pass device (100 um by 1 um in ten fingers) gives about 1 mS at 90 uA. The 1 um channel keeps its output conductance low for line regulation and for rejection at 1 MHz.
- The input pair (8 um by 4 um) and the mirror (2 um by 4 um) use long channels for gain and matching. The DC loop gain is 63 dB or more at every corner.
- The bias is an rhigh resistor (0.5 um by 440 um, about 1.3 Mohm) into an sg13_hv diode (8 um by 4 um), about 2 uA at tt. Every other current is a ratio of it.

Enable and turn-off
-------------------

REG_EN is inverted on VDDD and drives a cross-coupled level shifter on VDDA. Its NMOS devices are wide (4 um) so that it flips at VDDD = 1.08 V, and its PMOS loads are weak. ENH is high while enabled, and ENBH is its complement.

When REG_EN falls, ENH is pulled low directly by the level shifter, which turns on the gate pull-up MPU (2 um by 0.45 um). ENBH rises only after that, through the weak PMOS of the latch, and turns on the VREG pull-down MPD (1 um by 2 um). The pass device is therefore off before VREG is discharged, so VREG never rises when the rings stop on the same edge. ENBH also turns off the bias and pulls the mirror gates to VSS.

Start-up aid
------------

Without help the OTA would slew the 7.4 pF gate by about 0.9 V with 0.5 uA, which takes more than 10 us. While VREG is low, three things act on the loop.

- A detector (MC1 to MC4) compares VREG with VREF. MC1 is 16 times wider than MC2 and the load is a quarter of the detector tail, so DET is low until VREG is within about 56 mV of VREF at tt. DET is held at VDDA while disabled.
- While DET is low, CD (cap_cmim, 37 by 37 um, about 2 pF) is switched from VREG to the gate through MS1. It was held at VSS while disabled, so the gate is kicked down at once by about a fifth of VDDA. During the ramp CD acts as a Miller capacitor, and VREG rises at the rate set by the OTA current and CD whatever the load draws. The diode MQ1 clamps the gate, so the pass current stays near 200 times the clamp current if the kick goes too far.
- While DET is low, MB3 adds MB2 (22 um by 4 um, 2.75 times the bias current) to the OTA tail. The loop stays closed during the ramp, so the OTA itself brakes VREG as it approaches VREF.

CDET (6 by 6 um) makes DET rise slowly. Falling is fast (the detector tail is the bias current, so DET falls within about 0.1 us at enable), but the rise is driven by the quarter-current load only. The boosted, Miller-compensated loop therefore settles before the boost and CD are released, and the release leaves only a small error for the normal loop.

Results
-------

Every figure below is from the schematic. The loop figures come from the ``regulator_ac`` bench through ``signoff sim``. The loads there are a diode-connected sg13_lv NMOS (0.6 um by 1 um, 81 uA and 151 uS at tt) for the running rings and two stacked sg13_lv diodes for the network.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
   * - phase_margin_deg
     - regulator_ac, schematic
     - 74.6
     - 77.9
     - 67.1
   * - unity_gain_mhz
     - regulator_ac, schematic
     - 0.33
     - 0.25
     - 0.47
   * - psrr_1mhz_db
     - regulator_ac, schematic
     - 34.5
     - 35.0
     - 33.7
   * - loop_gain_dc_db
     - regulator_ac, schematic
     - 65.3
     - 66.1
     - 63.1
   * - line_mv_per_v
     - regulator_ac, schematic
     - 0.057
     - 0.043
     - 0.103
   * - phase_margin_light_deg (network alone)
     - regulator_ac, schematic
     - 42.7
     - 48.3
     - 35.9
   * - settle_error_mv
     - startup with replica rings, schematic
     - 0.000
     - 0.002
     - 0.001
   * - settle_time_us
     - startup with replica rings, schematic
     - 2.4
     - 3.6
     - 1.8
   * - vreg_peak_v
     - startup with replica rings, schematic
     - 1.200
     - 1.200
     - 1.257
   * - own current (uA)
     - operating point with replica loads, schematic
     - 5.0
     - 2.9
     - 9.4

VREG moves by 0.034, 0.026 and 0.062 mV from VDDA 3.0 to 3.6 V at tt, slow and fast.

The start-up rows are not yet from the ``startup`` bench as it stands. The oscillator cells did not netlist when these runs were made, so the deck ``benches/startup.sp`` was run outside the signoff tool with ``rubtsense_analog`` replaced by the regulator and switched transistor replicas (the ring replica above behind an NMOS switch on RUN, and the network replica). The ``startup`` bench must be rerun once the rings exist. After REG_EN falls, VREG only falls (1.203 V at most) in the same replica runs.

The loop margin with the network alone (rings stopped) is below the specification's 45 deg at tt and fast. The rings run whenever REG_EN is high, so this case arises only if a ring stalls, and the figure is printed for information. Without the rings the load conductance falls to about 100 uS, which lowers the output pole to about 0.7 MHz while the unity-gain frequency hardly moves. A smaller OTA tail raises the margin (M5 at 1.4 um instead of 2 um gives 41 deg at fast) but slows settling, and this has not been resolved.

Transient rejection
-------------------

``benches/regulator_psrr_tran.sp`` puts a 10 mV, 1 MHz sine on VDDA through 0.5 ohm, enables the regulator with both rings, and takes the 1 MHz component of VDDA and VREG over four whole periods from 6 to 10 us with a Hann window. It is not part of CI. It was run outside the signoff tool with the same replica stand-in as the start-up rows, so it checks the AC method but not yet how closely the replicas follow the real rings.

.. list-table::
   :header-rows: 1

   * - Corner
     - psrr_tran_1mhz_db (schematic, replica rings)
     - psrr_1mhz_db (regulator_ac, schematic)
   * - tt
     - 34.5
     - 34.5
   * - slow
     - 35.0
     - 35.0
   * - fast
     - 33.7
     - 33.7
