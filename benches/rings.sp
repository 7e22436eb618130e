free-running PTAT and compensation oscillators on the regulator
.include ../spice/rubtsense_analog.sp

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* ENABLE
* REG_EN, PTAT_RUN and COMP_RUN come high from a kit buffer on VDDD, as from the logic.
ven en_source 0 {vddd}
ren en_source en 50
xdrive run en vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdda vddd 0 vref run run run ptat_clk comp_clk vreg rubtsense_analog
xload_ptat ptat_clk 0 cparasitic c=10f
xload_comp comp_clk 0 cparasitic c=10f

* START STATE
* The PTAT ring starts with its one wrong node near the output, so its first edge comes within a
* few stage delays and a period can be taken from the first and third crossings.
.param vreg_start = {vref}
.param gate_start = {vdd - 0.84}
.ic v(vreg)={vreg_start} v(xdut.xregulator.gate)={gate_start}
+ v(xdut.xptat.n[14])=0 v(xdut.xcomp.xring.n[1])=0

* The edges of the small stages are charge-limited: chgtol must sit well below their 5 fC swing,
* otherwise the compensation period comes out 4 % long. Trapezoidal steps need half the points
* of gear for the same period error. Measurements run at reltol 5e-4, which leaves the speed ratio
* 0.2 to 0.4 % low against reltol 1e-5, almost linearly in temperature.
.options method=trap chgtol=1e-16 reltol=5e-4 klu

.control
save v(vreg) v(ptat_clk) v(comp_clk) v(vddd) i(vdda)

* SEARCH STATE
* The regulator needs microseconds to take up the running rings, far beyond these runs, so each
* run starts the pass gate where the supply current matches the load. Values that must outlive a
* run are kept in variables, since each run opens a new plot.

* A run of two steps reads the deck temperature for the first guess of the gate.
tran 1p 2p
let temperature_now = @rdda[temp]
set temperature_last = "$&temperature_now"
let supply_now = @vdda[dc]
set supply = "$&supply_now"
set supply_last = "$&supply_now"
let gate_now = supply_now - 0.84 + 7e-4*(temperature_now - 27)
set gate = "$&gate_now"
set capacitance = 24e-12
set root_slope = 0.04
set jump = 0
set stop = 38e-9
set own_temperature = 0
set predicted = 0
set fitted_once = 0

foreach reference 1.20 1.21
* ONE OPERATING POINT
alterparam vref = $reference
let gate_now = $gate + $supply - $supply_last
set gate = "$&gate_now"
set supply_last = $supply

* The pass device needs about 0.7 mV less gate drive per kelvin. The trial window is carried over
* from the last case, so it is widened for the PTAT period, which grows by about 0.25 % per kelvin.
if $own_temperature = 1
  let gate_now = $gate + 7e-4*($temperature - ($temperature_last))
  set gate = "$&gate_now"
  let stop_now = $stop*(1 + 4e-3*abs($temperature - ($temperature_last)))
  set stop = "$&stop_now"
  set temperature_last = $temperature
end
set mode = 0
set measured = 0
set remeasured = 0

* A new reference keeps the last search and scales the load, which goes roughly as VREG to the
* power 3, for the trial. A new VDDD leaves the load on VREG alone, so it is measured at once.
if $predicted > 0
  let target = $case_current*($reference/$reference_last)^3
  let gate_now = $gate + (sqrt($case_current) - sqrt(target))/$root_slope
  set gate = "$&gate_now"
end
if $predicted = 2
  set mode = 2
end
set reference_last = $reference

