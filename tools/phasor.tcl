# Phasor fit of ngspice waveforms

namespace eval phasor {
    variable pi [expr {acos(-1.0)}]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc phasor::read {path} {
    if {![file readable $path]} {
        error "phasor: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "phasor: $path holds no waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "phasor: $path has no line of vector names (set wr_vecnames)"
    }
    set names [lreplace $names 0 0 time]
    foreach name $names {
        set columns($name) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "phasor: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "phasor: $path line $number has a bad number '$field'"
            }
            lappend columns($name) $field
        }
    }

    set result [dict create]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

# Pick one vector by name
proc phasor::column {waves name} {
    if {![dict exists $waves $name]} {
        error "phasor: no vector '$name' (have: [join [dict keys $waves] {, }])"
    }
    return [dict get $waves $name]
}

# Solve a 3 by 3 system by Cramer's rule
proc phasor::solve3 {m v} {
    lassign $m r0 r1 r2
    set det [phasor::det3 $r0 $r1 $r2]
    if {abs($det) < 1e-300} {
        error "phasor: singular fit (too few samples in the window)"
    }
    set x {}
    foreach k {0 1 2} {
        set rows {}
        foreach row [list $r0 $r1 $r2] value $v {
            lappend rows [lreplace $row $k $k $value]
        }
        lappend x [expr {[phasor::det3 {*}$rows] / $det}]
    }
    return $x
}

proc phasor::det3 {a b c} {
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    return [expr {$a0*($b1*$c2 - $b2*$c1) - $a1*($b0*$c2 - $b2*$c0) + $a2*($b0*$c1 - $b1*$c0)}]
}

# Least-squares fit of a + b cos + c sin over whole periods
#
# Samples from a transient are not evenly spaced, so each one is weighted by the time it stands
# for (trapezoidal). Returns the phasor {re im} with v(t) = Re{P exp(j w t)} + dc.
proc phasor::fit {times values freq {from {}}} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "phasor: time and value lists differ in length"
    }
    if {$freq <= 0} {
        error "phasor: frequency must be positive"
    }
    set count [llength $times]
    if {$count < 8} {
        error "phasor: too few samples ($count)"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from eq {}} {
        set from [expr {$first + 0.25*($last - $first)}]
    }
    set period [expr {1.0/$freq}]
    set periods [expr {int(floor(($last - $from)/$period + 1e-9))}]
    if {$periods < 1} {
        error "phasor: less than one period of [format %g $freq] Hz after [format %g $from] s"
    }
    set start [expr {$last - $periods*$period}]

    # Window of whole periods, ending at the last sample
    set window {}
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        if {$t >= $start - 1e-18} {
            lappend window $k
        }
    }
    if {[llength $window] < 8} {
        error "phasor: too few samples in the fit window"
    }

    set omega [expr {2.0*$pi*$freq}]
    foreach name {s00 s01 s02 s11 s12 s22 y0 y1 y2} {
        set $name 0.0
    }
    set size [llength $window]
    for {set n 0} {$n < $size} {incr n} {
        set k [lindex $window $n]
        set t [lindex $times $k]
        set y [lindex $values $k]
        set left [expr {$n > 0 ? [lindex $times [lindex $window [expr {$n - 1}]]] : $t}]
        set right [expr {$n < $size - 1 ? [lindex $times [lindex $window [expr {$n + 1}]]] : $t}]
        set weight [expr {0.5*($right - $left)}]
        set c [expr {cos($omega*$t)}]
        set s [expr {sin($omega*$t)}]
        set s00 [expr {$s00 + $weight}]
        set s01 [expr {$s01 + $weight*$c}]
        set s02 [expr {$s02 + $weight*$s}]
        set s11 [expr {$s11 + $weight*$c*$c}]
        set s12 [expr {$s12 + $weight*$c*$s}]
        set s22 [expr {$s22 + $weight*$s*$s}]
        set y0 [expr {$y0 + $weight*$y}]
        set y1 [expr {$y1 + $weight*$y*$c}]
        set y2 [expr {$y2 + $weight*$y*$s}]
    }
    lassign [phasor::solve3 [list [list $s00 $s01 $s02] [list $s01 $s11 $s12] \
        [list $s02 $s12 $s22]] [list $y0 $y1 $y2]] dc a b

    # a cos + b sin = Re{(a - j b) exp(j w t)}
    return [list $a [expr {-$b}]]
}

