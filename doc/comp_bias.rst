Oscillators and compensation network
====================================

The reading is R = T_ptat / T_comp. Both rings and the network run from VREG. The
PTAT ring sets the slope of R, and the compensation ring is meant to remove the bend of
the PTAT period, so that R is a straight line in temperature after the two-point trim at
-40 and 80 °C. The network follows Section 3 (Equations 7 to 12) of "An area-efficient
time-domain CMOS smart temperature sensor using a curvature compensation oscillator".

Network
-------

In the paper P3, P1 and N1 are three diodes in one stack on a 3 V supply. The bias of
P3 (Equation 11) is a threshold that falls with temperature plus an overdrive that rises
with it, and the current of Equation 12 is then held flat against the mobility law. On
VREG only two threshold drops fit, so the roles are split over two branches:

- P3 over N1 is the stack that sets the current. The gate of P3 sits at BIASN, so its
  bias is VREG minus the drop of N1. As both thresholds fall with temperature, the
  overdrive grows and makes up for the falling mobility, which is the mechanism of
  Equations 11 and 12 with two drops instead of three.
- P1 is the PMOS reference. N2, a copy of N1, pulls the same current through it, so
  BIASP is one PMOS drop below VREG. Each branch holds a single threshold drop.

Every device is 1 µm by 2 µm. The long channel keeps the starving mirrors matched and
the thresholds away from short-channel roll-off. The network draws about 7.7 µA in
both branches at tt, 27 °C.

Sizing
------

The network and rings were sized with VREG held by a stiff source, sweeping the stack
current and both periods over -40 to 120 °C. The figure of merit is the trimmed residual
of R. What we found:

- A two-diode stack at 1.2 V has a current within ±0.1 %/K of flat at every corner and
  a d ln I / d VREG of about 3 per volt. Its current is convex in temperature, so a
  period that follows 1/I alone is bent the wrong way and leaves a residual of -7 to
  +12 °C. W/L, L from 0.3 to 4 µm and the PMOS to NMOS width ratio do not change that
  sign.
- A series PMOS with its gate at VSS above the stack, or P3 in the middle with its gate
  at VSS, moves the coefficient of the current towards -0.15 to -0.25 %/K and kills the
  slope of R, so neither was kept.
- The PTAT period bends less when the PMOS sets the rising edges, so the inverter NMOS
  is 1.2/0.8 and the PMOS 0.6/0.8.
- The compensation stages are only partly starved. The starving mirrors are 4.8 times
  the references (same L), the inverter devices are 0.3 and 0.6 µm wide at L = 0.2 µm,
  and each node carries a 4 fF cap_cmim. The unstarved share of the delay cancels most
  of the bend of 1/I.

On the regulator the compensation period still rises with temperature, by 360, 650 and
880 ppm/K at 27 °C in the slow, tt and fast corners, against about 2400 ppm/K for the
PTAT period. The paper asks for a compensation period that falls slightly with
temperature, and the rise here is what bends R at the fast corner (see Results).

Rings
-----

.. list-table::
   :header-rows: 1

   * - Ring
     - Stage
     - Load
     - Run input
   * - ptat_ring
     - NAND2 and 16 inverters, NMOS 1.2/0.8, PMOS 0.6/0.8
     - 8 fF cap_cmim a node
     - two inverters on VREG
   * - comp_ring
     - starved NAND2 and 10 starved inverters, NMOS 0.3/0.2, PMOS 0.6/0.2, starving 4.8/2
     - 4 fF cap_cmim a node
     - two inverters on VREG

Each ring drives its output through a minimum inverter on VREG, and the
sg13g2_buf_2 on VDDD in rubtsense_analog. The bias lines carry 10 fF of estimated wire
in comp_osc.

Testbenches
-----------

The rings bench (benches/rings.sp) runs the regulator with both rings free running.
The trim and supply benches run the same deck, one ngspice process for every operating
point they need, with the temperature set by ``option temp`` after each ``reset`` and the
supplies by ``alterparam``.

The regulator needs microseconds to take up the ring current, which is far more than a
bench can afford, so every run starts from .ic values of VREG and the pass gate, and the
gate is searched so that VREG holds still:

- A trial at reltol 1e-3 runs one PTAT period. VREG is averaged over one compensation
  period after the first and the third PTAT crossing, so the ripple of both rings drops
  out, and the difference gives the drift. The mean VDDA current over the period is
  kept as well.
- The next gate assumes that the root of the pass current is linear in the gate. The
  current that stops the drift is the measured current minus C times the drift.
- When the trial is more than 1 mV off, a short fit run repeats its first 4 compensation
  periods at the new gate. Both runs start from one state, so their difference gives the
  capacitance on VREG and the slope of the root current. A trial more than 5 mV off is
  repeated once.
- The measurement runs at reltol 5e-4 and takes the first PTAT period and the
  compensation periods inside it. Its drift must stay below 0.3 mV, otherwise the gate
  is corrected and the measurement repeated once.
