# dac7 layout

source [file join [file dirname [info script]] prims.tcl]
source [file join [file dirname [info script]] markers.tcl]

# Set the unit rppd and the floorplan, in um
set unit_w 1.0
set unit_l 7.51
set slice 9.0
set pitch 3.0
set width [expr {8*$slice}]
set vss_y 0.3
set nmos_top 7.6
set pmos_bottom 9.6
set band_y 8.6
set vdd_y 19.35
set track_y0 20.6
set track_pitch 0.6

# Write the EXTBlock marker for the unit, 0.18 um beyond its poly
set marker extblock_unit
write_markers markers.gds [list $marker 111 0 \
    [expr {int(round(($unit_w + 0.36)*1000))}] [expr {int(round(($unit_l + 0.86 + 0.36)*1000))}]]
gds readonly true
gds read markers.gds
drc off
cellname rename (UNNAMED) dac7
load dac7

# List the ladder units by the nets of their two ends
set units [dict create D {VSS VSS} RT1 {node0 halft} RT2 {halft legt}]
for {set bit 0} {$bit < 7} {incr bit} {
    set upper [expr {$bit < 6 ? "node$bit" : "OUT"}]
    dict set units R${bit}1 [list leg$bit half$bit]
    dict set units R${bit}2 [list half$bit $upper]
    if {$bit < 6} {
        dict set units R${bit}3 [list node$bit [expr {$bit < 5 ? "node[expr {$bit + 1}]" : "OUT"}]]
    }
}

# Order the row so that the two units of every 2R leg sit mirrored about its centre, with the
# MSB and LSB legs away from the ends
set order {D R31 R03 R01 R61 R23 R11 R51 R43 RT1 R21 R41
           R42 R22 RT2 R53 R52 R12 R33 R62 R02 R13 R32 D}

# Collect where every ladder net meets its track
set taps [dict create]
foreach name $order position [range 24] {
    set x [expr {$pitch*($position + 0.5)}]
    lassign [dict get $units $name] top bottom
    dict lappend taps $top [list unit [expr {$x - 0.3}] high $x]
    dict lappend taps $bottom [list unit [expr {$x + 0.3}] low $x]
}
for {set bit 0} {$bit < 8} {incr bit} {
    set net [expr {$bit < 7 ? "leg$bit" : "legt"}]
    dict lappend taps $net [list riser [expr {$bit*$slice + 8.55}] {} {}]
}
dict lappend taps VSS [list edge -0.6 {} {}] [list edge [expr {$width + 0.6}] {} {}]

# Pack the nets onto metal3 tracks, left edge first
set spans {}
dict for {net points} $taps {
    set xs [lmap point $points {lindex $point 1}]
    set right [tcl::mathfunc::max {*}$xs]
    if {$net eq "OUT"} { set right [expr {$width + 1.0}] }
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] $right]
}
lassign [pack_tracks $spans 0.6] chosen tracks
set track [dict map {net slot} $chosen {
    lassign $slot index left right
    list [expr {$track_y0 + $index*$track_pitch}] $left $right
}]
set row_y [expr {$track_y0 + ($tracks - 1)*$track_pitch + 1.5}]
puts "dac7: [dict size $track] nets on $tracks tracks"

# Draw the ladder row
set contacts [dict create]
foreach position [range 24] {
    set x [expr {$pitch*($position + 0.5)}]
    dict set contacts $x [rppd $x $row_y $unit_w $unit_l $marker]
}

# Draw the tracks, the unit stubs and the inverter risers
dict for {net line} $track {
    lassign $line y left right
    rect metal3 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    foreach point [dict get $taps $net] {
        lassign $point kind x end centre
        via2 $x $y
        switch $kind {
            unit {
                lassign [dict get $contacts $centre] low high
                set contact_y [expr {$end eq "low" ? $low : $high}]
                via1 $x $contact_y
                rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $contact_y
            }
            riser {
                rect metal2 [expr {$x - 0.15}] 10.1 [expr {$x + 0.15}] $y
            }
            edge {
                via1 $x $vss_y
                rect metal2 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] [expr {$row_y + $unit_l + 2.3}]
            }
        }
    }
}
puts "dac7: ladder row of 24 units drawn"

# Draw the substrate tap rows and the supply rails
set top_y [expr {$row_y + $unit_l + 2.3}]
foreach y [list $vss_y $top_y] {
    rect psd 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    rect psc 0.07 [expr {$y - 0.13}] [expr {$width - 0.07}] [expr {$y + 0.13}]
    rect metal1 -0.9 [expr {$y - 0.3}] [expr {$width + 0.9}] [expr {$y + 0.3}]
}
via1 [expr {$width + 0.6}] $top_y
via1 -0.6 $top_y
rect nwell -0.5 [expr {$pmos_bottom - 0.45}] [expr {$width + 0.5}] [expr {$vdd_y + 0.65}]
rect nsd 0 [expr {$vdd_y - 0.2}] $width [expr {$vdd_y + 0.2}]
rect nsc 0.07 [expr {$vdd_y - 0.13}] [expr {$width - 0.07}] [expr {$vdd_y + 0.13}]
rect metal1 -0.9 [expr {$vdd_y - 0.3}] [expr {$width + 0.9}] [expr {$vdd_y + 0.3}]

