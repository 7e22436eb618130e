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
- The compensation stages are only partly starved. The starving mirrors are 14.4 times
  the references (same L), the inverter devices are 0.3 and 0.6 µm wide at L = 0.13 µm,
  and each node carries about 9 fF (a 4.5 fF cap_cmim and the drawn wiring). The unstarved share of the delay cancels most
  of the bend of 1/I.
- The short inverter channel matters most. At L = 0.13 µm the unstarved delay has a
  small coefficient that hardly moves with the corner, and the wide starving mirrors
  keep the starved share small. Together they bring the compensation coefficient to
  about 100 ppm/K with a spread of about 100 ppm/K between slow and fast, where the
  earlier sizing (L = 0.2 µm, mirrors 4.8 times) spread by 520 ppm/K.
- The ring has ten inverters after the NAND, as in the paper. The node capacitor, not a
  weaker drive, holds the period above 2.3 ns at the fast corner.

On the drawn core the compensation period rises by 213, 173 and 252 ppm/K at 27 °C in the
slow, tt and fast corners (trim bench, CI run named in the README), against about 2400 ppm/K for the PTAT period. The paper asks
for a compensation period that falls slightly with temperature. Here it rises slowly,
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
     - starved NAND2 and 10 starved inverters, NMOS 0.3/0.13, PMOS 0.6/0.13, starving 14.4/2
     - 4.5 fF cap_cmim a node (1.65 by 1.65 µm) and about 4.5 fF of drawn wiring
     - two inverters on VREG

Each ring drives its output through a minimum inverter on VREG, and the
sg13g2_buf_2 on VDDD in rubtsense_analog. The bias lines take their wiring from the
comp_ring extraction (``doc/layout.rst``), and the ``regulator_ac`` bench, which has no
comp_ring, still loads them with 10 fF of estimated wire each.

Testbenches
-----------

The rings, trim and supply benches run the regulator with both rings free running, one
ngspice process for every operating point a bench needs. Each point starts at the loop's
own VREG, as described in ``doc/benches.rst``, and is measured over the second PTAT
period after the start.

The PTAT ring starts with its wrong node at n[14], so the first output edge comes after
about 2 ns. Its first period agrees with the second and third within 0.01 %, but the
compensation ring runs about 0.05 % fast in the first PTAT period while it settles.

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

Back to ten stages
------------------

The sixteen-stage ring left the topology of the paper, which has ten inverting stages
after the NAND. The ten-stage ring of the table above ran at 1.45 ns at the fast corner,
below the 2.0 ns that the prescaler needs. We went back to ten stages and slowed the ring
with the node capacitor, since a weaker drive bent R the wrong way in every earlier
attempt.

The first try kept the mirrors at 9.6 times and raised the cap_cmim to 2.2 by 2.2 µm
(7.6 fF). On the trim bench (schematic, regulator) it gave 0.98, 2.24 and 0.24 °C at tt,
slow and fast, with a smallest T_comp of 3.25, 4.68 and 2.25 ns. R turned convex at the
slow corner, as the table above predicts for a larger load at the same drive.

We then swept the ring with VREG held at 1.2 V by a stiff source, with the PTAT ring in
the same run. The sweep reads 0.1 to 0.2 °C above the trim bench. Residuals are the
worst after the trim at -40 and 80 °C, the period is the smallest over -40 to 120 °C at
fast, and R is at 27 °C at slow:

.. list-table::
   :header-rows: 1

   * - Change from the first try
     - Residual slow / fast (°C)
     - Period, fast (ns)
     - R, slow
   * - none
     - 2.42 / 0.40
     - 2.24
     - 4.74
   * - mirrors 12 times, 9.8 fF
     - 1.85 / 0.60
     - 2.59
     - 4.11
   * - mirrors 14.4 times, 11.4 fF
     - 1.61 / 0.85
     - 2.81
     - 3.80
   * - inverters 0.4 and 0.8 µm, 9.8 fF
     - 3.58 / 0.35
     - 2.42
     - 4.29
   * - inverter PMOS 0.8 µm, 9.0 fF
     - 2.52 / 0.62
     - 2.46
     - 4.23
   * - inverter NMOS 0.4 µm, 9.0 fF
     - 3.75 / 0.65
     - 2.41
     - 4.36
   * - inverters at L = 0.15 µm, 6.3 fF
     - 1.73 / 1.57
     - 2.12
     - 5.26
   * - mirrors 14.4 times, 9.0 fF
     - 1.44 / 1.12
     - 2.31
     - 4.73
   * - mirrors 14.4 times, 7.6 fF
     - 1.33 / 1.31
     - 2.01
     - 5.50
   * - mirrors 19.2 times, 9.0 fF
     - 1.04 / 1.59
     - 2.18
     - 5.10
   * - mirrors 19.2 times, 7.6 fF
     - 0.95 / 1.74
     - 1.92
     - 5.90
   * - mirrors 24 times, 7.6 fF
     - 0.84 / 1.98
     - 1.86
     - 6.13

