free-running PTAT and compensation oscillators on the regulator
.include ../spice/rubtsense_analog.sp

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* ENABLES
* REG_EN and both RUN inputs come from kit buffers on VDDD, as from the logic.
.param run_level = {vddd}
ven en_source 0 {vddd}
ren en_source en 50
xdrive_en reg_en en vddd 0 sg13g2_buf_2
vrun run_source 0 {run_level}
rrun run_source run_in 50
xdrive_run run run_in vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdda vddd 0 vref reg_en run run ptat_clk comp_clk vreg rubtsense_analog
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

* OPERATING-POINT LOAD
* Only the operating point with the rings stopped uses this sink, set to the running rings'
* mean current, so that the loop settles where it will run. Every timed run has it at zero.
.param load = 0
iload vreg 0 {load}

* START STATE
* The PTAT ring starts with its one wrong node near the output, so its first edge comes within
* a few stage delays and a period can be taken from the first and third crossings.
.param vreg_start = {vref}
.param gate_start = {vdd - 0.84}
.nodeset v(vreg)={vref} v(xdut.xregulator.gate)={vdd - 0.84}
.ic v(vreg)={vreg_start} v(xdut.xregulator.gate)={gate_start}
+ v(xdut.xptat.n[14])=0 v(xdut.xcomp.xring.n[1])=0

* INTEGRATION
* The edges of the small stages are charge-limited: chgtol must sit well below their 5 fC swing,
* otherwise the compensation period comes out 4 % long. Trapezoidal steps need half the points
* of gear for the same period error.
.options method=trap chgtol=1e-16 reltol=5e-4 klu
.end
