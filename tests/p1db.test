# Compression and AM-to-PM script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches p1db.tcl]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Write one record of the bench: ifi and ifq at 100 MHz, with a gain from the EMF and a phase
proc record {folder power gain_db phase_deg {broken 0}} {
    set pi [expr {acos(-1)}]
    set amplitude [expr {[p1db::emf $power]*pow(10, $gain_db/20.0)}]
    set channel [open [file join $folder p1db_$power] w]
    puts $channel " time ifi ifq cm"
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k*10e-12}]
        set i [format %.9e [expr {$amplitude*cos(2*$pi*100e6*$t + $phase_deg*$pi/180)}]]
        set q [format %.9e [expr {$amplitude*sin(2*$pi*100e6*$t + $phase_deg*$pi/180)}]]
        if {$broken && $k == 600} {
            set q 1.2.3e-4
        }
        puts $channel [format "%.6e %s %s 0.9" $t $i $q]
    }
    close $channel
}

# A chain of 20 dB that loses 0.5 dB at -21, 1.5 dB at -18 and turns by the power above -40 dBm
proc chain {folder {broken_power {}}} {
    set drops {-40 0.0 -24 0.2 -21 0.5 -18 1.5 -15 3.0 -11 6.0}
    foreach {power drop} $drops {
        record $folder $power [expr {20.0 - $drop}] [expr {0.5*($power + 40)}] [expr {$power eq $broken_power}]
    }
}

proc scratch {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test am-pm-known {phases relative to the first step, wrapped across 180 degrees} -body {
    p1db::am_pm {-40 -18 -11} {170.0 178.0 -175.0}
} -match near -result {{0.0 1e-9} {8.0 1e-9} {15.0 1e-9}}

test am-pm-sign {a lagging phase stays negative} -body {
    p1db::am_pm {-40 -11} {10.0 -20.0}
} -match near -result {{0.0 1e-9} {-30.0 1e-9}}

test am-pm-short {phases that do not match the powers are refused} -body {
    p1db::am_pm {-40 -18 -11} {1.0 2.0}
} -returnCodes error -match glob -result {*each with a phase*}

test at-missing {a power that was not stepped is refused} -body {
    p1db::at {-40 -18 -11} {0 1 2} -12
} -returnCodes error -match glob -result {*no step at -12*}

test worst-both-orders {the larger shift wins in either channel order} -body {
    list [p1db::worst_shift {-40 -11} {ifi {0 -9.0} ifq {0 7.0}} -11] \
        [p1db::worst_shift {-40 -11} {ifq {0 7.0} ifi {0 -9.0}} -11]
} -result {{ifi 9.0} {ifi 9.0}}

test curve-file {the curve file holds a header and one row a power} -body {
    set folder [scratch curve]
    set curves [dict create ifi {gain {20 19} phase {0 4}} ifq {gain {21 20} phase {0 -3}}]
    p1db::write_curve [file join $folder am_pm.csv] {-40 -11} $curves
    split [tcltest::viewFile [file join $folder am_pm.csv]] \n
} -cleanup {
    file delete -force $folder
} -result {input_dbm,ifi_gain_db,ifi_phase_deg,ifq_gain_db,ifq_phase_deg -40,20.0000,0.0000,21.0000,0.0000 -11,19.0000,4.0000,20.0000,-3.0000}

test main-known {a chain with known compression and AM-to-PM gives its figures} -body {
    set folder [scratch known]
    chain $folder
    p1db::main $folder
    llength [split [tcltest::viewFile [file join $folder am_pm.csv]] \n]
} -cleanup {
    file delete -force $folder
} -output {*IF common mode 0.900 V at -40 dBm*input_dbm = -19.500*if_cm_v = 0.900*am_pm_deg = 11.000*am_pm_max_deg = 14.500*} -match glob -result {7}

test main-missing {a missing record fails the script} -body {
    set folder [scratch missing]
    chain $folder
    file delete [file join $folder p1db_-15]
    p1db::main $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*cannot read*p1db_-15*}

test main-garbled {a garbled number in a record fails the script} -body {
    set folder [scratch garbled]
    chain $folder -15
    p1db::main $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*bad number*}

cleanupTests
