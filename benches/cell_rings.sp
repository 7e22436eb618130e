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
* They sit in a subcircuit named as in the free-running deck, so both decks share one start.
.subckt rings_on_rail vreg vddd run ptat_clk comp_clk
xptat vreg 0 run ptat_out ptat_ring
xcomp vreg 0 run comp_out comp_osc
xbuf_ptat ptat_clk ptat_out vddd 0 sg13g2_buf_2
xbuf_comp comp_clk comp_out vddd 0 sg13g2_buf_2
xwire_ptat_out ptat_out 0 cparasitic c=3f
xwire_comp_out comp_out 0 cparasitic c=3f
.ends rings_on_rail
xdut vreg vddd run ptat_clk comp_clk rings_on_rail
xwire_ptat_clk ptat_clk 0 cparasitic c=5f
xwire_comp_clk comp_clk 0 cparasitic c=5f
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

.include ring_start.sp
.end
