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

# ROWS AND CHANNELS
# Used by the regulator. Devices and taps stand in rows on one baseline with
# every gate contact on top. Under each row runs a channel with one Metal2
# track for each net of the row. Sources and drains drop to it on Metal1,
# gates and capacitor plates on Metal3, and a net that reaches more than one
# channel joins them on a Metal3 spine at the left of the cell.

set layout_dir [file dirname [file normalize [info script]]]
set floor 0.0
set lane_pitch 0.8
set spine_pitch 0.6
set channels {}

# Box of all the paint of a layer in a cell, in the cell's own coordinates.
proc cell_box {cell layer} {
    load $cell
    box -600 -600 600 600
    select clear
    select area $layer
    set area [select bbox]
    select clear
    load $::top
    return $area
}

# A kit MOSFET of nf fingers with the lower left corner of its diffusion at
# x y. Stores the x of every source or drain contact, left to right, and of
# every gate contact, with the height of the gate contacts.
proc fet {name model w l nf x y} {
    global dev
    set prefix [expr {[string match sg13_hv_* $model] ? "hv" : ""}]
    set kind [string index [lindex [split $model _] end] 0]
    set cell [generate $model w $w l $l nf $nf m 1 guard 0 doports 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 polycov 50]
    lassign [cell_box $cell ${prefix}${kind}diff] dx1 dy1 dx2 dy2
    lassign [cell_box $cell ${prefix}${kind}diffc] cx1 cy1 cx2 cy2
    lassign [cell_box $cell polycont] px1 py1 px2 py2
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    getcell $cell child 0 0 parent [grid $ox] [grid $oy]
    identify $name
    set first [expr {$cx1 + 0.08}]
    set step [expr {($cx2 - 0.08 - $first) / $nf}]
    set dev($name,contacts) {}
    set dev($name,gates) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend dev($name,contacts) [expr {$ox + $first + $k * $step}]
        if {$k < $nf} {
            lappend dev($name,gates) [expr {$ox + $first + ($k + 0.5) * $step}]
        }
    }
    set dev($name,gy) [expr {$oy + ($py1 + $py2) / 2.0}]
    return [expr {$x + $dx2 - $dx1}]
}

# Tap column with its diffusion's lower left corner at x y. Kind is ptap or
# ntap, with an hv prefix in thick-oxide rows. Returns the contact's center.
proc tap_column {kind x y height} {
    set type [string map {ptap p ntap n} [string range $kind end-3 end]]
    set hv [expr {[string match hv* $kind] ? "hv" : ""}]
    set width [expr {$type eq "n" ? 0.86 : 0.3}]
    set x1 [expr {$x + 0.07}]
    set x2 [expr {$x1 + $width}]
    rect ${hv}${type}sd $x $y [expr {$x2 + 0.07}] [expr {$y + $height}]
    rect ${hv}${type}sc $x1 [expr {$y + 0.07}] $x2 [expr {$y + $height - 0.07}]
    rect m1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + $height - 0.02}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$x2 + 0.07}]]
}

# An rhigh segment of width w and length l, stretched from the kit's cell by
# KLayout and read with its own GDS layers, since Magic's generator writes no
# EXTBlock and no nSD. Its lower head's Metal1 is centered 0.28 um under the
# body, at x = w / 2.
proc rhigh_segment {w l} {
    global out layout_dir top
    set name [string map {. p} rhigh_w${w}_l${l}]
    set gds [file join $out $name.gds]
    exec klayout -zz -r [file join $layout_dir rhigh_segment.py] \
        -rd w=$w -rd l=$l -rd name=$name -rd gds=$gds
    gds readonly true
    gds read $gds
    load $top
    return $name
}

# Tap strip from x1 to x2 centered at y, half as high as its diffusion.
proc tap_strip {kind x1 x2 y half} {
    set type [string map {ptap p ntap n} [string range $kind end-3 end]]
    set hv [expr {[string match hv* $kind] ? "hv" : ""}]
    rect ${hv}${type}sd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect ${hv}${type}sc [expr {$x1 + 0.07}] [expr {$y - $half + 0.07}] [expr {$x2 - 0.07}] [expr {$y + $half - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - $half + 0.07}] [expr {$x2 - 0.02}] [expr {$y + $half - 0.07}]
}

