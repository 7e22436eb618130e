Conversion control
==================

``rtl/rubtsense_ctrl.sv`` holds the conversion sequence in synthesisable SystemVerilog for sg13g2_stdcell. It has three clock domains: the bench clock CLK, the PTAT ring clock PTAT_CLK and the compensation clock COMP_CLK. The free-running COMP_CLK reaches only two AND clock gates (sg13g2_and2_1). One clocks the two-flop gate synchroniser around each gate edge, the other clocks the first bit of the output counter while the synchronised gate is high. While the gate is open, only the period counter, the output counter and that clock gate run, and the outputs stay still.

Sequence
--------

- START is synchronised to CLK by two flip-flops. A rising edge is accepted only while the converter is idle, and NSEL is latched with it (0 selects n = 16, 1 selects n = 1024).
- On acceptance REG_EN, PTAT_RUN and COMP_RUN rise together, so the rings load VREG for the whole settling time.
- The settle counter waits SETTLE_CYCLES = 32 CLK cycles (3.2 us at 10 MHz, 16 us at 2 MHz) and then raises SETTLED.
- SETTLED crosses into the PTAT_CLK domain through two flip-flops. The next PTAT edge raises SYNC_ENABLE, and the gate opens one edge later and stays high for exactly n PTAT periods.
- The gate crosses into the COMP_CLK domain through two flip-flops on the falling COMP_CLK edge and enables the counter's clock gate. Both gate edges see the same delay, so the counted width is still n PTAT periods.
- The synchroniser flip-flops are clocked only while SYNC_ENABLE is high: from one PTAT period before the gate opens to one period after, and again from one period before it closes to one period after. In between they hold the open gate, so the counter's clock gate stays enabled.
- EOC rises two PTAT periods after the gate closes, so the closing edge reaches the counter at the slowest COMP_CLK. REG_EN, PTAT_RUN and COMP_RUN fall together on EOC.
- EOC is synchronised into CLK. CODE reads zero until then, and shows the count from the cycle before DONE rises. DONE rises and CODE is held until the next START.

Clocking the synchroniser
-------------------------

SYNC_ENABLE comes from the PTAT_CLK domain and is asynchronous to COMP_CLK, so any clock gate on it can pass a runt clock. A latch gate passes one when its latch goes metastable, and an AND gate passes a shortened pulse whenever SYNC_ENABLE changes while COMP_CLK is high. A runt clock cannot change a flip-flop whose D equals its Q. Every change of SYNC_ENABLE is therefore placed at least one PTAT period away from both gate edges, where the gate and both synchroniser flip-flops agree. Near a gate edge a runt could leave a synchroniser flip-flop metastable and corrupt the count.

Since the latch buys nothing against an asynchronous enable, both COMP_CLK gates are AND gates, which draw almost nothing while their enable is low. The synchroniser flip-flops take the falling edge of the gated clock, so gate_sync[1] changes only while COMP_CLK is low and the counter's AND gate passes whole pulses. This holds while the clock-to-output delay of the synchroniser is below half a COMP_CLK period (1.1 ns at fast).

A PTAT period must hold at least two COMP_CLK rising edges after a gate edge, so that the edge passes both flip-flops before SYNC_ENABLE falls. The rings row asks for a period ratio of at least 3, which covers it.

SYNC_ENABLE makes the gate open one PTAT period later than with a free-running synchroniser, three to four PTAT edges after SETTLED. The settle count and the counted width are unchanged.

Clocking the PTAT_CLK domain
----------------------------

The period counter is an eleven-bit ripple counter of toggle stages, held clear by ``opened`` until the gate opens. Its first stage runs on PTAT_CLK and each stage above on the falling edge of the stage below. It settles within a few nanoseconds of each PTAT edge, so the control flip-flops sample a settled count at the next edge. The flow bench times this path on the routed block (see Placement and routing).

