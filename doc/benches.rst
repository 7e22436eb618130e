Benches
=======

Every bench is run by ``signoff`` at the tt, slow and fast corners of ``signoff/rubtsense.limits.toml``, on the schematic netlists that ``make`` writes from xschem. Deck benches are plain ngspice decks in ``benches/``. Command benches are Python modules in ``rubtsense/benches/`` that write their decks from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and run ngspice themselves, one thread a process.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it runs
     - Figures
   * - rings
     - deck
     - regulator, both rings and their buffers, free running at VREF 1.20 and 1.21 V
     - ptat_period_ns, comp_period_ns, speed_ratio, vreg_sensitivity_per_v, vreg_drift_mv
   * - regulator_ac
     - deck
     - loop broken at VFB, and the closed loop on its own VDDA, with transistor replicas of the running rings and of the network alone
     - phase_margin_deg, psrr_1mhz_db, loop_gain_dc_db, line_mv_per_v, phase_margin_light_deg
   * - startup
     - deck
     - REG_EN and both rings from off, through a kit buffer
     - settle_error_mv, settle_time_us, vreg_peak_v
   * - conversion
     - deck
     - whole circuit with the RTL through d_cosim, one n = 16 conversion from reset
     - code, ratio, code_error, supply_ua, vreg_peak_v, vreg_window_min_v, vreg_window_max_v
   * - step
     - command
     - two whole conversions side by side, one quiet and one with a 100 mV, 1 ns step on VDDA in the middle of the window, and the free-running rings at the corner's temperature and 20 °C towards mid-range for the slope
     - shift_c, ratio_quiet, ratio_stepped, slope_per_c
   * - trim
     - command
     - free-running rings on the regulator at -40, -10, 27, 50, 80, 100 and 120 °C in one ngspice process, trimmed at -40 and 80 °C
     - residual_c, comp_tc_ppm_per_k, ratio and residual at each temperature
   * - supply
     - command
     - free-running rings at VDDA 3.0 and 3.6 V at -40 and 120 °C, and at VDDD 1.08 and 1.32 V at 27 °C
     - shift_c, vddd_shift_c

Free-running runs
-----------------

The regulator takes microseconds to take up the running rings, far longer than a free-running measurement. The rings deck therefore starts from ``.ic`` of VREG and the pass gate and searches, in short runs of one ngspice process, the gate voltage that holds VREG still with the rings running. The measured window is accepted only when VREG drifts by less than 0.3 mV across it. These decks use trapezoidal steps with ``chgtol=1e-16``, because a ring node holds only about 5 fC.

Whole-circuit runs
------------------

The conversion deck runs the RTL through d_cosim with 10 ps bridges, and each bridge output drives an sg13g2_buf_2. d_cosim draws no current, so ``spice/logic_load.sp`` repeats the kit cells on COMP_CLK as transistors and supply_ua carries an estimate of the logic's share. The deck keeps trtol at 7 (``set xtrtol=7``), which d_cosim would otherwise cut to 1. Its ratio then reads about 4.5 % below the free-running benches, so conversion ratios are compared only with codes of the same run. The step bench leaves the logic load out, because its figure depends on VREG only.

The step is aimed at the middle of the counting window from the free-running PTAT period, so the quiet and stepped conversions run side by side. The bench fails when the window of the stepped run does not have the step within two PTAT periods of its middle.

Run times
---------

The times below are wall times of the CI run named in the README, with eight cores shared by up to eleven ngspice processes. Alone, a rings run takes 26 to 36 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
   * - rings
     - 9 (three temperatures at each corner)
     - 41 to 63 s
   * - regulator_ac
     - 3
     - about 1 s
   * - trim
     - 3 corners and 20 mismatch samples at tt
     - 126 to 179 s
   * - supply
     - 3
     - 113 to 152 s
   * - startup
     - 3
     - 11 to 16 min
   * - step
     - 3, two conversions side by side in each
     - 12 to 21 min
   * - conversion
     - 3
     - about 31 min at tt and 37 min at fast; the slow run stops at its first time point

The free-running runs miss the 25 s planned when the machine is shared, and the whole-circuit runs miss the 2 minutes planned by a factor of 5 to 15. Both stand in ``signoff/pending``.

The regulator's transient rejection run (``benches/regulator_psrr_tran.sp``) is outside CI and is recorded in the regulator notes.