Wider mirrors straighten R at slow and bend it the other way at fast, and wider
inverters do the opposite, so both trade one corner against the other. At fast the
period hardly depends on the mirrors and follows the node capacitor. We kept mirrors
of 14.4 times and 9 fF a node (2.4 by 2.4 µm), which balances the two corners and keeps
the smallest period at 2.31 ns. The ring current stays as it was (see Results).

Drawn ring
----------

The drawn comp_ring adds about 4.5 fF of wiring to every ring node (``doc/layout.rst``),
half of it coupling to the neighbouring nodes. With the 9 fF cap_cmim of the schematic
sizing the extracted ring ran at 4.88 ns at tt, 46 % slower, and R fell to 3.27 at the
slow corner (``signoff run signoff/comp_ring.toml``, comp_ring extracted), below the 4.3
that the resolution needs. The cap_cmim is now 1.65 by 1.65 µm (4.5 fF), so the node
carries about the same total as the schematic sizing did. With all three oscillator cells
extracted, T_comp at tt and 27 °C is 3.26 ns and R is 6.83 at tt and 5.73 at slow
(``signoff sim signoff/rubtsense.toml rings``). The schematic of comp_ring alone now runs
faster than its extraction, and only the extraction is simulated in the project.

Results
-------

All figures below are from the clean-clone CI run named in the README, with all four leaves extracted and every point on the loop's own VREG. Residuals are after the trim at -40 and 80 °C, and the supply shifts are converted to degrees with the trim slope at the corner's own supplies.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - speed_ratio at 27 °C (rings)
     - 6.84
     - 5.74
     - 8.13
   * - ratio at -40 / 120 °C (trim)
     - 5.83 / 8.21
     - 4.91 / 6.92
     - 6.95 / 9.70
   * - residual_c (trim)
     - 1.06
     - 1.31
     - 1.44
   * - slope_per_c (trim)
     - 0.0150
     - 0.0126
     - 0.0174
   * - comp_tc_ppm_per_k at 27 °C (trim)
     - 173
     - 213
     - 252
   * - comp_period_min_ns (trim)
     - 3.21
     - 4.37
     - 2.34
   * - shift_c, VDDA 3.0 to 3.6 V (supply)
     - 0.060
     - 0.072
     - 0.098
   * - vddd_shift_c (supply)
     - 0.004
     - 0.093
     - 0.070

The residual at each temperature, in °C (trim bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - -10 °C
     - 27 °C
     - 50 °C
     - 100 °C
     - 120 °C
   * - tt
     - -0.34
     - 0.18
     - 0.34
     - -0.36
     - -1.06
   * - slow
     - -1.31
     - -0.63
     - -0.32
     - 0.11
     - 0.12
   * - fast
     - 0.66
     - 1.00
     - 0.78
     - -0.65
     - -1.44

The residual meets 2 °C at every corner. At tt it is 1.06 °C, just over the 1 °C stretch goal, which it met with 0.9999 °C in the CI run of 1452509, and its 3σ over the 20 mismatch samples at tt is 1.27 °C. R bends one way at slow, where the cold end sits below the trim line, and the other way at fast, where the compensation period rises fastest.

The compensation ring drew 52.1 µA at tt and 27 °C from a stiff 1.2 V source in the sizing runs above, against about 30 µA planned, and the network 7.6 µA. A smaller ring with the same shape missed the slow corner (see Sizing the compensation ring).