# Draw one inverter; sources go to the rails and the drains to metal2 straps that end in a
# riser at output. Returns the x of its poly contact.
proc inverter {x nmos_w nmos_nf pmos_w pmos_nf output contact} {
    global vss_y vdd_y nmos_top pmos_bottom band_y
    set spans {}
    set devices {}
    if {$nmos_nf > 0} {
        lappend devices n [expr {$nmos_top - $nmos_w}] $nmos_w $nmos_nf up $vss_y [expr {$nmos_top - 0.5}]
    }
    if {$pmos_nf > 0} {
        lappend devices p $pmos_bottom $pmos_w $pmos_nf down $vdd_y [expr {$pmos_bottom + 0.5}]
    }
    foreach {type y w nf side rail strap} $devices {
        lassign [mos $type $x $y $w $nf $side] columns gx0 gx1
        lappend spans $gx0 $gx1
        foreach column $columns index [range [llength $columns]] {
            if {$index % 2 == 0} {
                rect metal1 [expr {$column - 0.08}] [expr {min($rail, $y)}] [expr {$column + 0.08}] [expr {max($rail, $y + $w)}]
            } else {
                via1 $column $strap
            }
        }
        rect metal2 [expr {[lindex $columns 1] - 0.15}] [expr {$strap - 0.15}] [expr {$output + 0.15}] [expr {$strap + 0.15}]
    }
    set band0 [expr {$nmos_nf > 0 ? $nmos_top + 0.25 : $band_y - 0.3}]
    set band1 [expr {$pmos_nf > 0 ? $pmos_bottom - 0.25 : $band_y + 0.3}]
    rect poly [tcl::mathfunc::min {*}$spans] $band0 [tcl::mathfunc::max {*}$spans] $band1
    set contact_x [expr {$contact eq "left" ? [tcl::mathfunc::min {*}$spans] + 0.16 : ([tcl::mathfunc::min {*}$spans] + [tcl::mathfunc::max {*}$spans])/2.0}]
    polycontact $contact_x $band_y
    return $contact_x
}

# Draw the two inverters of every bit and the terminating nMOS, and take every input down
# to the bottom edge on metal3
for {set bit 0} {$bit < 8} {incr bit} {
    set x [expr {$bit*$slice}]
    set drive [expr {$x + 2.22}]
    set leg [expr {$x + 8.55}]
    if {$bit < 7} {
        set input [inverter [expr {$x + 0.5}] 2.0 1 2.0 2 $drive middle]
        rect metal2 [expr {$drive - 0.15}] [expr {$nmos_top - 0.65}] [expr {$drive + 0.15}] [expr {$pmos_bottom + 0.65}]
        set gate [inverter [expr {$x + 2.8}] 6.0 4 9.0 10 $leg left]
        via1 $drive $band_y
        rect metal1 $drive [expr {$band_y - 0.15}] $gate [expr {$band_y + 0.15}]
        via1 $input $band_y
        rect metal2 [expr {$input - 0.15}] $band_y [expr {$input + 0.15}] [expr {$band_y + 0.6}]
        via2 $input [expr {$band_y + 0.6}]
        rect metal3 [expr {$input - 0.15}] -1.0 [expr {$input + 0.15}] [expr {$band_y + 0.6}]
        pin D$bit metal3 [expr {$input - 0.15}] -1.0 [expr {$input + 0.15}] -0.4
    } else {
        set gate [inverter [expr {$x + 2.8}] 6.0 4 0 0 $leg left]
        rect metal1 [expr {$gate - 0.15}] $band_y [expr {$gate + 0.15}] $vdd_y
    }
    rect metal2 [expr {$leg - 0.15}] [expr {$nmos_top - 0.65}] [expr {$leg + 0.15}] 10.25
}
puts "dac7: 14 inverters and the terminating nMOS drawn"

# Label the pins
set out_y [lindex [dict get $track OUT] 0]
pin OUT metal3 [expr {$width + 0.5}] [expr {$out_y - 0.15}] [expr {$width + 1.15}] [expr {$out_y + 0.15}]
pin VDD metal1 -0.9 [expr {$vdd_y - 0.3}] 0 [expr {$vdd_y + 0.3}]
pin VSS metal1 -0.9 [expr {$vss_y - 0.3}] 0 [expr {$vss_y + 0.3}]

# Write the cell and its GDS
select top cell
puts "dac7: bounding box [box values]"
save dac7
gds write dac7.gds
puts "dac7: wrote dac7.gds"
quit -noprompt
