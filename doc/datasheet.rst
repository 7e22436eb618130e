rubtsense datasheet
===================

rubtsense is an on-die temperature sensor for a CMOS image sensor on IHP SG13G2. It reads die temperature from -40 to 120 °C, and after a two-point trim at -40 and 80 °C the reading is within ±2.0 °C of the die temperature.

The sensor turns temperature into the ratio of two oscillator periods. A PTAT ring (a NAND and sixteen loaded sg13_lv inverters) has a period that rises with temperature. A compensation ring (a NAND and ten current-starved stages, biased by the diode network comp_bias) has a period close to the PTAT period divided by absolute temperature, so the ratio R = T_ptat / T_comp is nearly linear in absolute temperature. The conversion control holds the PTAT ring for n periods (n = 16 or 1024) and counts the compensation ring during that pulse, so CODE = n R.

Both rings and the network run from VREG, a local 1.2 V rail. A low-dropout regulator makes VREG from the shared 3.0 to 3.6 V analog rail VDDA and follows the 1.2 V reference VREF, so switching on VDDA does not move the code. The control runs from VDDD on sg13g2_stdcell and is clocked by CLK.

::

   VDDA, VREF ──► regulator ──VREG──┬──► ptat_ring ─────────────── PTAT_CLK ─┐
                     ▲              ├──► comp_bias ─BIASP,BIASN─► comp_ring ─ COMP_CLK ─┤
                     │ REG_EN       │                  ▲ COMP_RUN                        │
                     │              │     ▲ PTAT_RUN   │                                 ▼
   CLK, RST_N, START, NSEL ──► rubtsense_ctrl (VDDD, sg13g2_stdcell) ──► DONE, ERR, CODE[15:0]

Ports
-----

The ports are those of the ``rubtsense`` subcircuit. In SPICE the code is CODE0 to CODE15.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog rail, feeds the regulator only
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - digital core supply of the control and the ring output buffers, must be present whenever VDDA is
   * - VSS
     - ground
     - 0 V
     - common ground and substrate
   * - VREF
     - input
     - 1.2 V
     - reference of the regulator, a gate input only
   * - CLK
     - input
     - VDDD
     - clock of the control, 2 to 10 MHz, 10 MHz nominal
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low, aborts a conversion, no timing rule against CLK
   * - START
     - input
     - VDDD
     - a rising edge starts one conversion, ignored while a conversion runs
   * - NSEL
     - input
     - VDDD
     - 0 selects n = 16, 1 selects n = 1024, latched when START is accepted
   * - DONE
     - output
     - VDDD
     - high from the end of a conversion until the next START is accepted
   * - ERR
     - output
     - VDDD
     - high with DONE when the conversion ended in error (see Errors)
   * - CODE[15:0]
     - output
     - VDDD
     - compensation periods counted in the gate, zero while converting, held while DONE is high
   * - VREG
     - output
     - 1.2 V
     - local rail, brought out for probing only and never loaded

VDDD must come up before or with VDDA and stay up while VDDA is present. With VDDD absent the regulator's enable is undefined, and the regulator can switch itself on and hold VREG at 1.2 V, drawing VDDA current, until VDDD rises with REG_EN low.

Inside the IP the control drives REG_EN, PTAT_RUN and COMP_RUN through sg13g2_buf_2 cells on VDDD, and the rings return PTAT_CLK and COMP_CLK through buffers on VREG and then on VDDD. None of these nets is a port.

Pin timing
----------

CLK may run at any frequency from 2 to 10 MHz. The settle count of 32 CLK cycles gives VREG 3.2 µs to settle at 10 MHz, and the regulator is designed for that time, so CLK must not run faster. A slower CLK lengthens the settle count and the timeouts alike.

A conversion runs as follows:

- START is synchronised to CLK by two flip-flops, and its rising edge is detected in the CLK domain. A rising edge is accepted only while the converter is idle, and NSEL is sampled at the same CLK edge as START.
- On acceptance DONE, ERR and CODE clear, and REG_EN, PTAT_RUN and COMP_RUN rise together, so the rings load VREG from the start.
- The control waits 32 CLK cycles for VREG to settle.
- The gate opens three to four PTAT periods after the settle count and stays open for exactly n PTAT periods. The compensation ring is counted while it is open.
- EOC rises two PTAT periods after the gate closes, and the three enables fall with it.
- EOC is synchronised into CLK. CODE shows the count one CLK cycle before DONE rises, and DONE, ERR and CODE hold until the next START is accepted.

