regulator loop gain, rejection and line regulation

* REPLICA LOADS
* The running rings draw about 80 uA at 150 uS. At the operating point an enabled ring sits
* at its switching point and draws several times that, so diodes stand in for them here.
.subckt ring_replica VREG VSS
xload VREG VREG VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 m=1
.ends ring_replica

* Two stacked drops, as in comp_bias
.subckt network_replica VREG VSS
xdrop_p middle middle VREG VREG sg13_lv_pmos w=2u l=1u ng=1 m=1
xdrop_n middle middle VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends network_replica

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
xnetwork_loop vreg_loop 0 network_replica
lbreak vreg_loop vfb_loop 1k
cinject vfb_loop inject 1
vinject inject 0 dc 0 ac 1

* LOOP BROKEN AT VFB, NETWORK ALONE
* Rings stopped, as after a stall. Reported only, since the rings run whenever REG_EN is high.
xlight vdda vddd 0 vref en vreg_light vfb_light regulator
xnetwork_light vreg_light 0 network_replica
lbreak_light vreg_light vfb_light 1k
cinject_light vfb_light inject 1

* CLOSED LOOP ON ITS OWN RAIL
vdda_line line_source 0 {vdd} ac 1
rdda_line line_source vdda_line 0.5
xclosed vdda_line vddd 0 vref en vreg_closed vreg_closed regulator
xring_closed vreg_closed 0 ring_replica
xnetwork_closed vreg_closed 0 network_replica

* The start-up detector leaves a capacitor node without a DC path, so the operating point needs a hint.
.nodeset v(vreg_loop)=1.2 v(vfb_loop)=1.2 v(vreg_closed)=1.2 v(vreg_light)=1.2 v(vfb_light)=1.2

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

dc vdda_line 3.0 3.6 0.6
let line_mv_per_v = abs(v(vreg_closed)[1] - v(vreg_closed)[0])/0.6*1000
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
