set top regulator
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# SIZES
# Widths and lengths in um, as in the schematic. A device split into
# fingers or pieces keeps its total width.
set hv_n sg13_hv_nmos
set hv_p sg13_hv_pmos
set lv_n sg13_lv_nmos
set lv_p sg13_lv_pmos

set w(pair) 4.0 ;# M1 and M2 each drawn as two pieces
set l(pair) 4.0
set w(mirror) 2.0
set l(mirror) 4.0
set l(bias) 4.0
set w(mp) 10.0 ;# per finger
set nf(mp) 10
set l(mp) 1.0

set cap(side,cl) 35.0
set cap(count,cl) 1
set cap(side,cg) 50.0
set cap(count,cg) 1
set cap(side,cd) 26.0
set cap(count,cd) 1
set cap(side,cdet) 6.0
set cap(count,cdet) 1

set rb(w) 0.5
set rb(segment) 55.0
set rb(count) 8 ;# 440 um in series

set x0 10.0

# LEVEL SHIFTER, PULLS AND DETECTOR
# The REG_EN inverter stands apart at the right, so the thick-oxide marker
# of the row stays clear of its thin-oxide devices.
device_row logic $x0 [list \
    {tap hvptap VSS} \
    [list fet ml1n $hv_n 4.0 0.45 1 REG_EN ENBH VSS] \
    [list fet ml2n $hv_n 4.0 0.45 1 ENB ENH VSS] \
    [list fet mbo $hv_n 1.0 0.45 1 ENBH NB VSS] \
    [list fet ms2 $hv_n 1.0 0.45 1 ENBH SOFT VSS] \
    [list fet mpd $hv_n 1.0 2.0 1 ENBH VREG VSS] \
    [list fet mbl $hv_n 1.0 2.0 1 VREG VREG VSS] \
    [list fet mdin $hv_n 0.5 0.45 1 DET DETB VSS] \
    [list fet mb3 $hv_n 1.0 0.45 1 DETB TAIL BST] \
    [list fet mc2 $hv_n 1.0 2.0 1 VREF DET CT] \
    [list fet mc1 $hv_n 8.0 2.0 2 VREG CT VDDA] \
    [list fet mob $hv_n 0.5 0.45 1 ENBH BST VSS] \
    {tap hvptap VSS} \
    {gap 5.0} \
    {tap ptap VSS} \
    [list fet mi1n $lv_n 0.5 0.13 1 REG_EN ENB VSS] \
    {tap ptap VSS}]

# NB MIRRORS
device_row bias $x0 [list \
    {tap hvptap VSS} \
    [list fet dummy_b1 $hv_n 4.0 $l(bias) 1 VSS VSS VSS] \
    [list fet mbd $hv_n 4.0 $l(bias) 2 NB VSS NB] \
    [list fet m5 $hv_n 4.0 $l(bias) 1 NB VSS TAIL] \
    [list fet mpbn $hv_n 4.0 $l(bias) 1 NB VSS PB] \
    [list fet mc3 $hv_n 4.0 $l(bias) 2 NB VSS CT] \
    [list fet mb2 $hv_n 11.0 $l(bias) 6 NB VSS BST] \
    [list fet dummy_b2 $hv_n 4.0 $l(bias) 1 VSS VSS VSS] \
    {tap hvptap VSS}]

# INPUT PAIR
# M1 and M2 in ABBA order, each source on the outer side of its piece.
device_row pair $x0 [list \
    {tap hvptap VSS} \
    [list fet dummy_p1 $hv_n $w(pair) $l(pair) 1 VSS VSS VSS] \
    [list fet m1a $hv_n $w(pair) $l(pair) 1 VFB MIR TAIL] \
    [list fet m2a $hv_n $w(pair) $l(pair) 1 VREF TAIL GATE] \
    [list fet m2b $hv_n $w(pair) $l(pair) 1 VREF GATE TAIL] \
    [list fet m1b $hv_n $w(pair) $l(pair) 1 VFB TAIL MIR] \
    [list fet dummy_p2 $hv_n $w(pair) $l(pair) 1 VSS VSS VSS] \
    {tap hvptap VSS}]

# OTA MIRROR AND PB
device_row mirror $x0 [list \
    {tap hvntap VDDA} \
    [list fet dummy_m1 $hv_p $w(mirror) $l(mirror) 1 VDDA VDDA VDDA] \
    [list fet m3 $hv_p $w(mirror) $l(mirror) 1 MIR MIR VDDA] \
    [list fet m4 $hv_p $w(mirror) $l(mirror) 1 MIR VDDA GATE] \
    [list fet mpbp $hv_p $w(mirror) $l(mirror) 1 PB PB VDDA] \
    [list fet mc4 $hv_p 1.0 $l(mirror) 1 PB VDDA DET] \
    [list fet dummy_m2 $hv_p $w(mirror) $l(mirror) 1 VDDA VDDA VDDA] \
    {tap hvntap VDDA}]

# LATCH, START-UP AND OFF-STATE PULLS
device_row switches $x0 [list \
    {tap hvntap VDDA} \
    [list fet ml1p $hv_p 0.5 1.0 1 ENH ENBH VDDA] \
    [list fet ml2p $hv_p 0.5 1.0 1 ENBH VDDA ENH] \
    [list fet mbs $hv_p 1.0 0.5 1 ENBH RTOP VDDA] \
    [list fet mdu $hv_p 1.0 0.45 1 ENH VDDA DET] \
    [list fet mdip $hv_p 0.5 0.45 1 DET DETB VDDA] \
    [list fet ms1 $hv_p 1.0 0.45 1 DET SOFT GATE] \
    [list fet mpu $hv_p 2.0 0.45 1 ENH VDDA GATE] \
    [list fet mom $hv_p 0.5 0.45 1 ENH VDDA MIR] \
    [list fet mop $hv_p 0.5 0.45 1 ENH VDDA PB] \
    [list fet mot $hv_p 0.5 0.45 1 ENH VDDA TAIL] \
    [list fet moc $hv_p 0.5 0.45 1 ENH VDDA CT] \
    {tap hvntap VDDA} \
    {gap 5.0} \
    {tap ntap VDDD} \
    [list fet mi1p $lv_p 1.0 0.13 1 REG_EN ENB VDDD] \
    {tap ntap VDDD}]

# PASS DEVICE
device_row pass $x0 [list \
    {tap hvntap VDDA} \
    [list fet mp $hv_p $w(mp) $l(mp) $nf(mp) GATE VDDA VREG] \
    {tap hvntap VDDA}] 4.0

# CAPACITORS AND BIAS RESISTOR
# CG sits right over the pass device to keep GATE short.
cap_row loop $x0 [list \
    [list cap cg $cap(side,cg) $cap(count,cg) GATE VDDA] \
    [list cap cdet $cap(side,cdet) $cap(count,cdet) DET VSS] \
    [list res rb $rb(w) $rb(segment) $rb(count) RTOP NB]]
cap_row load $x0 [list \
    [list cap cl $cap(side,cl) $cap(count,cl) VREG VSS] \
    [list cap cd $cap(side,cd) $cap(count,cd) VREG SOFT]]

# WIRING AND PORTS
# GATE takes the spine next to the rows with VDDA beside it, which keeps
# its capacitance to VSS low, because that sets the rejection against CG.
set spine [route $x0 {GATE VDDA}]
foreach net {VDDA VDDD VSS VREF REG_EN VREG VFB} {
    port_label $net $spine
}

# SAVE
write_layout