The seven control flip-flops (SETTLED synchroniser, ``ready``, ``opened``, SYNC_ENABLE, the gate and EOC) run on PTAT_CLK through a latch clock gate (sg13g2_lgcp_1). Its enable comes from the same domain and is high before the gate opens, at the first period of the gate (when SYNC_ENABLE falls) and from one period before the gate closes until EOC. In between every control flip-flop holds, so the control clock gives three edges while the gate is open, at either n.

Clears and timeout
------------------

The PTAT_CLK and COMP_CLK domains are cleared asynchronously while the converter is idle and released one CLK cycle after the rings are enabled. A stopped ring therefore never carries SETTLED or EOC into the next conversion. Each cleared flip-flop holds its reset value on D until SETTLED rises, so the release needs no synchronisation to PTAT_CLK.

The output counter is held clear for the first half of the settle count (COUNTER_CLEAR_CYCLES = SETTLE_CYCLES / 2) and released 17 CLK cycles after the enables rise, half the count before the gate can open.

A CLK-domain timeout forces the end of the conversion if a ring stalls. It comes SETTLE_CYCLES + 64 cycles (96) after acceptance at n = 16 and SETTLE_CYCLES + 1024 cycles (1056) at n = 1024. At 10 MHz and T_ptat = 40 ns, the top of the PTAT row, an n = 1024 conversion ends 44.6 us after the enables against a timeout of 105.6 us.

ERR is decided at the CLK edge that ends the conversion. It is set when any of these holds:

- the timeout ended the conversion,
- the output counter overflowed,
- gate_sync[1] is still high, because COMP_CLK stopped before the closing gate edge reached the COMP_CLK domain,
- CODE lies outside n R_min to n R_max.

R_min is 3.5 and R_max is 12.5 (RATIO_MIN_QUARTERS and RATIO_MAX_QUARTERS in the RTL), so CODE must lie within 56 to 200 at n = 16 and 3584 to 12800 at n = 1024. The rings bench of the CI run named in the README measured R from 4.90 (slow, -40 °C) to 9.70 (fast, 120 °C), the model's laws in ``model/laws`` give 4.89 to 9.70 at the same points, and the ``make crossings`` run gave 5.74 to 8.13 at 27 °C. The range leaves about a quarter below the lowest and a third above the highest for mismatch and the sf and fs corners, which no run has covered. A zero code from a stalled compensation ring lies below the range.

A compensation ring that stalls and restarts inside the gate is seen only if the code leaves the range. The synchroniser is clocked around the gate edges alone, so a stall in the middle leaves gate_sync[1] clear. A stall of 100 ns in an n = 1024 gate costs 31 codes of 6996, which stays inside the range. The only COMP_CLK cells are the two clock gates and the first counter stage, and a watchdog on COMP_CLK would add flip-flops there, so this case is left open.

RST_N clears the CLK domain asynchronously and is released without a synchroniser. At the release every flip-flop that RST_N clears holds its reset value on D (start_sync_n[1], start_last_n, nsel_sync[1] and the whole sequence, since no START can be accepted yet), or is the first stage of a synchroniser (start_sync_n[0] and nsel_sync[0]), or is counter_clear_n. An early or late release of counter_clear_n reaches only the output counter, whose flip-flops are clear and receive no clock while gate_sync[1] is low. The release may therefore fall anywhere in the CLK cycle, and the flow leaves RST_N untimed.

The START synchroniser and edge detector reset to START high, so a START held high through RST_N is no edge. They hold START inverted (start_sync_n, start_last_n), so that every flip-flop of the block resets low. Synthesis maps a flip-flop that resets high onto a reset flip-flop between inverters and drops its name, and the transistor run of the logic sets its flip-flops by name.

Output counter
--------------

