Design review
=============

The plan was reviewed twice by reading and hand calculation, with no simulation, before design work. The table keeps each fault that held for the plan, its fix, and the bench, test or run that covers it now. Where the cover is not built yet, the item stands in ``signoff/pending``.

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
     - ``startup`` bench with the rings running (settle_error_mv), ``conversion`` bench (vreg_peak_v from START to DONE)
   * - Stacked diodes at 10 uA make ln R move 5 to 8 per volt of VREG, so 5 mV of VREG is 9 to 17 °C
     - serious
     - Network with two drops in strong inversion (about 3 per volt). Regulator line error within 0.3 mV from 3.0 to 3.6 V.
     - ``rings`` bench prints vreg_sensitivity_per_v at each corner, ``supply`` and ``step`` rows at each corner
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
     - ``regulator_ac`` bench, and the transient 1 MHz rejection run ``benches/regulator_psrr_tran.sp`` (outside CI, recorded in ``doc/regulator.rst``). Both ran with the compensation ring before its last resize, so the replica widths must be set again, which is open.
   * - A 32-cycle settle count was too short for the pass gate to slew at the slow corner
     - moderate
     - 64 cycles (6.4 us), and a pre-bias of the pass gate
     - ``startup`` bench at every corner
   * - An enabled 12-bit counter on COMP_CLK misses 1.8 ns at the slow Liberty corner, with a carry pending at gate close
     - moderate
     - Upper 12 bits clocked by the prescaler's top bit
     - RTL test ``tests/test_ctrl.py`` closes the gate at all 16 prescaler phases. Slack rows are pending until the flow is built.
   * - A stalled ring hangs the converter, and a live NSEL misses the compare
     - moderate
     - CLK-domain timeout sets ERR and forces EOC. NSEL latched at START, START ignored while busy.
     - RTL test ``tests/test_ctrl.py`` (stalled PTAT_CLK and COMP_CLK, NSEL toggled mid-conversion)
   * - The gate pulse reaches the COMP_CLK clock gate unsynchronised, so a runt clock can corrupt the prescaler by 8 codes (30 °C at n = 16)
     - serious
     - Gate pulse passes two flip-flops on free-running COMP_CLK before the clock gate. EOC follows two PTAT periods after the pulse.
     - RTL test ``tests/test_ctrl.py``. A transistor-level check of the clock gate's aperture is not run.
   * - SETTLED stays high in the stopped PTAT domain, so a second conversion without reset opens the gate before VREG settles
     - serious
     - All PTAT-domain state, both synchroniser flip-flops included, is cleared asynchronously before PTAT_RUN rises
     - RTL test ``tests/test_ctrl.py`` runs conversions back to back without reset and checks that each gate opens after the settle count
   * - The ring NANDs take PTAT_RUN and COMP_RUN at VDDD, so a VDDD change of 0.24 V moves the reading by about 1 °C
     - moderate
     - Two inverters on VREG buffer each RUN input inside the ring cells
     - ``supply`` bench prints vddd_shift_c, judged by the project's own row vddd_shift
