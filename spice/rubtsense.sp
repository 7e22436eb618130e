.include rubtsense_analog.sp

.subckt rubtsense VDDA VDDD VSS VREF CLK RST_N START NSEL DONE ERR
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 CODE14 CODE15 VREG

* ANALOG
xanalog VDDA VDDD VSS VREF reg_en ptat_run comp_run ptat_clk comp_clk VREG rubtsense_analog

* INPUT BRIDGES
* XSPICE bridges default to 1 ns, so every delay is given at 10 ps.
ainputs [CLK RST_N START NSEL ptat_clk comp_clk]
+ [d_clk d_rst_n d_start d_nsel d_ptat_clk d_comp_clk] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* CONVERSION CONTROL
acontrol [d_clk d_rst_n d_start d_nsel d_ptat_clk d_comp_clk]
+ [d_reg_en d_ptat_run d_comp_run d_gate d_done d_err
+ d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] control
.model control d_cosim simulation="$ROOT/build/cosim/rubtsense_cosim.so" delay=10p

* OUTPUT BRIDGES
aoutputs [d_reg_en d_ptat_run d_comp_run d_gate d_done d_err
+ d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [reg_en_bridge ptat_run_bridge comp_run_bridge gate DONE ERR
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=10p t_fall=10p

* OUTPUT DRIVERS
* Nets into the analog blocks are driven by a standard cell, so they see real edges and
* source impedance. The gate pulse, DONE, ERR and CODE feed no analog block and are read at their bridges.
xdrive_reg_en reg_en reg_en_bridge VDDD VSS sg13g2_buf_2
xdrive_ptat_run ptat_run ptat_run_bridge VDDD VSS sg13g2_buf_2
xdrive_comp_run comp_run comp_run_bridge VDDD VSS sg13g2_buf_2
.ends rubtsense
