# Reach post-processing tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches reach.tcl]

# Build a table of a uniform map: code c on an axis sits at -0.3 + c*step
proc uniform_table {step {swap 0}} {
    set table {}
    foreach {ci cq} {0 0 127 0 127 127 0 127} {
        lappend table [list $ci $cq 0 [expr {-0.3 + $ci*0.6/127}] [expr {-0.3 + $cq*0.6/127}]]
    }
    for {set c 0} {$c < 128} {incr c} {
        lappend table [list $c 64 1 [expr {-0.3 + $c*0.6/127 + ($c > 70 ? $step - 0.6/127 : 0)}] 0.02]
    }
    for {set c 0} {$c < 128} {incr c} {
        lappend table [list 64 $c 2 0.02 [expr {-0.3 + $c*0.6/127}]]
    }
    if {$swap} {
        set table [lreverse $table]
    }
    return $table
}

# Write a table as the deck writes its walk
proc write_walk {folder table} {
    set channel [open [file join $folder reach_codes.txt] w]
    set n 0
    foreach row $table {
        lassign $row ci cq kind re im
        puts $channel [format "%d %d %d %d %.6f %.6f" $n $ci $cq $kind $re $im]
        incr n
    }
    close $channel
}

test walk-1 {a walk parses into codes and reflections} -body {
    reach::walk "0 0 0 0 -0.3 -0.29\n1 16 0 0 -0.262205 -0.3\n"
} -result {{0 0 0 0 -0.3 -0.29} {1 16 0 0 -0.262205 -0.3}}

test walk-2 {a garbled line fails} -body {
    reach::walk "0 0 0 0 -0.3 -0.3\n1 sixteen 0 0 -0.26 -0.3\n"
} -returnCodes error -match glob -result {*bad number*}

test walk-3 {a line without its reflection fails} -body {
    reach::walk "0 0 0 0\n"
} -returnCodes error -match glob -result {*4 fields, expected 6}

test walk-4 {an empty walk fails} -body {
    reach::walk "\n"
} -returnCodes error -result {the walk is empty}

test figures-1 {a square of half side 0.3 has radius 0.3 and the step of its lines} -body {
    set f [reach::figures [uniform_table [expr {0.6/127}]]]
    list [format %.4f [dict get $f radius]] [format %.5f [dict get $f step_max]] [format %.4f [dict get $f centre]]
} -result {0.3000 0.00472 0.0201}

test figures-2 {one larger step is found in either order of the table} -body {
    set a [dict get [reach::figures [uniform_table 0.009]] step_max]
    set b [dict get [reach::figures [uniform_table 0.009 1]] step_max]
    list [format %.4f $a] [format %.4f $b]
} -result {0.0090 0.0090}

test figures-3 {a missing corner fails} -body {
    reach::figures [lrange [uniform_table 0.005] 1 end]
} -returnCodes error -match glob -result {corner (0,0) is missing*}

test figures-4 {a line with a missing code fails} -body {
    set table [uniform_table 0.005]
    reach::figures [lreplace $table 40 40]
} -returnCodes error -match glob -result {line 1 holds 127 codes*}

test main-1 {a missing walk fails} -body {
    set folder [makeDirectory reach-empty]
    reach::main $folder
} -returnCodes error -match glob -result {no walk*}

test main-2 {a whole walk gives the three figures and keeps its table} -body {
    set folder [makeDirectory reach-whole]
    write_walk $folder [uniform_table 0.009]
    reach::main $folder
    set channel [open [file join $folder reach_gamma.txt] r]
    set rows [llength [split [string trim [read $channel]] \n]]
    close $channel
    set rows
} -result 260 -output "radius = 0.30000\nstep_max = 0.00900\ncentre_gamma = 0.02014\n"

test main-3 {a walk cut short fails} -body {
    set folder [makeDirectory reach-short]
    write_walk $folder [lrange [uniform_table 0.005] 0 end-1]
    reach::main $folder
} -returnCodes error -match glob -result {line 2 holds 127 codes*}

cleanupTests