# Nets of a row's items, in order of first use.
proc item_nets {items} {
    set nets {}
    foreach item $items {
        switch [lindex $item 0] {
            fet {set found [lrange $item 6 8]}
            tap {set found [lrange $item 2 2]}
            cap {set found [lrange $item 4 5]}
            res {set found [lrange $item 5 6]}
            default {set found {}}
        }
        foreach net $found {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Opens a channel above the current floor for the nets of a row, and returns
# the row's baseline above it.
proc open_channel {name items} {
    global floor lane_pitch channels lane
    set nets [item_nets $items]
    set y [expr {$floor + 0.9}]
    foreach net $nets {
        set lane($name,$net) $y
        set y [expr {$y + $lane_pitch}]
    }
    lappend channels $name
    set lane($name,nets) $nets
    set lane($name,drops) {}
    return [expr {max($y + 0.7, $floor + 3.0)}]
}

# Notes a drop onto a net's track, by layer, from the point x y.
proc drop {channel net layer x y} {
    global lane
    lappend lane($channel,drops) [list $net $layer $x $y]
}

# A row of transistors and taps from x. Items:
#   fet NAME MODEL W L NF GATE NET1 NET2   contacts alternate NET1, NET2
#   tap KIND NET                           one tap column
#   gap WIDTH
# P-type runs between gaps get one n-well.
proc device_row {name x items {tap_height 1.0}} {
    global dev floor
    set y [open_channel $name $items]
    set top [expr {$y + $tap_height}]
    set segments {}
    set segment [dict create start $x taps {} well 0]
    foreach item [concat $items [list {gap 0}]] {
        lassign $item kind
        if {$kind eq "gap"} {
            dict set segment end $x
            lappend segments $segment
            set x [expr {$x + [lindex $item 1]}]
            set segment [dict create start $x taps {} well 0]
            continue
        }
        if {$kind eq "tap"} {
            lassign $item kind type net
            lassign [tap_column $type $x $y $tap_height] cx right
            drop $name $net m1 $cx [expr {$y + 0.1}]
            dict lappend segment taps [list $type $cx]
            if {[string match *ntap $type]} {
                dict set segment well 1
            }
            set x [expr {$right + 0.6}]
            continue
        }
        lassign $item kind device model w l nf gate net1 net2
        set right [fet $device $model $w $l $nf $x $y]
        set index 0
        foreach cx $dev($device,contacts) {
            drop $name [expr {$index % 2 ? $net2 : $net1}] m1 $cx [expr {$y + 0.1}]
            incr index
        }

        # gate contacts joined on Metal1, dropped from the middle one
        set gates $dev($device,gates)
        set gy $dev($device,gy)
        rect m1 [expr {[lindex $gates 0] - 0.15}] [expr {$gy - 0.08}] [expr {[lindex $gates end] + 0.15}] [expr {$gy + 0.55}]
        set gx [lindex $gates [expr {[llength $gates] / 2}]]
        via1 $gx [expr {$gy + 0.4}]
        pad m2 $gx [expr {$gy + 0.4}] 0.2
        via via2 $gx [expr {$gy + 0.4}]
        drop $name $gate m3 $gx [expr {$gy + 0.4}]
        set top [expr {max($top, $gy + 0.7)}]
        set x [expr {$right + 1.0}]
    }

    # tap strip along the top of each segment, joined to its tap columns,
    # and one n-well over a segment with n-taps
    set ceiling $top
    foreach segment $segments {
        set taps [dict get $segment taps]
        if {$taps eq ""} continue
        set type [lindex $taps 0 0]
        set half [expr {[string match *ntap $type] ? 0.5 : 0.22}]
        set ys [expr {$top + $half + 0.4}]
        set x1 [expr {[dict get $segment start] - 0.3}]
        set x2 [expr {[dict get $segment end] - 0.3}]
        tap_strip $type $x1 $x2 $ys $half
        foreach tap $taps {
            set cx [lindex $tap 1]
            rect m1 [expr {$cx - 0.15}] [expr {$y + $tap_height - 0.1}] [expr {$cx + 0.15}] $ys
        }
        set edge [expr {$ys + $half}]
        if {[dict get $segment well]} {
            set edge [expr {$edge + 0.7}]
            rect nwell [expr {$x1 - 0.7}] [expr {$y - 0.7}] [expr {$x2 + 0.7}] $edge
        }
        set ceiling [expr {max($ceiling, $edge)}]
    }
    set floor [expr {$ceiling + 0.6}]
    return $x
}

# A row of cap_cmim arrays and rhigh resistors from x. Items:
#   cap NAME SIDE COUNT TOP BOTTOM       COUNT square units, plates strapped
#   res NAME W LENGTH COUNT END1 END2    COUNT segments in series, COUNT even
#   gap WIDTH
# Every plate drops from a landing under it on Metal3, and each resistor end
# drops from the lower head of its segment on Metal1.
proc cap_row {name x items} {
    global floor
    set y [open_channel $name $items]
    set land [expr {$y + 0.5}]
    set top $y
    foreach item $items {
        lassign $item kind
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        if {$kind eq "res"} {
            lassign $item kind device w length count end1 end2
            set cell [rhigh_segment $w $length]
            set upper [expr {$land + $length + 0.56}]
            set x [expr {$x + 0.5}]
            for {set k 0} {$k < $count} {incr k} {
                set sx [expr {$x + $k * 1.6}]
                getcell $cell child 0 0 parent [grid [expr {$sx - $w / 2.0}]] [grid [expr {$land + 0.28}]]
                identify ${device}_$k
                if {$k + 1 < $count} {
                    set hy [expr {$k % 2 ? $land : $upper}]
                    rect m1 [expr {$sx - 0.23}] [expr {$hy - 0.145}] [expr {$sx + 1.83}] [expr {$hy + 0.145}]
                }
            }
            drop $name $end1 m1 $x $land
            drop $name $end2 m1 [expr {$x + ($count - 1) * 1.6}] $land
            set top [expr {max($top, $upper + 0.5)}]
            set x [expr {$x + $count * 1.6 + 0.5}]
            continue
        }
        lassign $item kind device side count net_top net_bottom
        set half [expr {$side / 2.0}]
        set plate [expr {$half + 0.6}]
        set cell [generate cap_cmim w $side l $side wmax $side lmax $side doports 0]
        set cy [expr {$land + 1.2 + $plate}]
        set unit [expr {2 * $plate + 2.0}]
        for {set k 0} {$k < $count} {incr k} {
            set cx [expr {$x + $plate + $k * $unit}]
            getcell $cell child 0 0 parent [grid $cx] [grid $cy]
            identify ${device}_$k

            # top plate on TopMetal1 to its landing
            set xt [expr {$cx - $half / 2.0}]
            rect m6 [expr {$cx - $half - 0.125}] [expr {$cy - $half - 0.125}] [expr {$cx + $half + 0.125}] [expr {$cy + $half + 0.125}]
            rect m6 [expr {$xt - 0.95}] [expr {$land - 0.7}] [expr {$xt + 0.95}] $cy
            rect via5 [expr {$xt - 0.31}] [expr {$land - 0.31}] [expr {$xt + 0.31}] [expr {$land + 0.31}]

            # bottom plate on a Metal5 tab to its landing
            set xb [expr {$cx + $half / 2.0}]
            rect m5 [expr {$xb - 0.3}] [expr {$land - 0.31}] [expr {$xb + 0.3}] $cy

            foreach xl [list $xt $xb] net [list $net_top $net_bottom] {
                via via4 $xl $land
                pad m4 $xl $land
                via via3 $xl $land
                pad m3 $xl $land 0.31
                drop $name $net m3 $xl $land
            }

            # straps to the next unit
            if {$k + 1 < $count} {
                rect m5 [expr {$cx + $plate - 0.1}] [expr {$cy - 1.5}] [expr {$cx + $plate + 2.1}] [expr {$cy + 1.5}]
                rect m6 [expr {$cx + $half}] [expr {$cy - 1.5}] [expr {$cx + $unit - $half}] [expr {$cy + 1.5}]
            }
        }
        set top [expr {max($top, $cy + $plate)}]
        set x [expr {$x + $count * $unit + 1.0}]
    }
    set floor [expr {$top + 0.6}]
    return $x
}

# Draws every drop and track, and the spines at the left of x for nets in
# more than one channel, the nets of first nearest to the rows. Returns the
# spine x of each such net.
proc route {x {first {}}} {
    global channels lane spine_pitch
    set spine [dict create]
    set seen [dict create]
    foreach net $first {
        dict set seen $net {}
    }
    foreach channel $channels {
        foreach net $lane($channel,nets) {
            dict lappend seen $net $channel
        }
    }
    set sx [expr {$x - 1.0}]
    dict for {net list} $seen {
        if {[llength $list] > 1} {
            dict set spine $net $sx
            set sx [expr {$sx - $spine_pitch}]
        }
    }

    foreach channel $channels {
        foreach net $lane($channel,nets) {
            set ty $lane($channel,$net)
            set xs {}
            foreach item $lane($channel,drops) {
                lassign $item dnet layer dx dy
                if {$dnet ne $net} continue
                lappend xs $dx
                if {$layer eq "m1"} {
                    rect m1 [expr {$dx - 0.13}] [expr {$ty - 0.16}] [expr {$dx + 0.13}] $dy
                    via1 $dx $ty
                } else {
                    rect m3 [expr {$dx - 0.15}] [expr {$ty - 0.15}] [expr {$dx + 0.15}] [expr {$dy + 0.15}]
                    via via2 $dx $ty
                }
            }
            if {[dict exists $spine $net]} {
                set px [dict get $spine $net]
                lappend xs $px
                via via2 $px $ty
            }
            track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
        }
    }

    dict for {net px} $spine {
        set ys {}
        foreach channel [dict get $seen $net] {
            lappend ys $lane($channel,$net)
        }
        rect m3 [expr {$px - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$px + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    return $spine
}

# Port label on a net's spine, between two tracks, or on its track where it
# has none.
proc port_label {net spine} {
    global channels lane
    if {[dict exists $spine $net]} {
        set ys {}
        foreach channel $channels {
            if {[info exists lane($channel,$net)]} {
                lappend ys $lane($channel,$net)
            }
        }
        pin $net m3 [dict get $spine $net] [expr {[tcl::mathfunc::max {*}$ys] - $::lane_pitch / 2.0}]
        return
    }
    foreach channel $channels {
        foreach item $lane($channel,drops) {
            if {[lindex $item 0] eq $net} {
                pin $net m2 [lindex $item 2] $lane($channel,$net)
                return
            }
        }
    }
}
