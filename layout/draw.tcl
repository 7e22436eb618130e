# Opens the empty top cell, with the DRC off while drawing.
proc start_layout {} {
    global top out
    set out [file normalize build/layout]
    file mkdir $out
    cellname create $top
    load $top
    units microns
    drc off
}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# One cell for each device size.
proc generate {device args} {
    global made
    if {![info exists made($device,$args)]} {
        set made($device,$args) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $made($device,$args)
}

# Center of the first area of a layer in a cell, inside a window of the cell.
proc find {cell layer x1 y1 x2 y2} {
    load $cell
    box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set area [select bbox]
    select clear
    load $::top
    lassign $area ax1 ay1 ax2 ay2
    return [list [expr {($ax1 + $ax2) / 2.0}] [expr {($ay1 + $ay2) / 2.0}]]
}

# A kit MOSFET with its channel centered on x y. Its contacts are stored as
# left, right and gate (the one poly contact, below a PMOS, above an NMOS).
proc mos {name type w l x y} {
    global dev
    if {$type eq "pmos"} {
        set params [list w $w l $l topc 0 botc 1]
        set diffc pdiffc
    } else {
        set params [list w $w l $l topc 1 botc 0]
        set diffc ndiffc
    }
    set cell [generate sg13_lv_$type {*}$params nf 1 m 1 guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 polycov 50]
    lassign [find $cell $type -9 -9 9 9] cx cy
    getcell $cell child 0 0 parent [grid [expr {$x - $cx}]] [grid [expr {$y - $cy}]]
    identify $name
    lassign [find $cell $diffc -9 -9 $cx 9] lx ly
    lassign [find $cell $diffc $cx -9 9 9] rx ry
    lassign [find $cell polycont -9 -9 9 9] gx gy
    set dev($name,left) [list [expr {$x + $lx - $cx}] [expr {$y + $ly - $cy}]]
    set dev($name,right) [list [expr {$x + $rx - $cx}] [expr {$y + $ry - $cy}]]
    set dev($name,gate) [list [expr {$x + $gx - $cx}] [expr {$y + $gy - $cy}]]
    set dev($name,half) [expr {($w - 0.14) / 2.0}]
}

proc at {name terminal} {
    return $::dev($name,$terminal)
}

# Vertical Metal1 strip from a point to a height.
proc strip {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} {
    via via1 $x $y
}

proc pad {layer x y {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 track from x1 to x2 at height y.
proc track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.13}]
}

# Folded ring nodes n[0] to n[last] on Metal2, each dropped to the cap_cmim
# of its column. Every node runs 2 * pitch - 0.59 um from its driver's drain,
# and n[turn] and n[last] turn round on their own track at that length.
# Taps gives the x of further Via1 joins for some nodes, reach is how far
# the Metal3 landing runs past the drain or column on the right, and
# plate_bottom and strap_top end the TopMetal1 and Metal5 at each cap.
proc ring_nodes {turn last taps reach cap_side plate_bottom strap_top} {
    global drain gate column track rail pitch land capy
    set length [expr {2 * $pitch - 0.59}]
    for {set node 0} {$node <= $last} {incr node} {
        set xd $drain($node)
        if {$node < $turn} {
            set y $track(rise)
            set ends [list $xd $gate([expr {$node + 1}])]
        } elseif {$node == $turn || $node == $last} {
            set y $track(turn)
            set ends [list $xd [expr {$xd - $length}]]
        } else {
            set y $track(fall)
            set ends [list $xd $gate([expr {$node + 1}])]
        }
        track {*}$ends $y
        via1 $xd $y
        if {$node < $last} {
            via1 $gate([expr {$node + 1}]) $y
        }
        if {[dict exists $taps $node]} {
            foreach x [dict get $taps $node] {
                via1 $x $y
            }
        }

        # drop on Metal3 to the landing
        set xc $column($node)
        via via2 $xd $y
        rect m3 [expr {$xd - 0.15}] [expr {$land - 0.15}] [expr {$xd + 0.15}] [expr {$y + 0.13}]
        rect m3 [expr {min($xc, $xd) - 0.31}] [expr {$land - 0.31}] [expr {max($xc, $xd) + $reach}] [expr {$land + 0.31}]
        via via3 $xc $land
        pad m4 $xc $land
        via via4 $xc $land
        rect via5 [expr {$xc - 0.31}] [expr {$land - 0.31}] [expr {$xc + 0.31}] [expr {$land + 0.31}]
        rect m6 [expr {$xc - 0.95}] $plate_bottom [expr {$xc + 0.95}] [expr {$land + 0.7}]

        # cap_cmim, bottom plate tied down to the bottom rail
        set cap [generate cap_cmim w $cap_side l $cap_side doports 0]
        getcell $cap child 0 0 parent $xc $capy
        identify c$node
        rect m5 [expr {$xc - 0.3}] [expr {$rail(bottom) - 0.2}] [expr {$xc + 0.3}] $strap_top
        foreach layer {m2 m3 m4} {
            pad $layer $xc $rail(bottom)
        }
        foreach layer {via1 via2 via3 via4} {
            via $layer $xc $rail(bottom)
        }
    }
}

# Substrate tap rails across from left to right at each height in ys, and up
# both sides from bottom to top.
proc substrate_taps {left right bottom top ys} {
    foreach y $ys {
        box [grid [expr {$left - 0.08}]] [grid [expr {$y - 0.08}]] [grid [expr {$right + 0.08}]] [grid [expr {$y + 0.08}]]
        sg13g2::subconn_draw
        rect m1 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    }
    foreach x [list $left $right] {
        box [grid [expr {$x - 0.08}]] [grid [expr {$bottom - 0.08}]] [grid [expr {$x + 0.08}]] [grid [expr {$top + 0.08}]]
        sg13g2::subconn_draw
        rect m1 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    }
}

# N-well from left to right and from bottom up past the tap row at y.
proc well_tap {left right bottom y} {
    rect nwell $left $bottom $right [expr {$y + 0.55}]
    rect nsd [expr {$left + 0.4}] [expr {$y - 0.15}] [expr {$right - 0.4}] [expr {$y + 0.15}]
    rect nsc [expr {$left + 0.47}] [expr {$y - 0.08}] [expr {$right - 0.47}] [expr {$y + 0.08}]
    rect m1 [expr {$left + 0.3}] [expr {$y - 0.3}] [expr {$right - 0.3}] [expr {$y + 0.3}]
}

proc pin {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Writes the cell and its GDS, runs the DRC and quits.
proc write_layout {} {
    global top out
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
}
