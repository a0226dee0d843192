# Reflector linearity post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools figures.tcl]

namespace eval linearity {
    variable frequency 24.125e9
    variable fit_from 0.9e-9
}

# Parse the run list: code index, power index, I code, Q code
proc linearity::runs {text} {
    set runs {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "run list line $number has [llength $fields] fields, expected 4"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "run list line $number has a bad number '$field'"
            }
        }
        lappend runs [lmap field $fields {expr {int($field)}}]
    }
    if {[llength $runs] != 10} {
        error "[llength $runs] runs, expected 10"
    }
    return $runs
}

# Shift of each code from its low-power to its high-power reflection, and the worst of them
#
# gammas maps "k,p" to {re im}; codes maps k to "(ci,cq)". Returns a dict with the rows
# {k code db deg} in index order and the worst magnitude and phase shifts.
proc linearity::shifts {gammas codes} {
    set rows {}
    set changes_db {}
    set changes_deg {}
    foreach k [lsort -integer [dict keys $codes]] {
        if {![dict exists $gammas $k,0] || ![dict exists $gammas $k,1]} {
            error "code $k lacks a run"
        }
        lassign [figures::shift [dict get $gammas $k,0] [dict get $gammas $k,1]] db turn
        lappend rows [list $k [dict get $codes $k] $db $turn]
        lappend changes_db $db
        lappend changes_deg $turn
    }
    return [dict create rows $rows \
        worst_db [figures::largest_abs $changes_db] worst_deg [figures::largest_abs $changes_deg]]
}

# Figure name of a code, (64,64) becomes 64_64
proc linearity::label {code} {
    return [string map {( {} ) {} , _} $code]
}

proc linearity::main {folder} {
    variable frequency
    variable fit_from

    # Read the runs that the deck wrote
    set index [file join $folder linearity_codes.txt]
    if {![file readable $index]} {
        error "no run list in $folder"
    }
    set channel [open $index r]
    set runs [linearity::runs [read $channel]]
    close $channel

    # Fit the reflection of every run
    set gammas [dict create]
    set codes [dict create]
    foreach run $runs {
        lassign $run k p ci cq
        set waves [phasor::read [file join $folder linearity$k$p]]
        set times [phasor::column $waves time]
        set v [phasor::fit $times [phasor::column $waves v(refl)] $frequency $fit_from]
        set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency $fit_from]
        dict set gammas $k,$p [phasor::gamma $v $i 50.0]
        dict set codes $k "($ci,$cq)"
    }

    # Report each code, then the worst
    set result [linearity::shifts $gammas $codes]
    foreach row [dict get $result rows] {
        lassign $row k code db turn
        set g0 [dict get $gammas $k,0]
        set g1 [dict get $gammas $k,1]
        puts stderr [format "linearity: %-10s |gamma| %.4f to %.4f, %+.3f dB, %+.2f deg" \
            $code [phasor::magnitude $g0] [phasor::magnitude $g1] $db $turn]
        puts [format "shift_db_%s = %.4f" [linearity::label $code] $db]
        puts [format "shift_deg_%s = %.3f" [linearity::label $code] $turn]
    }
    puts [format "shift_db = %.4f" [dict get $result worst_db]]
    puts [format "shift_deg = %.3f" [dict get $result worst_deg]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "linearity: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {linearity::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