# Complex helpers
proc phasor::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc phasor::degrees {z} {
    variable pi
    lassign $z re im
    return [expr {atan2($im, $re)*180.0/$pi}]
}

proc phasor::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        error "phasor: division by a zero phasor"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]]
}

# Reflection coefficient from port voltage and the current into the port
proc phasor::gamma {v i {z0 50.0}} {
    lassign $v vr vi
    lassign $i ir ii
    set incident [list [expr {0.5*($vr + $z0*$ir)}] [expr {0.5*($vi + $z0*$ii)}]]
    set reflected [list [expr {0.5*($vr - $z0*$ir)}] [expr {0.5*($vi - $z0*$ii)}]]
    return [phasor::divide $reflected $incident]
}

# Smallest distance from the origin to a closed polygon that encloses it
proc phasor::radius {points} {
    set count [llength $points]
    if {$count < 3} {
        error "phasor: a closed boundary needs at least 3 points"
    }
    set nearest Inf
    set winding 0.0
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $points $k] x0 y0
        lassign [lindex $points [expr {($k + 1) % $count}]] x1 y1
        set dx [expr {$x1 - $x0}]
        set dy [expr {$y1 - $y0}]
        set length2 [expr {$dx*$dx + $dy*$dy}]
        set u [expr {$length2 > 0 ? -($x0*$dx + $y0*$dy)/$length2 : 0.0}]
        set u [expr {min(1.0, max(0.0, $u))}]
        set distance [expr {hypot($x0 + $u*$dx, $y0 + $u*$dy)}]
        set nearest [expr {min($nearest, $distance)}]
        set winding [expr {$winding + atan2($x0*$y1 - $y0*$x1, $x0*$x1 + $y0*$y1)}]
    }
    if {abs($winding) < 3.0} {
        error "phasor: the boundary does not enclose the origin"
    }
    return $nearest
}

# Largest distance between neighbouring points
proc phasor::step_max {points} {
    if {[llength $points] < 2} {
        error "phasor: a step needs at least 2 points"
    }
    set largest 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        set largest [expr {max($largest, hypot($x1 - $x0, $y1 - $y0))}]
    }
    return $largest
}

# Command line
proc phasor::options {arguments allowed} {
    set values [dict create]
    foreach {key value} $arguments {
        if {$key ni $allowed || $value eq {}} {
            error "phasor: bad option '$key'"
        }
        if {![string is double -strict $value]} {
            error "phasor: option $key needs a number, got '$value'"
        }
        dict set values $key $value
    }
    return $values
}

proc phasor::main {arguments} {
    set usage "usage: phasor.tcl fit FILE FREQ NAME ?-from T? | gamma FILE FREQ VNAME INAME ?-z0 Z? ?-from T?"
    set command [lindex $arguments 0]
    switch -- $command {
        fit {
            if {[llength $arguments] < 4} {
                error $usage
            }
            lassign $arguments - path freq name
            set options [phasor::options [lrange $arguments 4 end] {-from}]
            set from [expr {[dict exists $options -from] ? [dict get $options -from] : {}}]
            if {![string is double -strict $freq]} {
                error "phasor: frequency '$freq' is not a number"
            }
            set waves [phasor::read $path]
            set p [phasor::fit [phasor::column $waves time] [phasor::column $waves $name] $freq $from]
            puts [format "%.6g %.4f" [phasor::magnitude $p] [phasor::degrees $p]]
        }
        gamma {
            if {[llength $arguments] < 5} {
                error $usage
            }
            lassign $arguments - path freq vname iname
            set options [phasor::options [lrange $arguments 5 end] {-from -z0}]
            set from [expr {[dict exists $options -from] ? [dict get $options -from] : {}}]
            set z0 [expr {[dict exists $options -z0] ? [dict get $options -z0] : 50.0}]
            if {![string is double -strict $freq]} {
                error "phasor: frequency '$freq' is not a number"
            }
            set waves [phasor::read $path]
            set times [phasor::column $waves time]
            set v [phasor::fit $times [phasor::column $waves $vname] $freq $from]
            set i [phasor::fit $times [phasor::column $waves $iname] $freq $from]
            set g [phasor::gamma $v $i $z0]
            puts [format "%.6f %.6f %.6f %.3f" {*}$g [phasor::magnitude $g] [phasor::degrees $g]]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phasor::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
