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

.param vreg_start = {vref}
.param gate_start = {vdd - 0.8}
.ic v(vreg)={vreg_start} v(xdut.xregulator.gate)={gate_start}
+ v(xdut.xptat.n[1])=0 v(xdut.xcomp.xring.n[1])=0

.options method=gear reltol=1e-4

.control
save v(vreg) v(ptat_clk) v(comp_clk) v(vddd) v(xdut.xregulator.gate)

* LOADED PASS GATE
* The regulator needs microseconds to take up the running rings, far beyond this run, so the
* pass gate starts where VREG neither rises nor falls. The drift is taken between two PTAT
* edges, where the ring's own ripple cancels, and a secant step finds the balance.
* Values that must outlive a run are kept in variables, since each run opens a new plot.
set first_run = 1
foreach reference 1.20 1.21
  alterparam vref = $reference
  alterparam vreg_start = $reference
  foreach trial 0 1 2
    if $first_run = 0
      alterparam gate_start = $gate
    end
    reset
    tran 20p 60n
    if $first_run = 1
      let gate_now = v(xdut.xregulator.gate)[0]
      set gate = "$&gate_now"
      set first_run = 0
    end
    let level = mean(v(vddd))/2
    meas tran edge_a when v(ptat_clk)=$&level rise=1
    meas tran edge_b when v(ptat_clk)=$&level rise=2
    meas tran vreg_a find v(vreg) at=edge_a
    meas tran vreg_b find v(vreg) at=edge_b
    let drift = (vreg_b - vreg_a)/(edge_b - edge_a)
    if $trial = 0
      let gate_next = $gate - 0.01
    else
      let gate_next = $gate - drift*($gate - $gate_first)/(drift - $drift_first)
    end
    set drift_first = "$&drift"
    set gate_first = "$gate"
    set gate = "$&gate_next"
  end

  * MEASUREMENT
  alterparam gate_start = $gate
  reset
  tran 20p 220n
  let level = mean(v(vddd))/2
  meas tran ptat_a when v(ptat_clk)=$&level rise=2
  meas tran ptat_b when v(ptat_clk)=$&level rise=8
  meas tran comp_a when v(comp_clk)=$&level rise=12
  meas tran comp_b when v(comp_clk)=$&level rise=42
  meas tran vreg_first find v(vreg) at=ptat_a
  meas tran vreg_last find v(vreg) at=ptat_b
  let ptat_period = (ptat_b - ptat_a)/6
  let comp_period = (comp_b - comp_a)/30
  let vreg_drift_mv = (vreg_last - vreg_first)*1000
  if $reference = 1.20
    set ptat_nominal = "$&ptat_period"
    set comp_nominal = "$&comp_period"
    set drift_nominal = "$&vreg_drift_mv"
    set vreg_nominal = "$&vreg_first"
  end
end

let ptat_period_ns = $ptat_nominal*1e9
let comp_period_ns = $comp_nominal*1e9
let speed_ratio = $ptat_nominal/$comp_nominal
let vreg_sensitivity_per_v = ln(ptat_period/comp_period/speed_ratio)/0.01
echo "ptat_period_ns = $&ptat_period_ns"
echo "comp_period_ns = $&comp_period_ns"
echo "speed_ratio = $&speed_ratio"
echo "vreg_sensitivity_per_v = $&vreg_sensitivity_per_v"
echo "vreg_v = $vreg_nominal"
echo "vreg_drift_mv = $drift_nominal"
.endc
.end
