# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tcl_only [expr {"-tcl-only" in $argv}]

# Known misses: suite, test name and reason, separated by " | "
proc known_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq {} || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [lmap field [split [string map [list " | " \x1f] $line] \x1f] {string trim $field}]
        if {[llength $fields] != 3} {
            error "tests: bad line in [file tail $path]: $line"
        }
        dict set misses [lindex $fields 0]/[lindex $fields 1] [lindex $fields 2]
    }
    close $channel
    return $misses
}

# Run one tcltest file in its own interpreter
proc run_tcltest {path} {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total passed skipped failed]} {
        error "tests: [file tail $path] printed no summary"
    }
    if {$skipped != 0} {
        error "tests: [file tail $path] skipped $skipped tests"
    }
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failures [lmap {- name} $names {set name}]
    return [list $passed $failures]
}

# Run the calcore testbench image
proc run_testbench {image} {
    if {![file exists $image]} {
        error "tests: $image is missing (make build/rtl/calcore_tb.vvp)"
    }
    catch {exec vvp -n $image 2>@1} output

    # Indent the testbench's own lines, so that only the sum below reads as the closing line
    foreach line [split $output \n] {
        puts "  $line"
    }
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output - passed failed]} {
        error "tests: the calcore testbench printed no summary"
    }
    set failures [lmap {- name} [regexp -all -inline -line {^\s*FAIL (.+)$} $output] {string trim $name}]
    if {[llength $failures] != $failed} {
        error "tests: the calcore testbench counted $failed failures but named [llength $failures]"
    }
    return [list $passed $failures]
}

if {[catch {
    set misses [known_misses [file join $here known_misses]]
    set results {}
    foreach path [lsort [glob -directory $here *.test]] {
        puts "tests: [file tail $path]"
        lappend results [file rootname [file tail $path]] [run_tcltest $path]
    }
    if {!$tcl_only} {
        puts "tests: calcore testbench"
        lappend results calcore_tb [run_testbench [file join $root build rtl calcore_tb.vvp]]
    }
} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

# Sum, with listed misses apart
set passed 0
set failed 0
set listed 0
set seen {}
foreach {suite result} $results {
    lassign $result count failures
    incr passed $count
    foreach name $failures {
        if {[dict exists $misses $suite/$name]} {
            puts "tests: known miss $suite/$name ([dict get $misses $suite/$name])"
            incr listed
            lappend seen $suite/$name
        } else {
            puts "tests: FAILED $suite/$name"
            incr failed
        }
    }
}
foreach key [dict keys $misses] {
    set suite [lindex [split $key /] 0]
    if {$key ni $seen && [dict exists $results $suite]} {
        puts "tests: listed miss $key now passes; take it off tests/known_misses"
        incr failed
    }
}
if {$listed > 0} {
    puts "tests: $listed known misses, listed in tests/known_misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
