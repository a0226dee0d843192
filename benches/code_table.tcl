# Reflector code table post-processing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]

set frequency 24.125e9
set fit_from 0.165e-9

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "code_table: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

set index [file join $folder table_codes.txt]
if {![file readable $index]} {
    puts stderr "code_table: no code list in $folder"
    exit 1
}
set channel [open $index r]
set walk [split [string trim [read $channel]] \n]
close $channel
puts stderr "code_table: fitting [llength $walk] codes"

# Fit every code and write ci cq re im
set rows {}
if {[catch {
    foreach entry $walk {
        lassign $entry n ci cq
        set waves [phasor::read [file join $folder table_[expr {int($n)}]]]
        set times [phasor::column $waves time]
        set v [phasor::fit $times [phasor::column $waves v(refl)] $frequency $fit_from]
        set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency $fit_from]
        lassign [phasor::gamma $v $i 50.0] re im
        lappend rows [format "%d %d %.6f %.6f" [expr {int($ci)}] [expr {int($cq)}] $re $im]
    }
} message]} {
    puts stderr "code_table: $message"
    exit 1
}
if {[llength $rows] != 289} {
    puts stderr "code_table: [llength $rows] codes, expected 289"
    exit 1
}

set path [file join $folder code_table.txt]
set channel [open $path w]
puts $channel [join $rows \n]
close $channel
puts stderr "code_table: wrote $path"
puts "points = [llength $rows]"