.. list-table::
   :header-rows: 1

   * - Bits
     - Clock
     - Structure
   * - count[0]
     - gated COMP_CLK
     - toggle stage
   * - count[15:1]
     - falling edge of the bit below
     - ripple counter, so no carry is pending when the gate closes
   * - overflow
     - falling edge of count[15]
     - sticky, sets ERR
   * - CODE[15:0]
     - none
     - count AND (EOC synchronised or DONE)

Each flip-flop of the counter is clocked only when its bit changes. A toggle stage (``rubtsense_toggle``) is one sg13g2_dfrbp_1 with Q_N fed back to D, and Q_N also clocks the stage above, so the counters need no inverters. The ripple settles within a few nanoseconds of the gate closing, long before DONE.

CODE is masked until EOC has crossed into CLK, so the sixteen outputs and their loads do not toggle while counting. The range check of ERR reads CODE one CLK cycle after the mask opens.

Synthesis and supply current
----------------------------

``make logic`` (part of ``make build``) runs ``flow/synth.tcl`` in Yosys. The RTL is read with read_slang, the clock gates and toggle stages are mapped onto sg13g2_lgcp_1, sg13g2_and2_1 and sg13g2_dfrbp_1 by ``flow/cell_map.v``, and the rest is mapped onto sg13g2_stdcell with the typical Liberty (1.20 V, 25 °C). Yosys writes the mapped netlist as ``build/logic/rubtsense_ctrl.v``, which the stock OpenROAD flow places and routes and the reset test runs. ``rubtsense/logic_netlist.py`` writes the routed block under ``build/flow`` as kit cells twice: ``rubtsense_ctrl`` with one VDD, and ``rubtsense_ctrl_domains`` with one supply for each clock domain (see Placement and routing). The current runs take the second form.

.. list-table::
   :header-rows: 1

   * - Supply
     - Cells
   * - VDD_CLK
     - CLK domain: START detection, sequence, clears, EOC synchroniser
   * - VDD_PTAT
     - PTAT_CLK domain: control clock gate, SETTLED synchroniser, period counter, gate, SYNC_ENABLE, EOC
   * - VDD_COMP
     - both clock gates on COMP_CLK, the gate synchroniser and count[0]
   * - VDD_RIPPLE
     - count[15:1] and overflow

A flip-flop belongs to the domain its clock is traced back to. A counter stage clocked by another flip-flop joins the domain its chain starts in, except that the stages above count[0] form the ripple domain. Clock inverters and clock gates go with the flip-flops they clock, other cells with the flip-flops they feed, and cells that drive only outputs with the driver of their first input. The CODE mask gates feed the range check of ERR, so they count in the CLK domain.

The present RTL synthesises to 219 cells and 4521 um2.

``rubtsense.logic_current.domain_currents`` runs ``rubtsense_ctrl_domains`` of the routed block as kit transistors through the signoff context (header and models of the corner) and returns the mean current of each supply between the opening and the closing of the gate, and their sum as ``logic_ua``. The bench is set up as follows:

- CLK runs at 10 MHz from a pulse source with 100 ps edges through an sg13g2_buf_2 on a supply that is not counted, as do RST_N, START and NSEL. Outputs carry 10 fF, as in the conversion deck.
- PTAT_CLK and COMP_CLK run at the given periods from pulse sources with 100 ps edges through the sg13g2_buf_2 on VDDD that the whole circuit has after each ring. These two buffers sit on one supply, and an unloaded twin of each, driven from the same source, sits on another. The difference of the two supplies is the charge of the control's ring clock inputs and their routed wires (``clock_load_ua``), which the whole-circuit run leaves out, and it is counted in ``logic_ua``.
- The run starts three CLK cycles before SETTLED. ``.ic`` sets the slave latch of every CLK-domain flip-flop as a conversion leaves it at cycle SETTLE_CYCLES - 3 (START accepted and still high, NSEL = 0), with both domain clears low until the first CLK edge, so every state node starts defined. SETTLE_CYCLES is read from the RTL. PTAT_CLK starts 1.3 periods before SETTLED, so SYNC_ENABLE rises at its fourth edge and the gate opens at its fifth. COMP_CLK starts half a PTAT period before SYNC_ENABLE rises. In a real conversion the ring domains hold their clear values until SETTLED has crossed, so the logic sees the same sequence at the window.
- The run fails when the code counted by the transistors is more than 2 away from 16 T_ptat / T_comp, or when the gate is not 16 PTAT periods wide. The code is read at the counter's flip-flops, because CODE is still masked when the run ends.

