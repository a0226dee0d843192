# Reflector reach post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]

namespace eval reach {
    variable inside 0.28
}

# Parse the walk: index, I code, Q code, kind (0 edge, 1 I line, 2 Q line), Gamma re and im
proc reach::walk {text} {
    set walk {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "walk line $number has [llength $fields] fields, expected 6"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "walk line $number has a bad number '$field'"
            }
        }
        lassign $fields n ci cq kind re im
        lappend walk [list [expr {int($n)}] [expr {int($ci)}] [expr {int($cq)}] [expr {int($kind)}] \
            [expr {double($re)}] [expr {double($im)}]]
    }
    if {[llength $walk] == 0} {
        error "the walk is empty"
    }
    return $walk
}

# Radius, largest step and centre from rows {ci cq kind re im}
proc reach::figures {table} {
    variable inside
    set edge {}
    foreach row $table {
        lassign $row ci cq kind re im
        if {$kind == 0} {
            lappend edge [list $re $im]
            set corner($ci,$cq) 1
        }
        if {$ci == 64 && $cq == 64} {
            set centre [expr {hypot($re, $im)}]
        }
    }
    foreach {ci cq} {0 0 127 0 127 127 0 127} {
        if {![info exists corner($ci,$cq)]} {
            error "corner ($ci,$cq) is missing from the walk"
        }
    }
    if {![info exists centre]} {
        error "code (64,64) was not simulated"
    }
    set radius [phasor::radius $edge]

    # Steps between neighbouring codes of one line, counted where either end lies inside the circle
    set step_max 0.0
    set steps 0
    foreach kind {1 2} {
        set line {}
        foreach row $table {
            if {[lindex $row 2] == $kind} {
                lappend line $row
            }
        }
        if {[llength $line] != 128} {
            error "line $kind holds [llength $line] codes, expected 128"
        }
        set line [lsort -integer -index [expr {$kind - 1}] $line]
        foreach a [lrange $line 0 end-1] b [lrange $line 1 end] {
            lassign $a ci0 cq0 - re0 im0
            lassign $b ci1 cq1 - re1 im1
            if {abs($ci1 - $ci0) + abs($cq1 - $cq0) != 1} {
                error "line $kind skips from ($ci0,$cq0) to ($ci1,$cq1)"
            }
            if {min(hypot($re0, $im0), hypot($re1, $im1)) <= $inside} {
                set step_max [expr {max($step_max, hypot($re1 - $re0, $im1 - $im0))}]
                incr steps
            }
        }
    }
    if {$steps == 0} {
        error "no code step lies inside |gamma| <= $inside"
    }
    return [dict create radius $radius step_max $step_max centre $centre steps $steps]
}

proc reach::main {folder} {
    variable inside

    # Read the walk that the deck wrote
    set path [file join $folder reach_codes.txt]
    if {![file readable $path]} {
        error "no walk in $folder"
    }
    set channel [open $path r]
    set walk [reach::walk [read $channel]]
    close $channel
    puts stderr "reach: [llength $walk] codes read"

    # Keep the table beside the run
    set table [lmap entry $walk {lrange $entry 1 end}]
    set channel [open [file join $folder reach_gamma.txt] w]
    foreach row $table {
        puts $channel [format "%d %d %d %.6f %.6f" {*}$row]
    }
    close $channel

    set figures [reach::figures $table]
    puts stderr "reach: [dict get $figures steps] steps inside |gamma| <= $inside"
    puts [format "radius = %.5f" [dict get $figures radius]]
    puts [format "step_max = %.5f" [dict get $figures step_max]]
    puts [format "centre_gamma = %.5f" [dict get $figures centre]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "reach: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {reach::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "reach: $message"
        exit 1
    }
}
