# Drawing primitives

# Snap to the 5 nm grid
proc grid {value} {
    return [format %.3fum [expr {round($value*200.0)/200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# Draw a via1 cut with metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a via2 cut with metal pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# MOS of nf vertical fingers of width w, diffusion from x y. The poly fingers run 0.25 um past
# the diffusion on the gate side (up or down), where the caller joins them. Returns the
# x of every diffusion column and the x span of the gates.
proc mos {type x y w nf side {l 0.13}} {
    set diffusion [dict get {n ndiff p pdiff} $type]
    set contact [dict get {n ndc p pdc} $type]
    set pitch [expr {$l + 0.22 + 0.16}]
    set total [expr {0.07 + 0.16 + $nf*$pitch + 0.07}]
    rect $diffusion $x $y [expr {$x + $total}] [expr {$y + $w}]
    if {$side eq "up"} {
        set poly0 [expr {$y - 0.18}]
        set poly1 [expr {$y + $w + 0.25}]
    } else {
        set poly0 [expr {$y - 0.25}]
        set poly1 [expr {$y + $w + 0.18}]
    }
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + 0.07 + $k*$pitch}]
        rect $contact $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y + $w - 0.07}]
        rect metal1 $cx [expr {$y + 0.02}] [expr {$cx + 0.16}] [expr {$y + $w - 0.02}]
        lappend columns [expr {$cx + 0.08}]
        if {$k < $nf} {
            set gx [expr {$cx + 0.16 + 0.11}]
            rect poly $gx $poly0 [expr {$gx + $l}] $poly1
        }
    }
    set gx0 [expr {$x + 0.07 + 0.16 + 0.11}]
    set gx1 [expr {$gx0 + ($nf - 1)*$pitch + $l}]
    return [list $columns $gx0 $gx1]
}

# Poly contact with its metal1 pad
proc polycontact {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Vertical rppd of width w and body length l centred on x, body from y to y + l, with the
# EXTBlock marker cell placed over it, because Magic writes none. Returns the y of the
# bottom and top contacts.
proc rppd {x y w l marker} {
    set x0 [expr {$x - $w/2.0}]
    set x1 [expr {$x + $w/2.0}]
    rect rppd $x0 $y $x1 [expr {$y + $l}]
    rect poly $x0 [expr {$y - 0.43}] $x1 $y
    rect poly $x0 [expr {$y + $l}] $x1 [expr {$y + $l + 0.43}]
    set low [expr {$y - 0.28}]
    set high [expr {$y + $l + 0.28}]
    foreach cy [list $low $high] {
        rect pc [expr {$x0 + 0.07}] [expr {$cy - 0.08}] [expr {$x1 - 0.07}] [expr {$cy + 0.08}]
        rect metal1 [expr {$x0 + 0.02}] [expr {$cy - 0.15}] [expr {$x1 - 0.02}] [expr {$cy + 0.15}]
    }
    set corner [grid [expr {$x0 - 0.18}]]
    set base [grid [expr {$y - 0.43 - 0.18}]]
    box $corner $base $corner $base
    getcell $marker
    return [list $low $high]
}

# List the integers from 0 to count - 1
proc range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} { lappend values $index }
    return $values
}

# Stack the vias from metal bottom to metal top over a rectangle, each cut layer with metal
# pads around it. Magic fills the rectangle with as many cuts as fit.
proc stack {x0 y0 x1 y1 bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set pad [expr {$level == 6 ? 0.5 : 0.1}]
        rect metal$level [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

# MIM capacitor of w by l with its lower left corner at x y, the bottom plate on metal5
# and the top plate on metal6
proc cmim {x y w l} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect metal6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

# Horizontal rppd of width w and body length l centred on y, body from x to x + l, with its
# EXTBlock marker cell. Returns the x of the left and right contacts.
proc rppd_across {x y w l marker} {
    set y0 [expr {$y - $w/2.0}]
    set y1 [expr {$y + $w/2.0}]
    rect rppd $x $y0 [expr {$x + $l}] $y1
    rect poly [expr {$x - 0.43}] $y0 $x $y1
    rect poly [expr {$x + $l}] $y0 [expr {$x + $l + 0.43}] $y1
    set left [expr {$x - 0.28}]
    set right [expr {$x + $l + 0.28}]
    foreach cx [list $left $right] {
        rect pc [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y1 - 0.07}]
        rect metal1 [expr {$cx - 0.15}] [expr {$y0 + 0.02}] [expr {$cx + 0.15}] [expr {$y1 - 0.02}]
    }
    set corner [grid [expr {$x - 0.43 - 0.18}]]
    set base [grid [expr {$y0 - 0.18}]]
    box $corner $base $corner $base
    getcell $marker
    return [list $left $right]
}

# Pack spans {net left right} onto tracks, left end first, keeping a gap between the spans of one
# track. Returns the track of each net and the number of tracks.
proc pack_tracks {spans gap} {
    set ends {}
    set chosen [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index [llength $ends]
        foreach end $ends slot [range [llength $ends]] {
            if {$end + $gap < $left} { set index $slot; break }
        }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        dict set chosen $net [list $index $left $right]
    }
    return [list $chosen [llength $ends]]
}

