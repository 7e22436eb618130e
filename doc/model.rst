Real-number model
=================

The model is the analog core written as real-number SystemVerilog (``model/rubtsense_core.sv``), run in Icarus against the conversion control exactly as it is synthesised (``rtl/rubtsense_ctrl.sv``). A harness (``model/tb_model.sv``) starts one conversion and prints the code, ERR, the unquantized ratio over the gate and VREG when the gate opens. ``rubtsense/model.py`` compiles the image once and runs conversions from Python, two at a time at most. A conversion at n = 1024 takes about a quarter of a CPU-second.

Laws
----

With x = T - 27 °C, the core follows these laws:

- the loop's own VREG with both rings running, v0 + v1 x + v2 x², taken as the regulator's target
- T_ptat = p0 (1 + p1 x + p2 x² + p3 x³ + p4 x⁴ + p5 x⁵) exp(-kp (V - VREG_loop))
- T_comp = c0 (1 + c1 x + c2 x² + c3 x³ + c4 x⁴) exp(-kc (V - VREG_loop))
- after REG_EN rises, VREG holds for t_start, rises towards VREG_loop with tau_boost, steps to VREG_loop + kick_v at t_release, and then settles with tau_reg

kp and kc are therefore the log slopes of each ring's frequency with VREG, and d ln R / d VREG = kc - kp. Each half period of a ring is taken at the VREG of its start.

The coefficients come from the ``model`` bench, which runs at each corner with all four leaves extracted. Its free-running runs go through one search in a single ngspice process, with the deck's own integration settings and at the loop's own VREG, as the trim bench's points do. The regulator's runs go alongside in a second process.

.. list-table::
   :header-rows: 1

   * - Coefficients
     - Source
   * - p0 to p5, c0 to c4
     - least-squares fit of the periods at -50, -30, 0, 45, 80, 110 and 130 °C, each period first moved from its window's VREG to the loop's own with kp or kc
   * - v0 to v2
     - least-squares quadratic fit of the loop's VREG (the search's operating point) at the same seven temperatures
   * - kp, kc
     - a second run at 45 °C with VREF raised by 10 mV, from the change of each period over the change of the window's VREG
   * - t_start, tau_boost, t_release, kick_v
     - the regulator started from off on the replica loads of the ``regulator_ac`` deck (``benches/regulator_settle.sp``): the first-order rise through VREG's crossings of half and nine tenths of the loop's VREG, and the lowest VREG after it first comes within 1 % of it, where the boost lets go
   * - tau_reg
     - the same regulator and loads with VREG started 5 mV below the loop's own, as the time constant of a straight-line fit of ln|V - VREG_loop| from the largest error after the last change of sign down to 0.5 % of the step

The fit points lie at least 10 °C from every comparison temperature, and -50 and 130 °C lie outside the specified range, so the comparisons at -40 and 120 °C are interpolations between fit points 20 °C apart, as the one at 27 °C is. The regulator's runs are made at the corner's own temperature, and the model uses their laws at every temperature.

Cause of the cold bend
----------------------

The ratio bends at the cold end, most at the slow corner, where its slope falls from 0.0124 to 0.0110 per °C below -35 °C. We ran the three oscillator cells, extracted, on a stiff VREG of 1.2 V (the ``cell_rings`` deck, no regulator and no search) from -55 to 130 °C in steps of 5 °C at each corner (scratch runs, 2026-12-24, commit 4b73947). The bend is there without the loop and the search, so neither the loop's VREG law nor the search's scatter causes it. At slow, d ln T_ptat / dT is 2.75e-3 per °C at -25 °C and falls to 2.61e-3 at -37.5 °C and 2.48e-3 at -42.5 °C, while d ln T_comp / dT stays between 0.23e-3 and 0.38e-3 with no trend below 0 °C. The ratio's slope therefore follows the PTAT ring. The network's current is flat to within 0.2 % from -45 to -10 °C (5.57 µA at slow, BIASN 0.48 V), so the comp_bias network does not leave its operating region at the cold end. With VREG at 1.3 V the PTAT ring's slope falls from 2.83e-3 to 2.46e-3 over the same span, more than at 1.2 V, so the starved and loaded stages are not leaving strong inversion either, which more gate drive would relieve. The bend is the PTAT ring's drive current losing temperature slope at cold with more gate drive, which is how a drive current limited by the lateral field rather than the mobility behaves. It comes from the device models' temperature laws, and no sizing within the topology was tried against it.