The inputs must meet these rules:

- START must be high over at least one rising CLK edge, and low over at least one before it rises again. A START that rises while a conversion runs, or stays high past DONE, starts nothing.
- After RST_N is released, START must be low over at least one rising CLK edge before its rising edge is taken. A START held high through RST_N starts nothing until it falls and rises again.
- NSEL must be set at least one CLK cycle before START rises and held until the conversion is accepted (REG_EN high). Later changes of NSEL do not affect the conversion.
- RST_N has no timing rule against CLK. Its assertion clears the control at once, and its release may fall anywhere in the CLK cycle, because at the release every flip-flop that it clears holds its reset value on D, or is the first stage of a synchroniser, or is the output counter's clear, which then reaches only cleared flip-flops that no clock reaches. The flow leaves its recovery and removal untimed for the same reason. The logic testbench and the reset test hold RST_N low over two rising CLK edges.

.. list-table::
   :header-rows: 1

   * - Step
     - Duration
   * - START rising to REG_EN
     - 2 to 3 CLK cycles
   * - settle count
     - 32 CLK cycles
   * - settle count to gate open
     - 3 to 4 PTAT periods
   * - gate
     - n PTAT periods
   * - gate closed to EOC
     - 2 PTAT periods
   * - EOC to DONE
     - 2 to 3 CLK cycles
   * - START to DONE
     - 36 to 38 CLK cycles and n + 5 to n + 6 PTAT periods

The PTAT period ranges from 16.3 ns (fast, -40 °C) to 31.0 ns (slow, 120 °C) in the rings bench of the CI run named in the README (extracted oscillators). With CLK at 10 MHz a conversion takes:

.. list-table::
   :header-rows: 1

   * - n
     - T_ptat
     - Gate
     - START to DONE
   * - 16
     - 16.3 ns
     - 0.261 µs
     - 3.942 to 4.159 µs
   * - 16
     - 31.0 ns
     - 0.496 µs
     - 4.251 to 4.482 µs
   * - 1024
     - 16.3 ns
     - 16.69 µs
     - 20.373 to 20.589 µs
   * - 1024
     - 31.0 ns
     - 31.74 µs
     - 35.499 to 35.730 µs

At 2 MHz the CLK part of a conversion is 18 to 19 µs instead of 3.6 to 3.8 µs.

In the quiet n = 16 conversion of the conversion bench at tt in the CI run of 47a150d (T_ptat 22.24 ns, every analog cell extracted), DONE rose 4.17 µs after START, inside the 4.07 to 4.29 µs that the durations above give.

Errors
------

ERR is decided once, at the CLK edge that raises DONE, and held with DONE. It is the OR of four terms in ``rtl/rubtsense_ctrl.sv``: the timeout ended the conversion, the output counter overflowed, the gate's synchronised copy in the COMP_CLK domain is still high, or CODE lies outside n R_min to n R_max. R_min is 3.5 and R_max is 12.5 (56 to 200 at n = 16, 3584 to 12800 at n = 1024). The rings bench measured R from 4.91 (slow, -40 °C) to 9.70 (fast, 120 °C) in the CI run named in the README, so the range leaves about a quarter below and a third above for mismatch and the corners that CI does not run. A code that came with ERR must be discarded.

The table gives each case as the RTL handles it. Every row but the last is a case of the logic testbench (``benches/logic/tb_logic.sv``, RTL with the real-number core), which checks DONE, ERR and CODE as given.

.. list-table::
   :header-rows: 1

   * - Case
     - DONE
     - ERR
     - CODE
   * - PTAT ring stalled
     - at the timeout, 96 CLK cycles after acceptance at n = 16 and 1056 at n = 1024 (9.6 and 105.6 µs at 10 MHz)
     - high
     - what was counted, zero when the gate never opened
   * - compensation ring stalled from START
     - after a normal gate of n PTAT periods, well before the timeout
     - high (zero code below n R_min)
     - zero
   * - compensation ring stopped inside the gate and still stopped when it closes
     - as in a good conversion
     - high (synchronised gate still high)
     - the edges counted before the stop
   * - code outside n R_min to n R_max
     - as in a good conversion
     - high
     - the count
   * - counter overflow (n R ≥ 65536)
     - as in a good conversion
     - high (sticky overflow)
     - the count modulo 65536
   * - START rising while a conversion runs, or held high past DONE
     - once, for the first START only
     - as for that conversion
     - as for that conversion
   * - RST_N low mid-conversion
     - low at once, and no DONE for that conversion
     - low at once
     - zero at once
   * - compensation ring stalled and restarted inside the gate, code in range
     - as in a good conversion
     - low (listed miss)
     - short by the stall