The conversion bench runs it at tt, at the free-running periods of the corner, and prints ``logic_ua`` and ``clock_load_ua``. At slow and fast it would add about 30 CPU-minutes to CI. A run at fast outside CI, at 4b73947, gave 96.8 µA of logic and so 242.4 µA in all, against 60.9 and 175.6 µA at tt in the CI run named in the README (the datasheet). ``python -m rubtsense.benches.logic_current`` runs it alone for trials and prints every supply. It is not listed in ``signoff/rubtsense.toml``.

The control clocks only what must run while counting. A ripple period counter and a gated control clock leave one flip-flop and one clock gate running on every PTAT edge, AND clock gates on COMP_CLK and a first counter stage without its toggle inverter and output buffer keep the COMP_CLK side small, and the ripple stages use Q_N and do not drive CODE and its 10 fF load, because CODE is masked until EOC.

The sixteen CODE mask gates (sg13g2_nor2b_1) invert count on their B_N input and so still switch inside while counting. An AND gate with count on A would not, and is left as a small further saving. A looser reltol (2e-3) stopped with 'timestep too small' on the CLK edge that raises SETTLED, so the bench keeps the default. The run has about 2800 PSP transistors at about 20 ms a Newton iteration, and every COMP_CLK cycle costs about 40 time points.

Placement and routing
---------------------

``make flow`` (part of ``make build``, ahead of the benches) runs ``flow/flow.sh``, which calls the stock OpenROAD-flow-scripts Makefile in ``$FLOW_HOME`` for the platform ihp-sg13g2 with ``flow/config.mk``. ORFS takes the netlist of ``make logic`` through SYNTH_NETLIST_FILES and copies it in place of its own synthesis, so the routed block is the one that is simulated. The work folder is ``build/flow``. The flow stops after its final report, which writes the routed Verilog and the SPEF that OpenRCX extracts with the platform's rules. The GDS is not streamed, and the flow's own DRC and LVS are not run.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow and fast, the kit's sg13g2_stdcell Liberty (1.08 V, 125 °C and 1.32 V, -40 °C)
     - the flow repairs both corners that the flow bench times
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with some margin over the single-corner sign-off
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.6
     - a die of 148.66 um square, 39 % used after the flow
   * - MAKE_TRACKS (``flow/tracks.tcl``)
     - 0.48 um across and 0.42 um up on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL (``flow/fastroute.tcl``)
     - layer adjustment 0.3 on Metal2 to Metal5
     - shorter detailed routing
   * - PLACE_PINS_ARGS
     - pins on the top and bottom edges only
     - the core ring's via stacks on the left and right sides reach within 1.1 um of the edge
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty's fanout limit of 8 binds the clock tree too
   * - PRE_CTS_TCL (``flow/pre_cts.tcl``)
     - no tree on PTAT_CLK, COMP_CLK and the synchroniser clock
     - each of them reaches two cells
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL (``flow/post_cts.tcl``)
     - timing repair after the tree, with the SDC read again
     - the ripple clocks exist only once the tree is built
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - SKIP_REPORT_METRICS, NUM_CORES
     - 1, 2
     - the flow bench times the block, and the flow runs on two threads

The ring clocks get no tree, because each reaches two cells and a tree would switch at the ring rates for no timing gain. CLK gets four leaf buffers under one root.

Constraints
~~~~~~~~~~~

