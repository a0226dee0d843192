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

# Codes that a local linear fit of the table puts on the target
#
# The fit is Gamma = g0 + a (ci - mean ci) + b (cq - mean cq) with complex g0, a and b, by least
# squares over the table's entries, and the answer is rounded and kept inside the code range.
proc codes::newton {table target} {
    set count [llength $table]
    if {$count < 3} {
        error "codes: a local fit needs at least three codes"
    }
    set mean_i 0.0
    set mean_q 0.0
    foreach entry $table {
        lassign $entry ci cq
        set mean_i [expr {$mean_i + $ci/double($count)}]
        set mean_q [expr {$mean_q + $cq/double($count)}]
    }

    # Normal equations of the two slopes, shared by the real and imaginary parts
    foreach name {sii siq sqq ri rq ii iq mean_re mean_im} {
        set $name 0.0
    }
    foreach entry $table {
        lassign $entry ci cq re im
        set mean_re [expr {$mean_re + $re/$count}]
        set mean_im [expr {$mean_im + $im/$count}]
    }
    foreach entry $table {
        lassign $entry ci cq re im
        set di [expr {$ci - $mean_i}]
        set dq [expr {$cq - $mean_q}]
        set sii [expr {$sii + $di*$di}]
        set siq [expr {$siq + $di*$dq}]
        set sqq [expr {$sqq + $dq*$dq}]
        set ri [expr {$ri + $di*($re - $mean_re)}]
        set rq [expr {$rq + $dq*($re - $mean_re)}]
        set ii [expr {$ii + $di*($im - $mean_im)}]
        set iq [expr {$iq + $dq*($im - $mean_im)}]
    }
    set det [expr {$sii*$sqq - $siq*$siq}]
    if {abs($det) < 1e-12} {
        error "codes: the table's codes do not span both axes"
    }
    set a_re [expr {($ri*$sqq - $rq*$siq)/$det}]
    set b_re [expr {($rq*$sii - $ri*$siq)/$det}]
    set a_im [expr {($ii*$sqq - $iq*$siq)/$det}]
    set b_im [expr {($iq*$sii - $ii*$siq)/$det}]

    # Solve a di + b dq = target - g0 for the two code offsets
    lassign $target target_re target_im
    set e_re [expr {$target_re - $mean_re}]
    set e_im [expr {$target_im - $mean_im}]
    set slope_det [expr {$a_re*$b_im - $b_re*$a_im}]
    if {abs($slope_det) < 1e-15} {
        error "codes: the two code axes are parallel in the table"
    }
    set di [expr {($e_re*$b_im - $b_re*$e_im)/$slope_det}]
    set dq [expr {($a_re*$e_im - $e_re*$a_im)/$slope_det}]
    set ci [expr {min(127, max(0, round($mean_i + $di)))}]
    set cq [expr {min(127, max(0, round($mean_q + $dq)))}]
    return [list $ci $cq]
}
