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
- The compensation stages are only partly starved. The starving mirrors are 9.6 times
  the references (same L), the inverter devices are 0.3 and 0.6 µm wide at L = 0.13 µm,
  and each node carries a 4 fF cap_cmim. The unstarved share of the delay cancels most
  of the bend of 1/I.
- The short inverter channel matters most. At L = 0.13 µm the unstarved delay has a
  small coefficient that hardly moves with the corner, and the wide starving mirrors
  keep the starved share small. Together they bring the compensation coefficient to
  about 100 ppm/K with a spread of about 100 ppm/K between slow and fast, where the
  earlier sizing (L = 0.2 µm, mirrors 4.8 times) spread by 520 ppm/K.
- The ring has 16 inverters after the NAND, so the period stays above 2 ns at the fast
  corner.

On the regulator the compensation period rises by 100, 95 and 180 ppm/K at 27 °C in the
slow, tt and fast corners, against about 2400 ppm/K for the PTAT period. The paper asks
for a compensation period that falls slightly with temperature. Here it is nearly flat,
and the residual that is left comes from the bend of the PTAT period (see Results).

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
     - starved NAND2 and 16 starved inverters, NMOS 0.3/0.13, PMOS 0.6/0.13, starving 9.6/2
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
- The trial window is carried over from the last case. When the temperature changes, it
  is widened by 0.4 % per kelvin, because the PTAT period grows with temperature and a
  window sized at -40 °C would end before the second PTAT edge at 27 °C.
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

Sizing the compensation ring
----------------------------

The earlier sizing (10 starved inverters at L = 0.2 µm, mirrors 4.8 times) left 1.58,
2.16 and 3.90 °C (trim bench, tt, slow and fast, schematic). Its compensation
coefficient rose from 363 ppm/K at slow to 879 ppm/K at fast, and no single shift of
it suits both corners. We swept the ring with VREG held at 1.2 V by a stiff source, took
the PTAT periods from the trim bench, and kept the network as it was. The figures below
are the worst residuals at tt / slow / fast (schematic, stiff VREG), and the coefficient
at 27 °C:

.. list-table::
   :header-rows: 1

   * - Change from the earlier sizing
     - Residual (°C)
     - Coefficient (ppm/K)
     - Outcome
   * - none (reference for the sweep)
     - 1.74 / 2.08 / 3.55
     - 622 / 334 / 854
     - matches the trim bench within 0.35 °C
   * - mirrors 6.5 times
     - 2.41 / 1.51 / 3.78
     - 828 / 691 / 972
     - spread falls, coefficient rises
   * - mirrors 9.6 times
     - 3.60 / 2.50 / 4.40
     - 944 / 875 / 1049
     - spread down to 170 ppm/K, but R is concave
   * - mirrors 9.6 times, NMOS 0.6 µm
     - 1.37 / 2.35 / 1.42
     - 866 / 836 / 943
     - slow misses
   * - mirrors 9.6 times, 8 fF a node
     - 2.40 / 1.33 / 3.56
     - 947 / 849 / 1063
     - fast misses
   * - mirrors 9.6 / 4.8 times (N / P)
     - 3.57 / 2.51 / 4.77
     - 802 / 635 / 957
     - worse
   * - mirrors 9.6 times, network and mirrors at L = 4 µm
     - 4.15 / 3.26 / 4.58
     - 967 / 906 / 1073
     - worse
   * - PMOS side not starved
     - 2.85 / 2.84 / 3.33
     - 658 / 255 / 900
     - spread grows
   * - NMOS side not starved
     - 5.70 / 5.02 / 6.32
     - 799 / 615 / 963
     - worse
   * - inverters at L = 0.13 µm
     - 2.96 / 5.18 / 1.01
     - -349 / -502 / -154
     - period now falls, R convex
   * - L = 0.13 µm, mirrors 9.6 times
     - 0.62 / 1.57 / 1.13
     - 74 / 85 / 172
     - meets, but the fast period is 1.45 ns
   * - as above, 16 inverters
     - 0.60 / 1.54 / 1.34
     - 84 / 96 / 180
     - kept
   * - half-width devices and network, 16 inverters, 2 fF a node, mirrors 4.2 to 9.6 times
     - 1.78 to 3.46 / 2.56 to 5.21 / 1.13 to 2.20
     - 82 to 314 / -5 to 310 / 225 to 400
     - slow misses, ring near 35 µA
   * - half-width devices, 22 inverters, mirrors 14 times
     - 1.63 / 2.35 / 0.92
     - 361 / 366 / 439
     - slow misses, ring 36 µA
   * - two-thirds width devices, 16 inverters, 2.7 fF a node, mirrors 6.4 times
     - 1.29 / 2.30 / 0.25
     - 108 / 78 / 223
     - slow misses, ring 35 µA

