set top comp_ring
source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_layout

# Metal1 bar at height y across a list of x.
proc bar {y xs} {
    set xs [lsort -real $xs]
    rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.13}]
}

# An inverter: PMOS over NMOS, gate strip in the middle and drain strip on
# one side (side = 1 right, -1 left). The source side is stored as source.
proc inverter {name wp wn l x side} {
    global rail dev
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
        set dev($device,source) [at $device $source]
    }
    strip $xd [lindex [at ${name}p $drain] 1] [lindex [at ${name}n $drain] 1]
    return [list $x $xd]
}

# Sources of an unstarved inverter straight to the rails.
proc rails {name} {
    global rail
    lassign [at ${name}p source] sx sy
    strip $sx $sy $rail(vreg)
    lassign [at ${name}n source] sx sy
    strip $sx $sy $rail(bottom)
}

# A starving mirror, 14.4/2 um, source on the left and drain on the right
# for every one. The gate takes the bias track through a Via1 pad.
proc mirror {name type x} {
    global rail
    if {$type eq "pmos"} {
        mos $name pmos 14.4 2.0 $x $rail(pmirror)
        set supply $rail(vreg)
    } else {
        mos $name nmos 14.4 2.0 $x $rail(nmirror)
        set supply $rail(bottom)
    }
    lassign [at $name left] sx sy
    strip $sx $sy $supply
    lassign [at $name gate] gx gy
    pad m1 $gx $gy 0.2
    via1 $gx $gy
}

# Mirror drain to the sources it feeds, on a Metal1 bar at height y.
proc feed {name y sources} {
    lassign [at $name right] dx dy
    strip $dx $dy $y
    set xs [list $dx]
    foreach point $sources {
        lassign $point sx sy
        strip $sx $sy $y
        lappend xs $sx
    }
    bar $y $xs
}

# PLAN
# Heights of rails, rows and tracks, and x of the ring. The PMOS mirrors sit
# over the inverter rows and the NMOS mirrors under them, with the cap_cmim
# of every node over its own NMOS mirror.
set pitch 4.0
set rail(bottom) 0.5
set rail(nmirror) 8.6
set land 16.0
set feed(n) 16.7
set rail(nmos) 17.5
set track(rise) 19.3
set track(turn) 20.2
set track(fall) 21.1
set track(run) 21.1 ;# left of the NAND only, where the fall track is not
set rail(pmos) 22.6
set feed(p) 23.3
set rail(pmirror) 31.4
set rail(vreg) 39.6
set rail(top) 40.9
set cap_side 1.65
set capy [expr {$land - 1.25 - $cap_side / 2}]

set x0 12.0
set ring_left [expr {$x0 - 10.4}]
set ring_right [expr {$x0 + 10 * $pitch + 3.0}]

# RUN AND OUTPUT BUFFERS
lassign [inverter run_a 1.12 0.74 0.13 [expr {$x0 - 8.4}] 1] run_a_gate run_a_drain
lassign [inverter run_b 1.12 0.74 0.13 [expr {$x0 - 6.2}] 1] run_b_gate run_b_drain
lassign [inverter out 1.12 0.74 0.13 [expr {$x0 - $pitch}] 1] out_gate out_drain
foreach name {run_a run_b out} {
    rails $name
}

# STARVED NAND
# The parallel PMOS share a drain bar in the middle, and the series NMOS
# share the nand_mid bar. Both outer PMOS sources and the outer NMOS source
# go to the mirrors.
mirror nand_sp pmos $x0
mirror nand_sn nmos $x0
mos nand_p1 pmos 0.6 0.13 [expr {$x0 - 0.9}] $rail(pmos)
mos nand_p2 pmos 0.6 0.13 [expr {$x0 + 0.9}] $rail(pmos)
mos nand_n2 nmos 0.6 0.13 [expr {$x0 - 0.9}] $rail(nmos)
mos nand_n1 nmos 0.6 0.13 [expr {$x0 + 0.9}] $rail(nmos)
foreach {upper lower} {nand_p1 nand_n2 nand_p2 nand_n1} {
    lassign [at $upper gate] gx gy1
    lassign [at $lower gate] gx gy2
    strip $gx $gy1 $gy2 0.26
}
foreach {a b} {nand_p1 nand_p2 nand_n2 nand_n1} {
    lassign [at $a right] ax ay
    lassign [at $b left] bx by
    set half [at $a half]
    rect m1 [expr {$ax - 0.13}] [expr {$ay - $half}] [expr {$bx + 0.13}] [expr {$ay + $half}]
}
feed nand_sp $feed(p) [list [at nand_p1 left] [at nand_p2 right]]
feed nand_sn $feed(n) [list [at nand_n2 left]]
strip $x0 $rail(pmos) [expr {$track(rise) - 0.15}]

