regulator start-up with both rings running
.include ../spice/rubtsense_analog.sp

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* ENABLE
* One VDDD pulse through a kit buffer sets REG_EN, PTAT_RUN and COMP_RUN together, as START does.
vstart start_source 0 pwl(0 0 100n 0 101n {vddd})
rstart start_source start 50
xdrive run start vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdda vddd 0 vref run run run ptat_clk comp_clk vreg rubtsense_analog
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

* The print step bounds the internal step, and the running rings set it below that anyway.
.options method=gear
.tran 1n 9.1u

.control
save v(vreg) v(run) i(vdda)
run

* The rings ripple VREG, so every level below is a mean over 100 ns, five PTAT periods or more.
meas tran enable_time when v(run)=0.5 rise=1
let sample_end = enable_time + 6.4u
let sample_start = sample_end - 100n
meas tran vreg_sample avg v(vreg) from=$&sample_start to=$&sample_end
meas tran vreg_final avg v(vreg) from=8.1u to=9.1u
meas tran vdda_current avg i(vdda) from=8.1u to=9.1u
meas tran vreg_peak max v(vreg)
let settle_error_mv = abs(vreg_sample - vreg_final)*1000
echo "settle_error_mv = $&settle_error_mv"
echo "vreg_peak_v = $&vreg_peak"
let supply_current_ua = -vdda_current*1e6
echo "supply_current_ua = $&supply_current_ua"

* SETTLING TIME
* End of the last 100 ns window whose mean is more than 1 mV from the final value.
let window = 0
let last_out = 0
while window < 80
  let window_start = enable_time + window*100n
  let window_end = window_start + 100n
  meas tran window_mean avg v(vreg) from=$&window_start to=$&window_end
  if abs(window_mean - vreg_final) > 1m
    let last_out = window + 1
  end
  let window = window + 1
end
let settle_time_us = last_out*0.1
echo "settle_time_us = $&settle_time_us"
.endc
.end