- VREG steps up by about 0.5 mV as the rings start, so the measurement starts VREG lower
  by the step seen in the trial, and the mean VREG over the window comes within 0.1 mV
  of VREF.

The PTAT ring starts with its wrong node at n[14], so the first output edge comes after
about 2 ns. Its first period agrees with the second and third within 0.01 %.

The edges of the small compensation stages are charge-limited. With the default chgtol
of 1e-14 the compensation period came out 4.6 % long at reltol 1e-3, so the deck sets
chgtol to 1e-16 and uses trapezoidal steps, which need half the points of gear for the
same error. Against reltol 1e-5, the speed ratio at reltol 5e-4 is 0.20, 0.30 and 0.40 %
low at -40, 27 and 120 °C (tt). The error is nearly linear in temperature, so the trim
takes it out to well under 0.1 °C.

Results
-------

All figures are from the schematic, with VREG on the regulator. The run time is the
wall time of one run with two runs in parallel. Residuals are after the trim at -40 and
80 °C. The supply shifts are converted to degrees with the trim slope at the corner's
own supplies.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Value
     - Source
     - Run time
   * - rings
     - tt, -40 / 27 / 120 °C
     - ptat_period_ns
     - 16.42 / 19.53 / 23.78
     - schematic
     - 21 / 21 / 18 s
   * - rings
     - slow, -40 / 27 / 120 °C
     - ptat_period_ns
     - 18.75 / 22.39 / 27.23
     - schematic
     - 18 / 18 / 18 s
   * - rings
     - fast, -40 / 27 / 120 °C
     - ptat_period_ns
     - 14.34 / 17.06 / 20.89
     - schematic
     - 19 / 20 / 23 s
   * - rings
     - tt / slow / fast, 27 °C
     - comp_period_ns
     - 3.61 / 5.02 / 2.65
     - schematic
     -
   * - rings
     - tt / slow / fast, 27 °C
     - speed_ratio
     - 5.41 / 4.46 / 6.43
     - schematic
     -
   * - rings
     - tt / slow / fast, 27 °C
     - vreg_sensitivity_per_v
     - 0.75 / 1.04 / 0.60
     - schematic
     -
   * - rings
     - tt / slow / fast, -40 °C
     - vreg_sensitivity_per_v
     - 0.97 / 1.39 / 0.73
     - schematic
     -
   * - rings
     - every run
     - vreg_drift_mv
     - 0.05 to 0.15
     - schematic
     -
   * - trim
     - tt
     - residual_c
     - 1.58
     - schematic
     - 69 s
   * - trim
     - slow
     - residual_c
     - 2.16
     - schematic
     - 64 s
   * - trim
     - fast
     - residual_c
     - 3.90
     - schematic
     - 94 s
   * - trim
     - tt / slow / fast
     - slope_per_c
     - 0.00941 / 0.00914 / 0.00994
     - schematic
     -
   * - trim
     - tt / slow / fast
     - comp_tc_ppm_per_k
     - 653 / 363 / 879
     - schematic
     -
   * - trim
     - tt / slow / fast
     - smallest T_comp
     - 3.43 / 4.86 / 2.50 ns
     - schematic
     -
   * - trim
     - tt, 20 mismatch samples
     - residual_c, 3 sigma
     - 2.44
     - schematic
     - about 90 s a sample
   * - supply
     - tt / slow / fast
     - shift_c
     - 0.024 / 0.014 / 0.073
     - schematic
     - 78 / 73 / 81 s
   * - supply
     - tt / slow / fast
     - vddd_shift_c
     - 0.10 / 0.12 / 0.010
     - schematic
     -

The residual at each temperature, in °C:

.. list-table::
   :header-rows: 1

   * - Corner
     - -10 °C
     - 27 °C
     - 50 °C
     - 100 °C
     - 120 °C
   * - tt
     - -1.10
     - -0.08
     - 0.36
     - -0.62
     - -1.58
   * - slow
     - -2.16
     - -1.31
     - -0.57
     - -0.27
     - -0.75
   * - fast
     - 0.54
     - 1.36
     - 1.32
     - -1.71
     - -3.90

The residual meets 2 °C at tt only, and misses 1 °C at every corner. The PTAT period
alone would leave -0.64 to -1.34 °C at tt, -0.38 to -2.73 °C at slow and -0.65 to 0.23 °C
at fast. It is convex below 0 °C and concave above, and its bend grows towards the
slow corner. The rising compensation period adds a concave term to R that grows with
its coefficient, so it helps the hot end at slow but spoils the fast corner. Scaling
the measured periods shows that no single shift of the compensation coefficient fits all
three corners: the best shifts are +150, -50 and -450 ppm/K for slow, tt and fast, and
these would leave 1.9, 1.2 and 0.7 °C. The network must therefore make the compensation
coefficient less dependent on the corner, by about 600 ppm/K between slow and fast,
before the sizes are tuned for the bend.
