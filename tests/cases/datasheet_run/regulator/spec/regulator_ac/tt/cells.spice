* The cells of bench regulator_ac

* regulator, extracted by Magic
.subckt regulator VDDA VDDD VSS VREF REG_EN VREG VFB
.ends regulator

* comp_bias, extracted by Magic
.subckt comp_bias VREG VSS BIASP BIASN
.ends comp_bias
