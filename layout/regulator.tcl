set top regulator
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# DEVICES
# Model, width of one finger and length in um, fingers, gate, and the nets
# of the source and drain contacts from the left, which alternate. A device
# drawn as fingers or pieces keeps the total width of its schematic.
set devices {
    ml1n      hv_n  4.0  0.45  1  REG_EN  ENBH  VSS
    ml2n      hv_n  4.0  0.45  1  ENB     ENH   VSS
    mbo       hv_n  1.0  0.45  1  ENBH    NB    VSS
    ms2       hv_n  1.0  0.45  1  ENBH    SOFT  VSS
    mpd       hv_n  1.0  2.0   1  ENBH    VREG  VSS
    mbl       hv_n  1.0  2.0   1  VREG    VREG  VSS
    mdin      hv_n  0.5  0.45  1  DET     DETB  VSS
    mb3       hv_n  1.0  0.45  1  DETB    TAIL  BST
    mc2       hv_n  1.0  2.0   1  VREF    DET   CT
    mc1       hv_n  8.0  2.0   2  VREG    CT    VDDA
    mob       hv_n  0.5  0.45  1  ENBH    BST   VSS
    mi1n      lv_n  0.5  0.13  1  REG_EN  ENB   VSS

    mbd       hv_n  4.0  4.0   2  NB      VSS   NB
    m5        hv_n  4.0  4.0   1  NB      VSS   TAIL
    mpbn      hv_n  4.0  4.0   1  NB      VSS   PB
    mc3       hv_n  4.0  4.0   2  NB      VSS   CT
    mb2       hv_n  11.0 4.0   6  NB      VSS   BST
    dummy_b1  hv_n  4.0  4.0   1  VSS     VSS   VSS
    dummy_b2  hv_n  4.0  4.0   1  VSS     VSS   VSS

    m1a       hv_n  4.0  4.0   1  VFB     MIR   TAIL
    m2a       hv_n  4.0  4.0   1  VREF    TAIL  GATE
    m2b       hv_n  4.0  4.0   1  VREF    GATE  TAIL
    m1b       hv_n  4.0  4.0   1  VFB     TAIL  MIR
    dummy_p1  hv_n  4.0  4.0   1  VSS     VSS   VSS
    dummy_p2  hv_n  4.0  4.0   1  VSS     VSS   VSS

    m3        hv_p  2.0  4.0   1  MIR     MIR   VDDA
    m4        hv_p  2.0  4.0   1  MIR     VDDA  GATE
    mpbp      hv_p  2.0  4.0   1  PB      PB    VDDA
    mc4       hv_p  1.0  4.0   1  PB      VDDA  DET
    dummy_m1  hv_p  2.0  4.0   1  VDDA    VDDA  VDDA
    dummy_m2  hv_p  2.0  4.0   1  VDDA    VDDA  VDDA

    ml1p      hv_p  0.5  1.0   1  ENH     ENBH  VDDA
    ml2p      hv_p  0.5  1.0   1  ENBH    VDDA  ENH
    mbs       hv_p  1.0  0.5   1  ENBH    RTOP  VDDA
    mdu       hv_p  1.0  0.45  1  ENH     VDDA  DET
    mdip      hv_p  0.5  0.45  1  DET     DETB  VDDA
    ms1       hv_p  1.0  0.45  1  DET     SOFT  GATE
    mpu       hv_p  2.0  0.45  1  ENH     VDDA  GATE
    mom       hv_p  0.5  0.45  1  ENH     VDDA  MIR
    mop       hv_p  0.5  0.45  1  ENH     VDDA  PB
    mot       hv_p  0.5  0.45  1  ENH     VDDA  TAIL
    moc       hv_p  0.5  0.45  1  ENH     VDDA  CT
    mi1p      lv_p  1.0  0.13  1  REG_EN  ENB   VDDD

    mp        hv_p  10.0 1.0   10 GATE    VDDA  VREG
}

# CAPACITORS AND RESISTOR
# Side of one square unit in um, units, and the nets of the top and bottom
# plates. RB is drawn as segments in series.
set capacitors {
    cg    50.0  1  GATE  VDDA
    cdet  6.0   1  DET   VSS
    cl    35.0  1  VREG  VSS
    cd    26.0  1  VREG  SOFT
}
set rb(w) 0.5
set rb(segment) 55.0
set rb(count) 8 ;# 440 um in series

set x0 10.0

# Row items from device and capacitor names, with taps and gaps as given.
proc items {args} {
    global devices capacitors
    set models {hv_n sg13_hv_nmos hv_p sg13_hv_pmos lv_n sg13_lv_nmos lv_p sg13_lv_pmos}
    foreach {name model w l nf gate net1 net2} $devices {
        set fet($name) [list fet $name [dict get $models $model] $w $l $nf $gate $net1 $net2]
    }
    foreach {name side count top bottom} $capacitors {
        set fet($name) [list cap $name $side $count $top $bottom]
    }
    set result {}
    foreach item $args {
        if {[info exists fet($item)]} {
            lappend result $fet($item)
        } else {
            lappend result $item
        }
    }
    return $result
}

# LEVEL SHIFTER, PULLS AND DETECTOR
# The REG_EN inverter stands apart at the right, so the thick-oxide marker
# of the row stays clear of its thin-oxide devices.
device_row logic $x0 [items {tap hvptap VSS} \
    ml1n ml2n mbo ms2 mpd mbl mdin mb3 mc2 mc1 mob {tap hvptap VSS} \
    {gap 5.0} {tap ptap VSS} mi1n {tap ptap VSS}]

# NB MIRRORS
device_row bias $x0 [items {tap hvptap VSS} \
    dummy_b1 mbd m5 mpbn mc3 mb2 dummy_b2 {tap hvptap VSS}]

# INPUT PAIR
# M1 and M2 in ABBA order, each source on the outer side of its piece.
device_row pair $x0 [items {tap hvptap VSS} \
    dummy_p1 m1a m2a m2b m1b dummy_p2 {tap hvptap VSS}]

# OTA MIRROR AND PB
device_row mirror $x0 [items {tap hvntap VDDA} \
    dummy_m1 m3 m4 mpbp mc4 dummy_m2 {tap hvntap VDDA}]

# LATCH, START-UP AND OFF-STATE PULLS
device_row switches $x0 [items {tap hvntap VDDA} \
    ml1p ml2p mbs mdu mdip ms1 mpu mom mop mot moc {tap hvntap VDDA} \
    {gap 5.0} {tap ntap VDDD} mi1p {tap ntap VDDD}]

# PASS DEVICE
device_row pass $x0 [items {tap hvntap VDDA} mp {tap hvntap VDDA}] 4.0

# CAPACITORS AND BIAS RESISTOR
# CG sits right over the pass device to keep GATE short.
cap_row loop $x0 [items cg cdet [list res rb $rb(w) $rb(segment) $rb(count) RTOP NB]]
cap_row load $x0 [items cl cd]

# WIRING AND PORTS
# GATE takes the spine next to the rows with VDDA beside it, which keeps
# its capacitance to VSS low, because that sets the rejection against CG.
set spine [route $x0 {GATE VDDA}]
foreach net {VDDA VDDD VSS VREF REG_EN VREG VFB} {
    port_label $net $spine
}

# SAVE
write_layout
