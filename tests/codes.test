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

test neighbourhood-corner {the neighbourhood of a corner code is clipped} -body {
    codes::neighbourhood 0 127
} -result {{0 126} {0 127} {1 126} {1 127}}



# Skewed map in which each code moves both parts, so a separable guess misses
proc skewed {ci cq} {
    return [list $ci $cq [expr {0.1 + 0.004*$ci - 0.0015*$cq}] [expr {-0.2 + 0.001*$ci + 0.0045*$cq}]]
}

test newton-skewed {one fit of a 3 by 3 neighbourhood lands on the codes of a skewed map} -body {
    set table [lmap codes [codes::neighbourhood 40 40] {skewed {*}$codes}]
    set target [lrange [skewed 71 23] 2 3]
    codes::newton $table $target
} -result {71 23}

test newton-order {the answer does not depend on the order of the table} -body {
    set table [lmap codes [codes::neighbourhood 40 40] {skewed {*}$codes}]
    set target [lrange [skewed 71 23] 2 3]
    list [codes::newton $table $target] [codes::newton [lreverse $table] $target]
} -result {{71 23} {71 23}}

test newton-clips {a target past the map is clipped to the code range} -body {
    set table [lmap codes [codes::neighbourhood 120 5] {skewed {*}$codes}]
    codes::newton $table [lrange [skewed 150 -10] 2 3]
} -result {127 0}

test newton-one-axis {codes along one axis only are refused} -body {
    set table [lmap c {10 11 12} {skewed $c 40}]
    codes::newton $table {0.0 0.0}
} -returnCodes error -match glob -result {*do not span both axes*}
cleanupTests
