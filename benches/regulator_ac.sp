regulator loop gain, rejection and line regulation

* REPLICA LOADS
* An enabled ring at its operating point sits at its switching point and draws several times its
* running current, so diodes stand in for the running rings. The widths are set per corner (the
* corner is told by vdd) so that the pair matches the rings' mean current and dI/dVREG, measured
* at VREG 1.19 and 1.21 V from a stiff source over whole periods.
*   tt   83.6 uA, 223 uS    slow 71.0 uA, 220 uS    fast 102.7 uA, 235 uS
.param ring_lv_w = {vdd < 3.15 ? 0.429e-6 : vdd > 3.45 ? 0.881e-6 : 0.563e-6}
.param ring_hv_w = {vdd < 3.15 ? 2.075e-6 : vdd > 3.45 ? 2.601e-6 : 2.196e-6}

* The hv diode brings the steep part of dI/dVREG, the lv diode the rest of the current.
.subckt ring_replica VREG VSS
xsteep VREG VREG VSS VSS sg13_hv_nmos w={ring_hv_w} l=1u ng=1 m=1
xbulk VREG VREG VSS VSS sg13_lv_nmos w={ring_lv_w} l=2u ng=1 m=1
.ends ring_replica

* The network is the comp_bias cell itself, with the wire loads of its bias lines.
.subckt network_load VREG VSS
xbias VREG VSS biasp biasn comp_bias
xwire_biasp biasp VSS cparasitic c=10f
xwire_biasn biasn VSS cparasitic c=10f
.ends network_load

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k
ven en_source 0 {vddd}
ren en_source en 1k

* LOOP BROKEN AT VFB
* The inductor closes the loop at DC only, and the test signal enters VFB through the capacitor.
xloop vdda vddd 0 vref en vreg_loop vfb_loop regulator
xring_loop vreg_loop 0 ring_replica
xnetwork_loop vreg_loop 0 network_load
lbreak vreg_loop vfb_loop 1k
cinject vfb_loop inject 1
vinject inject 0 dc 0 ac 1

* LOOP BROKEN AT VFB, NETWORK ALONE
* Rings stopped, as after a stall. Reported only, since the rings run whenever REG_EN is high.
xlight vdda vddd 0 vref en vreg_light vfb_light regulator
xnetwork_light vreg_light 0 network_load
lbreak_light vreg_light vfb_light 1k
cinject_light vfb_light inject 1

* CLOSED LOOP ON ITS OWN RAIL
vdda_line line_source 0 {vdd} ac 1
rdda_line line_source vdda_line 0.5
xclosed vdda_line vddd 0 vref en vreg_closed vreg_closed regulator
xring_closed vreg_closed 0 ring_replica
xnetwork_closed vreg_closed 0 network_load

* The start-up detector leaves a capacitor node without a DC path, so the operating point needs a hint.
* The pass gates and mirror nodes get one too, because with the light network load gmin and source
* stepping otherwise give up, at tt on the schematic and at slow on the extracted regulator.
* SOFT floats while DET is high, so rshunt gives every node 10 fS to ground, as in the conversion
* deck. Without it the AC solution of the extracted regulator scattered above 0.2 MHz at tt.
.options itl1=3000 gminsteps=50 srcsteps=50 rshunt=1e14
.nodeset v(vreg_loop)=1.2 v(vfb_loop)=1.2 v(vreg_closed)=1.2 v(vreg_light)=1.2 v(vfb_light)=1.2
+ v(xloop.gate)={vdd-0.95} v(xlight.gate)={vdd-0.85} v(xclosed.gate)={vdd-0.95}
+ v(xloop.mir)={vdd-0.9} v(xlight.mir)={vdd-0.9} v(xclosed.mir)={vdd-0.9}

.control
op
ac dec 40 1 100meg

let loop_gain = -v(vreg_loop)/v(vfb_loop)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
meas ac loop_dc find loop_db at=1
let rejection = -db(v(vreg_closed))
meas ac rejection_1mhz find rejection at=1meg

let light_gain = -v(vreg_light)/v(vfb_light)
let light_db = db(light_gain)
let light_phase = 180/pi*cph(light_gain)
meas ac light_unity_hz when light_db=0 fall=1
meas ac light_phase_at_unity find light_phase when light_db=0 fall=1

let phase_margin_deg = 180 + phase_at_unity
let phase_margin_light_deg = 180 + light_phase_at_unity
let unity_gain_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_dc_db = $&loop_dc"
echo "psrr_1mhz_db = $&rejection_1mhz"
echo "phase_margin_light_deg = $&phase_margin_light_deg"

* Bode data for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata regulator_ac.data loop_db loop_phase rejection

* The sweep runs down from 3.6 V, because its first point at 3.0 V found no operating
* point with the extracted regulator at tt.
dc vdda_line 3.6 3.0 -0.6
let line_mv_per_v = abs(v(vreg_closed)[1] - v(vreg_closed)[0])/0.6*1000
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
