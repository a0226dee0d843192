# Datasheet plots

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools phasor.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots.tcl SPEC_FOLDER (a signoff run's build/signoff/NAME/spec)"
    exit 1
}
set runs [lindex $argv 0]
if {[auto_execok gnuplot] eq {}} {
    puts stderr "plots: gnuplot is missing"
    exit 1
}
set scratch [file join [file dirname $here] build plots]
file mkdir $scratch

# Codes and LOCKED against time, every 20th sample
puts "plots: calibration"
set waves [phasor::read [file join $runs calibration tt calibration.data]]
set channel [open [file join $scratch calibration.txt] w]
set k 0
foreach t [dict get $waves time] ci [dict get $waves codei] cq [dict get $waves codeq] \
    locked [dict get $waves v(locked)] {
    if {$k % 20 == 0} {
        puts $channel [format "%.4f %g %g %g" [expr {$t*1e9}] $ci $cq [expr {$locked > 0.6 ? 10 : 0}]]
    }
    incr k
}
close $channel

# Reflection over the walked codes
puts "plots: reach"
set source [file join $runs reach tt reach_gamma.txt]
if {![file readable $source]} {
    puts stderr "plots: $source is missing"
    exit 1
}
file copy -force $source [file join $scratch reach.txt]

set script [file join $scratch plots.gp]
set channel [open $script w]
puts $channel [string map [list @SCRATCH@ $scratch @DOC@ $here] {
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "@DOC@/calibration.png"
set xlabel "time (ns)"
set ylabel "code"
set yrange [-5:132]
set key bottom right
plot "@SCRATCH@/calibration.txt" using 1:2 with steps title "I code", \
     "" using 1:3 with steps title "Q code", \
     "" using 1:4 with steps title "LOCKED (10 = high)"
set output "@DOC@/reach.png"
set size ratio -1
set xlabel "Re Gamma in"
set ylabel "Im Gamma in"
set xrange [-0.6:0.6]
set yrange [-0.6:0.6]
set object 1 circle at 0,0 size 0.28 fc rgb "gray" lw 1
plot "@SCRATCH@/reach.txt" using 4:5 with points pt 7 ps 0.4 title "walked codes"
}]
close $channel
exec gnuplot $script
puts "plots: wrote doc/calibration.png and doc/reach.png"
