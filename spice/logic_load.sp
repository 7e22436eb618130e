* d_cosim draws no supply current, so the kit cells that COMP_CLK reaches in the
* conversion control are repeated here as transistors on VDDD. Their current stands for
* the logic's own while counting. It is an estimate: the PTAT_CLK domain (about 16 flops
* at 50 MHz), the CLK domain and the ripple stages above the prescaler are left out,
* because they would multiply the run time of every whole-circuit bench.
.subckt logic_load VDDD VSS COMP_CLK GATE

* TIES
xtie_high release VDDD VSS sg13g2_tiehi

* GATE SYNCHRONISER AND CLOCK GATE ON COMP_CLK
xsync1 sync1 sync1_n COMP_CLK GATE release VDDD VSS sg13g2_dfrbp_1
xsync2 sync2 sync2_n COMP_CLK sync1 release VDDD VSS sg13g2_dfrbp_1
xgate count_clock COMP_CLK sync2 VDDD VSS sg13g2_lgcp_1

* FOUR-BIT SYNCHRONOUS PRESCALER
xbit0 bit0 bit0_n count_clock bit0_n release VDDD VSS sg13g2_dfrbp_1
xbit1 bit1 bit1_n count_clock next1 release VDDD VSS sg13g2_dfrbp_1
xbit2 bit2 bit2_n count_clock next2 release VDDD VSS sg13g2_dfrbp_1
xbit3 bit3 bit3_n count_clock next3 release VDDD VSS sg13g2_dfrbp_1
xnext1 next1 bit1 bit0 VDDD VSS sg13g2_xor2_1
xcarry2 carry2 bit1 bit0 VDDD VSS sg13g2_and2_1
xnext2 next2 bit2 carry2 VDDD VSS sg13g2_xor2_1
xcarry3 carry3 bit2 carry2 VDDD VSS sg13g2_and2_1
xnext3 next3 bit3 carry3 VDDD VSS sg13g2_xor2_1

.ends logic_load
