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
     - digital core supply of the control and the ring output buffers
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
     - clock of the control, 10 MHz nominal
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low, aborts a conversion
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
     - high with DONE when the timeout ended the conversion, the counter overflowed or CODE is zero
   * - CODE[15:0]
     - output
     - VDDD
     - compensation periods counted in the gate, zero while converting, held while DONE is high
   * - VREG
     - output
     - 1.2 V
     - local rail, brought out for probing only and never loaded

Inside the IP the control drives REG_EN, PTAT_RUN and COMP_RUN through sg13g2_buf_2 cells on VDDD, and the rings return PTAT_CLK and COMP_CLK through buffers on VREG and then on VDDD. None of these nets is a port.

Pin timing
----------

A conversion runs as follows:

- START is synchronised to CLK by two flip-flops. A rising edge is accepted only while the converter is idle, and NSEL is sampled at the same CLK edge as START. START must therefore be high over at least one rising CLK edge, and low over one before the next conversion. NSEL must be set at least one CLK cycle before START rises and held until the conversion is accepted.
- On acceptance DONE, ERR and CODE clear, and REG_EN, PTAT_RUN and COMP_RUN rise together, so the rings load VREG from the start.
- The control waits 64 CLK cycles for VREG to settle.
- The gate opens three to four PTAT periods after the settle count and stays open for exactly n PTAT periods. The compensation ring is counted while it is open.
- EOC rises two PTAT periods after the gate closes, and the three enables fall with it.
- EOC is synchronised into CLK. CODE shows the count one CLK cycle before DONE rises, and both hold until the next START is accepted.

.. list-table::
   :header-rows: 1

   * - Step
     - Duration
   * - START rising to REG_EN
     - 2 to 3 CLK cycles
   * - settle count
     - 64 CLK cycles
   * - settle count to gate open
     - 3 to 4 PTAT periods
   * - gate
     - n PTAT periods
   * - gate closed to EOC
     - 2 PTAT periods
   * - EOC to DONE
     - 2 to 3 CLK cycles
   * - START to DONE
     - 68 to 70 CLK cycles and n + 5 to n + 6 PTAT periods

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
     - 7.142 to 7.359 µs
   * - 16
     - 31.0 ns
     - 0.496 µs
     - 7.451 to 7.682 µs
   * - 1024
     - 16.3 ns
     - 16.69 µs
     - 23.573 to 23.789 µs
   * - 1024
     - 31.0 ns
     - 31.74 µs
     - 38.699 to 38.930 µs

In the quiet n = 16 conversion of the same run at tt (T_ptat 22.24 ns), DONE rose 7.37 µs after START in its waveform, inside the 7.27 to 7.49 µs that the durations above give.

RST_N has no synchroniser, so it must be released away from a rising CLK edge, as the flow leaves its removal timing unchecked.

A CLK timeout ends a conversion whose ring has stalled, 128 CLK cycles after acceptance at n = 16 and 1088 at n = 1024 (12.8 and 108.8 µs at 10 MHz), and sets ERR. A stalled compensation ring gives a zero code and ERR at the normal end of the gate. A compensation ring that stops during the gate gives a short code without ERR (an n = 16 code of 53 against 109 in a scratch run of the logic testbench), so ERR does not cover that case. RST_N low clears the outputs and the enables at once, and the rings stop within one period.

Electrical characteristics
--------------------------

Every figure below is generated by ``make datasheet`` from the last signoff run in ``build/signoff``. Corners are tt (3.3 V, 27 °C, VDDD 1.2 V), slow (ss, 3.0 V, -40 °C, VDDD 1.08 V) and fast (ff, 3.6 V, 120 °C, VDDD 1.32 V). The trim and supply benches sweep temperature and VDDA themselves at the corner's process.

signoff labels a row as drawn only when every cell of its bench has a layout. The regulator is not drawn, so every transistor row reads "schematic" in the run's own tables. The Source column therefore follows the cells of each bench as the run simulated them: "extracted oscillators, schematic regulator" means ptat_ring, comp_bias and comp_ring from their Magic extraction and the regulator from its schematic. Model rows come from the real-number model. A row shown as not measured has no figure in the run, and its reason is in the Status column and in the pending list.

.. include:: datasheet_figures.rst
   :start-after: .. figures-electrical-characteristics
   :end-before: .. figures-supply-current

Supply current by block
-----------------------

The whole-circuit conversion runs the control as RTL through d_cosim, which draws no current. The control's share comes from its own transistor run of the synthesised netlist over the same counting window, clocked at the periods that the quiet conversion measured. The specification sets the active current at tt only, so only tt is run.

.. include:: datasheet_figures.rst
   :start-after: .. figures-supply-current
   :end-before: .. figures-rings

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

The conversion control is placed and routed by ``make flow`` (the kit's stock OpenROAD flow): its cells take 4728 µm² at 39 % utilisation of the core, so the core is about 12100 µm² (the flow's route log, run of the commit named in the README). The flow's placement density was chosen for quick routing, not for area.

Trim
----

Each die is trimmed at two temperatures, -40 and 80 °C, from n = 1024 codes. The trim keeps two numbers per die (the slope and the offset of R against temperature), and any later code at either n is converted with them. ``rubtsense.calibration`` holds the procedure:

.. code-block:: python

   from rubtsense.calibration import Trim

   # codes read at n = 1024 with the die held at -40 and 80 °C
   trim = Trim.from_codes((-40.0, 5957), (80.0, 7800), n=1024)

   trim.celsius(6990, n=1024)   # 27.26 °C
   trim.celsius(109, n=16)      # 26.35 °C
   trim.resolution(n=1024)      # 0.0651 °C per code

The codes in the example are 1024 times the trim bench's ratios at tt in the CI run named in the README (-40, 80 and 27 °C), and 109 is that run's quiet n = 16 conversion at tt and 27 °C. The readings may be given in either order. A code of zero, a code beyond sixteen bits, a code that is not a whole number, or two trim temperatures less than 1 °C apart raise ValueError. A code that came with ERR must not be passed in. The residual after this trim is the first row of the electrical characteristics, and the trimmed error plot below shows it against temperature.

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

``make plots`` draws the three cells' layouts (``layout_ptat_ring.png``, ``layout_comp_bias.png`` and ``layout_comp_ring.png``), which the layout notes show.

Open items
----------

``signoff/pending`` lists every row that is not met and every part that is not built, each with its reason. At the time of writing it holds:

- the drawn cells' own rows, which signoff cannot judge on a drawn circuit while the regulator has no layout,
- the one-point trim, which is later work,
- the compensation ring's current against its plan,
- the CPU time and the wall time of the project's CI.

The PNGs and ``datasheet_figures.rst`` are made by ``make datasheet`` and are committed only when they come from a whole CI run.
