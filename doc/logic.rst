Conversion control
==================

``rtl/rubtsense_ctrl.sv`` holds the conversion sequence in synthesisable SystemVerilog for sg13g2_stdcell. It has three clock domains: the bench clock CLK, the PTAT ring clock PTAT_CLK and the compensation clock COMP_CLK. The free-running COMP_CLK reaches only two latch clock gates (sg13g2_lgcp_1). One clocks the two-flop gate synchroniser around each gate edge, the other clocks the first bit of the output counter while the synchronised gate is high.

Sequence
--------

- START is synchronised to CLK by two flip-flops. A rising edge is accepted only while the converter is idle, and NSEL is latched with it (0 selects n = 16, 1 selects n = 1024).
- On acceptance REG_EN, PTAT_RUN and COMP_RUN rise together, so the rings load VREG for the whole settling time.
- The settle counter waits 64 CLK cycles (6.4 us at 10 MHz) and then raises SETTLED.
- SETTLED crosses into the PTAT_CLK domain through two flip-flops. The next PTAT edge raises SYNC_ENABLE, and the gate opens one edge later and stays high for exactly n PTAT periods.
- The gate crosses into the COMP_CLK domain through two flip-flops and enables the counter's clock gate. Both gate edges see the same delay, so the counted width is still n PTAT periods.
- The synchroniser flip-flops are clocked only while SYNC_ENABLE is high: from one PTAT period before the gate opens to one period after, and again from one period before it closes to one period after. In between they hold the open gate, so the counter's clock gate stays enabled.
- EOC rises two PTAT periods after the gate closes, so the closing edge reaches the counter at the slowest COMP_CLK. REG_EN, PTAT_RUN and COMP_RUN fall together on EOC.
- EOC is synchronised into CLK. DONE rises and CODE is held until the next START.

Clocking the synchroniser
-------------------------

SYNC_ENABLE comes from the PTAT_CLK domain and is asynchronous to COMP_CLK, so its clock gate latch can go metastable and pass a runt clock when SYNC_ENABLE changes near a rising COMP_CLK edge. A runt clock cannot change a flip-flop whose D equals its Q. Every change of SYNC_ENABLE is therefore placed at least one PTAT period away from both gate edges, where the gate and both synchroniser flip-flops agree. Near a gate edge a runt could leave a synchroniser flip-flop metastable and corrupt the count.

A PTAT period must hold at least two COMP_CLK rising edges after a gate edge, so that the edge passes both flip-flops before SYNC_ENABLE falls. The rings row asks for a period ratio of at least 3, which covers it.

SYNC_ENABLE makes the gate open one PTAT period later than with a free-running synchroniser, three to four PTAT edges after SETTLED. The settle count and the counted width are unchanged.

Clears and timeout
------------------

The PTAT_CLK and COMP_CLK domains are cleared asynchronously while the converter is idle and released one CLK cycle after the rings are enabled. A stopped ring therefore never carries SETTLED or EOC into the next conversion. Each cleared flip-flop holds its reset value on D until SETTLED rises, so the release needs no synchronisation to PTAT_CLK.

The output counter is held clear for the first 32 CLK cycles of the settle count, while the compensation ring starts, and is released well before the gate can open.

A CLK-domain timeout (settle plus 64 cycles at n = 16, settle plus 1024 cycles at n = 1024) forces the end of the conversion if a ring stalls. ERR is set when the timeout ended the conversion, when the output counter overflowed, or when CODE is zero.

Output counter
--------------

.. list-table::
   :header-rows: 1

   * - Bits
     - Clock
     - Structure
   * - CODE[0]
     - gated COMP_CLK
     - toggle flip-flop
   * - CODE[15:1]
     - falling edge of the bit below
     - ripple counter, so no carry is pending when the gate closes
   * - overflow
     - falling edge of CODE[15]
     - sticky, sets ERR

Each flip-flop of the counter is clocked only when its bit changes. The counter was first a four-bit synchronous prescaler below the ripple stages, and its four flip-flops on the gated COMP_CLK drew most of the logic's current (see below). The ripple settles within a few nanoseconds of the gate closing, long before DONE.

Simulation
----------

In the whole-circuit decks the RTL runs in ngspice through d_cosim. ``make cosim`` builds the Verilator model with ngspice's ``vlnggen`` script. ``rtl/rubtsense_cosim.sv`` packs the ports into one input and one output vector, because vlnggen reorders ports. ``spice/rubtsense.sp`` connects the vectors with adc_bridge and dac_bridge models whose delays are set to 10 ps, and each bridge output drives an sg13g2_buf_2 on VDDD.

d_cosim draws no supply current. ``spice/logic_load.sp`` repeats the kit cells that the first RTL had on COMP_CLK (two synchroniser flip-flops, the clock gate and a four-bit synchronous prescaler) as transistors on VDDD, so the supply current of the conversion bench carries an estimate of the logic's share. The PTAT_CLK and CLK domains are left out of that estimate, which the synthesised netlist below replaces.

``tests/test_ctrl.py`` runs ``tests/rtl/tb_ctrl.sv`` in Icarus with behavioural rings that start and stop with their RUN inputs. It runs conversions back to back without a reset, checks that each gate opens at least 6.4 us after START and holds exactly n PTAT edges, closes the gate at each of the 16 states of CODE[3:0], toggles NSEL during each conversion, and stalls each ring in turn to check the timeout and ERR. It checks that no output is unknown after each conversion. It checks that SYNC_ENABLE changes exactly four times in each conversion, each change at least one PTAT period from both gate edges, and that the synchroniser sees no more COMP_CLK edges than four PTAT periods hold. It is the project's own test and is not the self-checking bench around the model, which is not built yet.
