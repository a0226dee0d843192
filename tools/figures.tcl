# Figures from fitted phasors

namespace eval figures {}

# Wrap an angle into -180 to 180 degrees
proc figures::wrap {degrees} {
    return [expr {$degrees - 360.0*round($degrees/360.0)}]
}

# Input power where the gain has fallen 1 dB below its value at the first power
#
# powers must rise. Returns an empty string when the gain never falls by 1 dB.
proc figures::one_db_point {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        error "figures: need at least two powers, each with a gain"
    }
    foreach a [lrange $powers 0 end-1] b [lrange $powers 1 end] {
        if {$b <= $a} {
            error "figures: powers must rise ($a then $b)"
        }
    }
    set small [lindex $gains 0]
    set previous_power [lindex $powers 0]
    set previous_drop 0.0
    foreach power [lrange $powers 1 end] gain [lrange $gains 1 end] {
        set drop [expr {$small - $gain}]
        if {$drop >= 1.0} {
            return [expr {$previous_power + ($power - $previous_power)*(1.0 - $previous_drop)/($drop - $previous_drop)}]
        }
        set previous_power $power
        set previous_drop $drop
    }
    return {}
}

# Change of a reflection from g0 to g1, in dB of magnitude and degrees of phase
proc figures::shift {g0 g1} {
    lassign $g0 re0 im0
    lassign $g1 re1 im1
    set m0 [expr {hypot($re0, $im0)}]
    set m1 [expr {hypot($re1, $im1)}]
    if {$m0 == 0.0 || $m1 == 0.0} {
        error "figures: a zero reflection has no phase"
    }
    set db [expr {20.0*log10($m1/$m0)}]
    set degrees [expr {atan2($re0*$im1 - $im0*$re1, $re0*$re1 + $im0*$im1)*180.0/acos(-1.0)}]
    return [list $db $degrees]
}

# Largest magnitude in a list
proc figures::largest_abs {values} {
    if {[llength $values] == 0} {
        error "figures: no values"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}
