# Residual leakage bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools codes.tcl]

set frequency 24.125e9
set pi [expr {acos(-1.0)}]

# Bench board: each coupler pass, the isolation and the antenna's return loss
set pass 0.684
set leak 0.01
set antenna [expr {10**(-12/20.0)}]
set phases {0 45 90 135 180 225 270 315}

# Table and refinement windows, and the settling left before each fit
set window 1.5e-9
set fit_from 0.6e-9
set centre 64

proc say {text} {
    puts stderr "residual: $text"
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "residual: $name is not set (run this through signoff)"
    }
    return $::env($name)
}

# Reflection that cancels the leakage, -(S21 Gant S42 + S41)/(S31 S43)
#
# S21 S42 = S31 S43 = j pass^2 and S41 = -j leak for the bench coupler.
proc target {phase} {
    global pi pass leak antenna
    set angle [expr {$phase*$pi/180.0}]
    set re [expr {$leak/($pass*$pass) - $antenna*cos($angle)}]
    set im [expr {-$antenna*sin($angle)}]
    return [list $re $im]
}

# Common head of every deck
proc deck_head {title} {
    global root header netlist
    return [join [list $title \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/spice/canceller.spice\"" \
        ".include \"$root/spice/receiver.spice\"" \
        ".include \"$root/benches/models/transmitter.spice\"" \
        ".include \"$root/benches/models/coupler.spice\"" \
        ".include \"$root/benches/models/antenna.spice\"" \
        ".include \"$root/benches/models/lo.spice\"" \
        ".option method=gear reltol=1e-4" \
        "Vcc vcc 0 {vcc}" \
        "Vdd vdd 0 {vdd}"] \n]
}

# Code bits as PWL levels through a logic output's resistance
proc bit_sources {prefix node_prefix sequence axis window} {
    set lines {}
    set edge 50e-12
    for {set bit 0} {$bit < 7} {incr bit} {
        set points {}
        set start 0.0
        set previous {}
        foreach codes $sequence {
            set code [lindex $codes $axis]
            set level [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
            if {$previous eq {}} {
                lappend points "0 $level"
            } elseif {$level ne $previous} {
                lappend points "[format %.4e $start] $previous" "[format %.4e [expr {$start + $edge}]] $level"
            }
            set previous $level
            set start [expr {$start + $window}]
        }
        lappend lines "V${prefix}$bit ${prefix}e$bit 0 pwl([join $points { }])"
        lappend lines "R${prefix}$bit ${prefix}e$bit ${node_prefix}$bit 2k"
    }
    return [join $lines \n]
}

proc bit_nodes {node_prefix} {
    set nodes {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend nodes ${node_prefix}$bit
    }
    return [join $nodes { }]
}

# Run one deck in the work folder and read its waves
proc simulate {name text} {
    global work
    set deck [file join $work $name.spice]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $work $name.log]
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd '$work' && ngspice -b '$deck'" > $log 2>@1} message]} {
        error "residual: ngspice failed on $name (see $log): [string range $message 0 200]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $text line]} {
        error "residual: $name: $line"
    }
    say "$name took [expr {([clock milliseconds] - $started)/1000.0}] s"
    return [phasor::read [file join $work $name.data]]
}

# Slice one window out of a record
proc slice {times values start stop} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend t $time
            lappend v $value
        }
    }
    return [list $t $v]
}

