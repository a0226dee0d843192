# Phasor fit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
set pi [expr {acos(-1.0)}]
set f0 24.125e9
set scratch [makeDirectory phasor-scratch]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Write a wrdata-style file from columns
proc write_waves {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row [lsort -integer [lsearch -all [lindex $columns 0] *]] {
        set fields {}
        foreach column $columns {
            lappend fields [format %.9e [lindex $column $row]]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

# Build uneven time steps, as a transient takes them
proc uneven_times {stop} {
    set times {}
    set t 0.0
    set k 0
    while {$t <= $stop} {
        lappend times $t
        set t [expr {$t + (0.3 + 0.5*(($k*7919) % 11)/10.0)*1e-12}]
        incr k
    }
    return $times
}

proc run_cli {args} {
    global root
    set status [catch {exec tclsh [file join $root tools phasor.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# Simulate the known loads once
puts "phasor tests: simulating known loads in ngspice"
file copy -force [file join $root tests cases loads.spice] $scratch
if {[catch {exec sh -c "cd $scratch && ngspice -b loads.spice" >& [file join $scratch loads.log]} message]} {
    if {![file exists [file join $scratch loads.data]]} {
        puts "phasor tests: ngspice failed: $message"
    }
}
set loads [file join $scratch loads.data]

test fit-amplitude-phase {a cosine at +30 degrees with an offset, uneven steps} -body {
    set times [uneven_times 1e-9]
    set values [lmap t $times {expr {0.1 + 0.3*cos(2*$pi*$f0*$t + 30*$pi/180)}}]
    set p [phasor::fit $times $values $f0]
    list [phasor::magnitude $p] [phasor::degrees $p]
} -match near -result {{0.3 1e-4} {30.0 0.05}}

test fit-quadrature-sign {a sine lags a cosine by 90 degrees, so a swapped I/Q sign shows} -body {
    set times [uneven_times 1e-9]
    set inphase [lmap t $times {expr {cos(2*$pi*$f0*$t)}}]
    set quadrature [lmap t $times {expr {sin(2*$pi*$f0*$t)}}]
    set pi_phase [phasor::degrees [phasor::fit $times $inphase $f0]]
    set pq_phase [phasor::degrees [phasor::fit $times $quadrature $f0]]
    list $pi_phase $pq_phase
} -match near -result {{0.0 0.05} {-90.0 0.05}}

test fit-ignores-other-tone {a tone at twice the frequency leaves the fit unchanged} -body {
    set times [uneven_times 1e-9]
    set values [lmap t $times {expr {0.2*cos(2*$pi*$f0*$t) + 0.5*cos(4*$pi*$f0*$t + 1.0)}}]
    set p [phasor::fit $times $values $f0]
    list [phasor::magnitude $p] [phasor::degrees $p]
} -match near -result {{0.2 1e-3} {0.0 0.3}}

test gamma-25-ohm {25 ohm gives -1/3} -body {
    lassign [run_cli gamma $loads $f0 v(p1) i(vsense1)] status output
    lassign $output re im magnitude degrees
    list $status $re $im $magnitude
} -match near -result {{0 0} {-0.33333 0.002} {0.0 0.002} {0.33333 0.002}}

test gamma-100-ohm {100 ohm gives +1/3} -body {
    lassign [run_cli gamma $loads $f0 v(p2) i(vsense2)] status output
    lassign $output re im magnitude degrees
    list $status $re $im $degrees
} -match near -result {{0 0} {0.33333 0.002} {0.0 0.002} {0.0 0.3}}

test gamma-rc-load {50 ohm with -j50 ohm gives 0.2 - j0.4} -body {
    lassign [run_cli gamma $loads $f0 v(p3) i(vsense3)] status output
    lassign $output re im magnitude degrees
    list $status $re $im $degrees
} -match near -result {{0 0} {0.2 0.002} {-0.4 0.002} {-63.435 0.3}}

test gamma-current-sign {a current taken out of the port instead of into it is not a match} -body {
    set v [list 1.0 0.0]
    concat [phasor::gamma $v {0.01 0.0}] [phasor::gamma $v {-0.01 0.0}]
} -match near -result {{0.33333 1e-5} {0.0 1e-9} {3.0 1e-5} {0.0 1e-9}}

test fit-cli-amplitude {the fit command prints amplitude and phase of a sine source} -body {
    lassign [run_cli fit $loads $f0 v(p2)] status output
    list $status {*}$output
} -match near -result {{0 0} {0.33333 0.002} {-90.0 0.3}}

# Worst picks, each in both orders
set tall {{0.30 0.0} {0.30 0.28} {-0.30 0.28} {-0.30 -0.28} {0.30 -0.28}}
set wide {{0.28 0.0} {0.28 0.30} {-0.28 0.30} {-0.28 -0.30} {0.28 -0.30}}

test radius-short-side-vertical {the nearer edge is the upper one} -body {
    phasor::radius $tall
} -match near -result {{0.28 1e-12}}

test radius-short-side-horizontal {the nearer edge is the right one} -body {
    phasor::radius $wide
} -match near -result {{0.28 1e-12}}

test radius-reversed {the same boundary walked the other way} -body {
    list [phasor::radius [lreverse $tall]] [phasor::radius [lreverse $wide]]
} -match near -result {{0.28 1e-12} {0.28 1e-12}}

test radius-offset-centre {an off-centre square is nearest on its near side} -body {
    phasor::radius {{0.2 -0.3} {0.2 0.3} {-0.4 0.3} {-0.4 -0.3}}
} -match near -result {{0.2 1e-12}}

test radius-origin-outside {a boundary that misses the origin is refused} -body {
    phasor::radius {{0.1 0.1} {0.2 0.1} {0.2 0.2} {0.1 0.2}}
} -returnCodes error -match glob -result {*does not enclose the origin*}

test step-max-both-orders {the largest step is found at either end} -body {
    set path {{0 0} {0.001 0} {0.002 0} {0.010 0}}
    list [phasor::step_max $path] [phasor::step_max [lreverse $path]]
} -match near -result {{0.008 1e-12} {0.008 1e-12}}

# Missing and garbled input
test missing-file {a missing file fails with a message} -body {
    run_cli fit [file join $scratch none.data] $f0 v(p1)
} -match glob -result {1 {*cannot read*}}

test missing-names {a file without vector names fails} -body {
    set path [file join $scratch nonames.data]
    set channel [open $path w]
    puts $channel " 0.0 1.0\n 1e-12 2.0"
    close $channel
    run_cli fit $path $f0 v(p1)
} -match glob -result {1 {*no line of vector names*}}

test garbled-number {a damaged number fails with its line} -body {
    set path [file join $scratch garbled.data]
    set times [uneven_times 2e-10]
    write_waves $path {time v(a)} [list $times [lmap t $times {expr {cos($t)}}]]
    set channel [open $path a]
    puts $channel " 3.0e-10  1.2.3"
    close $channel
    run_cli fit $path $f0 v(a)
} -match glob -result {1 {*bad number '1.2.3'*}}

test short-line {a line with a field missing fails} -body {
    set path [file join $scratch short.data]
    set channel [open $path w]
    puts $channel " time v(a) v(b)\n 0.0 1.0 2.0\n 1e-12 2.0"
    close $channel
    run_cli fit $path $f0 v(a)
} -match glob -result {1 {*line 3 has 2 fields, expected 3*}}

test unknown-vector {a vector that is not in the file fails} -body {
    run_cli fit $loads $f0 v(nowhere)
} -match glob -result {1 {*no vector 'v(nowhere)'*}}

test too-short-record {a record shorter than a period fails} -body {
    set path [file join $scratch brief.data]
    set times [uneven_times 3e-11]
    write_waves $path {time v(a)} [list $times [lmap t $times {expr {cos($t)}}]]
    run_cli fit $path $f0 v(a)
} -match glob -result {1 {*less than one period*}}

test bad-frequency {a frequency that is not a number fails} -body {
    run_cli fit $loads 24GHz v(p1)
} -match glob -result {1 {*not a number*}}

test bad-option {an unknown option fails} -body {
    run_cli gamma $loads $f0 v(p1) i(vsense1) -z1 50
} -match glob -result {1 {*bad option*}}

test no-command {no command prints the usage and fails} -body {
    run_cli
} -match glob -result {1 {usage:*}}

cleanupTests
