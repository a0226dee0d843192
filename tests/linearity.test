# Linearity post-processing tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches linearity.tcl]

# Five codes whose high-power reflection is the low one scaled by the given factors and turned by the given degrees
proc five_codes {scales turns} {
    set gammas [dict create]
    set codes [dict create]
    set k 0
    foreach code {(0,0) (127,0) (0,127) (127,127) (64,64)} scale $scales turn $turns {
        set angle [expr {$turn*acos(-1.0)/180.0}]
        dict set gammas $k,0 [list 0.3 0.1]
        dict set gammas $k,1 [list [expr {$scale*(0.3*cos($angle) - 0.1*sin($angle))}] \
            [expr {$scale*(0.3*sin($angle) + 0.1*cos($angle))}]]
        dict set codes $k $code
        incr k
    }
    return [list $gammas $codes]
}

test runs-1 {a run list parses into integers} -body {
    linearity::runs [join [lrepeat 10 "4 1 64 64"] \n]
} -result [lrepeat 10 {4 1 64 64}]

test runs-2 {a garbled line fails} -body {
    linearity::runs "0 0 0 zero\n"
} -returnCodes error -match glob -result {*bad number*}

test runs-3 {a short list fails} -body {
    linearity::runs "0 0 0 0\n0 1 0 0\n"
} -returnCodes error -result {2 runs, expected 10}

test shifts-1 {a known scale and turn give their dB and degrees} -body {
    set result [linearity::shifts {*}[five_codes {1 1 1 1 0.9} {0 0 0 0 2}]]
    list [format %.3f [dict get $result worst_db]] [format %.2f [dict get $result worst_deg]]
} -result {0.915 2.00}

test shifts-2 {the worst is found whichever code holds it} -body {
    set a [linearity::shifts {*}[five_codes {0.95 1 1 1 1.01} {0 0 -3 0 1}]]
    set b [linearity::shifts {*}[five_codes {1.01 1 1 1 0.95} {1 0 0 0 -3}]]
    list [format %.3f [dict get $a worst_db]] [format %.2f [dict get $a worst_deg]] \
        [format %.3f [dict get $b worst_db]] [format %.2f [dict get $b worst_deg]]
} -result {0.446 3.00 0.446 3.00}

test shifts-3 {each code keeps its own figure} -body {
    set result [linearity::shifts {*}[five_codes {1 1 1 1 0.9} {0 0 0 0 2}]]
    lmap row [dict get $result rows] {format "%s %.3f" [lindex $row 1] [lindex $row 2]}
} -result {{(0,0) 0.000} {(127,0) 0.000} {(0,127) 0.000} {(127,127) 0.000} {(64,64) -0.915}}

test shifts-4 {a code without its high-power run fails} -body {
    lassign [five_codes {1 1 1 1 1} {0 0 0 0 0}] gammas codes
    linearity::shifts [dict remove $gammas 2,1] $codes
} -returnCodes error -result {code 2 lacks a run}

test label-1 {a code becomes a figure name} -body {
    linearity::label (127,64)
} -result {127_64}

cleanupTests