What we learned:

- The mirror ratio trades the spread of the coefficient against its size. Wider
  mirrors shrink the starved share, and the spread falls with it, but the coefficient
  climbs towards that of the unstarved delay.
- Shorter inverters lower the coefficient of the unstarved delay and make it nearly
  independent of the corner. With wide mirrors this gives a coefficient of about
  100 ppm/K at every corner, and the residual is then set by the bend of the PTAT
  period at the slow corner.
- The bend is sensitive to the load for a given drive. Narrower devices at the same
  cap, or a larger cap, turn R convex and the slow corner misses. The ring current
  can therefore not be cut by scaling the devices down, and the kept sizing draws
  about 50 µA in the ring at tt, against about 30 µA planned.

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
     - 32 / 36 / 29 s
   * - rings
     - slow, -40 / 27 / 120 °C
     - ptat_period_ns
     - 18.75 / 22.39 / 27.22
     - schematic
     - 26 / 29 / 27 s
   * - rings
     - fast, -40 / 27 / 120 °C
     - ptat_period_ns
     - 14.34 / 17.06 / 20.89
     - schematic
     - 31 / 31 / 33 s
   * - rings
     - tt / slow / fast, 27 °C
     - comp_period_ns
     - 3.05 / 4.27 / 2.19
     - schematic
     -
   * - rings
     - tt / slow / fast, 27 °C
     - speed_ratio
     - 6.41 / 5.24 / 7.81
     - schematic
     -
   * - rings
     - tt / slow / fast, 27 °C
     - vreg_sensitivity_per_v
     - 0.81 / 0.99 / 0.70
     - schematic
     -
   * - rings
     - tt / slow / fast, -40 °C
     - vreg_sensitivity_per_v
     - 0.96 / 1.17 / 0.82
     - schematic
     -
   * - rings
     - every run
     - vreg_drift_mv
     - 0.10 to 0.18
     - schematic
     -
   * - trim
     - tt
     - residual_c
     - 0.63
     - schematic
     - 129 s
   * - trim
     - slow
     - residual_c
     - 1.59
     - schematic
     - 121 s
   * - trim
     - fast
     - residual_c
     - 1.77
     - schematic
     - 123 s
   * - trim
     - tt, 10 mismatch samples
     - residual_c, 3 sigma
     - 0.82
     - schematic
     - about 130 s a sample
   * - trim
     - tt / slow / fast
     - slope_per_c
     - 0.0147 / 0.0122 / 0.0174
     - schematic
     -
   * - trim
     - tt / slow / fast
     - comp_tc_ppm_per_k
     - 95 / 102 / 179
     - schematic
     -
   * - trim
     - tt / slow / fast
     - smallest T_comp
     - 3.03 / 4.22 / 2.16 ns
     - schematic
     -
   * - trim
     - tt / slow / fast
     - vreg_drift_mv, largest
     - 0.37 / 0.19 / 0.32
     - schematic
     -
   * - supply
     - tt / slow / fast
     - shift_c
     - 0.040 / 0.024 / 0.021
     - schematic
     - 110 / 109 / 160 s
   * - supply
     - tt / slow / fast
     - vddd_shift_c
     - 0.001 / 0.065 / 0.114
     - schematic
     -
   * - supply
     - tt / slow / fast
     - vreg_drift_mv, largest
     - 0.19 / 0.19 / 0.50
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
     - -0.48
     - -0.07
     - 0.03
     - -0.34
     - -0.63
   * - slow
     - -1.59
     - -1.17
     - -0.70
     - 0.41
     - 0.70
   * - fast
     - 0.42
     - 0.76
     - 0.62
     - -0.77
     - -1.77

The residual meets 2 °C at every corner and 1 °C at tt. The slow corner is now set
mostly by the PTAT period, which leaves -0.38 to -2.73 °C there by itself, and the fast
corner by the remaining rise of the compensation period. The trim bench at tt gives
0.65 °C with the widened trial window, against 0.63 °C before the change, which is the
settling tolerance of the gate search.

The compensation ring draws about 50 µA at tt, 27 °C (stiff 1.2 V source), against
about 30 µA planned, and the network about 7.8 µA. The extra current comes from the
faster stages (wider starving mirrors and shorter inverters), because the ring current
goes as the node charge over the stage delay and not with the number of stages. A smaller ring with the same shape
missed the slow corner (see Sizing the compensation ring).