A compensation ring that stalls and restarts inside the gate leaves the synchronised gate clear and gives a short code, which sets ERR only if the code falls below n R_min. A stall of 100 ns in an n = 1024 gate gives a code 0.45 % short (about 1.4 °C at 27 °C) and no ERR, and the logic testbench keeps this case as a listed miss. A stall of 12 µs in the same gate gives a code below n R_min and sets ERR. No error needs RST_N, since the next START runs a normal conversion, and the rings stop within one period of their RUN input falling.

Electrical characteristics
--------------------------

Every figure below is generated by ``make datasheet`` from the last signoff run in ``build/signoff``, here the CI run of 47a150d that the README names. Corners are tt (3.3 V, 27 °C, VDDD 1.2 V), slow (ss, 3.0 V, -40 °C, VDDD 1.08 V) and fast (ff, 3.6 V, 120 °C, VDDD 1.32 V). The trim and supply benches sweep temperature and VDDA themselves at the corner's process.

Every analog leaf is drawn, so each transistor row runs on the Magic extraction of the regulator, ptat_ring, comp_bias and comp_ring, and the Source column reads "extracted". Model rows come from the real-number model. A row shown as not measured has no figure in the run, and its reason is in the Status column and in the pending list.

.. include:: datasheet_figures.rst
   :start-after: .. figures-electrical-characteristics
   :end-before: .. figures-supply-current

Supply current by block
-----------------------

The whole-circuit conversion runs the control as RTL through d_cosim, which draws no current. The control's share comes from its own transistor run of the routed netlist over the same counting window, clocked at the free-running periods of the corner. PTAT_CLK and COMP_CLK reach it through the sg13g2_buf_2 cells on VDDD that the whole circuit has, so the charge of its ring clock inputs is counted (``clock_load_ua``, part of ``logic_ua``). The specification sets the active current at tt only, so CI runs the control's transistor run there alone.

The largest supply current is at fast. We ran the control's transistor run at fast outside CI on 2026-12-24, at commit 4b73947 (the routed netlist of ``make flow``, with the same RTL and flow as d727c54), with the fast corner's header of the CI run and the rings bench's fast periods at 120 °C (23.61 and 2.433 ns). It drew 96.8 µA (7.3 µA of it the ring clock load) and took 1095 CPU-seconds. With the 145.6 µA of the analog share at fast in the CI run, the whole IP draws 242.4 µA at fast. A design must allow for that figure, which is over the 200 µA that the specification sets at tt. Slow has no control figure, and its analog share of 94.5 µA is the lowest of the three corners.

.. include:: datasheet_figures.rst
   :start-after: .. figures-supply-current
   :end-before: .. figures-rings

Energy per conversion and power-down current
--------------------------------------------

The energy of a conversion is the supply power integrated over the time REG_EN is high, with the control's current added for the whole conversion. The table below is generated from the quiet n = 16 conversion of the conversion bench in the CI run of 47a150d (extracted analog cells, analog share from its VDDA and VDDD currents) and from the control's transistor run over the counting window, which is charged from START to DONE. That over-counts the settle count, where the COMP_CLK and ripple domains do not clock. The analog share from START to DONE includes the regulator's start-up, its settle count, the counting window and the discharge of VREG after EOC. An n = 1024 conversion adds 1008 PTAT periods at the window's power.

.. include:: datasheet_figures.rst
   :start-after: .. figures-energy
   :end-before: .. figures-supply-current

With the control's 96.8 µA at fast from the run outside CI named above (127.8 µW at 1.32 V), a conversion at fast takes 2.24 nJ at n = 16 and 17.1 nJ at n = 1024. The idle time between conversions draws the power-down current below, which a user adds for the conversion rate of the system.

