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
