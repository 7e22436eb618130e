free-running PTAT and compensation oscillators on a stiff VREG
.include ../spice/comp_osc.sp

* SUPPLIES
* The cell rows are judged here on a stiff rail held at the corner's VREF, with no regulator.
* signoff/rubtsense.toml judges the same rows on the loop's own VREG.
vrail rail 0 {vref}
rrail rail vreg 0.5
xwire_vreg vreg 0 cparasitic c=30f
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5

* ENABLE
* RUN comes from a kit buffer on VDDD, as from the logic, and rises just after the start,
* so the operating point has both rings stopped.
.param run_level = {vddd}
vrun run_source 0 pwl(0 0 0.2n 0 0.3n {run_level})
rrun run_source run_in 50
xdrive_run run run_in vddd 0 sg13g2_buf_2
xwire_ptat_run run 0 cparasitic c=5f
xwire_comp_run run 0 cparasitic c=5f

* OSCILLATORS
xptat vreg 0 run ptat_out ptat_ring
xcomp vreg 0 run comp_out comp_osc

* OUTPUT BUFFERS ON VDDD
xbuf_ptat ptat_clk ptat_out vddd 0 sg13g2_buf_2
xbuf_comp comp_clk comp_out vddd 0 sg13g2_buf_2
xwire_ptat_out ptat_out 0 cparasitic c=3f
xwire_comp_out comp_out 0 cparasitic c=3f
xwire_ptat_clk ptat_clk 0 cparasitic c=5f
xwire_comp_clk comp_clk 0 cparasitic c=5f
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

* START STATE
* With RUN low both rings rest with their nodes at alternate rails, and the operating point
* starts from that state.
.nodeset v(xptat.n[0])={vref} v(xptat.n[1])=0 v(xptat.n[2])={vref} v(xptat.n[3])=0
+ v(xptat.n[4])={vref} v(xptat.n[5])=0 v(xptat.n[6])={vref} v(xptat.n[7])=0
+ v(xptat.n[8])={vref} v(xptat.n[9])=0 v(xptat.n[10])={vref} v(xptat.n[11])=0
+ v(xptat.n[12])={vref} v(xptat.n[13])=0 v(xptat.n[14])={vref} v(xptat.n[15])=0
+ v(xptat.n[16])={vref} v(xcomp.xring.n[0])={vref} v(xcomp.xring.n[1])=0 v(xcomp.xring.n[2])={vref}
+ v(xcomp.xring.n[3])=0 v(xcomp.xring.n[4])={vref} v(xcomp.xring.n[5])=0 v(xcomp.xring.n[6])={vref}
+ v(xcomp.xring.n[7])=0 v(xcomp.xring.n[8])={vref} v(xcomp.xring.n[9])=0 v(xcomp.xring.n[10])={vref}
+ v(xcomp.xring.p[1])={vref} v(xcomp.xring.q[1])=0 v(xcomp.xring.p[2])={vref} v(xcomp.xring.q[2])=0
+ v(xcomp.xring.p[3])={vref} v(xcomp.xring.q[3])=0 v(xcomp.xring.p[4])={vref} v(xcomp.xring.q[4])=0
+ v(xcomp.xring.p[5])={vref} v(xcomp.xring.q[5])=0 v(xcomp.xring.p[6])={vref} v(xcomp.xring.q[6])=0
+ v(xcomp.xring.p[7])={vref} v(xcomp.xring.q[7])=0 v(xcomp.xring.p[8])={vref} v(xcomp.xring.q[8])=0
+ v(xcomp.xring.p[9])={vref} v(xcomp.xring.q[9])=0 v(xcomp.xring.p[10])={vref} v(xcomp.xring.q[10])=0
+ v(xcomp.xring.nand_p)={vref} v(xcomp.xring.nand_n)=0

* BIAS LINES HELD THROUGH THE START
* The compensation ring's start kicks BIASP by several millivolts through its mirror gates,
* and the network's small current takes some 500 ns to restore it. Sources at the operating
* point's bias hold both lines until the ring runs, then let go.
.param hold_level = 0
.param hold_p = 0.5
.param hold_n = 0.5
.param release = 10n
vhold_control hold_control 0 pwl(0 {hold_level} {release} {hold_level} {release + 1n} 0)
vhold_p hold_p_source 0 {hold_p}
shold_p hold_p_source xcomp.biasp hold_control 0 hold
vhold_n hold_n_source 0 {hold_n}
shold_n hold_n_source xcomp.biasn hold_control 0 hold
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* INTEGRATION
* The edges of the small stages are charge-limited: chgtol must sit well below their 5 fC swing,
* otherwise the compensation period comes out 4 % long. Trapezoidal steps need half the points
* of gear for the same period error.
.options method=trap chgtol=1e-16 reltol=5e-4 klu
.end