# Reflection of the canceller at REFL for a sequence of codes, one window each
proc code_table {name sequence} {
    global window fit_from frequency
    set stop [expr {[llength $sequence]*$window}]
    set text [deck_head "canceller code table"]
    append text \n "Xsource src 0 transmitter power_dbm=-3.3"
    append text \n "Vsense src refl 0"
    append text \n [bit_sources di di $sequence 0 $window]
    append text \n [bit_sources dq dq $sequence 1 $window]
    append text \n "Xcanceller refl [bit_nodes di] [bit_nodes dq] vdd 0 canceller"
    append text \n ".control" \n "save v(refl) i(vsense)"
    append text \n "tran 1p [format %.4e $stop] 0 1.5p"
    append text \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n "wrdata $name.data v(refl) i(vsense)" \n ".endc" \n ".end"
    set waves [simulate $name $text]
    set times [phasor::column $waves time]
    set voltage [phasor::column $waves v(refl)]
    set current [phasor::column $waves i(vsense)]
    set table {}
    set start 0.0
    foreach codes $sequence {
        set from [expr {$start + $fit_from}]
        set stop [expr {$start + $window}]
        lassign [slice $times $voltage $from $stop] t v
        lassign [slice $times $current $from $stop] - i
        set g [phasor::gamma [phasor::fit $t $v $frequency $from] [phasor::fit $t $i $frequency $from]]
        lappend table [concat $codes $g]
        set start $stop
    }
    return $table
}

# Leakage at RFIN with the canceller at fixed codes, and with REFL ended in 50 ohm
proc leakage {phase codes} {
    global frequency
    lassign $codes ci cq
    set text [deck_head "residual leakage at antenna phase $phase"]
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    foreach {suffix refl} {c refl_c u refl_u} {
        append text \n "Xtx$suffix tx$suffix 0 transmitter"
        append text \n "Xcoupler$suffix tx$suffix ant$suffix $refl rfin$suffix 0 coupler"
        append text \n "Xantenna$suffix ant$suffix 0 antenna phase=$phase"
        append text \n "Xrx$suffix rfin$suffix loip loin loqp loqn ifip$suffix ifin$suffix ifqp$suffix ifqn$suffix ok$suffix vcc vdd 0 receiver"
        foreach node "ifip$suffix ifin$suffix ifqp$suffix ifqn$suffix" {
            append text \n "C$node $node 0 0.5p"
        }
    }
    append text \n [bit_sources di di [list $codes] 0 1e-9]
    append text \n [bit_sources dq dq [list $codes] 1 1e-9]
    append text \n "Xcanceller refl_c [bit_nodes di] [bit_nodes dq] vdd 0 canceller"
    append text \n "Rterm refl_u 0 50"
    append text \n ".control" \n "save v(rfinc) v(rfinu)"
    append text \n "tran 1p 2.5n 0 1.5p"
    append text \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n "wrdata leak$phase.data v(rfinc) v(rfinu)" \n ".endc" \n ".end"
    set waves [simulate leak$phase $text]
    set times [phasor::column $waves time]
    set cancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(rfinc)] $frequency 1.0e-9]]
    set uncancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(rfinu)] $frequency 1.0e-9]]
    return [expr {20*log10($uncancelled/$cancelled)}]
}

