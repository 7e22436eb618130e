set top comp_bias
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# PLAN
# Four NMOS at one pitch: dummy, N1, N2, dummy, all drawn the same way
# round with the drain on the right. P3 sits over N1 and P1 over N2.
set pitch 3.2
set w 1.0
set l 2.0
set rail(vss) 0.5
set rail(nmos) 1.6
set rail(pmos) 4.7
set rail(vreg) 6.0
set rail(top) 7.3
set track(biasn) 2.9
set track(biasp) 3.4

set x1 4.0
set x2 [expr {$x1 + $pitch}]
set left [expr {$x1 - $pitch - 2.2}]
set right [expr {$x2 + $pitch + 2.2}]

# DEVICES
mos dummy_left nmos $w $l [expr {$x1 - $pitch}] $rail(nmos)
mos n1 nmos $w $l $x1 $rail(nmos)
mos n2 nmos $w $l $x2 $rail(nmos)
mos dummy_right nmos $w $l [expr {$x2 + $pitch}] $rail(nmos)
mos p3 pmos $w $l $x1 $rail(pmos)
mos p1 pmos $w $l $x2 $rail(pmos)
set drain [expr {[lindex [at n1 right] 0] - $x1}]

# SOURCES
foreach device {n1 n2} {
    lassign [at $device left] sx sy
    strip $sx $sy $rail(vss)
}
foreach device {p3 p1} {
    lassign [at $device left] sx sy
    strip $sx $sy $rail(vreg)
}

# DUMMIES
# Gate, source and drain all on VSS.
foreach device {dummy_left dummy_right} {
    lassign [at $device gate] gx gy
    lassign [at $device left] sx sy
    lassign [at $device right] dx dy
    strip $sx $gy $rail(vss)
    strip $dx $sy $rail(vss)
    rect m1 [expr {$sx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
}

# BIASN: P3 AND N1 DIODES
set xd [expr {$x1 + $drain}]
strip $xd [lindex [at p3 right] 1] [lindex [at n1 right] 1]
strip $x1 [lindex [at p3 gate] 1] [lindex [at n1 gate] 1]
rect m1 $x1 [expr {$track(biasp) - 0.13}] $xd [expr {$track(biasp) + 0.13}]

# BIASP: P1 DIODE, FED BY N2
set xd [expr {$x2 + $drain}]
strip $xd [lindex [at p1 right] 1] [lindex [at n2 right] 1]
lassign [at p1 gate] gx gy
rect m1 $gx [expr {$gy - 0.13}] $xd [expr {$gy + 0.13}]

# N2 GATE FROM BIASN
lassign [at n2 gate] gx gy
strip $gx $gy [expr {$track(biasn) + 0.15}]
track $x1 $right $track(biasn)
via1 $x1 $track(biasn)
via1 $x2 $track(biasn)
track $xd $right $track(biasp)
via1 $xd $track(biasp)

# RAILS AND TAPS
# Substrate taps all round, with the bottom rail as the NMOS source rail,
# and the n-well tap under VREG.
substrate_taps $left $right $rail(vss) $rail(top) [list $rail(vss) $rail(top)]
well_tap [expr {$x1 - 2.4}] [expr {$x2 + 2.4}] [expr {$rail(pmos) - 1.1}] $rail(vreg)

# PORTS
pin VREG m1 $x1 [expr {$rail(vreg) + 0.22}]
pin VSS m1 $x1 [expr {$rail(vss) + 0.22}]
pin BIASP m2 [expr {$right - 0.3}] $track(biasp)
pin BIASN m2 [expr {$right - 0.3}] $track(biasn)

# SAVE
write_layout
