# Reflector code search

namespace eval codes {}

# Complex distance between two {re im} points
proc codes::distance {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [expr {hypot($ar - $br, $ai - $bi)}]
}

# Linear interpolation of a measured line at every integer code from 0 to 127
#
# line is a list of {code re im}, sorted or not, that must span both ends of the code range.
proc codes::fill {line} {
    set line [lsort -integer -index 0 $line]
    if {[llength $line] < 2} {
        error "codes: a line needs at least two codes"
    }
    if {[lindex $line 0 0] != 0 || [lindex $line end 0] != 127} {
        error "codes: a line must run from code 0 to code 127"
    }
    set filled {}
    foreach left [lrange $line 0 end-1] right [lrange $line 1 end] {
        lassign $left c0 r0 i0
        lassign $right c1 r1 i1
        if {$c1 == $c0} {
            error "codes: code $c0 appears twice in a line"
        }
        for {set c $c0} {$c < $c1} {incr c} {
            set u [expr {double($c - $c0)/($c1 - $c0)}]
            lappend filled [list [expr {$r0 + $u*($r1 - $r0)}] [expr {$i0 + $u*($i1 - $i0)}]]
        }
    }
    lappend filled [lrange [lindex $line end] 1 2]
    return $filled
}

# Codes whose separable estimate lies nearest the target
#
# The I line is measured with the Q code at the centre and the Q line with the I code at the
# centre, so the estimate is line_i(ci) + line_q(cq) - centre.
proc codes::estimate {line_i line_q centre target} {
    set along_i [codes::fill $line_i]
    set along_q [codes::fill $line_q]
    lassign $centre centre_re centre_im
    lassign $target target_re target_im
    set best {}
    set best_distance Inf
    for {set ci 0} {$ci < 128} {incr ci} {
        lassign [lindex $along_i $ci] ir ii
        for {set cq 0} {$cq < 128} {incr cq} {
            lassign [lindex $along_q $cq] qr qi
            set distance [expr {hypot($ir + $qr - $centre_re - $target_re, $ii + $qi - $centre_im - $target_im)}]
            if {$distance < $best_distance} {
                set best_distance $distance
                set best [list $ci $cq]
            }
        }
    }
    return $best
}

# Entry of a table of {ci cq re im} nearest the target
proc codes::nearest {table target} {
    if {[llength $table] == 0} {
        error "codes: empty table"
    }
    set best {}
    set best_distance Inf
    foreach entry $table {
        lassign $entry ci cq re im
        set distance [codes::distance [list $re $im] $target]
        if {$distance < $best_distance} {
            set best_distance $distance
            set best $entry
        }
    }
    return $best
}

# The codes around a centre, clipped to the code range
proc codes::neighbourhood {ci cq {reach 1}} {
    set found {}
    for {set di -$reach} {$di <= $reach} {incr di} {
        for {set dq -$reach} {$dq <= $reach} {incr dq} {
            set i [expr {$ci + $di}]
            set q [expr {$cq + $dq}]
            if {$i >= 0 && $i <= 127 && $q >= 0 && $q <= 127} {
                lappend found [list $i $q]
            }
        }
    }
    return $found
}
