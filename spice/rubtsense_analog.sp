.include comp_osc.sp

.subckt rubtsense_analog VDDA VDDD VSS VREF REG_EN PTAT_RUN COMP_RUN PTAT_CLK COMP_CLK VREG

* REGULATOR
* The sense input is tied to VREG here, so a bench can break the loop at the cell.
xregulator VDDA VDDD VSS VREF REG_EN VREG VREG regulator

* OSCILLATORS
xptat VREG VSS PTAT_RUN ptat_out ptat_ring
xcomp VREG VSS COMP_RUN comp_out comp_osc

* OUTPUT BUFFERS ON VDDD
xbuf_ptat PTAT_CLK ptat_out VDDD VSS sg13g2_buf_2
xbuf_comp COMP_CLK comp_out VDDD VSS sg13g2_buf_2

* WIRE LOADS
xwire_vreg VREG VSS cparasitic c=30f
xwire_ptat_out ptat_out VSS cparasitic c=3f
xwire_comp_out comp_out VSS cparasitic c=3f
xwire_ptat_clk PTAT_CLK VSS cparasitic c=5f
xwire_comp_clk COMP_CLK VSS cparasitic c=5f
xwire_reg_en REG_EN VSS cparasitic c=5f
xwire_ptat_run PTAT_RUN VSS cparasitic c=5f
xwire_comp_run COMP_RUN VSS cparasitic c=5f
.ends rubtsense_analog
