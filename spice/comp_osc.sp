.subckt comp_osc VREG VSS COMP_RUN COMP_OUT
xbias VREG VSS biasp biasn comp_bias
xring VREG VSS biasp biasn COMP_RUN COMP_OUT comp_ring
.ends comp_osc