The bend is too sharp for a cubic. On the stiff-VREG points, cubic laws fitted at -30, 0, 45, 80 and 110 °C were 0.51, 0.74 and 0.13 °C off at -40 °C (tt, slow, fast), and quartic laws from seven points between -30 and 110 °C 0.31, 0.49 and 0.05 °C off. With fit points at -50 and 130 °C, a quintic T_ptat and a quartic T_comp stay within 0.13, 0.21 and 0.11 °C of those points from -40 to 120 °C. A cubic T_comp with the quintic T_ptat gave 0.23, 0.29 and 0.18 °C.

Regulator start-up
------------------

The start-up law follows the transistor regulator's four phases: the start-up detector's delay, the boost's rise, the kick when the boost lets go, and the small-signal tail. It leaves out the overshoot of about 1 to 2 mV before the kick, the rings' ripple, the dependence of every phase on temperature and on VDDA, and the real rings' current, which differs from the replica loads' during the start. The table compares the laws of the model bench runs below with the quiet conversion of the CI run of d727c54 (extracted, VREG over 20 ns means, REG_EN at 420.5 ns, read once outside CI on 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Phase
     - tt, laws
     - tt, conversion
     - slow, laws
     - slow, conversion
     - fast, laws
     - fast, conversion
   * - t_start (µs)
     - 0.459
     - 0.567
     - 0.727
     - 0.836
     - 0.272
     - 0.382
   * - tau_boost (µs)
     - 0.079
     - 0.068
     - 0.167
     - 0.152
     - 0.033
     - 0.023
   * - t_release (µs)
     - 1.058
     - 0.918
     - 1.803
     - 1.501
     - 0.667
     - 0.627
   * - kick_v (mV)
     - -27.5
     - -46.8
     - -23.0
     - -37.8
     - -12.0
     - -147.5
   * - tail time constant (µs)
     - 0.178 (tau_reg)
     - 0.355
     - 0.236 (tau_reg)
     - 0.477
     - 0.122 (tau_reg)
     - 0.531

At fast the conversion's kick reads -147.5 mV because its 20 ns mean still holds the boost's ramp, so that figure is not a depth. The real rings make the kick deeper and the tail about twice as slow as the replica loads do, so the model's VREG at the end of the settle count lies closer to the loop's than the conversion's. The bench prints model_settle_error_mv, the model's VREG at the end of the count against its VREG law, and replica_settle_error_mv, the replica run's VREG at the same time after REG_EN against its loop's. They read 0.0002 and 0.0026 mV at tt, 0.061 and 0.083 mV at slow, and 0.0000004 and 0.0015 mV at fast, against conversion.settle_error_mv of 0.003, 0.201 and 0.019 mV in the CI run of d727c54. At slow the model's VREG is therefore about 0.14 mV closer to the loop's than the transistors', which moves its n = 16 ratio by about 0.012 % (0.05 °C) at kc - kp = 0.89 per volt.

Comparison with the transistors
-------------------------------

The bench compares the model's n = 16 ratio at -40, 27 and 120 °C with the unquantized n = 16 ratio of the transistors at the same temperatures: 16 T_ptat over the mean compensation period inside a window of 16 whole PTAT periods. That run starts from the start of the search's accepted round for its case, on the loop's own VREG, and runs on for the longer window. The difference is converted to degrees with the slope of the model's two-point line at -40 and 80 °C. The resolution is 10 °C over the change of the n = 1024 code from 22 to 32 °C.

The bench was run as ``signoff sim signoff/rubtsense.toml model --corner CORNER`` on 2026-12-24, one corner at a time, with the model for the model's figures and all four leaves extracted for the transistor ratios. The tt and fast runs were made at commit dae8660. The slow run was made from a working tree whose model, runner and bench were those of dae8660, before that commit was made, so its laws name commit 4b73947 with uncommitted changes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - resolution_c, limit 0.1 °C
     - 0.0649
     - 0.0758
     - 0.0562
   * - agreement_c, limit 0.5 °C
     - 0.203
     - 0.283
     - 0.199
   * - agreement at -40, 27 and 120 °C (°C)
     - 0.180, 0.203, 0.178
     - 0.245, 0.283, 0.157
     - 0.199, 0.097, 0.190
   * - window's VREG against the loop's at -40, 27 and 120 °C (mV)
     - 0.002, 0.068, 0.016
     - 0.065, -0.034, 0.008
     - 0.018, -0.010, 0.027
   * - worst fit residual of the ratio (°C)
     - 0.058
     - 0.164
     - 0.080
   * - kp, kc (per V)
     - 1.238, 1.993
     - 1.408, 2.298
     - 1.127, 1.755
   * - vreg_sensitivity_per_v, kc - kp
     - 0.755
     - 0.890
     - 0.628
   * - CPU time of the bench (s)
     - 468
     - 391
     - 484

The three corners take 22.4 CPU-minutes together, against 7.5 with one-period windows and five fit points. A free-running point at one temperature moved by up to 0.06 °C of ratio between runs in which the search reached it from other cases, and the laws carry such scatter into the comparisons. d ln R / d VREG is taken at 45 °C here and at 27 °C by the rings bench, so the two differ slightly. Every coefficient of each corner is in ``model/laws/CORNER.json``.

Tests
-----

``tests/test_model_planted.py`` applies each patch in ``tests/planted/`` to a copy of the core, its harness, the control and the model runner, fits laws from exact samples through the copy's runner, runs an n = 16 conversion of the copy in Icarus, and checks VREG at the opening edge and the ratio against the same laws written out again in the test. The laws of the test leave VREG about 6 mV below the loop's own when the gate opens, so every VREG law moves the ratio. The clean copy agrees within 0.003 %, and each patch misses by 0.45 % or more:

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Ratio against the laws
   * - ``core_kp_sign.patch``
     - sign of kp flipped in the core
     - -1.48 %
   * - ``core_kc_sign.patch``
     - sign of kc flipped in the core
     - +2.40 %
   * - ``core_no_settling.patch``
     - VREG at the loop's own as soon as REG_EN rises
     - +0.45 %, and VREG 6.9 mV high
   * - ``python_no_tau_reg.patch``
     - tau_reg left out of the plusargs
     - +0.45 %, and VREG 6.9 mV high

Records
-------

``make records`` runs the transfer curve at n = 1024 from -40 to 120 °C in steps of 1 °C at each corner on the model, from the committed laws in ``model/laws``. ``python -m rubtsense.records collect`` writes these files from the bench's ``laws.json`` and names the run in each. Every code is trimmed at -40 and 80 °C from the codes themselves, and the integral nonlinearity is the code's distance from the straight line through its codes at -40 and 120 °C. The curves are in ``doc/model_records.csv``.

The figures below are from the model, with the laws of the model bench runs of 2026-12-24 named above (``make records``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst trimmed error (°C)
     - at
     - Worst INL (codes)
     - Worst INL (°C)
     - Code per °C
   * - tt
     - -0.70
     - 118 °C
     - 12.8
     - 0.84
     - 14 to 17
   * - slow
     - -1.63
     - -14 °C
     - -21.8
     - -1.69
     - 10 to 14
   * - fast
     - -1.33
     - 120 °C
     - 28.8
     - 1.63
     - 16 to 19

The worst trimmed errors lie within the specification's ±2.0 °C. They have not been compared with the trim bench's transistor points of the same commit.
