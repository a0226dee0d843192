# Code search tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools codes.tcl]

# Synthetic separable map, 0.004 a code on each axis, I along -re and Q along -im
proc synthetic_line {axis stride} {
    set line {}
    for {set c 0} {$c <= 127} {incr c $stride} {
        lappend line [synthetic_point $axis $c]
    }
    if {[lindex $line end 0] != 127} {
        lappend line [synthetic_point $axis 127]
    }
    return $line
}

proc synthetic_point {axis c} {
    set offset [expr {-0.004*($c - 64)}]
    if {$axis eq "i"} {
        return [list $c [expr {0.15 + $offset}] 0.0]
    }
    return [list $c 0.15 $offset]
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

test target-bench-board {at 0 deg the antenna term lies along -I, beside the coupler's 0.0214} -body {
    codes::target 0 0.684 0.01 0.251189
} -match near -result {{-0.229815 1e-6} {0.0 1e-12}}

test target-quarter-turn {at 90 deg the antenna term moves to -Q} -body {
    codes::target 90 0.684 0.01 0.251189
} -match near -result {{0.021374 1e-6} {-0.251189 1e-6}}

test target-garbled {a phase that is not a number is refused} -body {
    codes::target 90deg 0.684 0.01 0.251189
} -returnCodes error -match glob -result {*phase must be a number*}

test farthest-first-circuit {a centre code at (0.20, 0.15) puts the farthest target at 40.0 deg} -body {
    set phase [codes::farthest_phase {0.20 0.15} 0.684 0.01]
    set target [codes::target $phase 0.684 0.01 0.251189]
    list $phase [codes::distance $target {0.20 0.15}]
} -match near -result {{40.02 0.01} {0.48444 1e-4}}

test farthest-beats-neighbours {no phase a degree either side lies farther} -body {
    set centre {-0.07 0.05}
    set phase [codes::farthest_phase $centre 0.684 0.01]
    set best [codes::distance [codes::target $phase 0.684 0.01 0.251189] $centre]
    set nearer 1
    foreach step {-1 1} {
        set other [codes::distance [codes::target [expr {$phase + $step}] 0.684 0.01 0.251189] $centre]
        if {$other >= $best} {
            set nearer 0
        }
    }
    set nearer
} -result 1

test farthest-sign {a centre below the I axis mirrors the phase, and swapping the parts moves it} -body {
    list [codes::farthest_phase {0.20 -0.15} 0.684 0.01] [codes::farthest_phase {0.15 0.20} 0.684 0.01]
} -match near -result {{319.98 0.01} {57.25 0.01}}

test farthest-garbled {a reflection given as one number is refused} -body {
    codes::farthest_phase 0.2 0.684 0.01
} -returnCodes error -match glob -result {*pair*}

test farthest-centre {a reflection at the centre of the targets has no farthest phase} -body {
    codes::farthest_phase [list [expr {0.01/(0.684*0.684)}] 0.0] 0.684 0.01
} -returnCodes error -match glob -result {*every phase*}

# Wave toward RFIN of a linear board, alpha + beta Gamma, for a resistor at REFL
proc board_wave {alpha beta resistance} {
    lassign $alpha ar ai
    lassign $beta br bi
    set gamma [expr {($resistance - 50.0)/($resistance + 50.0)}]
    return [list [expr {$ar + $br*$gamma}] [expr {$ai + $bi*$gamma}]]
}

test board-target-known {a board with alpha = 0.02 - 0.05j and beta = 0.1 + 0.2j nulls at 0.16 + 0.18j} -body {
    set alpha {0.02 -0.05}
    set beta {0.1 0.2}
    codes::board_target [board_wave $alpha $beta 50] [board_wave $alpha $beta 25] 25
} -match near -result {{0.16 1e-12} {0.18 1e-12}}

test board-target-order {swapping the matched and loaded runs moves the target} -body {
    set alpha {0.02 -0.05}
    set beta {0.1 0.2}
    codes::board_target [board_wave $alpha $beta 25] [board_wave $alpha $beta 50] 25
} -match near -result {{-0.4933333 1e-6} {-0.18 1e-6}}

test board-target-no-path {a load that changes nothing is refused} -body {
    codes::board_target {0.02 -0.05} {0.02 -0.05} 25
} -returnCodes error -match glob -result {*no path through REFL*}

test board-target-garbled {a wave given as one number, or a 50 ohm load, is refused} -body {
    list [catch {codes::board_target 0.02 {0.02 -0.05} 25} one] [catch {codes::board_target {0 1} {1 0} 50} two]
} -result {1 1}

test fill-interpolates {a line measured every 8th code is filled linearly} -body {
    set filled [codes::fill {{0 0.0 0.0} {8 0.8 -0.4} {127 1.0 1.0}}]
    list [llength $filled] [lindex $filled 4] [lindex $filled 127]
} -result {128 {0.4 -0.2} {1.0 1.0}}

test fill-needs-ends {a line that stops short of code 127 is refused} -body {
    codes::fill {{0 0.0 0.0} {100 1.0 0.0}}
} -returnCodes error -match glob -result {*from code 0 to code 127*}

test estimate-known-codes {a target on the map gives its own codes} -body {
    # target at ci = 30, cq = 100
    set target [list [expr {0.15 - 0.004*(30 - 64)}] [expr {-0.004*(100 - 64)}]]
    codes::estimate [synthetic_line i 4] [synthetic_line q 4] {0.15 0.0} $target
} -result {30 100}

test estimate-swapped-axes {swapping the two lines moves the answer, so an axis mix-up shows} -body {
    set target [list [expr {0.15 - 0.004*(30 - 64)}] [expr {-0.004*(100 - 64)}]]
    codes::estimate [synthetic_line q 4] [synthetic_line i 4] {0.15 0.0} $target
} -result {100 30}

test estimate-saturates {a target past the code range ends at the last code} -body {
    codes::estimate [synthetic_line i 4] [synthetic_line q 4] {0.15 0.0} {-1.0 0.0}
} -result {127 64}

test nearest-both-orders {the nearer entry wins wherever it stands in the table} -body {
    set near {10 20 0.101 0.0}
    set far {11 20 0.110 0.0}
    list [codes::nearest [list $near $far] {0.1 0.0}] [codes::nearest [list $far $near] {0.1 0.0}]
} -result {{10 20 0.101 0.0} {10 20 0.101 0.0}}

test nearest-empty {an empty table is refused} -body {
    codes::nearest {} {0 0}
} -returnCodes error -match glob -result {*empty table*}

# The 3 by 3 codes around a centre
proc grid {ci cq} {
    set found {}
    foreach di {-1 0 1} {
        foreach dq {-1 0 1} {
            lappend found [list [expr {$ci + $di}] [expr {$cq + $dq}]]
        }
    }
    return $found
}

# Skewed map in which each code moves both parts, so a separable guess misses
proc skewed {ci cq} {
    return [list $ci $cq [expr {0.1 + 0.004*$ci - 0.0015*$cq}] [expr {-0.2 + 0.001*$ci + 0.0045*$cq}]]
}

test solve-skewed {one fit of a 3 by 3 neighbourhood lands on the codes of a skewed map} -body {
    set table [lmap codes [grid 40 40] {skewed {*}$codes}]
    set target [lrange [skewed 71 23] 2 3]
    codes::solve $table $target
} -match near -result {{71.0 1e-9} {23.0 1e-9}}

test solve-order {the answer does not depend on the order of the table} -body {
    set table [lmap codes [grid 40 40] {skewed {*}$codes}]
    set target [lrange [skewed 71 23] 2 3]
    concat [codes::solve $table $target] [codes::solve [lreverse $table] $target]
} -match near -result {{71.0 1e-9} {23.0 1e-9} {71.0 1e-9} {23.0 1e-9}}

test solve-clips {a target past the map is clipped to the code range} -body {
    set table [lmap codes [grid 120 5] {skewed {*}$codes}]
    codes::solve $table [lrange [skewed 150 -10] 2 3]
} -result {127.0 0.0}

test solve-one-axis {codes along one axis only are refused} -body {
    set table [lmap c {10 11 12} {skewed $c 40}]
    codes::solve $table {0.0 0.0}
} -returnCodes error -match glob -result {*do not span both axes*}
test solve-between-codes {the fit finds a target that lies between codes, not just its rounding} -body {
    set table [lmap codes [grid 40 40] {skewed {*}$codes}]
    set target [list [expr {0.1 + 0.004*71.3 - 0.0015*23.6}] [expr {-0.2 + 0.001*71.3 + 0.0045*23.6}]]
    codes::solve $table $target
} -match near -result {{71.3 1e-9} {23.6 1e-9}}

test solve-swapped-sign {a map whose Q axis runs the other way puts the answer elsewhere} -body {
    set table [lmap codes [grid 40 40] {
        lassign [skewed {*}$codes] ci cq re im
        list $ci $cq $re [expr {-0.4 - $im}]
    }]
    set target [list [expr {0.1 + 0.004*71.3 - 0.0015*23.6}] [expr {-0.2 + 0.001*71.3 + 0.0045*23.6}]]
    set answer [codes::solve $table $target]
    expr {abs([lindex $answer 0] - 71.3) > 1 || abs([lindex $answer 1] - 23.6) > 1}
} -result 1

test cell-corners {a point between codes gives the four corners of its cell} -body {
    codes::cell 12.4 50.7
} -result {{12 50} {12 51} {13 50} {13 51}}

test cell-on-code {a point on a code gives that code alone, and an edge of the range gives two} -body {
    list [codes::cell 12.0 50.0] [codes::cell 127.0 0.5]
} -result {{{12 50}} {{127 0} {127 1}}}

test cell-garbled {a point outside the code range or not a number is refused} -body {
    list [catch {codes::cell 128.5 3} one] [catch {codes::cell x 3} two]
} -result {1 1}

test pattern-inside {a code inside the range gets its four neighbours a step away} -body {
    codes::pattern 40 90 8
} -result {{32 90} {40 82} {40 98} {48 90}}

test pattern-edge {a step past the range is clipped, and a neighbour that falls on the code is dropped} -body {
    list [codes::pattern 0 3 4] [codes::pattern 127 127 1]
} -result {{{0 0} {0 7} {4 3}} {{126 127} {127 126}}}

test pattern-garbled {a code out of range, a fractional code or a step below one is refused} -body {
    list [catch {codes::pattern 128 3 1}] [catch {codes::pattern 12.5 3 1}] [catch {codes::pattern 12 3 0}]
} -result {1 1 1}

test pattern-walk {a walk by halving steps reaches the code nearest a target past a dead zone} -body {
    # Map with no change of Gamma below code 20 on the Q axis, where the local fit stalls
    proc map {ci cq} {
        set q [expr {max(0, $cq - 20)}]
        list [expr {-0.3 + 0.0047*$ci}] [expr {-0.28 + 0.0060*$q}]
    }
    set target [map 106 23]
    set current {106 6}
    set step 16
    for {set round 0} {$round < 20 && $step >= 1} {incr round} {
        set best $current
        set best_distance [codes::distance [map {*}$current] $target]
        foreach codes [codes::pattern {*}$current $step] {
            set distance [codes::distance [map {*}$codes] $target]
            if {$distance < $best_distance} {
                set best $codes
                set best_distance $distance
            }
        }
        if {$best eq $current} {
            set step [expr {$step/2}]
        }
        set current $best
    }
    set current
} -result {106 23}

cleanupTests
