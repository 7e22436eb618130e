regulator settling and start-up on the replica loads
* The replica loads of regulator_ac.sp are placed ahead of this deck by the model bench.

* SUPPLIES AND REFERENCE
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5
vref vref_source 0 {vref}
rref vref_source vref 1k

* ENABLE
* en_low high gives the enabled loop of the step run, en_low at 0 the start-up from off.
.param en_low = 0
.param en_at = 100n
ven en_source 0 pwl(0 {en_low} {en_at} {en_low} {en_at + 1n} {vddd})
ren en_source en 50

* DEVICE UNDER TEST
xreg vdda vddd 0 vref en vreg vreg regulator
xring vreg 0 ring_replica
xnetwork vreg 0 network_load
xwire_vreg vreg 0 cparasitic c=30f

* START STATE
* The seeds are those of the free-running deck.
.param vreg_start = 0
.param gate_start = {vdd}
.nodeset v(vreg)={vref} v(xreg.gate)={vdd - 0.9}
+ v(xreg.enh)={vdd} v(xreg.enbh)=0 v(xreg.enb)=0
+ v(xreg.det)={vdd} v(xreg.detb)=0 v(xreg.bst)=0
+ v(xreg.soft)=1.0 v(xreg.tail)=0.4 v(xreg.ct)=0.4
+ v(xreg.mir)={vdd - 0.9} v(xreg.pb)={vdd - 1.0}
+ v(xreg.rtop)={vdd} v(xreg.nb)=0.7
.ic v(vreg)={vreg_start} v(xreg.gate)={gate_start}
.options method=trap chgtol=1e-16 reltol=5e-4 rshunt=1e14 klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vreg)

* STEP OF 5 MV FROM THE ENABLED LOOP
alterparam en_low = {vddd}
reset
op
let loop = v(vreg)
let gate = v(xreg.gate)
let below = loop - 5m
echo "loop_vreg_v = $&loop"
alterparam vreg_start = $&below
alterparam gate_start = $&gate
reset
tran 2n 4u 0 10n
wrdata settle_step.data v(vreg)

* START-UP FROM OFF
alterparam en_low = 0
alterparam vreg_start = 0
alterparam gate_start = {vdd}
reset
tran 2n 5u 0 10n
wrdata settle_start.data v(vreg)
.endc
.end
