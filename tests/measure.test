# Time-domain measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Sample a function of time on a 10 ps grid
proc sampled {stop body} {
    set times {}
    set values {}
    for {set k 0} {$k*10e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k*10e-12}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

test settling-exponential {a 1 ns time constant settles to 1 % in 4.605 ns} -body {
    lassign [sampled 20e-9 {expr {$t < 2e-9 ? 0.0 : 0.5*(1 - exp(-($t - 2e-9)/1e-9))}}] times values
    measure::settling $times $values 2e-9 18e-9 0.01
} -match near -result {{4.605e-9 0.02e-9}}

test settling-falling-step {a falling step settles in the same time} -body {
    lassign [sampled 20e-9 {expr {$t < 2e-9 ? 0.3 : 0.3 - 0.5*(1 - exp(-($t - 2e-9)/1e-9))}}] times values
    measure::settling $times $values 2e-9 18e-9 0.01
} -match near -result {{4.605e-9 0.02e-9}}

test settling-ringing {a late excursion out of the band counts} -body {
    lassign [sampled 20e-9 {expr {$t < 1e-9 ? 0.0 : ($t > 6e-9 && $t < 7e-9 ? 0.9 : 1.0)}}] times values
    measure::settling $times $values 1e-9 15e-9 0.01
} -match near -result {{6e-9 0.011e-9}}

test settling-no-step {a flat waveform has no step to settle} -body {
    lassign [sampled 10e-9 {expr {0.2}}] times values
    measure::settling $times $values 1e-9 9e-9 0.01
} -returnCodes error -match glob -result {*no step*}

test settling-outside {a window past the record fails} -body {
    lassign [sampled 10e-9 {expr {$t}}] times values
    measure::settling $times $values 1e-9 12e-9 0.01
} -returnCodes error -match glob -result {*outside the record*}

test cycles-simple {a flag rising 215 ns after a release at 20 ns is 20 cycles of 10 ns} -body {
    lassign [sampled 400e-9 {expr {$t > 215e-9 ? 1.2 : 0.0}}] times values
    measure::settle_cycles $times $values 0.6 20e-9 10e-9
} -result 20

test cycles-relock {a flag that drops and rises again counts from its final rise} -body {
    lassign [sampled 400e-9 {expr {($t > 115e-9 && $t < 150e-9) || $t > 255e-9 ? 1.2 : 0.0}}] times values
    measure::settle_cycles $times $values 0.6 20e-9 10e-9
} -result 24

test cycles-order {an early rise and a late one give different counts in either order} -body {
    lassign [sampled 400e-9 {expr {$t > 95e-9 ? 1.2 : 0.0}}] times early
    lassign [sampled 400e-9 {expr {$t > 305e-9 ? 1.2 : 0.0}}] times late
    list [measure::settle_cycles $times $early 0.6 20e-9 10e-9] [measure::settle_cycles $times $late 0.6 20e-9 10e-9]
} -result {8 29}

test cycles-never {a flag low at the end gives no count} -body {
    lassign [sampled 400e-9 {expr {$t > 100e-9 && $t < 300e-9 ? 1.2 : 0.0}}] times values
    measure::settle_cycles $times $values 0.6 20e-9 10e-9
} -result {}

test cycles-before-release {a flag up before the release is refused} -body {
    lassign [sampled 400e-9 {expr {1.2}}] times values
    measure::settle_cycles $times $values 0.6 20e-9 10e-9
} -returnCodes error -match glob -result {*before the release*}

test crossings-directions {crossings report rise and fall} -body {
    lassign [sampled 100e-9 {expr {$t > 20e-9 && $t < 60e-9 ? 1.0 : 0.0}}] times values
    lmap c [measure::crossings $times $values 0.5] {lindex $c 1}
} -result {rise fall}

test samples-known {samples of a ramp are its value at each instant} -body {
    lassign [sampled 10e-9 {expr {$t*1e9}}] times values
    measure::samples $times $values {1e-9 2.5e-9 7.25e-9}
} -match near -result {{1.0 1e-9} {2.5 1e-9} {7.25 1e-9}}

test samples-unequal {lists of different length are refused} -body {
    measure::samples {0 1e-9 2e-9} {0 1} {1e-9}
} -returnCodes error -match glob -result {*differ in length*}

test travel-search {a search from 64 by 32, 26, 21 and 17 ends 10 up after 96 codes} -body {
    measure::travel {64 96 96 70 91 91 74 74} 64
} -result {10 96}

test travel-order {the same codes in another order travel a different path} -body {
    list [measure::travel {96 70 91 74} 64] [measure::travel {74 91 70 96} 64]
} -result {{10 96} {32 74}}

test travel-down {a search that goes down gives a negative net move} -body {
    measure::travel {32 58 41} 64
} -result {-23 75}

test travel-garbled {a code that is not a number, or no codes at all, is refused} -body {
    list [catch {measure::travel {64 x 70} 64} one] [catch {measure::travel {} 64} two] [catch {measure::travel {64 70.4} 64} three]
} -result {1 1 1}

test log-clean {a log with notes and no failure gives nothing} -body {
    measure::log_failure "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 600"
} -result {}

test log-recovered {a singular matrix that gmin stepping then solved does not void the run} -body {
    measure::log_failure "vdd#branch -0.00056\n\nWarning: singular matrix:  check node x.half5\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test log-recovered-late {a singular matrix solved by source stepping, noted among debug lines, does not void the run} -body {
    measure::log_failure "Warning: singular matrix:  check node x.a_5000_6494#\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n\nNo. of Data Rows : 372\nOSDI(debug) n.x39.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\nOSDI(debug) n.x40.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\nOSDI(debug) n.x41.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\nOSDI(debug) n.x42.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed"
} -result {}

test log-singular-aborted {a singular matrix whose analysis is aborted voids the run, whatever stepping follows later} -body {
    measure::log_failure "Warning: singular matrix:  check node x.half5\ntran simulation(s) aborted\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
} -result {Warning: singular matrix:  check node x.half5}

test log-singular {a singular matrix with no stepping after it voids the run} -body {
    measure::log_failure "Warning: singular matrix:  check node x.half5\n\ntran simulation(s) aborted\nNo. of Data Rows : 12"
} -result {Warning: singular matrix:  check node x.half5}

test log-errors {an error or a collapsed time step voids the run, whichever comes first} -body {
    list [measure::log_failure "ok\ndoAnalyses: TRAN:  Timestep too small; time = 3.1e-09\nError: later"] \
        [measure::log_failure "Error: unknown subckt: xc\nWarning: singular matrix:  check node n1"]
} -result {{doAnalyses: TRAN:  Timestep too small; time = 3.1e-09} {Error: unknown subckt: xc}}

cleanupTests
