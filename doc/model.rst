Real-number model
=================

The model is the analog core written as real-number SystemVerilog (``model/rubtsense_core.sv``), run in Icarus against the conversion control exactly as it is synthesised (``rtl/rubtsense_ctrl.sv``). A harness (``model/tb_model.sv``) starts one conversion and prints the code, ERR, the unquantized ratio over the gate and VREG when the gate opens. ``rubtsense/model.py`` compiles the image once and runs conversions from Python, two at a time at most. A conversion at n = 1024 takes about a quarter of a CPU-second.

Laws
----

With x = T - 27 °C, the core follows these laws:

- the loop's own VREG with both rings running, v0 + v1 x + v2 x², taken as the regulator's target
- T_ptat = p0 (1 + p1 x + p2 x² + p3 x³) exp(-kp (V - VREG_loop))
- T_comp = c0 (1 + c1 x + c2 x² + c3 x³) exp(-kc (V - VREG_loop))
- first-order settling of VREG towards its target with time constant tau_reg while REG_EN is high

kp and kc are therefore the log slopes of each ring's frequency with VREG, and d ln R / d VREG = kc - kp. Each half period of a ring is taken at the VREG of its start.

The coefficients come from the ``model`` bench, which runs at each corner with ptat_ring, comp_bias and comp_ring extracted and the regulator from its schematic. Its free-running runs go through one search in a single ngspice process, with the deck's own integration settings and at the loop's own VREG, exactly as the trim bench's points do. The cases are ordered by temperature.

.. list-table::
   :header-rows: 1

   * - Coefficients
     - Source
   * - p0 to p3, c0 to c3
     - least-squares cubic fit of the periods at -38, 0, 40, 80 and 118 °C, each period first moved from its window's VREG to the loop's own with kp or kc
   * - v0 to v2
     - least-squares quadratic fit of the loop's VREG (the search's operating point) at the same five temperatures
   * - kp, kc
     - a second run at 40 °C with VREF raised by 10 mV, from the change of each period over the change of the window's VREG
   * - tau_reg
     - VREG started 5 mV below the loop's own at 40 °C, in the same ngspice process, as the time to settle within 1 % of the step divided by ln 100

The rings stop during the settling run. The load on VREG carries the rings' mean current at the loop's VREG, with the conductance of a current that goes as VREG cubed. An ideal sink of that current leaves the loop with no load conductance, and in a scratch run at tt it then overshot by about 40 % and rang for about 2 µs. With the conductance it overshoots by about 9 % and then settles with a tail of about 0.5 µs, which sets tau_reg. The added conductance is a zero-gain element in every other case. tau_reg is a small-signal figure. The transistor start-up from off is slower (a few microseconds). With the settle count of 32 cycles (3.2 µs), the model started from 0 V with the committed laws in ``model/laws`` opens the n = 16 gate with VREG 0.18 to 0.20 mV below the loop's own at tt, 2.0 to 2.1 mV at slow and 0.005 mV at fast (-40, 27 and 120 °C), which reads its ratio 0.008 to 0.011 %, 0.11 to 0.14 % and 0.0002 % low (scratch runs of the model, 2026-12-24). At slow that is about 0.55 °C, so the model's agreement at slow depends on a tau_reg of the faster regulator.

Choice of laws
--------------

The ratio bends at the cold end, most at the slow corner, where its slope falls from 0.0124 to 0.0110 per °C between the -35 to 0 °C and the -40 to -35 °C spans. We therefore fit cubic period laws from points near both ends of the range. Two earlier runs of the bench showed the need:

- Quadratic laws fitted at -30, -10, 50, 80 and 110 °C were 0.97 °C off the transistors at -40 °C (tt). From the tt points of the next run, quadratic laws at -35, 0, 40, 80 and 115 °C would still be 0.56 °C off.
- Cubic laws at -35, 0, 40, 80 and 115 °C agreed within 0.28, 0.54 and 0.13 °C at tt, slow and fast (commit 96b173f), so slow missed the 0.5 °C limit at -40 °C.

The fit points at -38 and 118 °C sit 2 °C inside the ends of the range, and the comparison temperatures of -40, 27 and 120 °C are still never fit points. With fit points so close, the comparisons at -40 and 120 °C test little more than the fit near its ends and the search's scatter. The comparison at 27 °C, between the fit points at 0 and 40 °C, is the one that tests the laws. A model that extrapolates the cold bend from points 5 °C away would need another law, shaped after the cause of the cold bend, which we have not identified. A free-running point at one temperature moved by up to 0.06 °C of ratio between runs in which the search reached it from other cases, and a cubic fit at these five temperatures carries such scatter to -40 and 120 °C with a gain of about 1.1.

Comparison with the transistors
-------------------------------

The bench compares the model's n = 16 ratio at -40, 27 and 120 °C with the unquantized ratio of free-running transistor runs at those temperatures. The difference is converted to degrees with the slope of the model's two-point line at -40 and 80 °C. The resolution is 10 °C over the change of the n = 1024 code from 22 to 32 °C.

The bench was run as ``signoff sim signoff/rubtsense.toml model --corner CORNER --samples 0`` at commit c480075, one corner at a time (model for the model's figures, extracted oscillators and the regulator's schematic for the transistor ratios).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - resolution_c, limit 0.1 °C
     - 0.0645
     - 0.0763
     - 0.0562
   * - agreement_c, limit 0.5 °C
     - 0.083
     - 0.252
     - 0.175
   * - agreement at -40, 27 and 120 °C (°C)
     - 0.072, 0.083, 0.078
     - 0.252, 0.058, 0.127
     - 0.175, 0.023, 0.078
   * - worst fit residual of the ratio (°C)
     - 0.079
     - 0.170
     - 0.037
   * - kp, kc (per V)
     - 1.249, 2.037
     - 1.419, 2.323
     - 1.087, 1.749
   * - vreg_sensitivity_per_v, kc - kp
     - 0.789
     - 0.904
     - 0.661
   * - tau_reg (µs)
     - 0.375
     - 0.518
     - 0.265
   * - CPU time of the bench (s)
     - 173
     - 197
     - 240

d ln R / d VREG is taken at 40 °C here and at 27 °C by the rings bench, so the two differ slightly. Every coefficient of each corner is in ``model/laws/CORNER.json``.

Records
-------

``make records`` runs the transfer curve at n = 1024 from -40 to 120 °C in steps of 1 °C at each corner on the model, from the committed laws in ``model/laws``. ``python -m rubtsense.records collect`` writes these files from the bench's ``laws.json`` and names the run in each. Every code is trimmed at -40 and 80 °C from the codes themselves, and the integral nonlinearity is the code's distance from the straight line through its codes at -40 and 120 °C. The curves are in ``doc/model_records.csv``.

The figures below are from the model, with the laws of the model bench runs in the CI run of commit f96a62c (``make records``, 85 s on two processes, 171 CPU-s):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst trimmed error (°C)
     - at
     - Worst INL (codes)
     - Worst INL (°C)
     - Code per °C
   * - tt
     - -1.21
     - 120 °C
     - 14.9
     - 0.98
     - 14 to 16
   * - slow
     - -1.05
     - 1 °C
     - -13.2
     - -1.02
     - 11 to 14
   * - fast
     - -1.68
     - 120 °C
     - 31.8
     - 1.80
     - 16 to 19

The worst trimmed errors lie within the specification's ±2.0 °C. They follow the trim bench's transistor points of the same CI run to within 0.45 °C (0.44 °C at slow and -10 °C). At the fit temperatures the difference is mostly the model's error at the -40 °C trim point, which the trim line carries to the other end, and one code of quantization at each trim point.
