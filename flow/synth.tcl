yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# READ
read_liberty -lib $liberty
read_slang rtl/rubtsense_ctrl.sv --top rubtsense_ctrl \
  --blackboxed-module rubtsense_clock_gate --blackboxed-module rubtsense_clock_and --blackboxed-module rubtsense_toggle
techmap -map flow/cell_map.v
hierarchy -check -top rubtsense_ctrl

# MAP
synth -top rubtsense_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert

# WRITE
tee -o $out/area.txt stat -liberty $liberty
write_verilog -noattr $out/rubtsense_ctrl.v
