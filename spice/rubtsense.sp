.include rubtsense_analog.sp
.include logic_load.sp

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
+ [reg_en_bridge ptat_run_bridge comp_run_bridge gate_bridge done_bridge err_bridge
+ code15_bridge code14_bridge code13_bridge code12_bridge code11_bridge code10_bridge code9_bridge code8_bridge
+ code7_bridge code6_bridge code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=10p t_fall=10p

* OUTPUT DRIVERS
* Each bridge drives a standard cell, so the real nets see real edges and source impedance.
xdrive_reg_en reg_en reg_en_bridge VDDD VSS sg13g2_buf_2
xdrive_ptat_run ptat_run ptat_run_bridge VDDD VSS sg13g2_buf_2
xdrive_comp_run comp_run comp_run_bridge VDDD VSS sg13g2_buf_2
xdrive_gate gate gate_bridge VDDD VSS sg13g2_buf_2
xdrive_done DONE done_bridge VDDD VSS sg13g2_buf_2
xdrive_err ERR err_bridge VDDD VSS sg13g2_buf_2
xdrive_code0 CODE0 code0_bridge VDDD VSS sg13g2_buf_2
xdrive_code1 CODE1 code1_bridge VDDD VSS sg13g2_buf_2
xdrive_code2 CODE2 code2_bridge VDDD VSS sg13g2_buf_2
xdrive_code3 CODE3 code3_bridge VDDD VSS sg13g2_buf_2
xdrive_code4 CODE4 code4_bridge VDDD VSS sg13g2_buf_2
xdrive_code5 CODE5 code5_bridge VDDD VSS sg13g2_buf_2
xdrive_code6 CODE6 code6_bridge VDDD VSS sg13g2_buf_2
xdrive_code7 CODE7 code7_bridge VDDD VSS sg13g2_buf_2
xdrive_code8 CODE8 code8_bridge VDDD VSS sg13g2_buf_2
xdrive_code9 CODE9 code9_bridge VDDD VSS sg13g2_buf_2
xdrive_code10 CODE10 code10_bridge VDDD VSS sg13g2_buf_2
xdrive_code11 CODE11 code11_bridge VDDD VSS sg13g2_buf_2
xdrive_code12 CODE12 code12_bridge VDDD VSS sg13g2_buf_2
xdrive_code13 CODE13 code13_bridge VDDD VSS sg13g2_buf_2
xdrive_code14 CODE14 code14_bridge VDDD VSS sg13g2_buf_2
xdrive_code15 CODE15 code15_bridge VDDD VSS sg13g2_buf_2

* CLOCKED LOAD OF THE LOGIC
xlogic_load VDDD VSS comp_clk gate logic_load
.ends rubtsense
