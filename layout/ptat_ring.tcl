set top ptat_ring
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# An inverter: PMOS over NMOS, gate strip in the middle, drain strip on one
# side (side = 1 right, -1 left) and sources to the rails.
proc inverter {name wp wn l x side} {
    global rail
    mos ${name}p pmos $wp $l $x $rail(pmos)
    mos ${name}n nmos $wn $l $x $rail(nmos)
    lassign [at ${name}p gate] gx gpy
    lassign [at ${name}n gate] gx gny
    strip $x $gpy $gny 0.26
    if {$side > 0} {
        set drain right
        set source left
    } else {
        set drain left
        set source right
    }
    set xd [expr {$x + $side * 0.59}]
    foreach device [list ${name}p ${name}n] {
        lassign [at $device $drain] cx cy
        set half [at $device half]
        rect m1 [expr {min($cx, $xd) - 0.13}] [expr {$cy - $half}] [expr {max($cx, $xd) + 0.13}] [expr {$cy + $half}]
    }
    strip $xd [lindex [at ${name}p $drain] 1] [lindex [at ${name}n $drain] 1]
    lassign [at ${name}p $source] sx sy
    strip $sx $sy $rail(vreg)
    lassign [at ${name}n $source] sx sy
    strip $sx $sy $rail(vss)
    return [list $x $xd]
}

# PLAN
# Heights of rails, rows and Metal2 tracks, and x of the ring.
set pitch 4.0
set rail(bottom) 0.5
set rail(vss) 6.6
set rail(nmos) 8.5
set rail(pmos) 13.3
set rail(vreg) 14.6
set rail(top) 15.9
set track(rise) 10.4
set track(fall) 12.2
set track(turn) 11.3
set track(run) 12.2 ;# left of the NAND only, where the fall track is not
set land 5.4
set capy 2.95

set x0 12.0
set ring_left [expr {$x0 - 10.4}]
set ring_right [expr {$x0 + 16 * $pitch + 2.6}]

# RUN AND OUTPUT BUFFERS
lassign [inverter run_a 1.12 0.74 0.13 [expr {$x0 - 8.4}] 1] run_a_gate run_a_drain
lassign [inverter run_b 1.12 0.74 0.13 [expr {$x0 - 6.2}] 1] run_b_gate run_b_drain
lassign [inverter out 1.12 0.74 0.13 [expr {$x0 - $pitch}] 1] out_gate out_drain

# NAND
# The parallel PMOS share a drain bar in the middle, and the series NMOS
# share the nand_mid bar.
mos nand_p1 pmos 0.6 0.8 [expr {$x0 - 0.9}] $rail(pmos)
mos nand_p2 pmos 0.6 0.8 [expr {$x0 + 0.9}] $rail(pmos)
mos nand_n2 nmos 2.4 0.8 [expr {$x0 - 0.9}] $rail(nmos)
mos nand_n1 nmos 2.4 0.8 [expr {$x0 + 0.9}] $rail(nmos)
foreach {upper lower} {nand_p1 nand_n2 nand_p2 nand_n1} {
    lassign [at $upper gate] gx gy1
    lassign [at $lower gate] gx gy2
    strip $gx $gy1 $gy2 0.26
}
foreach {device y} [list nand_p1 $rail(vreg) nand_n2 $rail(vss)] {
    lassign [at $device left] sx sy
    strip $sx $sy $y
}
lassign [at nand_p2 right] sx sy
strip $sx $sy $rail(vreg)
foreach {a b} {nand_p1 nand_p2 nand_n2 nand_n1} {
    lassign [at $a right] ax ay
    lassign [at $b left] bx by
    set half [at $a half]
    rect m1 [expr {$ax - 0.13}] [expr {$ay - $half}] [expr {$bx + 0.13}] [expr {$ay + $half}]
}
strip $x0 $rail(pmos) [expr {$track(rise) - 0.15}]
lassign [at nand_n1 right] nx ny
strip $nx $ny [expr {$track(rise) + 0.15}]

# SIXTEEN INVERTERS
# Folded line: stages 1 to 8 on the even positions going right, 9 to 16
# on the odd ones coming back, so that every node runs two positions.
for {set stage 1} {$stage <= 16} {incr stage} {
    if {$stage <= 8} {
        set position [expr {2 * $stage}]
        set side 1
    } else {
        set position [expr {33 - 2 * $stage}]
        set side -1
    }
    set x [expr {$x0 + $position * $pitch}]
    lassign [inverter s$stage 0.6 1.2 0.8 $x $side] gate($stage) drain($stage)
    set column($stage) $x
}
set drain(0) $x0
set column(0) $x0
set gate(17) [expr {$x0 + 0.9}]

# RING NODES
# n[8] and n[16] turn round, and n[16] closes the loop through the NAND.
set taps [dict create 0 [list $nx] 16 [list $gate(17) $out_gate]]
ring_nodes 8 16 $taps 0.15 2.3 [expr {$capy + 0.95}] [expr {$capy - 1.75}]

# RUN WIRES
track $run_a_drain $run_b_gate $track(run)
via1 $run_a_drain $track(run)
via1 $run_b_gate $track(run)
set nand_run [expr {$x0 - 0.9}]
track $run_b_drain $nand_run $track(run)
via1 $run_b_drain $track(run)
via1 $nand_run $track(run)

# RAILS AND TAPS
# Substrate taps on the bottom, middle and top rails and up both sides,
# and the n-well tap under VREG.
substrate_taps $ring_left $ring_right $rail(bottom) $rail(top) [list $rail(bottom) $rail(vss) $rail(top)]
well_tap [expr {$ring_left + 1.0}] [expr {$ring_right - 1.0}] [expr {$rail(pmos) - 1.3}] $rail(vreg)

# PORTS
pin VREG m1 [expr {$x0 + 2.0}] [expr {$rail(vreg) + 0.22}]
pin VSS m1 [expr {$x0 + 2.0}] [expr {$rail(vss) + 0.22}]
pin PTAT_RUN m1 $run_a_gate [expr {($track(run) + $track(rise)) / 2.0}]
pin PTAT_OUT m1 $out_drain [expr {($track(run) + $track(rise)) / 2.0}]

# SAVE
write_layout
