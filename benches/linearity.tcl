# Reflector linearity post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools figures.tcl]

set frequency 24.125e9
set fit_from 0.9e-9

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "linearity: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Read the runs that the deck wrote
set index [file join $folder linearity_codes.txt]
if {![file readable $index]} {
    puts stderr "linearity: no run list in $folder"
    exit 1
}
set channel [open $index r]
set runs [split [string trim [read $channel]] \n]
close $channel
if {[llength $runs] != 10} {
    puts stderr "linearity: [llength $runs] runs, expected 10"
    exit 1
}

# Fit the reflection of every run
if {[catch {
    foreach run $runs {
        lassign $run k p ci cq
        set k [expr {int($k)}]
        set p [expr {int($p)}]
        set waves [phasor::read [file join $folder linearity$k$p]]
        set times [phasor::column $waves time]
        set v [phasor::fit $times [phasor::column $waves v(refl)] $frequency $fit_from]
        set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency $fit_from]
        set gamma($k,$p) [phasor::gamma $v $i 50.0]
        set codes($k) [format "(%d,%d)" [expr {int($ci)}] [expr {int($cq)}]]
    }
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

# Largest change from -20 to 0 dBm over the five codes
set changes_db {}
set changes_deg {}
foreach k {0 1 2 3 4} {
    if {![info exists gamma($k,0)] || ![info exists gamma($k,1)]} {
        puts stderr "linearity: code $k lacks a run"
        exit 1
    }
    lassign [figures::shift $gamma($k,0) $gamma($k,1)] db turn
    puts stderr [format "linearity: %-10s |gamma| %.4f to %.4f, %+.3f dB, %+.2f deg" \
        $codes($k) [phasor::magnitude $gamma($k,0)] [phasor::magnitude $gamma($k,1)] $db $turn]
    lappend changes_db $db
    lappend changes_deg $turn
}

puts [format "shift_db = %.4f" [figures::largest_abs $changes_db]]
puts [format "shift_deg = %.3f" [figures::largest_abs $changes_deg]]
