Benches
=======

Every transistor bench is run by ``signoff`` at the tt, slow and fast corners of ``signoff/rubtsense.limits.toml``, on the schematic netlists that ``make`` writes from xschem. The logic and reset benches run Icarus once, with no corner, and are described in the conversion control notes. Deck benches are plain ngspice decks in ``benches/``. Command benches are Python modules in ``rubtsense/benches/`` that write their decks from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and run ngspice themselves, one thread a process.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it runs
     - Figures
   * - rings
     - command
     - regulator, both rings and their buffers, free running on the loop's own VREG at each corner's temperature
     - ptat_period_ns, comp_period_ns, speed_ratio, vreg_v, vreg_drift_mv
   * - cell_rings (the ``rings`` bench of the ptat_ring, comp_bias and comp_ring configurations)
     - command
     - both oscillators and their buffers, free running on VREG held at the corner's VREF by a source, with no regulator and so no search, in one timed run that ends as soon as it holds the second whole PTAT period
     - ptat_period_ns, comp_period_ns, speed_ratio, supply_ua (VREG source)
   * - regulator_ac
     - deck
     - loop broken at VFB, and the closed loop on its own VDDA, with transistor replicas of the running rings and of the network alone
     - phase_margin_deg, psrr_1mhz_db, loop_gain_dc_db, line_mv_per_v, phase_margin_light_deg
   * - conversion
     - command
     - a quiet and a stepped n = 16 conversion of the whole circuit, forked from one run before the step (RTL through d_cosim), free-running points at the corner's temperature and 20 °C towards mid-range, a free-running point at the quiet window's VREG, and the logic's own transistor run over the counting window
     - code, ratio, code_error, supply_ua (analog_ua and logic_ua, with clock_load_ua in logic_ua), vreg_peak_v, settle_error_mv, step_shift_c, ratio_error_c
   * - trim
     - command
     - free-running rings on the loop's own VREG at -40, -10, 4, 27, 50, 80, 100 and 120 °C in one ngspice process, trimmed at -40 and 80 °C, at 27 °C (one-point) and at -40 and 80 °C with the predicted curvature
     - residual_c, one_point_residual_c, corrected_residual_c, comp_period_min_ns, comp_tc_ppm_per_k, ratio and residual at each temperature
   * - supply
     - command
     - free-running rings on the loop's own VREG at VDDA 3.0 and 3.6 V at -40 and 120 °C, and at VDDD 1.08 and 1.32 V at 27 °C
     - shift_c, line_mv, vddd_shift_c
   * - power_down
     - command
     - the whole circuit idle for 2 µs with START low and REG_EN low (RTL through d_cosim), and the routed control as kit transistors, reset and idle with its clocks stopped; no row judges it
     - vdda_ua, vddd_ua, logic_ua, power_down_ua
   * - logic
     - command
     - the self-checking testbench around the RTL and the real-number core, in Icarus
     - failures, checks
   * - reset
     - command
     - the reset test on the RTL and on the synthesised netlist with the kit's cell models, in Icarus
     - unknown_outputs (rtl_unknown_outputs and netlist_unknown_outputs)
   * - model
     - command
     - free-running rings on the loop's own VREG at -50, -40, -30, 0, 27, 45, 80, 110, 120 and 130 °C and at VREF + 10 mV at 45 °C in one ngspice process, with 16-period windows at -40, 27 and 120 °C, and the regulator on its replica loads (step and start-up) in a second; the real-number model in Icarus with laws fitted at -50, -30, 0, 45, 80, 110 and 130 °C (the real-number model notes)
     - resolution_c, agreement_c, agreement and ratios at -40, 27 and 120 °C, law coefficients, vreg_sensitivity_per_v, start-up laws, model_settle_error_mv, replica_settle_error_mv, fit residuals

Free-running runs
-----------------

The regulator takes microseconds to take up the running rings, far longer than a free-running measurement, so every free-running run starts from ``.ic`` of VREG and the pass gate. ``rubtsense/freerun.py`` finds that start for each case in one ngspice process, driven through a pipe:

- An operating point with the rings stopped and a sink of the rings' mean current on VREG gives the loop's own VREG and pass gate at that corner, temperature, VDDA and VDDD. The OTA's offset and the loop's line and load error are therefore in it. The deck seeds every node of the regulator's bias and OTA near its level at all corners. With only the detector and the pass gate seeded, Newton's first pass failed from -40 to 27 °C at ss and at -40 °C at tt, gmin stepping then took 2 to 6 s, and at some sinks every stepping method failed. A failed operating point is still tried again at nearby sinks, the smallest steps first.
- A timed run starts from the same circuit under ``.ic`` of VREG and the pass gate. RUN rises and the sink drops 0.2 ns into the run, so the rings start as they do in a conversion. The run measures the second whole PTAT period and the compensation periods inside it.
- The compensation ring's start kicks BIASP by several millivolts, and the network takes about 500 ns to restore it, because the ring's mirror gates put about 2 pF on the line. The deck therefore holds BIASP and BIASN at their levels from the operating point through switches for the first 10 ns, while the ring takes up its running state, and then lets them go. The measured periods are then those of the settled lines, which a conversion sees after its settle count.
- The sink and the start are corrected together by a Newton step, until the drift is below 0.3 mV and the window's mean VREG is within 0.2 mV of the loop's own (0.02 % of R). The step uses a fixed response of drift and window offset to a sink step and a start step (-0.21 and 3.23 mV per uA, -0.05 and -0.10 mV per mV), measured with steps of 2 uA and 1 mV around the solved points at 27 °C at tt, slow and fast (scratch runs of the rings bench's deck, regulator from its schematic with 1.9 pF on VREG). With that little capacitance the window settles within nanoseconds where the fixed pass gate meets the rings' current, so the sink sets the offset and the start hardly matters. The sink's row is scaled by the measured PTAT period, since a sink error acts for one period.
- The sink follows a law of temperature for each process, ln(sink) = ln(s27) + a (T - 27) + b (T - 27)², fitted to the solved sinks of the trim bench at tt, slow and fast in the CI run of 1452509. The first case of a search starts from the law, and each later case scales the law from the solved case nearest in temperature, at the same supplies and VREG aim where there is one, and as VREG cubed between aims. The jump is the last solved one, and the first is the median of the solved jumps of the same run's 23 trim runs, 3.7 mV. On the 20 mismatch samples of the same run, which the law was not fitted on, the first round at each temperature after the first would then land 0.16 mV rms from the loop's VREG, and 23 % of those rounds outside the 0.2 mV band, against 0.30 mV and 48 % with the parabola through the cases already solved that the search used before (a linear estimate from the logged rounds).

The sink is a bench element that sets the start only. No measured period is taken while it is on. A run at a given VREG (the conversion bench's comparison) moves VREF by the difference, since the loop follows VREF one to one. The free-running circuit is the plain deck ``benches/free_running.sp``. The rings' start (their nodesets, the bias-line hold and the integration options) is in ``benches/ring_start.sp``, which ``benches/cell_rings.sp`` includes too. It uses trapezoidal steps with ``chgtol=1e-16`` and ``reltol=5e-4``, because a ring node holds only about 5 fC.

The error of these settings was taken once against ``reltol=1e-5``, at tt and 27 °C with all three oscillator cells extracted: the same start and window give a speed ratio of 6.8333 at ``reltol=5e-4`` and 6.8566 at ``reltol=1e-5``, 0.34 % low, with T_comp 0.33 % long. That is 1.6 °C at the slope of the trim. The first circuit's runs showed the error nearly linear in temperature (0.20, 0.30 and 0.40 % at -40, 27 and 120 °C), so the two-point trim takes most of it out. Both runs of the conversion bench's ratio row carry it alike.

Whole-circuit runs
------------------

The conversion deck runs the RTL through d_cosim with 10 ps bridges. REG_EN and the RUN inputs drive the analog blocks through sg13g2_buf_2 cells. The gate pulse, DONE, ERR and CODE are read at their bridges, because they feed no analog block. The whole run uses the free-running integration settings and keeps trtol at 7 (``set xtrtol=7``), which d_cosim would otherwise cut to 1. d_cosim draws no current, so the logic's share of the supply current comes from its own transistor run of the routed control over the counting window, clocked at the free-running periods of the corner, with PTAT_CLK and COMP_CLK driven through the sg13g2_buf_2 cells on VDDD that the whole circuit has. It runs at tt alone, where the supply current row is judged, since at slow and fast it would add about 30 CPU-minutes to CI. A run at fast outside CI gave the logic 96.8 µA (the datasheet). SETTLED_S, where the settle count ends in the deck, is computed from the RTL's SETTLE_CYCLES and the deck's START step and CLK pulse.

The quiet and stepped conversions are one run up to the step. ``rubtsense/forked.py`` loads ngspice as a library in a process of its own, runs the deck to the end of the settle count, takes the step time from the bench, runs on to 2 ns before it, and forks. The child alters the VDDA source's pulse to a 100 mV, 1 ns step at that time and runs on to DONE, and the parent runs on quietly. Each writes its own waveform and log. The step is aimed at the middle of the counting window from the free-running PTAT period, which the bench finds while the shared part runs. At tt the forked bench read the same code, ratio and stepped ratio as two separate runs of the same deck in the CI run of 48d0fba (109.37 against 109.365, 109.41 against 109.41), and took 1632 CPU-seconds against 2132. The bench fails when the window of the stepped run does not have the step within two PTAT periods of its middle. The settle error is VREG over the PTAT period before the end of the settle count against the loop's own VREG with both rings running, which is the operating point of the free-running search with the rings' mean current as the sink. The free-running window itself lands only within the search's 0.2 mV of it, and with the window as the reference the figure at slow read 0.13 mV in the CI run of 1452509 and 0.26 mV in a ``signoff sim`` of the same circuit. The ratio error compares the quiet conversion's unquantized ratio with 16 times the speed ratio of a free-running run at the window's mean VREG, converted to °C with the slope of the same bench.

Run times
---------

The CI run named in the README (d727c54) took 24.0 minutes on eight cores and 130.8 CPU-minutes by bash's ``times``, within the 30 minutes aimed at and the 180 CPU-minutes that keep a 2-core machine within its 120 minutes. Every command bench prints its own CPU time with its simulators (``cpu_s``), and the table adds them up by bench and configuration. The rest, about 6 CPU-minutes, is the build, pytest, the deck bench ``regulator_ac`` and signoff's own DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - CPU-minutes
   * - rubtsense, trim (three corners and 20 mismatch samples at tt, 205 search rounds)
     - 23
     - 48.8
   * - rubtsense, conversion (tt 25.1 with the logic's transistor run, slow 8.9, fast 14.9)
     - 3
     - 48.8
   * - rubtsense, model
     - 3
     - 7.5
   * - rubtsense, supply
     - 3
     - 7.4
   * - rubtsense, fault comp_ring_node_caps (model at three corners)
     - 3
     - 6.6
   * - rubtsense, rings
     - 9
     - 3.3
   * - ptat_ring, comp_bias and comp_ring, cell_rings
     - 15
     - 2.4
   * - rubtsense, logic, reset, flow and the other two faults
     - 5
     - 0.2

The five configurations run side by side, and so do the benches inside each, so the spec group is bound by the CPU time of all its runs on eight cores. It ended 19.4 minutes into the run, and the planted faults followed in 4.6 minutes, most of it the model fault's three runs, two at a time.

The run of 1452509 before it took 33.3 minutes and 195.0 CPU-minutes. Three changes brought the time down (``doc/failures.rst``):

- The free-running deck seeds every node of the regulator's bias and OTA. Its operating points then converge in Newton's first pass at every corner, where at ss and tt below 30 °C they took 2 to 6 s of gmin stepping or failed. With this change and the next, the model bench at slow fell from 434 to 150 CPU-seconds and the supply bench at slow from 229 to 150.
- Each case of the free-running search starts from the process's law of the sink against temperature, scaled from the nearest solved case. The trim bench's 23 runs took 205 rounds against 269, and 48.8 CPU-minutes against 73.9.
- The three oscillator cells' own configurations judge their rows with the cell bench ``cell_rings`` on a stiff VREG, in 2.4 CPU-minutes against 8.4 for the whole-loop ``rings`` bench with its search.

Identical work moves by several percent in CPU time from run to run: the same code but one row took 188.9 CPU-minutes at 91a665f and 195.0 at 1452509, and a10962f, which differs from d727c54 only in how the decks share the rings' start, took 20.8 minutes and 111.3 CPU-minutes with every row figure equal. A round of the free-running search costs about 15 CPU-seconds, most of it its timed run, whose 34 % rejected time points and 3.4 Newton iterations a point were measured once at tt and 27 °C (``rusage``). The logic's transistor run took 864 CPU-seconds with gear and 797 with trapezoidal steps in scratch runs at tt, with 60.95 and 61.40 uA. It keeps gear, since with trapezoidal steps an earlier version of the run stopped with 'timestep too small', and the saving would be about 1 CPU-minute.

A window over the first PTAT period, with the bias lines released after 5 ns, was tried to shorten every free-running run. At slow and -40 °C it read the ratio 0.03 % below the second period's at the same VREG, and the search took five rounds instead of two, so the second period was kept (scratch runs, extracted oscillators).

The regulator's transient rejection run (``benches/regulator_psrr_tran.sp``) is outside CI and is recorded in the regulator notes.

Bias-line hold over long windows
--------------------------------

The hold of BIASP and BIASN was checked once over 16-period windows, from the search's solved start on the extracted oscillators and regulator at commit 4b73947 (scratch runs of the free-running deck, 2026-12-24). Without the hold the ratio read 0.057 % higher at slow and -40 °C (VREG drifting 0.33 mV over the window against 0.03 mV with the hold) and 0.026 % higher at fast and 120 °C, which is 0.22 and 0.15 °C at each corner's slope. The hold therefore stays.

The integration settings were checked against ``reltol=1e-5`` in the same way, each time on one window from the search's solved start (same runs and netlist). The ratio at ``reltol=5e-4`` read low by these amounts, with T_comp long in every case:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C
     - 120 °C
   * - tt
     - 0.29 %
     - 0.42 %
   * - slow
     - 0.20 %
     - 0.37 %
   * - fast
     - 0.33 %
     - 0.47 %

The error rises with temperature by 0.13 to 0.17 % of R over the range at each corner, which the two-point trim takes out only where it is linear.
