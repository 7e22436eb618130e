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
