# reflector layout

source [file join [file dirname [info script]] prims.tcl]
source [file join [file dirname [info script]] markers.tcl]

# Set the device sizes, in um
set finger_w 2.5
set nmos_l 0.13
set pmos_w 4.0
set pmos_l 1.0
set pmos_nf 2
set gate_res_w 0.5
set gate_res {level0 59.731 level1 41.269 tap0 3.696 tap1 6.075 tap2 6.075 foot 60.0 return 38.192}
set ballast {0 {6.0 2.5} 1 {8.0 1.885}}
set iso_res {7.25 0.5}
set coupling_cap 60.0
set decoupler_cap 115.42
set block_cap 52.0
set hybrid_caps {Cm2 4.55 Cg1 3.50 Cm1 10.33 Cg3 10.23}

# List each termination's segments from the centre outward: name, fingers, gate node,
# source and ballast
set terminations {
    I {side -1 port THRU gate GI segments {{MI5 90 tap2 VSU -} {MI4 24 tap1 VSU -} {MI3 16 tap0 VSU -}
        {MI2 8 gate VSU -} {MI1 16 level1 VS 1} {MI0 11 level0 VS 0}}}
    Q {side 1 port QT gate GQ segments {{MQ5 132 tap2 VSU -} {MQ4 24 tap1 VSU -} {MQ3 16 tap0 VSU -}
        {MQ2 8 gate VSU -} {MQ1 16 level1 VS 1} {MQ0 11 level0 VS 0}}}
}

# Give the gate network resistors their nodes, inner end first, and their lanes below the
# channel, each lane filled outward from lane_u
set gate_nodes {level0 {level0 gate} level1 {level1 gate} tap0 {gate tap0} tap1 {tap0 tap1}
    tap2 {tap1 tap2} foot {tap2 VSS}}
set lanes {{level0} {foot} {level1 tap0} {tap1 tap2}}

# Snap every length to the 5 nm grid, so that each EXTBlock marker encloses its poly exactly
proc snap {value} {
    return [expr {round($value*200.0)/200.0}]
}
set gate_res [dict map {name length} $gate_res {snap $length}]
set ballast [dict map {index size} $ballast {lmap value $size {snap $value}}]
set iso_res [lmap value $iso_res {snap $value}]

# Set the floorplan, in um
set row_u 36.0
set segment_gap 1.2
set decoupler_gap 2.0
set block_gap 4.0
set row_y 150.0
set track_pitch 0.9
set lane_pitch 2.0
set lane_u 38.0
set pmos_u 118.0

# Write one EXTBlock marker per resistor size, 0.18 um beyond its poly. The file has a name of
# its own, because dac7 may be drawn in the same folder at the same time.
proc marker_size {w l} {
    list [expr {int(round(($w + 0.36)*1000))}] [expr {int(round(($l + 0.86 + 0.36)*1000))}]
}
set marker_list {}
dict for {name length} $gate_res {
    lappend marker_list extblock_$name 111 0 {*}[lreverse [marker_size $gate_res_w $length]]
}
dict for {index size} $ballast {
    lappend marker_list extblock_ballast$index 111 0 {*}[marker_size {*}$size]
}
lappend marker_list extblock_iso 111 0 {*}[marker_size {*}$iso_res]
write_markers reflector_markers.gds $marker_list
gds readonly true
gds read reflector_markers.gds
drc off
cellname rename (UNNAMED) reflector
load reflector

