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
* REG_EN and both RUN inputs come from kit buffers on VDDD, as from the logic. RUN rises
* just after the start, so the operating point under .ic has both rings stopped, where
* every node is defined.
.param run_level = {vddd}
ven en_source 0 {vddd}
ren en_source en 50
xdrive_en reg_en en vddd 0 sg13g2_buf_2
vrun run_source 0 pwl(0 0 0.2n 0 0.3n {run_level})
rrun run_source run_in 50
xdrive_run run run_in vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdda vddd 0 vref reg_en run run ptat_clk comp_clk vreg rubtsense_analog
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

* OPERATING-POINT LOAD
* The operating point with the rings stopped sinks the running rings' mean current, so that
* the loop settles where it will run. A timed run starts from that same circuit and drops
* the sink as RUN rises, so its operating point under .ic is the one that converged.
.param load = 0
.param load_after = 0
iload vreg 0 pwl(0 {load} 0.2n {load} 0.3n {load_after})

* START STATE
.param vreg_start = {vref}
.param gate_start = {vdd - 0.84}
* The start-up detector sits near its trip point when VREG is at VREF, and without a
* nodeset of its enabled, settled state the operating point can fail every stepping method.
* Every other node of the bias and the OTA is seeded too, near its level at every corner from
* -40 to 120 °C: with only the detector and the pass gate seeded, Newton's first pass failed
* from -40 to 27 °C at ss and at -40 °C at tt, and gmin stepping then took 2 to 6 s or failed
* (scratch runs of the extracted regulator; the seeded points converge at once).
.nodeset v(vreg)={vref} v(xdut.xregulator.gate)={vdd - 0.9}
+ v(xdut.xregulator.enh)={vdd} v(xdut.xregulator.enbh)=0 v(xdut.xregulator.enb)=0
+ v(xdut.xregulator.det)={vdd} v(xdut.xregulator.detb)=0 v(xdut.xregulator.bst)=0
+ v(xdut.xregulator.soft)=1.0 v(xdut.xregulator.tail)=0.4 v(xdut.xregulator.ct)=0.4
+ v(xdut.xregulator.mir)={vdd - 0.9} v(xdut.xregulator.pb)={vdd - 1.0}
+ v(xdut.xregulator.rtop)={vdd} v(xdut.xregulator.nb)=0.7
.ic v(vreg)={vreg_start} v(xdut.xregulator.gate)={gate_start}

.include ring_start.sp
.end
