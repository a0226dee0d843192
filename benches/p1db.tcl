# Receiver compression from the p1db records

source [file join [file dirname [info script]] .. tools phasor.tcl]
source [file join [file dirname [info script]] .. tools figures.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set powers {-40 -24 -22 -20 -18}
set if_frequency 100e6
set from 2e-9

proc emf {power} {
    return [expr {sqrt(8 * 50 * 1e-3 * pow(10, $power / 10.0))}]
}

# Fit both IF outputs at every step
foreach power $powers {
    set waves [phasor::read [file join $folder p1db_$power]]
    set times [phasor::column $waves time]
    foreach channel {ifi ifq} {
        set p [phasor::fit $times [phasor::column $waves $channel] $if_frequency $from]
        dict set gain $channel $power [expr {20 * log10([phasor::magnitude $p] / [emf $power])}]
        dict set phase $channel $power [phasor::degrees $p]
    }
    puts "p1db: fitted $power dBm"
}

# Interpolate the 1 dB point and take the worse channel
set reference [lindex $powers 0]
set worst_input {}
set worst_phase 0.0
foreach channel {ifi ifq} {
    set small [dict get $gain $channel $reference]
    set point [figures::one_db_point $powers [lmap power $powers {dict get $gain $channel $power}]]

    # Report the top of the sweep when the chain never compresses by 1 dB, which understates it
    if {$point eq {}} {
        set point [lindex $powers end]
        puts "p1db: $channel compresses less than 1 dB at [lindex $powers end] dBm"
    }
    if {$worst_input eq {} || $point < $worst_input} {
        set worst_input $point
    }
    set shift [expr {abs([figures::wrap [expr {[dict get $phase $channel -18] - [dict get $phase $channel $reference]}]])}]
    if {$shift > $worst_phase} {
        set worst_phase $shift
    }
    puts [format "p1db: %s small-signal gain %.2f dB from the source EMF, 1 dB point %.2f dBm, AM-to-PM %.2f deg" \
        $channel $small $point $shift]
}

puts [format "input_dbm = %.3f" $worst_input]
puts [format "am_pm_deg = %.3f" $worst_phase]