# Map a distance from the centre line to x on one side, and draw a rectangle given that way
proc side_x {side u} {
    return [expr {$side*$u}]
}
proc side_rect {layer side u0 y0 u1 y1} {
    set x0 [expr {$side*$u0}]
    set x1 [expr {$side*$u1}]
    rect $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

# Return the left x of an object of width w that starts at u from the centre line
proc side_left {side u w} {
    return [expr {$side > 0 ? $u : -($u + $w)}]
}

# Name the net of a gate network node; the gate input is the port itself
proc gate_net {name node} {
    global terminations
    switch $node {
        gate { return [dict get $terminations $name gate] }
        VSS { return VSS }
        default { return $node$name }
    }
}

# Collect the channel taps of each net: x, y of the terminal, and kind (m1 for a metal1
# terminal, m4 for a metal4 strap, edge for a pin)
set taps [dict create]
proc tap {net x y {kind m1}} {
    global taps
    dict lappend taps $net [list $x $y $kind]
}

# Draw the decouplers: three blocks on one VSS bottom plate, VS blocks outside and the VSU
# block in the middle. Each block is split into 2 by 2 units, because one MIM may not exceed
# 5625 um2 (MIM.g), and each top plate gets a tab at its strap.
set unit [expr {$decoupler_cap/2.0}]
set block_w [expr {2*$unit + $decoupler_gap}]
set plate_x [expr {1.5*$block_w + $block_gap + 1.0}]
set unit_y0 1.0
set unit_y1 [expr {$unit_y0 + 2*$unit + $decoupler_gap}]
set plate_top [expr {$unit_y1 + 2.0}]
rect metal5 -$plate_x 0 $plate_x $plate_top
set blocks [list [expr {-$block_w - $block_gap}] 0.0 [expr {$block_w + $block_gap}]]
foreach centre $blocks {
    set x0 [expr {$centre - $block_w/2.0}]
    foreach column {0 1} {
        foreach row {0 1} {
            set x [expr {$x0 + $column*($unit + $decoupler_gap)}]
            set y [expr {$unit_y0 + $row*($unit + $decoupler_gap)}]
            rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
            rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
        }
    }
    rect metal6 [expr {$x0 + 0.2}] [expr {$unit_y0 + 0.2}] [expr {$x0 + $block_w - 0.2}] [expr {$unit_y1 - 0.2}]
}

# Tie the bottom plate up to the channel in the gaps between the blocks
set tab_y0 [expr {$plate_top + 0.6}]
set tab_y1 [expr {$tab_y0 + 2.0}]
foreach side {-1 1} {
    set u [expr {$block_w/2.0 + $block_gap/2.0}]
    for {set y 10.0} {$y < $unit_y1 - 5.0} {set y [expr {$y + 20.0}]} {
        side_rect via4 $side [expr {$u - 0.5}] $y [expr {$u + 0.5}] [expr {$y + 1.0}]
        side_rect metal4 $side [expr {$u - 0.6}] [expr {$y - 0.1}] [expr {$u + 0.6}] [expr {$y + 1.1}]
    }
    tap VSS [side_x $side $u] 9.9 m4
}

# Join a strap at u on metal4 to the top plate of the block below it, through a metal5 island
proc plate_tab {side u} {
    global tab_y0 tab_y1 unit_y1
    set x [side_x $side $u]
    rect metal6 [expr {$x - 1.5}] [expr {$unit_y1 - 1.0}] [expr {$x + 1.5}] [expr {$tab_y1 + 0.5}]
    rect metal5 [expr {$x - 1.0}] $tab_y0 [expr {$x + 1.0}] $tab_y1
    stack [expr {$x - 0.4}] [expr {$tab_y0 + 0.3}] [expr {$x + 0.4}] [expr {$tab_y0 + 1.1}] 5 6
    stack [expr {$x - 0.4}] [expr {$tab_y0 + 1.2}] [expr {$x + 0.4}] [expr {$tab_y0 + 1.7}] 4 5
}
puts "reflector: decouplers drawn"

# Draw one nMOS segment with its gate bar below and its source and drain columns joined above.
# Returns the x of an inner column, where the gate drops to the channel.
proc segment {x nf} {
    global finger_w nmos_l row_y
    set y $row_y
    lassign [mos n $x $y $finger_w $nf down $nmos_l] columns gx0 gx1
    rect poly $gx0 [expr {$y - 0.75}] $gx1 [expr {$y - 0.25}]
    rect metal1 [expr {[lindex $columns 1] - 0.15}] [expr {$y - 0.65}] [expr {[lindex $columns end-1] + 0.15}] [expr {$y - 0.35}]
    foreach column [lrange $columns 1 end-1] {
        rect pc [expr {$column - 0.08}] [expr {$y - 0.58}] [expr {$column + 0.08}] [expr {$y - 0.42}]
    }
    foreach column $columns index [range [llength $columns]] {
        if {$index % 2 == 0} {
            rect metal1 [expr {$column - 0.08}] [expr {$y + $finger_w - 0.1}] [expr {$column + 0.08}] [expr {$y + $finger_w + 0.5}]
        } else {
            via1 $column [expr {$y + $finger_w - 0.3}]
            rect metal2 [expr {$column - 0.15}] [expr {$y + $finger_w - 0.3}] [expr {$column + 0.15}] [expr {$y + $finger_w + 2.4}]
        }
    }
    return [lindex $columns [expr {2*($nf/4) + 1}]]
}

# Draw one termination: segments, buses, ballasts, coupling capacitor, return resistor
proc termination {name} {
    global terminations finger_w row_u row_y segment_gap ballast coupling_cap gate_res gate_res_w tab_y1
    set side [dict get $terminations $name side]
    set port [dict get $terminations $name port]
    set reach {}
    set source_y0 [expr {$row_y + $finger_w + 0.4}]
    set source_y1 [expr {$source_y0 + 1.5}]
    set drain_y0 [expr {$source_y1 + 0.4}]
    set drain_y1 [expr {$drain_y0 + 1.5}]
    set u $row_u
    set spans [dict create]
    foreach entry [dict get $terminations $name segments] {
        lassign $entry device nf gate source ballast_index
        set width [expr {0.3 + $nf*(0.22 + 0.16 + 0.13)}]
        set drop [segment [side_left $side $u $width] $nf]
        tap [gate_net $name $gate] $drop [expr {$row_y - 0.5}]
        dict lappend spans $source $u [expr {$u + $width}]
        if {$ballast_index ne "-"} { dict set ballasted $ballast_index [list $u [expr {$u + $width}]] }
        set u [expr {$u + $width + $segment_gap}]
    }

    # Join the shunt sources on metal1 and tie them to the VSU decoupler
    set ends [dict get $spans VSU]
    set u0 [expr {[tcl::mathfunc::min {*}$ends] - 3.6}]
    set u1 [tcl::mathfunc::max {*}$ends]
    side_rect metal1 $side $u0 $source_y0 $u1 $source_y1
    set strap [expr {$u0 + 1.0}]
    set x [side_x $side $strap]
    stack [expr {$x - 0.5}] [expr {$source_y0 + 0.3}] [expr {$x + 0.5}] [expr {$source_y1 - 0.3}] 1 4
    plate_tab $side $strap
    rect metal4 [expr {$x - 0.6}] [expr {$tab_y1 - 0.6}] [expr {$x + 0.6}] [expr {$source_y1 - 0.2}]

    set shunt [dict get $spans VSU]
    set shunt_u0 [tcl::mathfunc::min {*}$shunt]
    set shunt_u1 [tcl::mathfunc::max {*}$shunt]
    side_rect metal2 $side $shunt_u0 $drain_y0 $shunt_u1 $drain_y1

    # Put the coupling capacitor over the shunt segments, with its bottom plate tied down to the
    # shunt drains clear of the MIM
    set cap_u [expr {$row_u + 1.0}]
    set cap_y [expr {$drain_y1 + 1.6}]
    set cap_x [side_left $side $cap_u $coupling_cap]
    cmim $cap_x $cap_y $coupling_cap $coupling_cap
    rect metal5 [expr {$cap_x - 0.6}] [expr {$drain_y0 - 0.2}] [expr {$cap_x + $coupling_cap + 0.6}] $cap_y
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$cap_x + 2.0 + $k*($coupling_cap - 5.0)/7.0}]
        stack $x [expr {$drain_y0 + 0.3}] [expr {$x + 1.0}] [expr {$drain_y1 - 0.3}] 2 5
    }

    # Return the shunt node to VSU through a resistor under the capacitor
    set length [dict get $gate_res return]
    set return_y [expr {$drain_y1 + 0.9}]
    lassign [rppd_across [side_left $side [expr {$row_u - 2.5}] $length] $return_y $gate_res_w $length extblock_return] left right
    set inner [expr {$side < 0 ? $right : $left}]
    set outer [expr {$side < 0 ? $left : $right}]
    if {abs($outer) > $shunt_u1} { error "the return resistor of $name runs past the shunt drains" }
    rect metal1 [expr {$inner - 0.15}] $source_y0 [expr {$inner + 0.15}] $return_y
    via1 $outer $return_y
    rect metal2 [expr {$outer - 0.15}] $drain_y1 [expr {$outer + 0.15}] $return_y

    # Give each ballasted segment its own source bus and its drains a stack up to the port on
    # metal6. Its ballast stands beyond the row, from that bus to VS, so that at code 0 no
    # resistor sits between the port and the segment's drain capacitance.
    set route_y [expr {$drain_y1 + 0.75}]
    set rs_u [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $ballasted]]] + 2.0}]
    foreach index [lsort -integer -decreasing [dict keys $ballasted]] {
        lassign [dict get $ballasted $index] u0 u1
        lassign [dict get $ballast $index] w l
        side_rect metal1 $side $u0 $source_y0 $u1 $source_y1
        side_rect metal2 $side $u0 $drain_y0 $u1 $drain_y1
        set x [side_x $side [expr {($u0 + $u1)/2.0}]]
        stack [expr {$x - 0.5}] [expr {$drain_y0 + 0.3}] [expr {$x + 0.5}] [expr {$drain_y1 - 0.3}] 2 6
        rect metal6 [expr {$x - 1.0}] [expr {$drain_y0 - 0.2}] [expr {$x + 1.0}] [expr {$drain_y1 + 3.0}]
        lappend reach [expr {$u1 + 0.5}]

        # The inner segment's ballast stands first, its low contact on a metal1 route above the
        # drain buses that leaves the bus in the gap beyond the segment's last finger. The outer
        # segment's bus runs on at its own height, under the first ballast, to the second.
        set rs_x [side_x $side [expr {$rs_u + $w/2.0}]]
        if {$index == 0} {
            set low_y [expr {($source_y0 + $source_y1)/2.0}]
            side_rect metal1 $side $u1 $source_y0 [expr {$rs_u + 0.3}] $source_y1
        } else {
            set low_y $route_y
            side_rect metal1 $side [expr {$u1 - 0.3}] $source_y0 [expr {$u1 + 0.6}] $source_y1
            side_rect metal1 $side [expr {$u1 + 0.3}] $source_y0 [expr {$u1 + 0.6}] [expr {$route_y + 0.15}]
            side_rect metal1 $side [expr {$u1 + 0.3}] [expr {$route_y - 0.15}] [expr {$rs_u + 0.3}] [expr {$route_y + 0.15}]
        }
        lassign [rppd $rs_x [expr {$low_y + 0.28}] $w $l extblock_ballast$index] low high

        # Carry the top contact down to the VS decoupler on metal4
        stack [expr {$rs_x - 0.4}] [expr {$high - 0.1}] [expr {$rs_x + 0.4}] [expr {$high + 0.1}] 1 4
        set strap [expr {$rs_u + $w/2.0}]
        plate_tab $side $strap
        rect metal4 [expr {$rs_x - 0.6}] [expr {$tab_y1 - 0.6}] [expr {$rs_x + 0.6}] [expr {$high + 0.3}]
        if {$index == 0} { tap VS $rs_x $source_y0 m4 }
        set rs_u [expr {$rs_u + $w + 2.0}]
    }
    set row_end $rs_u
    set reach [tcl::mathfunc::max {*}$reach]
    side_rect metal6 $side [expr {$cap_u + $coupling_cap - 1.0}] [expr {$drain_y1 + 2.0}] $reach [expr {$drain_y1 + 5.0}]

    # Carry the port to the top edge
    set top [expr {$cap_y + $coupling_cap}]
    side_rect metal6 $side [expr {$cap_u + 0.2}] [expr {$top - 1.0}] [expr {$cap_u + 6.0}] [expr {$top + 4.0}]
    set x [side_x $side [expr {$cap_u + 3.1}]]
    pin $port metal6 [expr {$x - 1.0}] [expr {$top + 2.0}] [expr {$x + 1.0}] [expr {$top + 4.0}]

    # Tie the substrate under the gates along the whole row
    set y [expr {$row_y - 1.6}]
    set u0 [expr {$row_u - 3.0}]
    side_rect psd $side $u0 [expr {$y - 0.3}] $row_end [expr {$y + 0.3}]
    side_rect psc $side [expr {$u0 + 0.1}] [expr {$y - 0.08}] [expr {$row_end - 0.1}] [expr {$y + 0.08}]
    side_rect metal1 $side $u0 [expr {$y - 0.25}] $row_end [expr {$y + 0.25}]
    tap VSS [side_x $side [expr {$row_u - 1.5}]] $y
}

