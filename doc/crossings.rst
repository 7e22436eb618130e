Crossings
=========

The three corners of the specification pair slow devices with the low supply and the cold end, and fast devices with the high supply and the hot end. ``make crossings`` runs each block's shortest bench once, outside CI, at the crossings that the ranges allow beyond them (``crossings/crossings.toml``). The regulator is judged by ``regulator_ac`` at the crossing's own temperature. The oscillators and the network are judged by ``rings``, which sweeps -40, 27 and 120 °C whatever the crossing's temperature, so a crossing's temperature matters for the regulator only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Passives
     - VDDD
   * - slow_cold_high
     - ss
     - 3.6 V
     - -40 °C
     - wcs
     - 1.32 V
   * - slow_hot_low
     - ss
     - 3.0 V
     - 120 °C
     - wcs
     - 1.32 V
   * - fast_hot_low
     - ff
     - 3.0 V
     - 120 °C
     - bcs
     - 1.08 V
   * - fast_cold_high
     - ff
     - 3.6 V
     - -40 °C
     - bcs
     - 1.08 V
   * - fast_passives_high
     - ff
     - 3.6 V
     - 120 °C
     - wcs
     - 1.32 V
   * - slow_passives_low
     - ss
     - 3.0 V
     - -40 °C
     - bcs
     - 1.08 V

Results
-------

All figures are from one run of each bench at each crossing on 2026-12-24, ``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` one after another, at commit d5cbd42, with ptat_ring, comp_bias and comp_ring extracted and the regulator from its schematic. The PTAT period is given at -40, 27 and 120 °C, and the speed ratio at 27 °C. The margin with the network alone and the loop's own VREG with the rings stopped at -40 °C (from the search's operating point) are given too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin, rings and network alone
     - Rejection at 1 MHz
     - PTAT period (ns)
     - Compensation period (ns)
     - Speed ratio
     - Loop's VREG at -40 °C
   * - slow_cold_high
     - 86.1°, 72.1°
     - 39.3 dB
     - 21.46 / 25.61 / 31.01
     - 4.38 / 4.46 / 4.48
     - 5.74
     - 1.2000 V
   * - slow_hot_low
     - 84.6°, 69.5°
     - 37.5 dB
     - 21.46 / 25.61 / 31.01
     - 4.38 / 4.46 / 4.48
     - 5.74
     - 1.1999 V
   * - fast_hot_low
     - 82.8°, 64.2°
     - 37.2 dB
     - 16.28 / 19.35 / 23.61
     - 2.35 / 2.38 / 2.43
     - 8.12
     - 1.1999 V
   * - fast_cold_high
     - 85.0°, 68.3°
     - 39.4 dB
     - 16.28 / 19.35 / 23.61
     - 2.35 / 2.38 / 2.43
     - 8.12
     - 1.2000 V
   * - fast_passives_high
     - 85.4°, 68.2°
     - 38.4 dB
     - 17.11 / 20.32 / 24.76
     - 2.54 / 2.58 / 2.64
     - 7.88
     - 1.1999 V
   * - slow_passives_low
     - 84.2°, 68.8°
     - 38.3 dB
     - 20.36 / 24.29 / 29.46
     - 4.04 / 4.11 / 4.13
     - 5.91
     - 1.2000 V

Every run gave its figures and every figure meets its row: the phase margin (at least 45°, and the design target of 55° with the rings and 45° with the network alone), the rejection (at least 20 dB, design target 26 dB), the PTAT period (10 to 40 ns), the speed ratio (at least 3, and at least 4.3 for the resolution) and the smallest compensation period (at least 2.0 ns). The free-running search held VREG still within one to three rounds at every point.

The earlier run of 2026-12-23, with the first drawn core's regulator, had three failures:

- fast_passives_high at -40 °C, where the loop's own VREG was 1.1107 V, 89 mV below VREF, with the rings stopped.
- fast_passives_high at 27 °C, where VREG fell by 13.7 mV across one PTAT period whatever the sink.
- slow_cold_high at 27 °C, where the point at VREF + 10 mV did not hold VREG still because the operating point failed at several sinks.

The first two came from a second operating point of the regulator's start-up aid. With DET between the rails the gate clamp (MQ1, MQ2) and a partial tail boost let the detector regulate VREG at its own trip point, wherever the rings needed more current than the clamp passed with the OTA's normal tail (regulator notes). The clamp is removed, so the loop has one operating point. After that, the operating point with the rings stopped at fast_passives_high and -40 °C still failed every stepping method at sinks from about 105 to 250 uA. The free-running deck now seeds the stopped rings' nodes at their rails, and the operating point then converged at every sink tried. The third failure did not recur in this run.

The start-up from off was run at every crossing and at -40, 27 and 120 °C in a scratch deck with the replica load of ``regulator_ac`` in place of the rings (regulator notes). VREG came within 0.3 mV of its own value 1.07 to 2.29 us after REG_EN, and its highest value was 1.213 V or less. The same scratch start-up deck with both real rings (regulator notes) ran at three crossings at -40 °C. VREG 3.2 us after REG_EN was within 0.010 mV of its own value, it came within 0.3 mV after 2.52, 1.38 and 1.94 us, and its highest value was 1.2045, 1.2157 and 1.2048 V at slow_cold_high, fast_cold_high and fast_passives_high. The start-up with the real rings at the other crossings and temperatures, and the conversion, trim and supply benches, were not run at the crossings.
