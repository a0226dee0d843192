# Reflector code search

namespace eval codes {}

# Complex distance between two {re im} points
proc codes::distance {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [expr {hypot($ar - $br, $ai - $bi)}]
}

# Reflection that cancels the leakage of the bench board at one antenna phase
#
# The bench coupler has S21 S42 = S31 S43 = j pass^2 and S41 = -j leak, so the target
# -(S21 Gant S42 + S41)/(S31 S43) is leak/pass^2 - Gant, with the leakage along the I axis.
proc codes::target {phase pass leak antenna} {
    foreach name {phase pass leak antenna} {
        if {![string is double -strict [set $name]]} {
            error "codes: $name must be a number, got '[set $name]'"
        }
    }
    if {$pass <= 0} {
        error "codes: the coupler pass must be positive"
    }
    set angle [expr {$phase*acos(-1.0)/180.0}]
    return [list [expr {$leak/($pass*$pass) - $antenna*cos($angle)}] [expr {-$antenna*sin($angle)}]]
}

# Antenna phase, from 0 to 360 degrees, whose target lies farthest from a reflection
#
# The targets lie on a circle of the antenna's |Gamma| around leak/pass^2, so the farthest one
# sits where Gant points from that centre towards the reflection.
proc codes::farthest_phase {gamma pass leak} {
    if {[llength $gamma] != 2} {
        error "codes: a reflection is a pair {re im}, got '$gamma'"
    }
    lassign $gamma re im
    foreach value [list $re $im $pass $leak] {
        if {![string is double -strict $value]} {
            error "codes: '$value' is not a number"
        }
    }
    if {$pass <= 0} {
        error "codes: the coupler pass must be positive"
    }
    set dx [expr {$re - $leak/($pass*$pass)}]
    if {hypot($dx, $im) < 1e-9} {
        error "codes: the reflection sits at the centre of the targets, so every phase is as far"
    }
    set degrees [expr {atan2($im, $dx)*180.0/acos(-1.0)}]
    return [expr {fmod($degrees + 360.0, 360.0)}]
}

# Wave toward RFIN of a board as simulated, as alpha + beta Gamma for a reflection Gamma at REFL
#
# Two runs fix it: matched, with REFL in z0, and loaded, with REFL in a resistor of the given
# value. Returns {alpha_re alpha_im beta_re beta_im}.
proc codes::board_line {matched loaded resistance {z0 50.0}} {
    foreach pair [list $matched $loaded] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] ||
            ![string is double -strict [lindex $pair 1]]} {
            error "codes: a wave is a pair {re im}, got '$pair'"
        }
    }
    if {![string is double -strict $resistance] || $resistance <= 0 || $resistance == $z0} {
        error "codes: the load must be a positive resistance other than $z0 ohm"
    }
    set gamma [expr {($resistance - $z0)/($resistance + $z0)}]
    lassign $matched ar ai
    lassign $loaded lr li
    set br [expr {($lr - $ar)/$gamma}]
    set bi [expr {($li - $ai)/$gamma}]
    if {$br*$br + $bi*$bi < 1e-30} {
        error "codes: the load does not change the wave, so the board has no path through REFL"
    }
    return [list $ar $ai $br $bi]
}

# Reflection at REFL that nulls the wave toward RFIN of a board as simulated
proc codes::board_target {matched loaded resistance {z0 50.0}} {
    lassign [codes::board_line $matched $loaded $resistance $z0] ar ai br bi
    set size [expr {$br*$br + $bi*$bi}]
    return [list [expr {-($ar*$br + $ai*$bi)/$size}] [expr {-($ai*$br - $ar*$bi)/$size}]]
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

# Codes, not rounded, that a local linear fit of the table puts on the target
#
# The fit is Gamma = g0 + a (ci - mean ci) + b (cq - mean cq) with complex g0, a and b, by least
# squares over the table's entries, and the answer is kept inside the code range.
proc codes::solve {table target} {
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
    return [list [expr {min(127.0, max(0.0, $mean_i + $di))}] [expr {min(127.0, max(0.0, $mean_q + $dq))}]]
}

# The up to four codes at the corners of the code cell that holds a point
#
# The code nearest a target in Gamma lies at one of these corners unless the map is strongly
# skewed, which is why the refinement measures the whole cell.
proc codes::cell {ci cq} {
    foreach value [list $ci $cq] {
        if {![string is double -strict $value] || $value < 0 || $value > 127} {
            error "codes: '$value' is not a code from 0 to 127"
        }
    }
    set found {}
    foreach i [lsort -unique -integer [list [expr {int(floor($ci))}] [expr {int(ceil($ci))}]]] {
        foreach q [lsort -unique -integer [list [expr {int(floor($cq))}] [expr {int(ceil($cq))}]]] {
            lappend found [list $i $q]
        }
    }
    return $found
}

# Codes a step away from a code along each axis, inside the code range
#
# A pattern search walks from the nearest measured code with these neighbours, halving the
# step when none of them lies nearer the target, because the local fit stalls where the map
# bends at the edge of a dead zone.
proc codes::pattern {ci cq step} {
    foreach value [list $ci $cq] {
        if {![string is integer -strict $value] || $value < 0 || $value > 127} {
            error "codes: '$value' is not a code from 0 to 127"
        }
    }
    if {![string is integer -strict $step] || $step < 1} {
        error "codes: '$step' is not a step of one code or more"
    }
    set found {}
    foreach {di dq} [list $step 0 -$step 0 0 $step 0 -$step] {
        set i [expr {min(127, max(0, $ci + $di))}]
        set q [expr {min(127, max(0, $cq + $dq))}]
        if {$i == $ci && $q == $cq} continue
        lappend found [list $i $q]
    }
    return [lsort -unique $found]
}