# Draw the two terminations
foreach name {I Q} {
    termination $name
}
puts "reflector: terminations drawn"

# Draw one pMOS load with its gate contact at the end of its poly bar and its sources on an
# n-tap rail below
set lane_y0 [expr {$row_y - 16.5}]
set pmos_y [expr {$row_y - 22.5}]
proc level_shifter {x drain_net} {
    global pmos_y pmos_w pmos_nf pmos_l
    set y $pmos_y
    lassign [mos p $x $y $pmos_w $pmos_nf up $pmos_l] columns gx0 gx1
    set total [expr {[lindex $columns end] + 0.15 - $x}]
    rect poly [expr {$x - 0.7}] [expr {$y + $pmos_w + 0.25}] $gx1 [expr {$y + $pmos_w + 0.75}]
    polycontact [expr {$x - 0.4}] [expr {$y + $pmos_w + 0.5}]
    tap VBP [expr {$x - 0.4}] [expr {$y + $pmos_w + 0.5}]
    tap $drain_net [lindex $columns 1] [expr {$y + 2.0}]
    foreach column [list [lindex $columns 0] [lindex $columns end]] {
        rect metal1 [expr {$column - 0.08}] [expr {$y - 1.2}] [expr {$column + 0.08}] [expr {$y + 0.1}]
    }
    rect nsd [expr {$x - 0.6}] [expr {$y - 1.6}] [expr {$x + $total + 1.0}] [expr {$y - 0.9}]
    rect nsc [expr {$x - 0.5}] [expr {$y - 1.33}] [expr {$x + $total + 0.9}] [expr {$y - 1.17}]
    rect metal1 [expr {$x - 0.6}] [expr {$y - 1.5}] [expr {$x + $total + 1.0}] [expr {$y - 1.0}]
    rect nwell [expr {$x - 1.2}] [expr {$y - 2.0}] [expr {$x + $total + 1.6}] [expr {$y + $pmos_w + 1.2}]
    tap VDD [expr {$x + $total + 0.6}] [expr {$y - 1.25}]
}
# Tell whether a contact at x would sit clear of every stub in the channel so far
proc clear_of_stubs {x} {
    global taps
    dict for {net points} $taps {
        foreach point $points {
            if {abs([lindex $point 0] - $x) < 0.7} { return 0 }
        }
    }
    return 1
}

