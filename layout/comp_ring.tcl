set top comp_ring
set out [file normalize build/layout]
file mkdir $out
cellname create $top
load $top
units microns
drc off

# HELPERS
source [file join [file dirname [file normalize [info script]]] draw.tcl]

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
# Every node n[k] runs 2 * pitch - 0.59 um of Metal2 from its driver's
# drain. n[5] and n[10] turn round on their own track and are drawn to the
# same length.
set length [expr {2 * $pitch - 0.59}]
for {set node 0} {$node <= 10} {incr node} {
    set xd $drain($node)
    if {$node <= 4} {
        set y $track(rise)
        set ends [list $xd $gate([expr {$node + 1}])]
    } elseif {$node == 5 || $node == 10} {
        set y $track(turn)
        set ends [list $xd [expr {$xd - $length}]]
    } else {
        set y $track(fall)
        set ends [list $xd $gate([expr {$node + 1}])]
    }
    track {*}$ends $y
    via1 $xd $y
    if {$node < 10} {
        via1 $gate([expr {$node + 1}]) $y
    }
    if {$node == 0} {
        via1 $nx $y
    }
    if {$node == 10} {
        via1 $gate(11) $y
        via1 $out_gate $y
    }

    # drop on Metal3 to the landing over the cap
    set xc $column($node)
    via via2 $xd $y
    rect m3 [expr {$xd - 0.15}] [expr {$land - 0.15}] [expr {$xd + 0.15}] [expr {$y + 0.13}]
    rect m3 [expr {min($xc, $xd) - 0.31}] [expr {$land - 0.31}] [expr {max($xc, $xd) + 0.31}] [expr {$land + 0.31}]
    via via3 $xc $land
    pad m4 $xc $land
    via via4 $xc $land
    rect via5 [expr {$xc - 0.31}] [expr {$land - 0.31}] [expr {$xc + 0.31}] [expr {$land + 0.31}]
    # TopMetal1 is 1.64 um wide at least, so it covers the whole top plate
    rect m6 [expr {$xc - 0.95}] [expr {$capy - $cap_side / 2}] [expr {$xc + 0.95}] [expr {$land + 0.7}]

    # cap_cmim, bottom plate tied down to the bottom rail
    set cap [generate cap_cmim w $cap_side l $cap_side doports 0]
    getcell $cap child 0 0 parent $xc $capy
    identify c$node
    rect m5 [expr {$xc - 0.3}] [expr {$rail(bottom) - 0.2}] [expr {$xc + 0.3}] [expr {$capy - $cap_side / 2 - 0.55}]
    foreach layer {m2 m3 m4} {
        pad $layer $xc $rail(bottom)
    }
    foreach layer {via1 via2 via3 via4} {
        via $layer $xc $rail(bottom)
    }
}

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
foreach y [list $rail(bottom) $rail(top)] {
    box [grid [expr {$ring_left - 0.08}]] [grid [expr {$y - 0.08}]] [grid [expr {$ring_right + 0.08}]] [grid [expr {$y + 0.08}]]
    sg13g2::subconn_draw
    rect m1 $ring_left [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}]
}
foreach x [list $ring_left $ring_right] {
    box [grid [expr {$x - 0.08}]] [grid [expr {$rail(bottom) - 0.08}]] [grid [expr {$x + 0.08}]] [grid [expr {$rail(top) + 0.08}]]
    sg13g2::subconn_draw
    rect m1 [expr {$x - 0.3}] [expr {$rail(bottom) - 0.3}] [expr {$x + 0.3}] [expr {$rail(top) + 0.3}]
}
set well_left [expr {$ring_left + 1.0}]
set well_right [expr {$ring_right - 1.0}]
rect nwell $well_left [expr {$rail(pmos) - 1.3}] $well_right [expr {$rail(vreg) + 0.55}]
rect nsd [expr {$well_left + 0.4}] [expr {$rail(vreg) - 0.15}] [expr {$well_right - 0.4}] [expr {$rail(vreg) + 0.15}]
rect nsc [expr {$well_left + 0.47}] [expr {$rail(vreg) - 0.08}] [expr {$well_right - 0.47}] [expr {$rail(vreg) + 0.08}]
rect m1 [expr {$well_left + 0.3}] [expr {$rail(vreg) - 0.3}] [expr {$well_right - 0.3}] [expr {$rail(vreg) + 0.3}]

# PORTS
proc pin {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    select area label
    port make
    select clear
}
pin VREG m1 [expr {$x0 + 2.0}] [expr {$rail(vreg) + 0.22}]
pin VSS m1 [expr {$x0 + 2.0}] [expr {$rail(bottom) + 0.22}]
pin BIASP m2 [expr {$bias_left + 0.3}] $track(biasp)
pin BIASN m2 [expr {$bias_left + 0.3}] $track(biasn)
pin COMP_RUN m1 $run_a_gate [expr {($track(run) + $track(rise)) / 2.0}]
pin COMP_OUT m1 $out_drain [expr {($track(run) + $track(rise)) / 2.0}]

# SAVE
select top cell
puts "$top: [box width] x [box height] um"
cd $out
writeall force
gds write $top.gds
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "Magic DRC: [llength $boxes] x $why, first at [lindex $boxes 0]"
}
quit -noprompt
