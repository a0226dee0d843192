# Time-domain measurements on ngspice waveforms

namespace eval measure {}

# Linear value of a waveform at time t
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$count == 0} {
        error "measure: empty waveform"
    }
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
}

# Times where a waveform crosses a level, with the direction of each crossing
proc measure::crossings {times values level} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($previous_v < $level && $v >= $level) || ($previous_v >= $level && $v < $level)} {
            set fraction [expr {($level - $previous_v)/($v - $previous_v)}]
            set direction [expr {$v >= $level ? "rise" : "fall"}]
            lappend found [list [expr {$previous_t + $fraction*($t - $previous_t)}] $direction]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Whole clock cycles from a release time to the final rise of a held flag
#
# The flag must be high at the end of the record and must not fall after its final rise.
# Returns an empty string when it is low at the end.
proc measure::settle_cycles {times flag level release period} {
    if {$period <= 0} {
        error "measure: period must be positive"
    }
    if {[lindex $flag end] < $level} {
        return {}
    }
    set rise [lindex $times 0]
    foreach crossing [measure::crossings $times $flag $level] {
        lassign $crossing t direction
        if {$direction eq "rise"} {
            set rise $t
        }
    }
    if {$rise < $release} {
        error "measure: the flag rose before the release at [format %g $release] s"
    }
    return [expr {int(ceil(($rise - $release)/$period - 1e-9))}]
}

# Time after a step at t0 until a waveform stays within a fraction of the step of its value at t1
proc measure::settling {times values t0 t1 fraction} {
    if {$t1 <= $t0} {
        error "measure: the settling window is empty"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure: the settling window lies outside the record"
    }
    set start [measure::value_at $times $values $t0]
    set final [measure::value_at $times $values $t1]
    set band [expr {abs($final - $start)*$fraction}]
    if {$band == 0.0} {
        error "measure: no step between [format %g $t0] and [format %g $t1] s"
    }
    # Interpolate the last entry into the band
    set settled $t0
    set previous_t $t0
    set previous_error [expr {abs($start - $final)}]
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t > $t1} {
            break
        }
        set error [expr {abs($v - $final)}]
        if {$previous_error > $band && $error <= $band} {
            set settled [expr {$previous_t + ($t - $previous_t)*($previous_error - $band)/($previous_error - $error)}]
        } elseif {$error > $band} {
            set settled $t
        }
        set previous_t $t
        set previous_error $error
    }
    return [expr {$settled - $t0}]
}

# Values of a waveform at a list of instants
proc measure::samples {times values instants} {
    if {[llength $times] != [llength $values]} {
        error "measure: time and value lists differ in length"
    }
    return [lmap t $instants {measure::value_at $times $values $t}]
}

# Codes an axis travelled from its start: the net move to the last code and the whole path
#
# codes holds the code once a step, sampled while it is steady.
proc measure::travel {codes start} {
    if {[llength $codes] == 0} {
        error "measure: no codes to follow"
    }
    foreach code [concat [list $start] $codes] {
        if {![string is double -strict $code] || abs($code - round($code)) > 0.01} {
            error "measure: '$code' is not a code"
        }
    }
    set previous [expr {round($start)}]
    set path 0
    foreach code $codes {
        set code [expr {round($code)}]
        incr path [expr {abs($code - $previous)}]
        set previous $code
    }
    return [list [expr {$previous - round($start)}] $path]
}

# First line of an ngspice log that voids the run, or an empty string
#
# A singular matrix at an operating point counts only when no gmin or source stepping
# completed after it before an analysis was aborted, because ngspice then solves the point by
# stepping and says so. The search is not bounded to the next lines, because ngspice writes its
# stepping notes on stderr, which lands out of order among the model's debug lines.
proc measure::log_failure {text} {
    set lines [split $text \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {Error|error:|Timestep too small} $line]} {
            return $line
        }
        if {[string match "*singular matrix*" $line]} {
            set recovered 0
            foreach next [lrange $lines [expr {$index + 1}] end] {
                if {[regexp {aborted} $next]} {
                    break
                }
                if {[regexp {stepping completed} $next]} {
                    set recovered 1
                    break
                }
            }
            if {!$recovered} {
                return $line
            }
        }
    }
    return {}
}