# Draw the gate networks. Each resistor is moved outward in 0.25 um steps until both of its
# contacts are clear of the stubs already placed, so that a change of length needs no new
# coordinates.
foreach name {I Q} {
    set side [dict get $terminations $name side]
    foreach lane $lanes index [range [llength $lanes]] {
        set y [expr {$lane_y0 - $index*$lane_pitch}]
        set start $lane_u
        foreach resistor $lane {
            set length [dict get $gate_res $resistor]
            for {set step 0} {$step < 40} {incr step} {
                set inner [side_x $side [expr {$start - 0.28}]]
                set outer [side_x $side [expr {$start + $length + 0.28}]]
                if {[clear_of_stubs $inner] && [clear_of_stubs $outer]} { break }
                set start [expr {$start + 0.25}]
            }
            if {$step == 40} { error "no clear place for $resistor of $name" }
            if {$start + $length > $pmos_u - 3.0} { error "$resistor of $name runs into the pMOS loads" }
            rppd_across [side_left $side $start $length] $y $gate_res_w $length extblock_$resistor
            lassign [dict get $gate_nodes $resistor] inner_node outer_node
            tap [gate_net $name $inner_node] $inner $y
            tap [gate_net $name $outer_node] $outer $y
            set start [expr {$start + $length + 2.0}]
        }
    }
    set width [expr {0.3 + $pmos_nf*($pmos_l + 0.38)}]
    level_shifter [side_left $side $pmos_u $width] [gate_net $name level0]
    level_shifter [side_left $side [expr {$pmos_u + 5.0}] $width] [gate_net $name level1]
}
puts "reflector: gate networks drawn"

