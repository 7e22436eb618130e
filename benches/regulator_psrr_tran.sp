regulator rejection of a 1 MHz ripple on VDDA with both rings running
.include ../spice/rubtsense_analog.sp

* SUPPLIES AND REFERENCE
vdda vdda_source 0 dc {vdd} sin({vdd} 10m 1meg)
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* ENABLE
vstart start_source 0 pwl(0 0 100n 0 101n {vddd})
rstart start_source start 50
xdrive run start vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdda vddd 0 vref run run run ptat_clk comp_clk vreg rubtsense_analog
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

.options method=gear
.tran 1n 9u

.control
save v(vreg) v(vdda)
run

* RIPPLE AT 1 MHZ
* Four whole periods after start-up, Hann weighted, so the settling tail and the
* ring ripple stay out of the 1 MHz bin.
let t1 = 5u
let t2 = 9u
let span = t2 - t1
let omega = 2*pi*1e6
let hann = 0.5*(1 - cos(2*pi*(time - t1)/span))
let vreg_sin = v(vreg)*hann*sin(omega*time)
let vreg_cos = v(vreg)*hann*cos(omega*time)
let vdda_sin = v(vdda)*hann*sin(omega*time)
let vdda_cos = v(vdda)*hann*cos(omega*time)
meas tran vreg_s integ vreg_sin from=$&t1 to=$&t2
meas tran vreg_c integ vreg_cos from=$&t1 to=$&t2
meas tran vdda_s integ vdda_sin from=$&t1 to=$&t2
meas tran vdda_c integ vdda_cos from=$&t1 to=$&t2
let vreg_ripple_uv = 4/span*sqrt(vreg_s^2 + vreg_c^2)*1e6
let vdda_ripple_mv = 4/span*sqrt(vdda_s^2 + vdda_c^2)*1e3
let psrr_tran_1mhz_db = 20*log10(vdda_ripple_mv*1e3/vreg_ripple_uv)
echo "psrr_tran_1mhz_db = $&psrr_tran_1mhz_db"
echo "vreg_ripple_uv = $&vreg_ripple_uv"
echo "vdda_ripple_mv = $&vdda_ripple_mv"
.endc
.end
