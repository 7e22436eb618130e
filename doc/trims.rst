Trims
=====

The sensor's ratio R = CODE / n is mapped to degrees by the user's Python in ``rubtsense/calibration.py``. There are three trims, and none of them changes the silicon.

.. list-table::
   :header-rows: 1

   * - Trim
     - Built from
     - Reading
   * - ``Trim``
     - ``Trim.from_codes((-40, code), (80, code), n)``
     - the line through the two codes
   * - ``OnePointTrim``
     - ``OnePointTrim.from_code(code, n)``, the code at 27 °C
     - slope and curvature predicted from R27
   * - ``CorrectedTrim``
     - ``CorrectedTrim.from_codes((-40, code), (80, code), n)``
     - the line, plus the curvature predicted from the two codes

Each has ``celsius(code, n)``. The two new trims take the code as a number, so an averaged or unrounded code can be used, and they refuse a code outside 1 to 65535, a count other than 16 or 1024, and readings at other temperatures than their own. The corrected trim takes its two readings in either order and refuses falling codes. Their constants are loaded from ``rubtsense/trim_constants.json``, which ``make trims`` writes, and a missing or non-finite constant is refused.

One-point trim
--------------

R is far from proportional to absolute temperature, so one code at 27 °C cannot fix the slope by itself. The reading is a cubic in y = (R / R27 - 1) / 0.1 through 27 °C, and each coefficient follows R27 linearly:

   T = 27 + sum over k = 1 to 3 of (a_k + b_k (R27 - R0)) y^k

R0 is the mean R27 of the fit runs. The b_k carry the part of the slope and curvature that the process spread ties to R27.

Corrected two-point trim
------------------------

The line through the codes at -40 and 80 °C reads t. The curvature that the line leaves is zero at both trim points, and is modelled as

   T = t + (t + 40)(t - 80) / 60² × (c_0 + c_1 v),   v = (t - 20) / 60

where each c_j is linear in the span S = R80 / R-40 and in R-40, about the fit runs' means.

The fit
-------

Both forms are linear in their constants, so ``python -m rubtsense.trim_fit`` fits them by least squares on the error in °C at every temperature of every fit run. Corners and mismatch samples are two groups of equal weight, so the six corners are not outweighed by the twenty samples. The fit is run outside CI by ``make trims``, and only on runs of the trim bench that no row judges. Their configuration is ``trims/trims.toml``, with the locked corners and these:

.. list-table::
   :header-rows: 1

   * - Run
     - Process
     - Passives
     - VDDA
   * - sf, fs
     - sf, fs
     - typ
     - 3.3 V
   * - tt_wcs, tt_bcs
     - tt
     - wcs, bcs
     - 3.3 V
   * - ss_bcs
     - ss
     - bcs
     - 3.3 V
   * - ff_wcs
     - ff
     - wcs
     - 3.3 V
   * - tt seeds 20001 to 20020
     - tt with mismatch
     - typ
     - 3.3 V

The samples come from ``--samples 20 --seed 2``, which draws seeds 20001 to 20020, while CI's samples are seeds 1 to 20. That run also repeats the typical corner itself, and the fit leaves it out because CI judges it. The generator refuses a run folder that holds fewer than five ratios.

The committed constants come from these runs, all with the four analog cells extracted:

- sf, fs, tt_wcs, tt_bcs and the 20 samples, on 2026-12-24 from 09:36 to 09:55 UTC, at 4b73947 with the trim bench's eight temperatures of 5919693,
- ss_bcs and ff_wcs, on 2026-12-24 at 10:22 UTC, at 5919693.

Together they took 65.5 CPU-minutes. The corners were run with ``signoff sim trims/trims.toml trim --corner ...`` into scratch folders, as ``make trims`` does, and ``make trims`` itself has not been run from a clean clone yet.

Fit residuals
-------------

Worst error over the trim bench's eight temperatures (-40 to 120 °C) on the fit runs, with R as unrounded codes (n = 1024), in °C:

.. list-table::
   :header-rows: 1

   * - Run
     - Two-point
     - One-point
     - Corrected two-point
   * - sf
     - 0.650
     - 0.568
     - 0.459
   * - fs
     - 0.732
     - 0.773
     - 0.642
   * - tt_wcs
     - 0.997
     - 0.555
     - 0.473
   * - tt_bcs
     - 0.983
     - 0.999
     - 0.457
   * - ss_bcs
     - 1.174
     - 0.925
     - 0.358
   * - ff_wcs
     - 1.573
     - 0.686
     - 0.119
   * - worst of the 20 samples
     - 1.244 (seed 20003)
     - 1.344 (seed 20020)
     - 0.483 (seed 20003)

Left out one run at a time, the fit predicts the run left out within 1.69 °C for the one-point trim and 0.69 °C for the corrected trim. The one-point figure is worst for ss_bcs and ff_wcs (1.69 and 1.55 °C), the only runs with slow or fast devices, and the corrected one for fs.

Results on the judged runs
--------------------------

The trim bench prints ``one_point_residual_c`` and ``corrected_residual_c``, the worst errors of the two trims over its temperatures, beside ``residual_c``. Own rows hold them within 2.0 and 1.0 °C at every corner and at every one of the 20 samples.

