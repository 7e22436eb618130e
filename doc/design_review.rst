Design review
=============

The plan was reviewed twice by reading and hand calculation, with no simulation, before design work. The first circuit was then read as netlists, decks and waveforms, its CI was run once, and the changed plan was reviewed again by reading. The drawn core was read the same way with one CI run, and the plan for a faster regulator and for the trims was reviewed by reading. The table keeps each fault that held for the plan, its fix, and the bench, test or run that covers it now. Where the cover is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Rings switched on after the regulator settled: a 100 uA load step at PTAT_RUN drooped VREG through the whole n = 16 window, and rings stopped before REG_EN made VREG overshoot to 1.4 to 1.8 V
     - serious
     - Rings run from START to EOC. REG_EN and both RUN signals fall on one edge, and the pass-gate pull-up acts before the VREG pull-down.
     - ``conversion`` bench, with the rings running from START (settle_error_mv, vreg_peak_v from START to DONE)
   * - Stacked diodes at 10 uA make ln R move 5 to 8 per volt of VREG, so 5 mV of VREG is 9 to 17 °C
     - serious
     - Network with two drops in strong inversion (about 3 per volt). Regulator line error within 0.3 mV from 3.0 to 3.6 V.
     - ``model`` bench prints vreg_sensitivity_per_v at each corner (the ``rings`` bench did until the model bench existed), ``supply`` and ``step`` rows at each corner
   * - Three stacked thresholds exceed 1.2 V at ss and -40 °C, and weak inversion makes R exponential in T
     - serious
     - No more than two drops between VREG and VSS, long channels, current TC within ±0.5 %/K
     - ``trim`` bench at every corner, printing T_comp's coefficient at 27 °C (comp_tc_ppm_per_k), ``speed_ratio`` row
   * - Nine to 21 flip-flops on COMP_CLK draw 90 to 190 uA, hidden when the current is averaged over the whole conversion
     - serious
     - Latch-based clock gate and ripple counter. supply_ua is the mean over the counting window, VDDA and VDDD together.
     - ``conversion`` bench (supply_ua over the gate window, with a transistor replica of the logic's clocked load)
   * - CI took 47 to 67 minutes on 8 cores
     - serious
     - Free-running runs start from .ic of VREG and the pass gate, search the loaded gate in short runs and measure a few periods. Trim and supply run all their points in one ngspice process. Whole-circuit decks keep trtol at 7.
     - Run time of each bench and of the whole of CI recorded in ``doc/benches.rst``. Free-running runs take 26 to 36 s alone and 41 to 63 s in CI against 25 s. Whole-circuit runs take 11 to 37 minutes in CI against the 2 minutes planned, and the whole of CI took 41.5 minutes, both open.
   * - The AC bench loaded the regulator with the rings' DC balance point, 0.5 to 0.9 mS, so rejection read 14 dB too good
     - serious
     - Transistor replica loads matched to the running rings' current and dI/dVREG, and one for the network alone
     - ``regulator_ac`` bench, and the transient 1 MHz rejection run ``benches/regulator_psrr_tran.sp`` (outside CI, recorded in ``doc/regulator.rst``). The replica widths were set again for the ten-stage compensation ring (``doc/regulator.rst``). The transient run, repeated with it at tt and fast, agrees with the AC figure within 1.2 dB, and within 0.05 dB at fast with reltol 1e-4.
   * - A 32-cycle settle count was too short for the pass gate to slew at the slow corner
     - moderate
     - 64 cycles (6.4 us), and a pre-bias of the pass gate
     - ``conversion`` bench at every corner (settle_error_mv)
   * - An enabled 12-bit counter on COMP_CLK misses 1.8 ns at the slow Liberty corner, with a carry pending at gate close
     - moderate
     - Upper 12 bits clocked by the prescaler's top bit
     - ``logic`` bench (logic_bench row) closes the gate at all 16 phases of CODE[3:0]. Slack rows are pending until the flow is built.
   * - A stalled ring hangs the converter, and a live NSEL misses the compare
     - moderate
     - CLK-domain timeout sets ERR and forces EOC. NSEL latched at START, START ignored while busy.
     - ``logic`` bench (stalled PTAT_CLK and COMP_CLK, NSEL toggled mid-conversion, START while busy), and the planted fault ``tests/faults/nsel_live_gate.patch``
   * - The gate pulse reaches the COMP_CLK clock gate unsynchronised, so a runt clock can corrupt the prescaler by 8 codes (30 °C at n = 16)
     - serious
     - Gate pulse passes two flip-flops on free-running COMP_CLK before the clock gate. EOC follows two PTAT periods after the pulse.
     - ``logic`` bench (SYNC_ENABLE edges away from the gate edges, code against the counted COMP_CLK edges). A transistor-level check of the clock gate's aperture is not run.
   * - SETTLED stays high in the stopped PTAT domain, so a second conversion without reset opens the gate before VREG settles
     - serious
     - All PTAT-domain state, both synchroniser flip-flops included, is cleared asynchronously before PTAT_RUN rises
     - ``logic`` bench runs conversions back to back without reset and checks that each gate opens after the settle count
   * - The ring NANDs take PTAT_RUN and COMP_RUN at VDDD, so a VDDD change of 0.24 V moves the reading by about 1 °C
     - moderate
     - Two inverters on VREG buffer each RUN input inside the ring cells
     - ``supply`` bench prints vddd_shift_c, judged by the project's own row vddd_shift
   * - The compensation oscillator had sixteen starved stages, not the specified ten, because the ten-stage sizing ran at 1.45 ns at fast
     - serious
     - Ten starved stages, slowed by a larger stage capacitor (9 fF) with starving mirrors at 14.4 times the references, which keeps the temperature law
     - ``trim`` at every corner (residual_c, and the own row comp_period_min of at least 2.0 ns over -40 to 120 °C), ``rings`` (speed_ratio)
   * - Whole-circuit conversions ran gear at the default chgtol, so T_comp read 6 % long and the ratio 24 °C away from the free-running rings
     - serious
     - The whole conversion runs the free-running settings (trap, ``chgtol=1e-16``, ``reltol=5e-4``, trtol 7) from START to DONE. The free-running deck holds the compensation bias lines through the ring's start, so its periods are the settled ones that the conversion sees.
     - ``conversion`` bench, own row ratio_error (whole-circuit ratio against a free-running run at the window's VREG, at most 0.3 °C)
   * - The free-running search held VREG at VREF, so the regulator's line error and offset never reached the supply and settle figures
     - serious
     - Every free-running run starts at the loop's own VREG, from an operating point with the rings stopped and a sink of their mean current
     - ``supply`` (shift_c, line_mv), ``conversion`` (settle_error_mv against the loop's own VREG). The planted fault, M2 of the OTA pair at the minimum length, reads 4.1 to 5.7 °C on supply_shift at every corner (``doc/regulator.rst``).
   * - The ratio row's free-running reference carried its own convergence error of 0.2 to 0.4 %
     - serious
     - Both runs of the ratio row use the same settings and the same VREG. The error of those settings against ``reltol=1e-5`` is recorded in ``doc/benches.rst``.
     - ``conversion`` bench (ratio_error_c)
   * - The whole circuit failed its first time point at slow, with the logic replica's flip-flops unreset
     - serious
     - The transistor replica of the logic left the whole-circuit deck. The logic's current comes from its own run of the synthesised control, whose flip-flops are reset from the bench.
     - ``conversion`` bench at every corner (function, vreg_peak)
   * - The supply-current row left out most of the logic
     - serious
     - The routed control with its SPEF, run as kit transistors over the counting window at the free-running periods, added to the analog share. The control clocks only what must run while counting: the gate synchroniser is armed around the gate edges, the counters ripple, the control flip-flops sit behind a clock gate, and CODE is masked until EOC (``doc/logic.rst``).
     - ``conversion`` bench at tt (supply_ua, analog_ua, logic_ua)
   * - CI took 259 CPU-minutes and would not land on a 2-core machine
     - serious
     - Two whole-circuit runs a corner (quiet and stepped, side by side in one bench) that end 30 ns after DONE, outputs read at the bridges, no logic replica in the whole circuit, a ten-stage compensation ring, the VREG sensitivity taken at 27 °C only, and the four configurations run side by side
     - ``.ci/run`` prints its CPU time with bash's ``times``
   * - The regulator's AC replica loads were measured before the compensation ring's resize
     - moderate
     - Replica widths set again from the ten-stage rings' current and dI/dVREG at each corner
     - ``regulator_ac`` at every corner
   * - The regulator took 5.2 us to come within 1 mV at slow, so the settle count was 64 cycles, 95 % of an n = 16 conversion and half of CI's CPU time
     - serious
     - Smaller gate, load and kick capacitors (CG 50 µm, CL 35 µm, CD 26 µm squares), a tail of 1 µA and a boost three times stronger, for a 0.57 to 1.09 MHz loop. The settle count is 32 cycles, and VREG is within 0.3 mV 2.0, 2.8 and 1.5 µs after REG_EN at tt, slow and fast (``doc/regulator.rst``).
     - ``conversion`` bench at every corner (settle_error_mv at the end of the 32-cycle count), CI's ``times``
   * - A faster loop would lose its margin with a stalled ring, where only the network loads VREG
     - serious
     - The load capacitor shrank with the loop's speed, which raises the output pole, so the margin with the network alone rose to 58.5° or more
     - ``regulator_ac`` at every corner, extracted (phase_margin_deg and phase_margin_light_deg)
   * - At ff devices, wcs passives and VDDA 3.6 V the loop held VREG 89 mV low
     - serious
     - The gate clamp (MQ1, MQ2) made the detector, the boost and the clamp a second regulation loop at the detector's trip point. The clamp is removed, so VREG at VREF is the only enabled operating point.
     - ``make crossings`` (every crossing passes, ``doc/crossings.rst``), own row loop_vreg (the loop's VREG with both rings running within 1 mV of VREF at -40, 27 and 120 °C at every corner)
   * - The drawn cells' rows could not be judged on a drawn circuit, since the regulator had no layout
     - serious
     - The regulator is drawn in Magic (``layout/regulator.tcl``) and has its own configuration, so every row runs with all four cells extracted
     - ``signoff/regulator.toml`` (DRC, LVS, phase_margin), the drawn cells' configurations and ``signoff/rubtsense.toml``
   * - A compensation ring that stops during the gate gave a short code without ERR, and removing the overflow term from ERR passed the testbench
     - serious
     - ERR also takes the gate's synchronised copy, still high at the finish when COMP_CLK has stopped, and a code outside n R_min to n R_max (R from 3.5 to 12.5)
     - ``logic`` testbench: a ring stopped 8, 14 and 900 periods into the gate, a 12 µs stall that restarts, an overflow and codes at the range's edges, each failing on a copy of the RTL without its ERR term. A 100 ns stall that restarts stays a listed miss.
   * - The model's agreement was partly a check of its own fit, and its VREG law and settling constant fed no figure
     - serious
     - Not changed in this step. The fit points, the 16-period transistor ratios and the settling run with replica loads come with the trims.
     - ``signoff/pending`` (one_point_trim); the model bench still runs at every corner
   * - Bench assumptions were checked once or not at all (integration error at tt only, the bias-line hold at one temperature, trim points off the slow worst)
     - moderate
     - Not changed in this step
     - recorded in ``doc/benches.rst`` at tt and 27 °C only
   * - The datasheet lacked the CLK range, the VREF requirement, the code step at n = 16, a code-to-temperature formula, energy and power-down current, and the largest supply current
     - moderate
     - The CLK range, the pin rules and a table of the error cases, the code-to-temperature formula, the trimmed error with quantization at n = 16 and 1024, the reading's shift per mV of VREF and the VREF drift it allows, the energy per conversion, the power-down current (``power_down`` bench) and the supply current at fast are in. The one-point and curvature-corrected trims are later columns of the accuracy table.
     - ``doc/datasheet.rst`` from the CI run of d727c54, the ``power_down`` bench, and one transistor run of the control at fast outside CI
   * - comp_bias's mirror was side by side, and P3 and P1 had no dummies
     - minor
     - Each device is two fingers, N1 N2 N2 N1 and P3 P1 P1 P3 with dummies in both rows
     - ``signoff/comp_bias.toml`` (DRC, LVS), trim's 20 mismatch samples
   * - The counter clear was its own literal of 32, so with a 32-cycle settle it was released after the gate could open
     - serious
     - The clear lasts half the settle count, derived from it
     - ``logic`` testbench at CLK 2 MHz, n = 16 and T_ptat 11 ns
   * - START held high through RST_N started a conversion
     - minor
     - The START synchroniser and edge detector reset to START high
     - ``logic`` testbench (START held through RST_N)
   * - The logic's current left out the ring clocks' input load
     - minor
     - PTAT_CLK and COMP_CLK drive the control through the sg13g2_buf_2 cells of the whole circuit in the logic's own run, and their charge is counted
     - ``conversion`` bench (clock_load_ua, logic_ua) at tt, where the supply current row is judged
   * - CI took 39.5 minutes and 207.5 CPU-minutes
     - serious
     - The 32-cycle settle count halves the conversions, the quiet and stepped conversions share their run up to the step, the free-running operating points are seeded so they converge at once, each search starts from a law of the rings' current against temperature, and the drawn cells' configurations judge their rows with a cell bench on a stiff VREG. CI of d727c54 took 24.0 minutes and 130.8 CPU-minutes.
     - ``.ci/run`` prints its CPU time; ``doc/benches.rst`` gives each bench's
   * - With VDDD absent and VDDA up, the regulator can switch itself on
     - minor
     - The datasheet requires VDDD whenever VDDA is up; circuit unchanged
     - No bench; every bench starts with VDDD at its corner value
