rubtsense n = 16 conversion
.include ../spice/rubtsense.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* CONTROLS
* 1 ns edges through 50 ohm, as from a pad driver
vclk clk_source 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 101n {vddd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 250n 0 251n {vddd})
rstart start_source start 50
vnsel nsel_source 0 0
rnsel nsel_source nsel 50

* DEVICE UNDER TEST
xdut vdda vddd 0 vref clk rst_n start nsel done err
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ vreg rubtsense

* RESET STATE
* With REG_EN low the rings and the network sit unpowered at VREG = 0 V, where their nodes
* are held only by leakage. At slow that leaves the Newton matrix numerically singular, so
* the named nodes outside the regulator are seeded here and rshunt adds 10 fS to every node
* (12 fA at 1.2 V). The regulator pulls its own nodes to a rail while disabled.
.nodeset v(vreg)=0 v(xdut.comp_clk)=0 v(xdut.comp_run)=0 v(xdut.ptat_clk)=0 v(xdut.ptat_run)=0
+ v(xdut.reg_en)=0 v(xdut.xanalog.comp_out)=0 v(xdut.xanalog.ptat_out)=0
+ v(xdut.xanalog.xbuf_comp.net1)={vddd} v(xdut.xanalog.xbuf_ptat.net1)={vddd}
+ v(xdut.xdrive_comp_run.net1)={vddd} v(xdut.xdrive_ptat_run.net1)={vddd}
+ v(xdut.xdrive_reg_en.net1)={vddd}
.nodeset v(xdut.xanalog.xptat.n[0])=0 v(xdut.xanalog.xptat.n[1])=0 v(xdut.xanalog.xptat.n[2])=0
+ v(xdut.xanalog.xptat.n[3])=0 v(xdut.xanalog.xptat.n[4])=0 v(xdut.xanalog.xptat.n[5])=0
+ v(xdut.xanalog.xptat.n[6])=0 v(xdut.xanalog.xptat.n[7])=0 v(xdut.xanalog.xptat.n[8])=0
+ v(xdut.xanalog.xptat.n[9])=0 v(xdut.xanalog.xptat.n[10])=0 v(xdut.xanalog.xptat.n[11])=0
+ v(xdut.xanalog.xptat.n[12])=0 v(xdut.xanalog.xptat.n[13])=0 v(xdut.xanalog.xptat.n[14])=0
+ v(xdut.xanalog.xptat.n[15])=0 v(xdut.xanalog.xptat.n[16])=0 v(xdut.xanalog.xptat.nand_mid)=0
+ v(xdut.xanalog.xptat.run)=0 v(xdut.xanalog.xptat.run_n)=0
.nodeset v(xdut.xanalog.xcomp.biasn)=0 v(xdut.xanalog.xcomp.biasp)=0
+ v(xdut.xanalog.xcomp.xring.n[0])=0 v(xdut.xanalog.xcomp.xring.n[1])=0
+ v(xdut.xanalog.xcomp.xring.n[2])=0 v(xdut.xanalog.xcomp.xring.n[3])=0
+ v(xdut.xanalog.xcomp.xring.n[4])=0 v(xdut.xanalog.xcomp.xring.n[5])=0
+ v(xdut.xanalog.xcomp.xring.n[6])=0 v(xdut.xanalog.xcomp.xring.n[7])=0
+ v(xdut.xanalog.xcomp.xring.n[8])=0 v(xdut.xanalog.xcomp.xring.n[9])=0
+ v(xdut.xanalog.xcomp.xring.n[10])=0 v(xdut.xanalog.xcomp.xring.nand_mid)=0
+ v(xdut.xanalog.xcomp.xring.nand_n)=0 v(xdut.xanalog.xcomp.xring.nand_p)=0
+ v(xdut.xanalog.xcomp.xring.p[1])=0 v(xdut.xanalog.xcomp.xring.p[2])=0
+ v(xdut.xanalog.xcomp.xring.p[3])=0 v(xdut.xanalog.xcomp.xring.p[4])=0
+ v(xdut.xanalog.xcomp.xring.p[5])=0 v(xdut.xanalog.xcomp.xring.p[6])=0
+ v(xdut.xanalog.xcomp.xring.p[7])=0 v(xdut.xanalog.xcomp.xring.p[8])=0
+ v(xdut.xanalog.xcomp.xring.p[9])=0 v(xdut.xanalog.xcomp.xring.p[10])=0
+ v(xdut.xanalog.xcomp.xring.q[1])=0 v(xdut.xanalog.xcomp.xring.q[2])=0
+ v(xdut.xanalog.xcomp.xring.q[3])=0 v(xdut.xanalog.xcomp.xring.q[4])=0
+ v(xdut.xanalog.xcomp.xring.q[5])=0 v(xdut.xanalog.xcomp.xring.q[6])=0
+ v(xdut.xanalog.xcomp.xring.q[7])=0 v(xdut.xanalog.xcomp.xring.q[8])=0
+ v(xdut.xanalog.xcomp.xring.q[9])=0 v(xdut.xanalog.xcomp.xring.q[10])=0
+ v(xdut.xanalog.xcomp.xring.run)=0 v(xdut.xanalog.xcomp.xring.run_n)=0
.options rshunt=1e14

* INTEGRATION
* The free-running settings hold from START to DONE. A ring node holds about 5 fC, so a
* looser chgtol passes over the compensation edges and the regulator settles to a wrong
* ring current. The print step bounds the internal step, so it is kept at 1 ns. The stop
* time leaves room for DONE at T_ptat = 40 ns, and the run ends 30 ns after DONE.
.options method=trap chgtol=1e-16 reltol=5e-4 klu
.tran 1n 8.2u

.control
save v(start) v(done) v(err) v(vreg) v(xdut.gate) v(xdut.comp_clk) v(xdut.ptat_clk) i(vdda) i(vddd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
* d_cosim would cut trtol to 1 and more than double the time points, so it is kept at the
* analog default of 7, as in the free-running runs.
set xtrtol=7
stop when v(done) > 0.6
run
let last = length(time) - 1
if v(done)[last] > 0.6
  let finish = time[last] + 30n
  delete all
  stop when time > $&finish
  resume
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata conversion.data v(start) v(done) v(err) v(vreg) v(xdut.gate) v(xdut.comp_clk) v(xdut.ptat_clk) i(vdda) i(vddd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
.endc
.end
