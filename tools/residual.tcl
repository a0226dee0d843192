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
        ".option method=trap" \
        "Vcc vcc 0 {vcc}" \
        "Vdd vdd 0 {vdd}"] \n]
}

# Code bits as static levels through a logic output's resistance
proc bit_sources {} {
    set lines {}
    foreach axis {i q} {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend lines "V$axis$bit e$axis$bit 0 0" "R$axis$bit e$axis$bit d$axis$bit 2k"
        }
    }
    return [join $lines \n]
}

proc bit_nodes {axis} {
    set nodes {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend nodes d$axis$bit
    }
    return [join $nodes { }]
}

# Control lines that set the bits for codes ci and cq
proc set_bits {ci cq} {
    set lines {}
    foreach axis {i q} code [list $ci $cq] {
        for {set bit 0} {$bit < 7} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? "supply" : "0"}]
            lappend lines "alter v$axis$bit dc = $level"
        }
    }
    return [join $lines \n]
}

# Run one deck in the work folder and read its waves
proc simulate {name text data} {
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
    if {$data eq {}} {
        return {}
    }
    return [phasor::read [file join $work $data]]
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

# Reflection of the canceller at REFL, one short transient for each code
#
# Each run starts from the operating point at its codes, where the carrier is off. The gate
# networks then shift with the rectified carrier, which moves the reflection by 0.007 in the first
# 0.3 ns and by 0.0015 after 0.9 ns, so the fit takes the last 0.3 ns of a 1.2 ns record.
proc code_table {name sequence} {
    global frequency
    set text [deck_head "canceller code table"]
    append text \n ".csparam supply = {vdd}"
    append text \n "Xsource src 0 transmitter power_dbm=-3.3 rise=1p"
    append text \n "Vsense src refl 0"
    append text \n [bit_sources]
    append text \n "Xcanceller refl [bit_nodes i] [bit_nodes q] vdd 0 canceller"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames" \n "save v(refl) i(vsense)"
    set index 0
    foreach codes $sequence {
        append text \n [set_bits {*}$codes]
        append text \n "tran 1p 1.2n 0 1.25p" \n "wrdata ${name}_$index v(refl) i(vsense)" \n "destroy all"
        incr index
    }
    append text \n ".endc" \n ".end"
    simulate $name $text {}
    set table {}
    set index 0
    foreach codes $sequence {
        set waves [phasor::read [file join $::work ${name}_$index]]
        set times [phasor::column $waves time]
        set v [phasor::fit $times [phasor::column $waves v(refl)] $frequency 0.9e-9]
        set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency 0.9e-9]
        lappend table [concat $codes [phasor::gamma $v $i]]
        incr index
    }
    return $table
}

# Leakage at RFIN with the canceller at fixed codes, against REFL and RFIN ended in 50 ohm
#
# Both are the wave that leaves the coupler toward RFIN, so the receiver's own input match cancels.
proc leakage {phase codes} {
    global frequency
    set text [deck_head "residual leakage at antenna phase $phase"]
    append text \n ".csparam supply = {vdd}"
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter rise=1p"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=$phase"
    append text \n "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"
    foreach node {ifip ifin ifqp ifqn} {
        append text \n "C$node $node 0 0.5p"
    }
    append text \n [bit_sources]
    append text \n "Xcanceller refl [bit_nodes i] [bit_nodes q] vdd 0 canceller"
    append text \n "Xtx_ref tx_ref 0 transmitter rise=1p"
    append text \n "Xcoupler_ref tx_ref ant_ref refl_ref rfin_ref 0 coupler"
    append text \n "Xantenna_ref ant_ref 0 antenna phase=$phase"
    append text \n "Rrefl_ref refl_ref 0 50" \n "Rrfin_ref rfin_ref 0 50"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n [set_bits {*}$codes]
    append text \n "save v(xcoupler.e4) v(xcoupler_ref.e4)"
    append text \n "tran 1p 1.2n 0 1.25p"
    append text \n "wrdata leak$phase v(xcoupler.e4) v(xcoupler_ref.e4)" \n ".endc" \n ".end"
    set waves [simulate leak$phase $text leak$phase]
    set times [phasor::column $waves time]
    set cancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler.e4)] $frequency 0.5e-9]]
    set uncancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler_ref.e4)] $frequency 0.5e-9]]
    return [expr {20*log10($uncancelled/$cancelled)}]
}