# Draw the hybrid capacitors between the terminations: the small ones in a row with the
# isolation resistor under the through coupler, and the DC block above them
set small_y [expr {$row_y + 2.5}]
set small_x {Cm2 -25.0 Cg1 -12.5 Cm1 -3.0 Cg3 11.5}
dict for {name size} $hybrid_caps {
    set x [dict get $small_x $name]
    cmim $x $small_y $size $size
    dict set cap_centre $name [expr {$x + $size/2.0}]
    dict set cap_right $name [expr {$x + $size}]
}

# Tie the shunt capacitors' bottom plates to VSS on metal4
foreach name {Cg1 Cg3} {
    set x [dict get $cap_centre $name]
    rect metal5 [expr {$x - 2.0}] [expr {$row_y + 0.5}] [expr {$x + 2.0}] $small_y
    stack [expr {$x - 0.5}] [expr {$row_y + 0.8}] [expr {$x + 0.5}] [expr {$row_y + 1.5}] 4 5
    tap VSS $x [expr {$row_y + 1.5}] m4
}

# Terminate the isolated port in Riso to VS
set x [dict get $cap_centre Cm2]
lassign $iso_res w l
lassign [rppd $x [expr {$row_y + 0.9 - 0.28 - $l}] $w $l extblock_iso] low high
rect metal5 [expr {$x - $w/2.0}] [expr {$row_y + 0.5}] [expr {$x + $w/2.0}] $small_y
stack [expr {$x - $w/2.0 + 0.5}] [expr {$high - 0.1}] [expr {$x + $w/2.0 - 0.5}] [expr {$high + 0.1}] 1 5
tap VS $x $low
pin ISO metal5 [expr {$x - 1.0}] [expr {$row_y + 1.3}] [expr {$x + 1.0}] [expr {$row_y + 1.9}]