* Modes: 0 is a trial over one PTAT period, 1 a short run that fits the capacitance on VREG and the
* slope of the pass device's root current against the trial, 2 the measurement.
foreach run 1 2 3 4 5 6 7 8
  if $measured = 0
    alterparam gate_start = $gate
    if $mode = 2
      let start_now = $reference - ($jump)
      alterparam vreg_start = $&start_now
    else
      alterparam vreg_start = $reference
    end
    reset
    if $own_temperature = 1
      option temp=$temperature
    end
    if $mode = 2
      option reltol=5e-4
      tran 0.5n $stop
    else
      option reltol=1e-3
      if $mode = 1
        tran 1n $fit_stop
      else
        tran 1n $stop
      end
    end
    let level = mean(v(vddd))/2

    if $mode = 1
      * FIT RUN
      * Both runs start from one state, so their difference over one early window is the pass
      * current step charging VREG, free of the rings' ripple.
      meas tran fit_vreg avg v(vreg) from=$fit_from to=$fit_stop
      meas tran fit_sink avg i(vdda) from=0 to=$fit_stop
      let fit_supply = -fit_sink
      let step_current = fit_supply - $trial_supply
      let step_vreg = fit_vreg - $trial_vreg
      if abs(step_vreg) > 1e-4
        let fitted = step_current*($fit_from + $fit_stop)/2/step_vreg
        if fitted > 5e-12
          if fitted < 200e-12
            set capacitance = "$&fitted"
          end
        end
      end
      let root_next = (sqrt($trial_supply) - sqrt(fit_supply))/($gate - $trial_gate)
      if root_next > 0.005
        set root_slope = "$&root_next"
      end
      let target = $trial_current - $capacitance*($trial_drift)
      let gate_next = $trial_gate + (sqrt($trial_current) - sqrt(target))/$root_slope
      set gate = "$&gate_next"
      set fitted_once = 1

      * A trial far from the balance moves VREG by tens of millivolts and its drift is no longer
      * linear in the gate, so a second trial follows.
      if abs(gate_next - $trial_gate) > 5e-3
        set mode = 0
      else
        set mode = 2
      end
    else
      * PERIODS AND DRIFT
      * VREG is averaged over one compensation period at two points one PTAT period apart, so the
      * ripple of both rings drops out of the drift.
      meas tran edge_a when v(ptat_clk)=$&level cross=1
      meas tran edge_b when v(ptat_clk)=$&level cross=3
      let ptat_period = edge_b - edge_a
      meas tran comp_a when v(comp_clk)=$&level rise=2
      if $mode = 2
        meas tran comp_b when v(comp_clk)=$&level rise=$comp_last
        let comp_period = (comp_b - comp_a)/($comp_last - 2)
      else
        meas tran comp_b when v(comp_clk)=$&level rise=4
        let comp_period = (comp_b - comp_a)/2
      end
      let end_a = edge_a + comp_period
      let end_b = edge_b + comp_period
      meas tran vreg_a avg v(vreg) from=$&edge_a to=$&end_a
      meas tran vreg_b avg v(vreg) from=$&edge_b to=$&end_b
      meas tran vreg_mean avg v(vreg) from=$&edge_a to=$&edge_b
      meas tran supply_sink avg i(vdda) from=$&edge_a to=$&edge_b
      let current = -supply_sink
      let drift = (vreg_b - vreg_a)/ptat_period
      let drift_mv = (vreg_b - vreg_a)*1000
      let target = current - $capacitance*drift
      let gate_next = $gate + (sqrt(current) - sqrt(target))/$root_slope
      let gate_step = gate_next - $gate

      if $mode = 2
        * MEASUREMENT
        if abs(drift_mv) < 0.3
          set measured = 1
        end
        if $remeasured = 1
          set measured = 1
        end
        if $measured = 1
          let case_ptat_ns = ptat_period*1e9
          let case_comp_ns = comp_period*1e9
          set case_ptat = "$&case_ptat_ns"
          set case_comp = "$&case_comp_ns"
          set case_drift = "$&drift_mv"
          set case_vreg = "$&vreg_mean"
          set case_current = "$&current"
          set case_gate = $gate
        else
          set remeasured = 1
          set gate = "$&gate_next"
        end
      else
        * TRIAL
        * VREG steps up as the rings start, so the measurement starts it lower by that step.
        let jump_now = vreg_mean - $reference - drift*(edge_a + edge_b)/2
        set jump = "$&jump_now"
        let fit_from_now = 3*comp_period
        let fit_stop_now = 4*comp_period
        set fit_from = "$&fit_from_now"
        set fit_stop = "$&fit_stop_now"
        meas tran trial_vreg_now avg v(vreg) from=$fit_from to=$fit_stop
        meas tran trial_sink avg i(vdda) from=0 to=$fit_stop
        let trial_supply_now = -trial_sink
        set trial_vreg = "$&trial_vreg_now"
        set trial_supply = "$&trial_supply_now"
        set trial_current = "$&current"
        set trial_drift = "$&drift"
        set trial_gate = $gate
        set gate = "$&gate_next"
        let comp_last_now = 2 + floor((edge_b - comp_a)/comp_period)
        set comp_last = "$&comp_last_now"
        let stop_now = edge_b + 1.2*comp_period + 0.03*ptat_period
        set stop = "$&stop_now"
        set mode = 2
        if abs(gate_step) > 4e-3
          set mode = 1
        end
        if $fitted_once = 0
          if abs(gate_step) > 1e-3
            set mode = 1
          end
        end
      end
    end
  end
end
* END OF OPERATING POINT

if $reference = 1.20
  set ptat_nominal = $case_ptat
  set comp_nominal = $case_comp
  set drift_nominal = $case_drift
  set vreg_nominal = $case_vreg
else
  set ptat_high = $case_ptat
  set comp_high = $case_comp
  set drift_high = $case_drift
end
set predicted = 1
end

let ptat_period_ns = $ptat_nominal
let comp_period_ns = $comp_nominal
let speed_ratio = $ptat_nominal/$comp_nominal
let vreg_sensitivity_per_v = ln($ptat_high/$comp_high/speed_ratio)/0.01
let drift_worst = max(abs($drift_nominal), abs($drift_high))
echo "ptat_period_ns = $&ptat_period_ns"
echo "comp_period_ns = $&comp_period_ns"
echo "speed_ratio = $&speed_ratio"
echo "vreg_sensitivity_per_v = $&vreg_sensitivity_per_v"
echo "vreg_v = $vreg_nominal"
echo "vreg_drift_mv = $&drift_worst"
.endc
.end