# Angle of the I and Q code axes at the IF outputs, in degrees from the IF axes
#
# The IF outputs settle from the operating point, where the carrier is off, so each code gets
# a 4 ns record and the last nanosecond is averaged.
proc axis_error {codes} {
    lassign $codes ci cq
    set step 6
    set di [expr {$ci + $step <= 127 ? $step : -$step}]
    set dq [expr {$cq + $step <= 127 ? $step : -$step}]
    set sequence [list $codes [list [expr {$ci + $di}] $cq] [list $ci [expr {$cq + $dq}]]]
    set text [deck_head "axis angle at the IF outputs"]
    append text \n ".csparam supply = {vdd}"
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter rise=1p"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=0"
    append text \n "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"
    foreach node {ifip ifin ifqp ifqn} {
        append text \n "C$node $node 0 0.5p"
    }
    append text \n [bit_sources]
    append text \n "Xcanceller refl [bit_nodes i] [bit_nodes q] vdd 0 canceller"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames" \n "save v(ifip) v(ifin) v(ifqp) v(ifqn)"
    set index 0
    foreach point $sequence {
        append text \n [set_bits {*}$point]
        append text \n "tran 2p 4n 0 2.5p"
        append text \n "let vi = v(ifip) - v(ifin)" \n "let vq = v(ifqp) - v(ifqn)"
        append text \n "wrdata axis_$index vi vq" \n "destroy all"
        incr index
    }
    append text \n ".endc" \n ".end"
    simulate axis $text {}
    set means {}
    for {set index 0} {$index < 3} {incr index} {
        set waves [phasor::read [file join $::work axis_$index]]
        set times [phasor::column $waves time]
        set pair {}
        foreach name {vi vq} {
            lassign [slice $times [phasor::column $waves $name] 3e-9 4e-9] - v
            lappend pair [expr {[tcl::mathop::+ {*}$v]/[llength $v]}]
        }
        lappend means $pair
    }
    lassign $means centre moved_i moved_q
    set along_i [list [expr {([lindex $moved_i 0] - [lindex $centre 0])*$di}] [expr {([lindex $moved_i 1] - [lindex $centre 1])*$di}]]
    set along_q [list [expr {([lindex $moved_q 0] - [lindex $centre 0])*$dq}] [expr {([lindex $moved_q 1] - [lindex $centre 1])*$dq}]]

    # Fold each axis onto its IF axis, whatever the sign polarity
    set angle_i [phasor::degrees $along_i]
    set angle_q [phasor::degrees $along_q]
    set error_i [expr {abs(fmod($angle_i + 360.0 + 90.0, 180.0) - 90.0)}]
    set error_q [expr {abs(fmod($angle_q + 360.0, 180.0) - 90.0)}]
    say [format "I code axis at %.1f deg, Q code axis at %.1f deg of the IF plane (centre %.4f, %.4f V)" \
        $angle_i $angle_q {*}$centre]
    return [expr {max($error_i, $error_q)}]
}

proc main {} {
    global header netlist work centre phases root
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

    # Measure the neighbourhood of each estimate, keep the nearest code so far, and move the
    # estimate to where a local linear fit puts the target
    set best [dict create]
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
            set local {}
            foreach codes [codes::neighbourhood {*}[dict get $chosen $phase]] {
                lappend local [lsearch -inline -index 0 [lsearch -all -inline -index 1 $table [lindex $codes 1]] [lindex $codes 0]]
            }
            set nearest [codes::nearest $local [target $phase]]
            if {![dict exists $best $phase] || [codes::distance [lrange $nearest 2 3] [target $phase]] <
                [codes::distance [lrange [dict get $best $phase] 2 3] [target $phase]]} {
                dict set best $phase $nearest
            }
            set next [codes::newton $local [target $phase]]
            if {$next ne [dict get $chosen $phase]} {
                set moved 1
            }
            dict set chosen $phase $next
            say [format "phase %3d: nearest %s at %.4f, next %s" $phase [lrange $nearest 0 1] \
                [codes::distance [lrange $nearest 2 3] [target $phase]] $next]
        }
        if {!$moved} {
            break
        }
    }
    foreach phase $phases {
        dict set chosen $phase [lrange [dict get $best $phase] 0 1]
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