The power-down current comes from the ``power_down`` bench of ``signoff/rubtsense.toml``. It holds START low, so REG_EN stays low, and runs the whole IP for 2 µs from its operating point with CLK running. It prints the mean VDDA and VDDD currents over the second microsecond, after the off-state pulls have settled. The control runs through d_cosim there, so its leakage comes from a second run of the routed netlist as kit transistors, reset and then idle for 400 ns with every clock stopped low, averaged over the last 200 ns. No row of the specification judges these figures. The figures below are from ``signoff sim signoff/rubtsense.toml power_down`` at each corner on 2026-12-24 (extracted analog cells, routed control), which took 67.6 CPU-seconds in all.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA (µA)
     - VDDD, analog cells and drivers (µA)
     - VDDD, control (µA)
     - Power-down (µA)
   * - tt
     - 0.0000127
     - 0.00091
     - 0.044
     - 0.045
   * - slow
     - 0.0000044
     - 0.000031
     - 0.0023
     - 0.0023
   * - fast
     - 0.0038
     - 0.167
     - 6.82
     - 6.99

These figures hold with VDDD present, as in the bench. The control's leakage at ff and 120 °C dominates the idle current. VDDA draws only the leakage of the disabled regulator, whose pass gate is pulled to VDDA and VREG to VSS.

Rings by corner
---------------

.. include:: datasheet_figures.rst
   :start-after: .. figures-rings
   :end-before: .. figures-model

Model
-----

The model bench prints its figures and the rings' period laws at each corner, listed here as printed.

.. include:: datasheet_figures.rst
   :start-after: .. figures-model
   :end-before: .. figures-areas

Areas
-----

The drawn cells' areas are the bounding boxes of their GDS, so ``make layout`` must have run before ``make datasheet``.

.. include:: datasheet_figures.rst
   :start-after: .. figures-areas
   :end-before: .. figures-end

The conversion control is placed and routed by ``make flow`` (the kit's stock OpenROAD flow): its cells take 4872 µm² at 39 % utilisation of the core, so the core is about 12400 µm² (the flow's route log, run of the commit named in the README). The flow's placement density was chosen for quick routing, not for area.

Trim
----

Each die is trimmed at two temperatures, -40 and 80 °C, from n = 1024 codes. The trim keeps two numbers per die (the slope and the offset of R against temperature), and any later code at either n is converted with them. ``rubtsense.calibration`` holds the procedure:

.. code-block:: python

   from rubtsense.calibration import Trim

   # codes read at n = 1024 with the die held at -40 and 80 °C
   trim = Trim.from_codes((-40.0, 5970), (80.0, 7810), n=1024)

   trim.celsius(7000, n=1024)   # 27.17 °C
   trim.celsius(110, n=16)      # 29.78 °C, one code is about 4 °C at n = 16
   trim.resolution(n=1024)      # 0.0652 °C per code

The codes in the example are 1024 times the trim bench's ratios at tt in the CI run named in the README (-40, 80 and 27 °C), and 110 is that run's quiet n = 16 conversion at tt and 27 °C. The readings may be given in either order. A code of zero, a code beyond sixteen bits, a code that is not a whole number, or two trim temperatures less than 1 °C apart raise ValueError. A code that came with ERR must not be passed in. The residual after this trim is the first row of the electrical characteristics, and the trimmed error plot below shows it against temperature.

A reading is converted by T = (CODE / n - offset) / slope, with the offset and slope of the trim. One code is 1 / (n slope), about 0.065 °C at n = 1024 and 4.2 °C at n = 16 at tt, so an n = 16 reading carries up to half a code of quantization on top of the residual. The table below applies the trim exactly as above to the trim bench's ratios at each corner in the CI run of 47a150d (extracted oscillators): the trim codes are 1024 times the ratios at -40 and 80 °C, rounded, and each reading is n times the ratio at each of the bench's seven temperatures, rounded. The worst error over -40 to 120 °C is given for each trim. The one-point and corrected columns use the constants committed in ``rubtsense/trim_constants.json``.

.. include:: datasheet_figures.rst
   :start-after: .. figures-accuracy
   :end-before: .. figures-vref

At n = 16 the quantization alone exceeds the ±2.0 °C of the specification, which holds at n = 1024. A reading at n = 16 suits a quick check of the die temperature.

Two further trims use the process spread that ``make trims`` fitted on runs that no row judges (the trim notes give the fit set, the forms and the fit residuals). Neither changes the silicon, and each keeps the same two numbers or fewer per die:

