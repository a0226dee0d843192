# Calibration figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools measure.tcl]

set frequency 24.125e9
set period 10e-9
set tail 20e-9

proc fail {text} {
    puts stderr "calibration: $text"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set (run this through signoff)"
}
if {[catch {
    set waves [phasor::read [file join $env(SIGNOFF_DIR) calibration.data]]
    set times [phasor::column $waves time]
    set half [expr {$env(SIGNOFF_VDD)/2.0}]

    # Reset release, from the reset pin itself
    set release {}
    foreach crossing [measure::crossings $times [phasor::column $waves v(rst_n)] $half] {
        if {[lindex $crossing 1] eq "rise"} {
            set release [lindex $crossing 0]
            break
        }
    }
    if {$release eq {}} {
        error "RST_N never rose"
    }

    # Count from the release only when the bias is already up
    if {[measure::value_at $times [phasor::column $waves v(xdut.bias_ok)] $release] < $half} {
        error "BIAS_OK is low at the reset release, so the count would not start there"
    }

    # Cycles until both codes hold
    set cycles [measure::settle_cycles $times [phasor::column $waves v(locked)] $half $release $period]

    # Residual against the uncancelled reference, over the end of the record
    set end [lindex $times end]
    set from [expr {$end - $tail}]
    set cancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler.e4)] $frequency $from]]
    set uncancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler_ref.e4)] $frequency $from]]
    set residual [expr {20*log10($uncancelled/$cancelled)}]

    # Settling of the I comparator input after the first I code change, up to the next
    # falling clock edge, which changes the Q code
    set codei [phasor::column $waves codei]
    set codeq [phasor::column $waves codeq]
    set start {}
    foreach t $times code $codei {
        if {$t > $release && abs($code - 64) > 0.5} {
            set start $t
            break
        }
    }
    if {$start eq {}} {
        error "the I code never moved after the release"
    }
    set stop {}
    foreach crossing [measure::crossings $times [phasor::column $waves v(clk)] $half] {
        lassign $crossing t direction
        if {$t > $start && $direction eq "fall"} {
            set stop [expr {$t - 50e-12}]
            break
        }
    }
    if {$stop eq {}} {
        error "no falling clock edge after the first I code change"
    }
    set settle [measure::settling $times [phasor::column $waves ifi] $start $stop 0.01]

    # Codes a quarter period after every clock edge from the release, where both are steady
    set instants {}
    foreach crossing [measure::crossings $times [phasor::column $waves v(clk)] $half] {
        set t [expr {[lindex $crossing 0] + $period/4}]
        if {$t > $release && $t < $end} {
            lappend instants $t
        }
    }
    set travel_i [measure::travel [measure::samples $times $codei $instants] 64]
    set travel_q [measure::travel [measure::samples $times $codeq $instants] 64]
} message]} {
    fail $message
}

puts [format "final codes %d and %d, LOCKED %s" [expr {round([lindex $codei end])}] \
    [expr {round([lindex $codeq end])}] [expr {$cycles eq {} ? "low" : "high"}]]
puts [format "I code moved %+d from 64 over a path of %d codes, Q code %+d over %d" {*}$travel_i {*}$travel_q]
if {$cycles eq {}} {
    puts "calibration: LOCKED is low at the end of the record, so settle_cycles is not given"
} else {
    puts "settle_cycles = $cycles"
}
puts [format "residual_db = %.3f" $residual]
puts [format "settle_ns = %.3f" [expr {$settle*1e9}]]