# Join Cm2's top plate to the through port's coupling capacitor, rising first from the plate's
# middle to the height of the coupling capacitor's top plate
set y [expr {$small_y + 6.0}]
set x [dict get $cap_centre Cm2]
rect metal6 [expr {$x - 1.0}] [expr {$small_y + 2.0}] [expr {$x + 1.0}] [expr {$y + 2.0}]
rect metal6 [expr {-$row_u - 1.5}] $y [expr {$x + 1.0}] [expr {$y + 2.0}]

# Join Cm1's bottom plate to Cg3's top plate through TopVia1
set x [dict get $cap_right Cm1]
rect metal5 $x [expr {$small_y - 0.6}] [expr {$x + 3.2}] [expr {$small_y + 5.0}]
stack [expr {$x + 2.2}] [expr {$small_y + 3.0}] [expr {$x + 3.0}] [expr {$small_y + 3.8}] 5 6
rect metal6 [expr {$x + 1.7}] [expr {$small_y + 2.5}] [expr {[dict get $small_x Cg3] + 0.4}] [expr {$small_y + 4.3}]
set x [dict get $cap_centre Cg3]
pin CPL metal6 [expr {$x - 1.0}] [expr {$small_y + 5.0}] [expr {$x + 1.0}] [expr {$small_y + 6.0}]

