Oscillators and compensation network
====================================

The reading is R = T_ptat / T_comp. Both rings and the network run from VREG. The
PTAT ring sets the slope of R, and the compensation ring removes the bend of the PTAT
period, so that R is a straight line in temperature after the two-point trim at -40 and
80 °C. The network follows Section 3 (Equations 7 to 12) of "An area-efficient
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

We swept, with VREG held by a stiff source, the stack current over -40 to 120 °C and
compared it with the PTAT period. The figure of merit is the trimmed residual of R,
which is set by the bend of ln T_ptat minus the bend of ln T_comp against the square
of the slope of ln R. What we found:

- A two-diode stack at 1.2 V has a current within ±0.1 %/K of flat at every corner and
  a d ln I / d VREG of about 3 per volt. Its current is convex in temperature, so a
  period that follows 1/I alone is bent the wrong way and leaves a residual of -7 to
  +12 °C. W/L, L from 0.3 to 4 µm and the PMOS to NMOS width ratio do not change that
  sign.
- A series PMOS with its gate at VSS above the stack, or P3 in the middle with its gate
  at VSS, moves the coefficient of the current towards -0.15 to -0.25 %/K and kills the
  slope of R, so neither was kept.
- The PTAT period bends less when the PMOS sets the rising edges. With the inverter
  NMOS at 1.2/0.8 and the PMOS at 0.6/0.8, the PTAT ring alone would leave about ±1 °C.
- The compensation stages are only partly starved. The starving mirrors are 4.8 times
  the references (same L), the inverter devices are 0.3 and 0.6 µm wide at L = 0.2 µm,
  and each node carries a 4 fF cap_cmim. The unstarved share of the delay cancels most
  of the bend of 1/I and leaves T_comp close to flat.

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

Test bench
----------

The rings bench runs the regulator with both rings free running. The regulator needs
microseconds to take up the ring current, so the transient starts from .ic values of
VREG and the pass gate. The pass gate is found by a secant search over three short runs
in which VREG drift is sampled at PTAT edges. The periods are then taken over six PTAT
periods and thirty compensation periods.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Value
     - Source
   * - rings
     - tt, -40 °C
     - ptat_period_ns
     - 16.8
     - schematic
   * - rings
     - tt, -40 °C
     - speed_ratio
     - 4.65
     - schematic
   * - rings
     - tt, 27 °C
     - ptat_period_ns
     - 19.5
     - schematic
   * - rings
     - tt, 27 °C
     - comp_period_ns
     - 3.62
     - schematic
   * - rings
     - tt, 27 °C
     - speed_ratio
     - 5.38
     - schematic
   * - rings
     - tt, 27 °C
     - vreg_sensitivity_per_v
     - 0.77
     - schematic
   * - rings
     - tt, 120 °C
     - ptat_period_ns
     - 23.7
     - schematic
   * - rings
     - tt, 120 °C
     - speed_ratio
     - 6.26
     - schematic

The trim and supply benches and the slow and fast corners have not been run yet. At
-40 °C the pass-gate search left VREG drifting by 16 mV over the window (0.4 and 0.8 mV
at 27 and 120 °C), so the -40 °C ratio above is not yet fit for a trim. One rings run
takes about 100 s, four times the time allowed.
