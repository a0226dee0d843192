# Receiver compression and AM-to-PM from the p1db records

source [file join [file dirname [info script]] .. tools phasor.tcl]
source [file join [file dirname [info script]] .. tools figures.tcl]

namespace eval p1db {
    variable powers {-40 -24 -21 -18 -15 -11}
    variable if_frequency 100e6
    variable from 2e-9
}

# EMF of the 50 ohm source at an available power in dBm
proc p1db::emf {power} {
    return [expr {sqrt(8 * 50 * 1e-3 * pow(10, $power / 10.0))}]
}

# Phase of each step against the first, wrapped, in the order of the powers
proc p1db::am_pm {powers phases} {
    if {[llength $powers] != [llength $phases] || [llength $powers] < 2} {
        error "p1db: need at least two powers, each with a phase"
    }
    set reference [lindex $phases 0]
    return [lmap phase $phases {figures::wrap [expr {$phase - $reference}]}]
}

# Value of a curve at one of its powers
proc p1db::at {powers values power} {
    set index [lsearch -exact -real $powers $power]
    if {$index < 0} {
        error "p1db: no step at $power dBm"
    }
    return [lindex $values $index]
}

# Channel whose AM-to-PM is larger at a power, with that magnitude
proc p1db::worst_shift {powers curves power} {
    set worst {}
    set largest -1.0
    foreach {channel curve} $curves {
        set shift [expr {abs([p1db::at $powers $curve $power])}]
        if {$shift > $largest} {
            set worst $channel
            set largest $shift
        }
    }
    if {$worst eq {}} {
        error "p1db: no channel to compare"
    }
    return [list $worst $largest]
}

# Curve file for the model: power, then gain and phase shift of each channel
proc p1db::write_curve {path powers curves} {
    set channel [open $path w]
    set header input_dbm
    foreach {name -} $curves {
        append header ",${name}_gain_db,${name}_phase_deg"
    }
    puts $channel $header
    foreach power $powers {
        set row [list $power]
        foreach {name curve} $curves {
            lappend row [format %.4f [p1db::at $powers [dict get $curve gain] $power]]
            lappend row [format %.4f [p1db::at $powers [dict get $curve phase] $power]]
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc p1db::main {folder} {
    variable powers
    variable if_frequency
    variable from

    # Fit both IF outputs at every step
    foreach power $powers {
        set waves [phasor::read [file join $folder p1db_$power]]
        set times [phasor::column $waves time]
        foreach channel {ifi ifq} {
            set p [phasor::fit $times [phasor::column $waves $channel] $if_frequency $from]
            dict lappend gains $channel [expr {20 * log10([phasor::magnitude $p] / [p1db::emf $power])}]
            dict lappend phases $channel [phasor::degrees $p]
        }
        puts "p1db: fitted $power dBm"
    }

    # Average the IF common mode at the smallest input
    set waves [phasor::read [file join $folder p1db_[lindex $powers 0]]]
    set times [phasor::column $waves time]
    set sum 0.0
    set count 0
    foreach time $times value [phasor::column $waves cm] {
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "p1db: no common-mode sample after [expr {$from*1e9}] ns"
    }
    set common_mode [expr {$sum/$count}]
    puts [format "p1db: IF common mode %.3f V at %s dBm" $common_mode [lindex $powers 0]]

    # Interpolate the 1 dB point and take the worse channel
    set worst_input {}
    set curves {}
    foreach channel {ifi ifq} {
        set gain [dict get $gains $channel]
        set shift [p1db::am_pm $powers [dict get $phases $channel]]
        dict set curves $channel [dict create gain $gain phase $shift]
        set point [figures::one_db_point $powers $gain]

        # Report the top of the sweep when the chain never compresses by 1 dB, which understates it
        if {$point eq {}} {
            set point [lindex $powers end]
            puts "p1db: $channel compresses less than 1 dB at [lindex $powers end] dBm"
        }
        if {$worst_input eq {} || $point < $worst_input} {
            set worst_input $point
        }
        puts [format "p1db: %s small-signal gain %.2f dB from the source EMF, 1 dB point %.2f dBm, AM-to-PM %.2f deg at -18 dBm and %.2f deg at %s dBm" \
            $channel [lindex $gain 0] $point [p1db::at $powers $shift -18] [lindex $shift end] [lindex $powers end]]
    }

    # AM-to-PM curve for the real-number model
    set phase_curves [dict create]
    foreach channel {ifi ifq} {
        dict set phase_curves $channel [dict get $curves $channel phase]
    }
    p1db::write_curve [file join $folder am_pm.csv] $powers $curves
    puts "p1db: wrote [file join $folder am_pm.csv]"

    puts [format "input_dbm = %.3f" $worst_input]
    puts [format "if_cm_v = %.3f" $common_mode]
    puts [format "am_pm_deg = %.3f" [lindex [p1db::worst_shift $powers $phase_curves -18] 1]]
    puts [format "am_pm_max_deg = %.3f" [lindex [p1db::worst_shift $powers $phase_curves [lindex $powers end]] 1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    p1db::main [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
}
