set top comp_bias
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# PLAN
# Six columns at one pitch. Each device is two fingers in ABBA order with a
# dummy at each end: N1 N2 N2 N1 in the NMOS row and P3 P1 P1 P3 over them.
# The left half has its drains on the right and the right half on the left,
# so each column's NMOS and PMOS drains line up.
set pitch 3.2
set w 0.5 ;# per finger
set l 2.0
set rail(vss) 0.5
set rail(nmos) 1.6
set rail(pmos) 4.7
set rail(vreg) 6.0
set rail(top) 7.3
set track(BIASN) 2.85
set track(BIASP) 3.5

set x0 0.8
set columns 6
set left [expr {$x0 - 2.2}]
set right [expr {$x0 + ($columns - 1) * $pitch + 2.2}]

# DEVICES
# Column: NMOS, PMOS, NMOS gate, drains, PMOS gate, drain side.
set plan {
    {dummy_n1 dummy_p1 VSS {} VREG left}
    {n1a p3a BIASN BIASN BIASN right}
    {n2a p1a BIASN BIASP BIASP right}
    {n2b p1b BIASN BIASP BIASP left}
    {n1b p3b BIASN BIASN BIASN left}
    {dummy_n2 dummy_p2 VSS {} VREG right}
}

set column 0
foreach entry $plan {
    lassign $entry nmos pmos ngate drain pgate side
    set x [expr {$x0 + $column * $pitch}]
    mos $nmos nmos $w $l $x $rail(nmos)
    mos $pmos pmos $w $l $x $rail(pmos)
    set source [expr {$side eq "right" ? "left" : "right"}]
    lassign [at $nmos gate] gnx gny
    lassign [at $pmos gate] gpx gpy

    # dummies: every terminal on its own rail
    if {$drain eq ""} {
        foreach terminal {left right} {
            lassign [at $nmos $terminal] cx cy
            strip $cx $cy $rail(vss)
            lassign [at $pmos $terminal] cx cy
            strip $cx $cy $rail(vreg)
        }
        strip $gnx $gny $rail(vss)
        strip $gpx $gpy $rail(vreg)
        incr column
        continue
    }

    # sources to the rails
    lassign [at $nmos $source] sx sy
    strip $sx $sy $rail(vss)
    lassign [at $pmos $source] sx sy
    strip $sx $sy $rail(vreg)

    # drains and gates down or up to their tracks
    lassign [at $nmos $side] dx dy
    strip $dx $dy [expr {$track($drain) + 0.16}]
    via1 $dx $track($drain)
    lassign [at $pmos $side] dx dy
    strip $dx $dy [expr {$track($drain) - 0.16}]
    via1 $dx $track($drain)
    strip $gnx $gny [expr {$track($ngate) + 0.16}]
    via1 $gnx $track($ngate)
    strip $gpx $gpy [expr {$track($pgate) - 0.16}]
    via1 $gpx $track($pgate)
    incr column
}

# TRACKS
set first [expr {$x0 + $pitch}]
track $first $right $track(BIASN)
track $first $right $track(BIASP)

# RAILS AND TAPS
# Substrate taps all round, with the bottom rail as the NMOS source rail,
# and the n-well tap under VREG.
substrate_taps $left $right $rail(vss) $rail(top) [list $rail(vss) $rail(top)]
well_tap [expr {$left + 0.8}] [expr {$right - 0.8}] [expr {$rail(pmos) - 1.1}] $rail(vreg)

# PORTS
pin VREG m1 $x0 [expr {$rail(vreg) + 0.22}]
pin VSS m1 $x0 [expr {$rail(vss) + 0.22}]
pin BIASP m2 [expr {$right - 0.3}] $track(BIASP)
pin BIASN m2 [expr {$right - 0.3}] $track(BIASN)

# SAVE
write_layout