# Angle of the I and Q code axes at the IF outputs, in degrees from the IF axes
proc axis_error {codes} {
    lassign $codes ci cq
    set step 6
    set sequence [list $codes [list [expr {$ci + $step}] $cq] [list [expr {$ci - $step}] $cq] \
        [list $ci [expr {$cq + $step}]] [list $ci [expr {$cq - $step}]]]
    set hold 5e-9
    set text [deck_head "axis angle at the IF outputs"]
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=0"
    append text \n "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"
    foreach node {ifip ifin ifqp ifqn} {
        append text \n "C$node $node 0 0.5p"
    }
    append text \n [bit_sources di di $sequence 0 $hold]
    append text \n [bit_sources dq dq $sequence 1 $hold]
    append text \n "Xcanceller refl [bit_nodes di] [bit_nodes dq] vdd 0 canceller"
    append text \n ".control" \n "save v(ifip) v(ifin) v(ifqp) v(ifqn)"
    append text \n "tran 1p [format %.4e [expr {5*$hold}]] 0 1.5p"
    append text \n "let vi = v(ifip) - v(ifin)" \n "let vq = v(ifqp) - v(ifqn)"
    append text \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n "wrdata axis.data vi vq" \n ".endc" \n ".end"
    set waves [simulate axis $text]
    set times [phasor::column $waves time]
    set means {}
    for {set k 0} {$k < 5} {incr k} {
        set pair {}
        foreach name {vi vq} {
            lassign [slice $times [phasor::column $waves $name] [expr {($k + 0.6)*$hold}] [expr {($k + 1)*$hold}]] - v
            lappend pair [expr {[tcl::mathop::+ {*}$v]/[llength $v]}]
        }
        lappend means $pair
    }
    lassign $means - iplus iminus qplus qminus
    set di [list [expr {[lindex $iplus 0] - [lindex $iminus 0]}] [expr {[lindex $iplus 1] - [lindex $iminus 1]}]]
    set dq [list [expr {[lindex $qplus 0] - [lindex $qminus 0]}] [expr {[lindex $qplus 1] - [lindex $qminus 1]}]]

    # Fold each axis onto its IF axis, whatever the sign polarity
    set angle_i [phasor::degrees $di]
    set angle_q [phasor::degrees $dq]
    set error_i [expr {abs(fmod($angle_i + 360.0 + 90.0, 180.0) - 90.0)}]
    set error_q [expr {abs(fmod($angle_q + 360.0, 180.0) - 90.0)}]
    say [format "I axis at %.1f deg, Q axis at %.1f deg" $angle_i $angle_q]
    return [expr {max($error_i, $error_q)}]
}

proc main {} {
    global header netlist work centre phases
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set work [need_env SIGNOFF_DIR]

    # Measure the code lines
    set line_codes {}
    for {set c 0} {$c <= 124} {incr c 4} {
        lappend line_codes $c
    }
    lappend line_codes 127
    set sequence {}
    foreach c $line_codes {
        lappend sequence [list $c $centre]
    }
    foreach c $line_codes {
        lappend sequence [list $centre $c]
    }
    say "code lines, [llength $sequence] codes"
    set table [code_table lines $sequence]
    set count [llength $line_codes]
    set line_i [lmap entry [lrange $table 0 [expr {$count - 1}]] {list [lindex $entry 0] {*}[lrange $entry 2 3]}]
    set line_q [lmap entry [lrange $table $count end] {list [lindex $entry 1] {*}[lrange $entry 2 3]}]
    set centre_gamma [lrange [lindex [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $table $centre] $centre] 0] 2 3]

    # Estimate and refine the codes for each phase
    set chosen [dict create]
    foreach phase $phases {
        dict set chosen $phase [codes::estimate $line_i $line_q $centre_gamma [target $phase]]
    }
    for {set round 1} {$round <= 3} {incr round} {
        set sequence {}
        foreach phase $phases {
            lappend sequence {*}[codes::neighbourhood {*}[dict get $chosen $phase]]
        }
        set sequence [lsort -unique $sequence]
        say "refinement round $round, [llength $sequence] codes"
        set table [code_table refine$round $sequence]
        set moved 0
        foreach phase $phases {
            set best [codes::nearest $table [target $phase]]
            if {[lrange $best 0 1] ne [dict get $chosen $phase]} {
                set moved 1
            }
            dict set chosen $phase [lrange $best 0 1]
            say [format "phase %3d: codes %s, error %.4f" $phase [lrange $best 0 1] \
                [codes::distance [lrange $best 2 3] [target $phase]]]
        }
        if {!$moved} {
            break
        }
    }

    # Transistor transients with and without cancellation
    set worst Inf
    foreach phase $phases {
        set db [leakage $phase [dict get $chosen $phase]]
        say [format "phase %3d: %.2f dB below uncancelled" $phase $db]
        set worst [expr {min($worst, $db)}]
    }

    set axis [axis_error [dict get $chosen 0]]
    puts [format "worst_db = %.3f" $worst]
    puts [format "axis_error_deg = %.2f" $axis]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
