# Reflector linearity post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]

set frequency 24.125e9
set fit_from 0.2e-9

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
set shift_db 0.0
set shift_deg 0.0
foreach k {0 1 2 3 4} {
    if {![info exists gamma($k,0)] || ![info exists gamma($k,1)]} {
        puts stderr "linearity: code $k lacks a run"
        exit 1
    }
    lassign $gamma($k,0) re0 im0
    lassign $gamma($k,1) re1 im1
    set db [expr {20.0*log10(hypot($re1, $im1)/hypot($re0, $im0))}]
    set turn [expr {atan2($re0*$im1 - $im0*$re1, $re0*$re1 + $im0*$im1)*180.0/acos(-1.0)}]
    puts stderr [format "linearity: %-10s |gamma| %.4f to %.4f, %+.3f dB, %+.2f deg" \
        $codes($k) [expr {hypot($re0, $im0)}] [expr {hypot($re1, $im1)}] $db $turn]
    set shift_db [expr {max($shift_db, abs($db))}]
    set shift_deg [expr {max($shift_deg, abs($turn))}]
}

puts [format "shift_db = %.4f" $shift_db]
puts [format "shift_deg = %.3f" $shift_deg]