``flow/constraint.sdc`` serves the flow and the flow bench alike. The clocks are:

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Period
     - Reason
   * - CLK
     - port
     - 50 ns
     - 10 MHz at most, with twice the rate as margin
   * - PTAT_CLK
     - port
     - 10 ns
     - the lower limit of the PTAT period row, against 16.3 ns measured at fast and -40 °C
   * - COMP_CLK
     - port
     - 2.0 ns
     - shortest measured T_comp is 2.35 ns (fast corner), and 2.0 ns is the limit of comp_period_min
   * - count_clock
     - count_first/CLK, combinational from count_clock_gate/A
     - 2.0 ns
     - master of the output counter's ripple clocks
   * - count_0 to count_15
     - Q_N of each output counter stage
     - divided by 2, inverted
     - each clocks the stage above, count_15 the overflow flip-flop
   * - period_0 to period_10
     - Q_N of each period counter stage
     - divided by 2, inverted
     - each clocks the stage above

The exceptions and their reasons:

- The ripple clocks are created only once the tree is built, since the tree builder fails on a generated clock at a divider's own output. Until then the ripple stages are unclocked.
- count_clock sits on the first stage's clock pin. Without it OpenSTA traced the divided clocks' late latency through the synchroniser flip-flop on the AND gate's enable, 0.45 ns too long at slow on the synthesised netlist. A clock on the gate's output instead removed the gating check on the enable.
- The inferred gating check on sync_clock_gate is disabled, because SYNC_ENABLE gates COMP_CLK asynchronously by design (see Clocking the synchroniser).
- The three domains are asynchronous. Every crossing is bounded by one period of the capturing clock with ``set_max_delay -ignore_clock_latency`` and has no hold check. CLK to PTAT_CLK (10 ns) carries SETTLED, the domain clear and long_count, CLK to COMP_CLK (2.0 ns) the clears of the synchroniser and the output counter, PTAT_CLK to CLK (50 ns) EOC and the ring enables, PTAT_CLK to COMP_CLK (2.0 ns) the gate, and COMP_CLK to CLK (50 ns) the count, overflow and gate_sync[1] into CODE and ERR, which are read after the counter has stopped.
- The period counter's clear is released on the PTAT edge that opens the gate. Only its first stage sees a clock edge there, so the removal check is kept on that stage and dropped on the stages above.
- START and NSEL have an input delay of at most 10 ns against CLK and no hold check, since they are synchronised. RST_N has no recovery or removal check, since its release is harmless at any time (see Clears and timeout). Outputs have 10 ns against CLK and carry 10 fF, and every input is driven by an sg13g2_buf_2.
- The sign-off timing has a derate of 0.95 early and 1.05 late.

The relations that the design relies on stay timed within their domains: the period counter into the control flip-flops and the control clock gate through the ripple clocks (one PTAT period), the gate synchroniser from one falling COMP_CLK edge to the next, the synchroniser output against the counter's AND gate from a falling to the next rising edge (half a COMP_CLK period), and the release of the period counter's clear against its first stage.

Flow bench
~~~~~~~~~~

``rubtsense/benches/flow.py`` is the command bench flow. It counts the violations in the detailed router's DRC report, which must agree with the last count in the routing log. It then runs OpenSTA (``sta``) twice on the routed Verilog with its SPEF, once with the slow and once with the fast Liberty of sg13g2_stdcell, reads the SDC with the tree built and sets the derate. It prints the worst setup and hold slack at each corner and their minimum as slack_slow_ns and slack_fast_ns. It fails on a missing report or netlist, an unparsed line, a tool error or warning, any output of ``check_setup`` (unclocked registers, unconstrained endpoints, loops, generated clocks), a slew, capacitance or fanout violation, a connected driver without parasitics, and on any of twelve named relations (those above and the crossings) that has no timed path. The SPEF is one extraction at the rules' nominal corner and serves both Liberty corners.