# The NMOS drain steps out to the right, clear of the n[10] gate strip.
lassign [at nand_n1 right] cx ny
set nx [expr {$x0 + 0.9 + 0.59}]
set half [at nand_n1 half]
rect m1 [expr {$cx - 0.13}] [expr {$ny - $half}] [expr {$nx + 0.13}] [expr {$ny + $half}]
strip $nx $ny [expr {$track(rise) + 0.15}]

# TEN STARVED INVERTERS
# Folded line: stages 1 to 5 on the even positions going right, 6 to 10 on
# the odd ones coming back, so that every node runs two positions. The
# inverters of the two halves are mirror images, the mirrors are not.
for {set stage 1} {$stage <= 10} {incr stage} {
    if {$stage <= 5} {
        set position [expr {2 * $stage}]
        set side 1
    } else {
        set position [expr {21 - 2 * $stage}]
        set side -1
    }
    set x [expr {$x0 + $position * $pitch}]
    mirror s${stage}_sp pmos $x
    mirror s${stage}_sn nmos $x
    lassign [inverter s$stage 0.6 0.3 0.13 $x $side] gate($stage) drain($stage)
    feed s${stage}_sp $feed(p) [list [at s${stage}p source]]
    feed s${stage}_sn $feed(n) [list [at s${stage}n source]]
    set column($stage) $x
}
set drain(0) $x0
set column(0) $x0
set gate(11) [expr {$x0 + 0.9}]

# BIAS TRACKS
# BIASP and BIASN run along the mirror rows on Metal2 and enter at the left.
set bias_left [expr {$ring_left + 0.9}]
set bias_right [expr {$x0 + 10 * $pitch}]
set track(biasp) [lindex [at nand_sp gate] 1]
set track(biasn) [lindex [at nand_sn gate] 1]
track $bias_left $bias_right $track(biasp)
track $bias_left $bias_right $track(biasn)

# RING NODES
# n[5] and n[10] turn round, and n[10] closes the loop through the NAND.
# TopMetal1 is 1.64 um wide at least, so it covers the whole top plate.
set taps [dict create 0 [list $nx] 10 [list $gate(11) $out_gate]]
ring_nodes 5 10 $taps 0.31 $cap_side [expr {$capy - $cap_side / 2}] [expr {$capy - $cap_side / 2 - 0.55}]

# RUN WIRES
track $run_a_drain $run_b_gate $track(run)
via1 $run_a_drain $track(run)
via1 $run_b_gate $track(run)
set nand_run [expr {$x0 - 0.9}]
track $run_b_drain $nand_run $track(run)
via1 $run_b_drain $track(run)
via1 $nand_run $track(run)

# RAILS AND TAPS
# Substrate taps on the bottom and top rails and up both sides, and the
# n-well tap under VREG.
substrate_taps $ring_left $ring_right $rail(bottom) $rail(top) [list $rail(bottom) $rail(top)]
well_tap [expr {$ring_left + 1.0}] [expr {$ring_right - 1.0}] [expr {$rail(pmos) - 1.3}] $rail(vreg)

# PORTS
pin VREG m1 [expr {$x0 + 2.0}] [expr {$rail(vreg) + 0.22}]
pin VSS m1 [expr {$x0 + 2.0}] [expr {$rail(bottom) + 0.22}]
pin BIASP m2 [expr {$bias_left + 0.3}] $track(biasp)
pin BIASN m2 [expr {$bias_left + 0.3}] $track(biasn)
pin COMP_RUN m1 $run_a_gate [expr {($track(run) + $track(rise)) / 2.0}]
pin COMP_OUT m1 $out_drain [expr {($track(run) + $track(rise)) / 2.0}]

# SAVE
write_layout
