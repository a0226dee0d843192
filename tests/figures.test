# Figure tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools figures.tcl]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

test one-db-interpolated {a gain falling 0.5 dB at -22 and 1.5 dB at -20 dBm crosses at -21} -body {
    figures::one_db_point {-40 -24 -22 -20} {27.0 26.9 26.5 25.5}
} -match near -result {{-21.0 1e-9}}

test one-db-factor-of-two {a 2 dB fall is not taken for a 1 dB one} -body {
    figures::one_db_point {-40 -20} {27.0 25.0}
} -match near -result {{-30.0 1e-9}}

test one-db-never {a gain that never falls 1 dB gives no point} -body {
    figures::one_db_point {-40 -24 -18} {27.0 26.8 26.2}
} -result {}

test one-db-falling-powers {powers out of order are refused} -body {
    figures::one_db_point {-20 -40} {27.0 25.0}
} -returnCodes error -match glob -result {*must rise*}

test one-db-short {a single power is refused} -body {
    figures::one_db_point {-20} {27.0}
} -returnCodes error -match glob -result {*at least two powers*}

test shift-known {0.3 to 0.3 at +10 degrees is 0 dB and +10 degrees} -body {
    set turned [list [expr {0.3*cos(10*acos(-1)/180)}] [expr {0.3*sin(10*acos(-1)/180)}]]
    figures::shift {0.3 0.0} $turned
} -match near -result {{0.0 1e-9} {10.0 1e-9}}

test shift-sign {a reflection turning back gives a negative angle and a smaller one a negative dB} -body {
    set turned [list [expr {0.15*cos(-5*acos(-1)/180)}] [expr {0.15*sin(-5*acos(-1)/180)}]]
    figures::shift {0.3 0.0} $turned
} -match near -result {{-6.0206 1e-4} {-5.0 1e-9}}

test shift-across-180 {a turn across the negative real axis stays small} -body {
    figures::shift {-0.2 0.01} {-0.2 -0.01}
} -match near -result {{0.0 1e-9} {5.7248 1e-3}}

test shift-zero {a zero reflection is refused} -body {
    figures::shift {0.0 0.0} {0.1 0.0}
} -returnCodes error -match glob -result {*no phase*}

test largest-both-orders {the largest magnitude wins wherever it stands} -body {
    list [figures::largest_abs {0.2 -0.7 0.5}] [figures::largest_abs {0.5 -0.7 0.2}] [figures::largest_abs {-0.7 0.5 0.2}]
} -result {0.7 0.7 0.7}

test largest-empty {an empty list is refused} -body {
    figures::largest_abs {}
} -returnCodes error -match glob -result {*no values*}

test wrap-values {angles wrap into -180 to 180} -body {
    list [figures::wrap 190.0] [figures::wrap -190.0] [figures::wrap 45.0]
} -match near -result {{-170.0 1e-9} {170.0 1e-9} {45.0 1e-9}}

cleanupTests