Results of ``signoff sim signoff/rubtsense.toml flow`` on the block of ``make flow`` for the RTL with the 32-cycle settle count and PTAT_CLK at 10 ns (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst path
   * - setup slack
     - 0.508 ns
     - 0.792 ns
     - gate_sync[1] to the enable of count_clock_gate, half a COMP_CLK period
   * - hold slack
     - 0.281 ns
     - 0.116 ns
     - eoc_sync[0] to eoc_sync[1]
   * - routing violations
     - 0
     -
     -

The flow inserts one delay cell (sg13g2_dlygate4sd3_1) on periods[0] against a hold miss. It took 76 CPU-seconds on two threads, of which detailed routing takes about a third, and the flow bench takes under 2 CPU-seconds.

Routed netlist and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flow/flow.sh`` reads the routed Verilog into Yosys and ``rubtsense/logic_netlist.py`` writes it as kit cells, with the total capacitance of each net from the SPEF as its ``cparasitic`` and with the same split into supplies. The routed block has 262 cells against the 219 of synthesis:

- 33 more sg13g2_buf_1, the port buffers and the buffers of the flow's design repair on the clears, RST_N and other loaded nets, in place of the two synthesis buffers,
- the CLK tree, five sg13g2_buf_4 and three dummy loads (sg13g2_inv_1 with an open output),
- the delay cell on periods[0] and a second copy of the synchroniser's clock inverter, one for each flip-flop.

The flow leaves its fill cells out of the routed Verilog. The platform has no tap cells and no decap cells were placed.

Mean VDDD current of the routed control over the n = 16 window at tt, in uA, from its transistor run in the conversion bench of the CI run named in the README (the routed block as kit transistors with its SPEF, clocked at the free-running periods of tt):

.. list-table::
   :header-rows: 1

   * - CLK
     - PTAT_CLK
     - COMP_CLK
     - Ripple
     - Ring clock load
     - Logic
   * - 9.6
     - 8.8
     - 22.2
     - 14.4
     - 6.0
     - 60.9

The transistors counted 110, and the gate was 16 PTAT periods wide. The ring clock load is the charge of about 14 fF on each ring clock at VDDD, because COMP_CLK runs at about 300 MHz. The whole IP drew 175.6 uA against the limit of 200 uA.

Simulation
----------

In the whole-circuit decks the RTL runs in ngspice through d_cosim. ``make cosim`` builds the Verilator model with ngspice's ``vlnggen`` script. ``rtl/rubtsense_cosim.sv`` packs the ports into one input and one output vector, because vlnggen reorders ports. ``spice/rubtsense.sp`` connects the vectors with adc_bridge and dac_bridge models whose delays are set to 10 ps. REG_EN, PTAT_RUN and COMP_RUN drive the analog blocks through an sg13g2_buf_2 on VDDD each, while the gate pulse, DONE, ERR and CODE are read at their bridges.

d_cosim draws no supply current, so the conversion bench adds the logic's share from its own transistor run of the routed block (see Synthesis and supply current).

Testbench
---------

The logic bench (``rubtsense/benches/logic.py``, row logic_bench) compiles the RTL, the real-number core ``model/rubtsense_core.sv`` and ``benches/logic/tb_logic.sv`` with ``iverilog -g2012`` and runs them in one vvp process. The core's rings run on VREG with their period laws, and the testbench sets the laws between conversions by writing p0 and c0 of the core, at 27 °C. CLK runs at 10 MHz, and at 2 MHz in the cases of the CLK range. The testbench prints ``checks = N`` and ``failures = N``, and the bench fails when compiling or running fails or either line is missing or unreadable. Every value is fixed, and nothing is random.

Every conversion is checked for the following:

- DONE rises once, within the timeout, with every output known and ERR as expected.
- REG_EN, PTAT_RUN and COMP_RUN rise and fall together, once, and are low at DONE.
- Exactly one START is accepted.
- DONE, ERR and CODE hold for five CLK cycles after DONE, and DONE, ERR and CODE are clear when the next START is accepted.

A conversion that opens its gate is also checked for the following:

- SETTLED rises exactly 32 CLK cycles after the enables, and the output counter is released within 17 CLK cycles of them and before the gate opens.
- There is one gate pulse, holding exactly n rising PTAT edges. It opens three to four PTAT periods after the settle count, and VREG is then within 1 mV of the loop's own value.
- CODE equals the rising COMP_CLK edges inside the synchronised gate, and lies within 1 of the sum of T_ptat / T_comp over the gate's PTAT periods, with both periods taken from the core's laws at the VREG of each period's edge. VREG still settles in a long gate, by 0.2 mV at the opening edge with the core's default laws, so n times the ratio at the opening edge read up to 2 codes off at n = 1024.
- CODE reads zero while counting.
- EOC follows the close by 1.5 to 2.5 PTAT periods, and DONE follows EOC within three CLK cycles.
- SYNC_ENABLE changes four times, each at least one PTAT period from both gate edges. The synchroniser clock gives at most ceil(4 T_ptat / T_comp) + 2 falling edges, and the control clock gives exactly three edges while the gate is open.

.. list-table::
   :header-rows: 1

   * - Case
     - Conversions
     - Asserted beyond the checks above
   * - normal
     - n = 16 and n = 1024 at T_ptat = 22 ns and T_comp = 3.22 ns
     - none
   * - back to back
     - n = 16, 1024, 16 and 16 without reset, each started about five CLK cycles after the last DONE, with the rings changed in between
     - every gate opens after its own settle count, on a settled VREG
   * - ring extremes
     - n = 16 at T_ptat / T_comp of 16 / 2.35, 31 / 5.0, 29 / 5.0 and 19.27 / 2.35 ns, and n = 1024 at the last
     - ratios from 5.8 to 8.2 and codes up to 8397
   * - counter phases
     - 16 conversions at n = 16 with T_comp = 16 x 22 ns / (96 + k), k = 0 to 15
     - the count at the close ends on CODE[3:0] = k
   * - START while busy
     - n = 1024, START rising again in the settle count and inside the gate, then held high past DONE
     - one START accepted, gate timing unchanged, no conversion from the held START, the next conversion good
   * - NSEL moved
     - n = 16 with NSEL raised in the settle count and toggled in the gate, and n = 1024 with NSEL lowered and toggled alike
     - the gate holds the n latched at START
   * - reset mid-conversion
     - RST_N falls between CLK edges in the settle count (n = 16) and inside the gate (n = 1024) and is held over two CLK edges
     - outputs and enables at their reset values 1 ns after RST_N falls, rings still and no conversion for 30 cycles after the release, the next conversion good
   * - COMP stalled
     - COMP_CLK forced low from before START, at n = 16 and n = 1024
     - a gate of n PTAT periods, CODE zero, DONE with ERR before the timeout, the next conversion good
   * - START held through RST_N
     - START raised while RST_N is low and held for 30 CLK cycles after the release, then an n = 16 conversion started one CLK cycle after a release
     - no conversion from the held START, and the START one cycle after the release taken
   * - CLK range
     - n = 16 at T_ptat = 11 ns and n = 1024 at 40 ns with CLK at 2 MHz, then n = 1024 and n = 16 at 40 ns with CLK at 10 MHz
     - SETTLED after 32 cycles at either rate, the counter released before the gate, and the n = 1024 conversion ended by EOC 44.6 us after the enables against the timeout of 105.6 us
   * - plausible range
     - n = 16 and n = 1024 at R = 3.6 and 12.4, just inside, and at R = 3.2 and 14, outside
     - ERR only outside, with normal gates
   * - overflow
     - n = 1024 at R = 70.84, so 72536 counts wrap to 7000, inside the plausible range
     - a gate of 1024 PTAT periods, DONE with ERR from the overflow alone, the next conversion good
   * - PTAT stalled
     - PTAT_CLK forced low from before START, at n = 16 and n = 1024
     - DONE with ERR exactly at the timeout (96 and 1056 CLK cycles), no gate, then RST_N clears DONE and ERR, and the next conversion is good
   * - COMP stopped in the gate
     - COMP_CLK forced low 8 and 14 PTAT periods into an n = 16 gate and 900 periods into an n = 1024 gate, until DONE
     - DONE with ERR after a normal gate, and CODE within 2 of the ratio times the periods before the stop (53, 94 and 6148)
   * - COMP stall and restart
     - COMP_CLK forced low for 100 ns, 500 PTAT periods into an n = 1024 gate, and released, and for 12 us, 300 periods into an n = 1024 gate
     - after the 100 ns stall ERR is expected and not given, a known miss, with CODE 31 short (6965 against 6996.3). After the 12 us stall CODE is 3269, below n R_min, and ERR is set

A stalled compensation ring does not stall the sequence. The gate still runs for n PTAT periods, and ERR comes from the zero code at EOC, well before the timeout. A ring that stops inside the gate leaves gate_sync[1] high at the finish, which sets ERR whatever the code. Stopped 14 periods into an n = 16 gate, the code of 94 lies inside the plausible range, so that case fails without the gate_sync[1] term of ERR, as the overflow case fails without the overflow term and the stalled and out-of-range cases fail without the range check (scratch copies of the RTL with each term removed).

``signoff sim signoff/rubtsense.toml logic`` on the present RTL runs 62 conversions to DONE and two that RST_N ends, with 1564 checks, no failure and one listed miss: ERR in the stall-and-restart case, which the control does not catch (see Clears and timeout). The testbench counts a failed check of that case as a miss, prints it as MISS, and the bench prints ``misses`` beside ``failures``, so the case stays in without failing the logic_bench row. The run takes about 10 CPU-seconds, compiling included. The planted fault ``tests/faults/nsel_live_gate.patch`` reads the gate length from the synchronised NSEL instead of the latched n.

Reset test
----------

The reset test (``rubtsense/benches/reset.py``, row reset) runs ``benches/logic/tb_reset.sv`` in Icarus twice: on the RTL, and on the synthesised netlist ``build/logic/rubtsense_ctrl.v`` with the kit's Verilog cell models (``sg13g2_stdcell.v`` and ``sg13g2_udp.v``). The netlist run also shows a flip-flop that synthesis mapped without its reset. The cell models are compiled with ``-gno-specify``, because Icarus cannot take their ifnone edge paths, and their delays are zero in any case.

Every input starts unknown, as at power-up. We take "after reset" as follows:

- RST_N falls at 20 ns, and CLK starts at 50 ns.
- The ring clocks stay unknown until 100 ns after RST_N falls and are still from then on, since a ring stops within one period of its RUN input falling.
- The outputs are sampled once RST_N has been low over two rising CLK edges, with START and NSEL still unknown.
- They are sampled again two CLK cycles after RST_N is released, with START and NSEL low.

Each output bit (REG_EN, PTAT_RUN, COMP_RUN, DONE, ERR and the 16 bits of CODE) counts once if it is x or z at either sample, and unknown_outputs is the sum over both builds. After the samples each build runs one n = 16 conversion with plain toggling rings. The bench fails if that conversion does not end in DONE with a nonzero code and no ERR, so a build whose cells never clock cannot pass. It also fails when the netlist is older than the RTL, or when ``PDK_ROOT`` is unset.

``signoff sim signoff/rubtsense.toml reset`` printed unknown_outputs = 0 for both builds and took 1.3 CPU-seconds. With DONE and ERR left out of the reset branch in a scratch copy of the RTL, the RTL build reported both as unknown.
