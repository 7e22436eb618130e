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

All figures are from one run of ``make crossings`` on 2026-12-23, with ptat_ring, comp_bias and comp_ring extracted and the regulator from its schematic. The PTAT period is given at -40, 27 and 120 °C, and the speed ratio at 27 °C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin
     - Rejection at 1 MHz
     - PTAT period (ns)
     - Compensation period (ns)
     - Speed ratio
   * - slow_cold_high
     - 84.6°
     - 38.4 dB
     - 21.46 / failed / 31.01
     - 4.37 / failed / 4.48
     - failed
   * - slow_hot_low
     - 80.7°
     - 38.9 dB
     - 21.46 / 25.60 / 31.01
     - 4.38 / 4.46 / 4.48
     - 5.74
   * - fast_hot_low
     - 78.2°
     - 36.0 dB
     - 16.28 / 19.35 / 23.61
     - 2.35 / 2.38 / 2.43
     - 8.13
   * - fast_cold_high
     - 83.5°
     - 37.2 dB
     - 16.28 / 19.35 / 23.61
     - 2.35 / 2.38 / 2.43
     - 8.13
   * - fast_passives_high
     - 83.1°
     - 38.1 dB
     - failed / failed / 24.76
     - failed / failed / 2.64
     - failed
   * - slow_passives_low
     - 80.9°
     - 36.6 dB
     - 20.36 / 24.29 / 29.46
     - 4.03 / 4.11 / 4.13
     - 5.91

Every measured figure meets its row: the phase margin (at least 45°), the rejection (at least 20 dB), the PTAT period (10 to 40 ns), the speed ratio (at least 3, and at least 4.3 for the resolution) and the smallest compensation period (at least 2.0 ns). Three runs failed, and they stand in ``signoff/pending``:

- slow_cold_high at 27 °C. The point at VREF 1.20 V was measured. The point at 1.21 V, which gives the VREG sensitivity, did not hold VREG still within eight rounds, because the operating point with the rings stopped failed every stepping method at several sinks and the retries moved the sink each time. The same case with VDDA at 3.0 V (slow_hot_low) runs.
- fast_passives_high at -40 °C. The loop's own VREG is 1.1107 V, 89 mV below VREF, in the operating point with the rings stopped, so the regulator does not regulate with fast devices and high-resistance passives at the cold end. The cause is not found yet. The same devices with low-resistance passives (fast_cold_high) regulate.
- fast_passives_high at 27 °C. The operating point gives VREG at VREF, but in the timed runs VREG falls by 13.7 mV across one PTAT period whatever the sink, so the loop does not hold the running rings there either.

The conversion, trim and supply benches were not run at the crossings.