.. code-block:: python

   from rubtsense.calibration import OnePointTrim, CorrectedTrim

   # one code at n = 1024 with the die held at 27 °C
   one = OnePointTrim.from_code(7000, n=1024)
   one.celsius(7810)            # 80.08 °C

   # the codes at -40 and 80 °C, with the curvature predicted from them
   corrected = CorrectedTrim.from_codes((-40.0, 5970), (80.0, 7810), n=1024)
   corrected.celsius(7000)      # 27.15 °C

- One-point trim at 27 °C: T = 27 + sum over k = 1 to 3 of (a_k + b_k (R27 - R0)) y^k with y = (R / R27 - 1) / 0.1, so only R27 is stored.
- Corrected two-point trim: the line through the two codes reads t, and T = t + (t + 40)(t - 80) / 3600 × (c_0 + c_1 (t - 20) / 60), with c_0 and c_1 linear in R80 / R-40 and R-40, so the two codes are stored as for the plain trim.

The trim procedure is the same for all three: the die is held at each trim temperature until it has settled (the sensor reads the die, so the soak is the package's thermal time, not the sensor's), several n = 1024 conversions are averaged, and the codes (one for the one-point trim, two for the others) are stored with the die. A code that came with ERR is repeated, never stored. The new trims accept an averaged code, refuse a code outside 1 to 65535, a count other than 16 or 1024, readings at other temperatures than their own, and a constants file with a missing or non-finite constant. Their own rows in the trim bench hold the one-point residual within ±2.0 °C and the corrected residual within ±1.0 °C at every corner and at each of the 20 mismatch samples.

VREF
----

The regulator follows VREF one to one, so VREF sets VREG and the ratio follows it. In the CI run of 47a150d the model bench steps VREG by 10 mV at 45 °C (extracted cells) and prints d ln R / d VREG as ``vreg_sensitivity_per_v``. Times R over the trim slope, this gives the reading's shift per millivolt of VREF:

.. include:: datasheet_figures.rst
   :start-after: .. figures-vref
   :end-before: .. figures-energy

The reading moves by about 0.31 to 0.42 °C per mV of VREF. The trim takes out a constant VREF error, but not one that arises after the trim. Two VREF errors enter the reading directly:

- a drift of VREF between the trim and the use (ageing, load or supply of the reference),
- the curvature of VREF over temperature, which is its departure from a straight line through its values at -40 and 80 °C, since a linear part is taken out with the trim's slope.

Their sum must stay within the share of the ±2.0 °C that the design leaves for the reference. With 0.5 °C for VREF, its drift and curvature together must stay within 1.18 mV at every corner (the slow corner's figure). The residual leaves 0.91, 0.68 and 0.51 °C of the ±2.0 °C at tt, slow and fast, which VREF may take only if nothing else does, and which is 1.6 mV at slow and 1.7 mV at fast. A drift and curvature of 1.2 mV together (0.1 % of VREF) move the reading by 0.37 to 0.51 °C.

Plots
-----

``make datasheet`` draws these from the same run as the tables. Each title names its bench and whether it shows the model, a schematic or an extracted layout.

.. image:: datasheet_transfer.png

The model's n = 1024 code against temperature at each corner.

.. image:: datasheet_trimmed_error.png

Error after the two-point trim: the trim bench's transistor runs as points and the model as lines.

.. image:: datasheet_mismatch.png

Worst trimmed error of the mismatch samples at tt, with signoff's mean ± 3σ and the limit.

.. image:: datasheet_regulator_ac.png

Regulator loop gain, loop phase and rejection of VDDA against frequency at each corner.

.. image:: datasheet_startup.png

VREG, START, the gate and DONE through one n = 16 conversion at tt, with VREG near the end of the settle count magnified.

``make plots`` draws the four cells' layouts (``layout_regulator.png``, ``layout_ptat_ring.png``, ``layout_comp_bias.png`` and ``layout_comp_ring.png``) with their main groups, which the layout notes show.

Open items
----------

``signoff/pending`` lists every row that is not met and every part that is not built, each with its reason. At the time of writing it holds:

- the one-point trim, which is later work,
- a compensation ring that stalls and restarts inside the gate with the code in its plausible range, which gives no ERR (see Errors),
- the compensation ring's current against its plan.

The PNGs and ``datasheet_figures.rst`` are made by ``make datasheet`` and are committed only when they come from a whole CI run.