.. list-table::
   :header-rows: 1

   * - Figure (°C)
     - tt
     - slow
     - fast
     - 20 samples, worst
   * - Two-point
     - 1.091
     - 1.318
     - 1.486
     - 1.148
   * - One-point (row 2.0)
     - 0.400
     - 1.583
     - 0.836
     - 1.044
   * - Corrected two-point (row 1.0)
     - 0.233
     - 0.479
     - 0.643
     - 0.486

These come from ``signoff sim signoff/rubtsense.toml trim`` at tt with its 20 samples and at slow and fast, at 0eb93da on 2026-12-24 (extracted cells). The plain two-point figure at tt reads 1.09 °C against 1.06 in the CI run of d727c54, with every ratio within 0.013 %, which is the free-running search's spread from run to run.

The trim bench runs at 4 °C besides its earlier seven temperatures, because the model's transfer curves at 1 °C steps (``doc/model_records.csv``, laws of f96a62c, the first drawn core) put the slow corner's worst two-point residual there, -0.998 °C against -0.913 °C at -10 °C. At tt and fast the model's worst lies at 120 °C, which the bench already had. The transistor runs put slow's worst at -10 °C instead (-1.318 °C, and -1.072 °C at 4 °C), since the model's laws are still those of the first drawn core. The coefficient of T_comp at 27 °C is still taken between -10 and 50 °C. With the eighth temperature the mismatch row's 3 sigma figure reads 1.31 °C against 1.27 in the CI run of d727c54. The bench's 23 runs took 51.0 CPU-minutes in the runs at 0eb93da, against 48.8 with seven temperatures in the CI run of d727c54.

Attempts
--------

The rows at slow and fast were missed by the first two fits. Each attempt was fitted on its own runs only, and then judged once on the ratios of the same runs of the trim bench at 5919693 (tt, slow, fast and CI's 20 samples).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fit runs, worst one-point and corrected
     - tt
     - slow
     - fast
     - 20 samples
   * - 1. The forms above, fitted on sf, fs, tt_wcs, tt_bcs and 20 samples
     - 1.476, 0.512
     - 0.34, 0.23
     - 2.47, 2.10
     - 4.04, 2.25
     - 1.32, 0.52
   * - 2. As 1, with only features that are ratios: a fixed one-point curve, and the curvature following S alone
     - 1.455, 0.565
     - 0.34, 0.23
     - 2.08, 1.17
     - 3.42, 1.16
     - 1.30, 0.43
   * - 3. The forms of 1, fitted with ss_bcs and ff_wcs added
     - 1.344, 0.642
     - 0.40, 0.23
     - 1.58, 0.48
     - 0.84, 0.64
     - 1.04, 0.49

R27 spans 6.70 to 6.99 over the first fit set, while slow and fast read 5.75 and 8.13, so the first fit extrapolated its linear terms nine times beyond its runs, and the corrected trim did worse than the plain line. The second attempt avoided absolute levels of R, which process and passives set, but the fit set still held nothing that bends like ss or ff devices, so the curvature at slow and fast stayed unpredicted. The third attempt adds slow and fast devices paired with the other passives than CI's corners, at 3.3 V, and every row is met. The one-point trim keeps 0.42 °C of margin at slow, and the fit knows slow and fast devices from one run each.

Slope from the one code
-----------------------

The one-point trim depends on how well R27 predicts the slope. The normalised slope 300 s / R27, with s the two-point slope in R per °C, reads:

.. list-table::
   :header-rows: 1

   * - Run
     - R27
     - 300 s / R27
   * - tt
     - 6.837
     - 0.6570
   * - sf
     - 6.704
     - 0.6543
   * - fs
     - 6.908
     - 0.6521
   * - tt_wcs
     - 6.737
     - 0.6546
   * - tt_bcs
     - 6.943
     - 0.6592
   * - ss_bcs
     - 5.920
     - 0.6602
   * - slow
     - 5.746
     - 0.6560
   * - ff_wcs
     - 7.880
     - 0.6375
   * - fast
     - 8.129
     - 0.6419
   * - samples 20001 to 20020
     - 6.74 to 6.99
     - 0.649 to 0.666

The three spreads do not share one relation. From ss to ff devices the slope falls by about 3.4 % as R27 rises by a third. Between wcs and bcs passives it rises by 0.7 % as R27 rises by 3 %. Over the mismatch samples it spreads by 0.64 % rms against 1.0 % rms in R27 and falls as R27 rises, but R27 explains only about a third of that spread (correlation -0.60). At one R27 the runs still differ: fs and tt_bcs lie 0.5 % apart in R27 and 1.1 % apart in slope, which is 1.0 °C at 120 °C. The skewed corners lie 0.4 and 0.75 % below tt's slope. The bcs passives raise the slope by 0.6 to 0.7 % against wcs at tt, ss and ff devices alike. The one code meets its 2.0 °C row at every judged run, but with the mismatch samples at up to 1.3 °C and slow at 1.6 °C, a ratioed-inverter process sensor would be needed to bring a one-point trim towards 1 °C.

Limits of the fit
-----------------

- The constants hold for the drawn core as it is. Any change to the oscillators, the network or the regulator needs ``make trims`` again, and the rows then judge the new constants.
- The fit sees slow and fast devices in one run each, so a shift of either corner's curvature moves the slow and fast figures with no warning from the fit residuals.
- The temperatures of the trim bench are those of the fit. The errors between them were not taken.