# Draw the DC block and join its bottom plate to the tops of Cg1 and Cm1. The plate starts 0.6 um
# above the tallest small capacitor, because Cm1's bottom plate (CPL) would otherwise couple to N1
# or break the Metal5 spacing.
set join_y [expr {$small_y + [tcl::mathfunc::max {*}[dict values $hybrid_caps]] + 1.2}]
set block_y [expr {max($row_y + 16.5, $join_y + 3.6)}]
set x [expr {-$block_cap/2.0}]
cmim $x $block_y $block_cap $block_cap
rect metal5 [expr {$x - 0.6}] $join_y [expr {$x + $block_cap + 0.6}] $block_y
foreach name {Cg1 Cm1} {
    set x [dict get $cap_centre $name]
    stack [expr {$x - 0.4}] [expr {$join_y + 0.4}] [expr {$x + 0.4}] [expr {$join_y + 1.2}] 5 6
    rect metal6 [expr {$x - 1.0}] [expr {$small_y + 2.0}] [expr {$x + 1.0}] [expr {$join_y + 1.7}]
}
set x [dict get $cap_centre Cg1]
pin N1 metal6 [expr {$x - 1.0}] [expr {$join_y - 0.5}] [expr {$x + 1.0}] $join_y
set y [expr {$block_y + $block_cap}]
pin REFL metal6 -1.0 [expr {$y - 2.2}] 1.0 [expr {$y - 0.2}]
puts "reflector: hybrid capacitors drawn"

# Label the edge pins of the channel nets
set edge [expr {$plate_x + 0.5}]
foreach {net x} [list GI -$edge VBP -$edge GQ $edge VDD $edge VS -$edge VSS $edge] {
    tap $net $x 0 edge
}

# Pack the channel nets onto metal3 tracks, left edge first
set spans {}
dict for {net points} $taps {
    set xs [lmap point $points {lindex $point 0}]
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
lassign [pack_tracks $spans 1.0] chosen tracks
set track [dict map {net slot} $chosen {
    lassign $slot index left right
    list [expr {$row_y - 3.0 - $index*$track_pitch}] $left $right
}]
puts "reflector: [dict size $track] nets on $tracks tracks"
set room [expr {int(($row_y - 3.0 - ($lane_y0 + 1.5))/$track_pitch) + 1}]
if {$tracks > $room} { error "the channel holds $room tracks" }

# Refuse two metal2 stubs of different nets that would touch
set stubs {}
dict for {net points} $taps {
    set y [lindex [dict get $track $net] 0]
    foreach point $points {
        lassign $point x terminal kind
        if {$kind eq "m1"} { lappend stubs [list $net $x [expr {min($y, $terminal)}] [expr {max($y, $terminal)}]] }
    }
}
foreach first $stubs {
    foreach second $stubs {
        lassign $first net x y0 y1
        lassign $second other ox oy0 oy1
        set apart [expr {abs($x - $ox)}]
        if {($net ne $other || $apart > 0.01) && $apart < 0.7 && $y0 < $oy1 + 0.4 && $oy0 < $y1 + 0.4} {
            error "stubs of $net and $other meet at x $x"
        }
    }
}

# Draw the tracks and their stubs
dict for {net line} $track {
    lassign $line y left right
    rect metal3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    foreach point [dict get $taps $net] {
        lassign $point x terminal kind
        switch $kind {
            m1 {
                via1 $x $terminal
                rect metal2 [expr {$x - 0.15}] [expr {min($y, $terminal)}] [expr {$x + 0.15}] [expr {max($y, $terminal)}]
                via2 $x $y
            }
            m4 {
                rect metal4 [expr {$x - 0.5}] [expr {min($y, $terminal) - 0.3}] [expr {$x + 0.5}] [expr {max($y, $terminal) + 0.3}]
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            edge {
                set end [expr {$x < 0 ? $x + 1.0 : $x - 1.0}]
                pin $net metal3 [expr {min($x, $end)}] [expr {$y - 0.2}] [expr {max($x, $end)}] [expr {$y + 0.2}]
            }
        }
    }
}
puts "reflector: channel drawn"

# Label the supply pins on the decouplers
pin VSU metal6 -1.0 1.5 1.0 3.0
pin VSS metal5 -1.0 0.1 1.0 0.6

# Write the cell and its GDS
select top cell
puts "reflector: bounding box [box values]"
save reflector
gds write reflector.gds
puts "reflector: wrote reflector.gds"
quit -noprompt
