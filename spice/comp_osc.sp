.subckt comp_osc VREG VSS COMP_RUN COMP_OUT
xbias VREG VSS biasp biasn comp_bias
xring VREG VSS biasp biasn COMP_RUN COMP_OUT comp_ring

* WIRE LOADS
* The bias lines run along all eleven stages.
xwire_biasp biasp VSS cparasitic c=10f
xwire_biasn biasn VSS cparasitic c=10f
.ends comp_osc
