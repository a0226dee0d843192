# Reflector reach post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]

set frequency 24.125e9
set fit_from 0.45e-9
set inside 0.28

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "reach: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Read the code walk that the deck wrote
set index [file join $folder reach_codes.txt]
if {![file readable $index]} {
    puts stderr "reach: no code list in $folder"
    exit 1
}
set channel [open $index r]
set walk {}
foreach line [split [string trim [read $channel]] \n] {
    lassign $line n ci cq
    lappend walk [list [expr {int($n)}] [expr {int($ci)}] [expr {int($cq)}]]
}
close $channel
puts stderr "reach: fitting [llength $walk] codes"

# Fit the reflection at every code
set edge {}
set table {}
if {[catch {
    foreach entry $walk {
        lassign $entry n ci cq
        set waves [phasor::read [file join $folder reach_$n]]
        set times [phasor::column $waves time]
        set v [phasor::fit $times [phasor::column $waves v(refl)] $frequency $fit_from]
        set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency $fit_from]
        set gamma [phasor::gamma $v $i 50.0]
        lappend table [list $ci $cq {*}$gamma]
        if {$n < 508} {
            lappend edge $gamma
        }
    }
} message]} {
    puts stderr "reach: $message"
    exit 1
}

# Keep the table beside the run
set channel [open [file join $folder reach_gamma.txt] w]
foreach row $table {
    puts $channel [format "%d %d %.6f %.6f" {*}$row]
}
close $channel

# Reach over the edge polygon, which must hold the four corners
foreach corner {{0 0} {127 0} {127 127} {0 127}} {
    if {[lsearch -exact [lmap row $table {lrange $row 0 1}] $corner] < 0} {
        puts stderr "reach: corner ($corner) is missing from the walk"
        exit 1
    }
}
if {[catch {phasor::radius $edge} radius]} {
    puts stderr "reach: $radius"
    exit 1
}

# Largest step between neighbouring codes, counted where either end lies inside the circle
#
# The edges are walked every 8th code, so their own steps are not measured. They need not be
# while the radius exceeds the circle, because then no edge code lies inside it.
if {$radius <= $inside} {
    puts stderr "reach: the edge comes inside |gamma| <= $inside, where its steps are not measured"
}
set step_max 0.0
set steps 0
set previous {}
foreach row [concat $table [list [lindex $table 0]]] {
    if {$previous ne {}} {
        lassign $previous ci0 cq0 re0 im0
        lassign $row ci1 cq1 re1 im1
        set apart [expr {abs($ci1 - $ci0) + abs($cq1 - $cq0)}]
        set near [expr {min(hypot($re0, $im0), hypot($re1, $im1))}]
        if {$apart == 1 && $near <= $inside} {
            set step_max [expr {max($step_max, hypot($re1 - $re0, $im1 - $im0))}]
            incr steps
        }
    }
    set previous $row
}
if {$steps == 0} {
    puts stderr "reach: no code step lies inside |gamma| <= $inside"
    exit 1
}
puts stderr "reach: $steps steps inside |gamma| <= $inside"

# Centre code
set centre [lsearch -inline -all -index 0 [lsearch -inline -all -index 1 $table 64] 64]
if {[llength $centre] == 0} {
    puts stderr "reach: code (64,64) was not simulated"
    exit 1
}
lassign [lindex $centre 0] - - re im

puts [format "radius = %.5f" $radius]
puts [format "step_max = %.5f" $step_max]
puts [format "centre_gamma = %.5f" [expr {hypot($re, $im)}]]
