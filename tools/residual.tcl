# Residual leakage bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools codes.tcl]
source [file join $root tools measure.tcl]

set frequency 24.125e9

# Bench board: each coupler pass, the isolation and the antenna's return loss
set pass 0.684
set leak 0.01
set antenna [expr {10**(-12/20.0)}]
set phases {0 45 90 135 180 225 270 315}

set centre 64

# Fit the last 0.3 ns of a 1.2 ns record in the code table and the leakage runs alike, because
# each run starts with the carrier off and the gate networks shift with the rectified carrier
# for about a nanosecond (0.0015 in Gamma is left after 0.9 ns)
set record 1.2e-9
set settled 0.9e-9

# Take the same trapezoidal step ceiling in every deck, because the board's null moves with it
set ceiling 3.33p

# Stride of the two centre lines and the bound on refinement rounds
set stride 8
set rounds 4

# Pattern walk: from how far off a phase walks, and at most how many rounds
set walk_from 0.005
set walks 10

# Codes measured so far, as "ci cq" -> {re im}, and the CPU spent in ngspice
set measured [dict create]
set cpu 0.0

proc say {text} {
    puts stderr "residual: $text"
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "residual: $name is not set (run this through signoff)"
    }
    return $::env($name)
}

proc target {phase} {
    return [dict get $::targets $phase]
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
        ".csparam supply = {vdd}" \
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

# Canceller at REFL behind a current sense
#
# ngspice draws the mismatch of each device in the order in which instances expand. The
# canceller is therefore the first instance with mismatch in every deck, so that it gets the
# same draws in the code table, where it stands alone, and behind the receiver.
proc canceller {port} {
    return "[bit_sources]\nVsense $port port 0\nXcanceller port [bit_nodes i] [bit_nodes q] vdd 0 canceller"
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

# Run one deck in the work folder, count its CPU time and read its waves
proc simulate {name text data} {
    global work cpu
    set deck [file join $work $name.spice]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $work $name.log]

    # Let the shell report the CPU time of ngspice, because Tcl cannot read a child's
    set script "cd '$work' && ngspice -b '$deck' > '$log' 2>&1; status=\$?; times; exit \$status"
    if {[catch {exec sh -c $script 2>@1} times]} {
        error "residual: ngspice failed on $name (see $log): [string range $times 0 200]"
    }
    set seconds 0.0
    if {[regexp {\n\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} $times - um us sm ss]} {
        set seconds [expr {60*$um + $us + 60*$sm + $ss}]
        set cpu [expr {$cpu + $seconds}]
    } else {
        error "residual: no CPU time for $name in '$times'"
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    set failure [measure::log_failure $text]
    if {$failure ne {}} {
        error "residual: $name: $failure"
    }
    say [format "%s took %.1f CPU s" $name $seconds]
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

# Reflection at the sensed port of a record
proc port_gamma {waves} {
    global frequency settled
    set times [phasor::column $waves time]
    set v [phasor::fit $times [phasor::column $waves v(port)] $frequency $settled]
    set i [phasor::fit $times [phasor::column $waves i(vsense)] $frequency $settled]
    return [phasor::gamma $v $i]
}

# Targets of the board as simulated, one for each phase
#
# Trapezoidal steps shift the phase of the bench coupler's lumped quarter-wave sections and of the
# antenna, so the ideal target leaves 2.3 % of the uncancelled wave at 1.25 ps and 9 % at 2.5 ps.
# The codes are therefore chosen for the board that the leakage runs simulate, and each phase
# gets two boards, with REFL in 50 and in 25 ohm.
proc board_targets {phases} {
    global frequency record settled ceiling
    set text "board targets"
    foreach file {transmitter coupler antenna} {
        append text \n ".include \"$::root/benches/models/$file.spice\""
    }
    append text \n ".option method=trap"
    set vectors {}
    foreach phase $phases {
        foreach load {50 25} {
            set name ${phase}_$load
            append text \n "Xtx_$name tx_$name 0 transmitter rise=1p"
            append text \n "Xcoupler_$name tx_$name ant_$name refl_$name rfin_$name 0 coupler"
            append text \n "Xantenna_$name ant_$name 0 antenna phase=$phase"
            append text \n "Rrefl_$name refl_$name 0 $load" \n "Rrfin_$name rfin_$name 0 50"
            lappend vectors v(xcoupler_$name.e4)
        }
    }
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames" \n "save $vectors"
    append text \n "tran 1p $record 0 $ceiling" \n "wrdata board $vectors" \n ".endc" \n ".end"
    set waves [simulate board $text board]
    set times [phasor::column $waves time]
    set targets [dict create]
    foreach phase $phases {
        set pair {}
        foreach load {50 25} {
            lappend pair [phasor::fit $times [phasor::column $waves v(xcoupler_${phase}_$load.e4)] $frequency $settled]
        }
        dict set targets $phase [codes::board_target {*}$pair 25]
    }
    return $targets
}

# Measure the reflection of the canceller alone at the codes not yet in the table
proc measure_codes {name sequence} {
    global measured record ceiling
    set sequence [lsort -unique [lmap codes $sequence {
        if {[dict exists $measured $codes]} continue
        set codes
    }]]
    if {[llength $sequence] == 0} {
        return
    }
    say "$name: [llength $sequence] codes"
    set text [deck_head "canceller code table"]
    append text \n [canceller refl]
    append text \n "Xsource refl 0 transmitter power_dbm=-3.3 rise=1p"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames" \n "save v(port) i(vsense)"
    set index 0
    foreach codes $sequence {
        append text \n [set_bits {*}$codes]
        append text \n "tran 1p $record 0 $ceiling" \n "wrdata ${name}_$index v(port) i(vsense)" \n "destroy all"
        incr index
    }
    append text \n ".endc" \n ".end"
    simulate $name $text {}
    set index 0
    foreach codes $sequence {
        dict set measured $codes [port_gamma [phasor::read [file join $::work ${name}_$index]]]
        incr index
    }
}

proc entry {codes} {
    return [concat $codes [dict get $::measured $codes]]
}

# Leakage at RFIN with the canceller at fixed codes, against REFL and RFIN ended in 50 ohm
#
# Both are the wave that leaves the coupler toward RFIN, so the receiver's own input match
# cancels. Returns the residual in dB and the canceller's reflection in the circuit.
proc leakage {phase codes} {
    global frequency record settled ceiling
    set text [deck_head "residual leakage at antenna phase $phase"]
    append text \n [canceller refl]
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter rise=1p"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=$phase"
    append text \n "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"
    foreach node {ifip ifin ifqp ifqn} {
        append text \n "C$node $node 0 0.5p"
    }
    append text \n "Xtx_ref tx_ref 0 transmitter rise=1p"
    append text \n "Xcoupler_ref tx_ref ant_ref refl_ref rfin_ref 0 coupler"
    append text \n "Xantenna_ref ant_ref 0 antenna phase=$phase"
    append text \n "Rrefl_ref refl_ref 0 50" \n "Rrfin_ref rfin_ref 0 50"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n [set_bits {*}$codes]
    append text \n "save v(xcoupler.e4) v(xcoupler_ref.e4) v(port) i(vsense)"
    append text \n "tran 1p $record 0 $ceiling"
    append text \n "wrdata leak$phase v(xcoupler.e4) v(xcoupler_ref.e4) v(port) i(vsense)" \n ".endc" \n ".end"
    set waves [simulate leak$phase $text leak$phase]
    set times [phasor::column $waves time]
    set cancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler.e4)] $frequency $settled]]
    set uncancelled [phasor::magnitude [phasor::fit $times [phasor::column $waves v(xcoupler_ref.e4)] $frequency $settled]]
    return [list [expr {20*log10($uncancelled/$cancelled)}] [port_gamma $waves]]
}

# Angle of the I and Q code axes at the IF outputs, in degrees from the IF axes
#
# The IF outputs settle from the operating point, where the carrier is off, so each code gets
# a 3 ns record and its last 0.5 ns is averaged. The differences between the three codes settle
# sooner than the outputs themselves, to within 0.6 deg at 2.5 ns.
proc axis_error {codes} {
    global ceiling
    lassign $codes ci cq
    set step 6
    set di [expr {$ci + $step <= 127 ? $step : -$step}]
    set dq [expr {$cq + $step <= 127 ? $step : -$step}]
    set sequence [list $codes [list [expr {$ci + $di}] $cq] [list $ci [expr {$cq + $dq}]]]
    set text [deck_head "axis angle at the IF outputs"]
    append text \n [canceller refl]
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter rise=1p"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=0"
    append text \n "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"
    foreach node {ifip ifin ifqp ifqn} {
        append text \n "C$node $node 0 0.5p"
    }
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames" \n "save v(ifip) v(ifin) v(ifqp) v(ifqn)"
    set index 0
    foreach point $sequence {
        append text \n [set_bits {*}$point]
        append text \n "tran 2p 3n 0 $ceiling"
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
            lassign [slice $times [phasor::column $waves $name] 2.5e-9 3e-9] - v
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

# Codes of the phase's table entries near a point, for a local fit
#
# Take every entry when the near ones hold one code on either axis, as on the edge of the code
# square, where the cells of a clamped point have no slope along that axis.
proc local {codes point} {
    lassign $point ci cq
    set near [lmap entry $codes {
        if {abs([lindex $entry 0] - $ci) > 3 || abs([lindex $entry 1] - $cq) > 3} continue
        set entry
    }]
    if {[llength $near] < 3 || [llength [lsort -unique [lmap entry $near {lindex $entry 0}]]] < 2
            || [llength [lsort -unique [lmap entry $near {lindex $entry 1}]]] < 2} {
        set near $codes
    }
    return [lmap codes $near {entry $codes}]
}

# Whether the header draws mismatch, from the kit's mismatch sections that it loads
proc mismatch_sample {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    return [regexp -line {^\.lib\s.*_mismatch\s*$} $text]
}

proc main {} {
    global header netlist work centre phases measured stride rounds walk_from walks pass leak antenna cpu targets
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set work [need_env SIGNOFF_DIR]

    # Take the targets from the board as simulated
    set targets [board_targets $phases]
    foreach phase $phases {
        set ideal [codes::target $phase $pass $leak $antenna]
        say [format "phase %3d: target (%.4f, %.4f), %.4f from the ideal board's" $phase {*}[target $phase] \
            [codes::distance [target $phase] $ideal]]
    }

    # Measure the two centre lines
    set line_codes {}
    for {set c 0} {$c < 127} {incr c $stride} {
        lappend line_codes $c
    }
    lappend line_codes 127
    set sequence {}
    foreach c $line_codes {
        lappend sequence [list $c $centre] [list $centre $c]
    }
    measure_codes lines $sequence
    set line_i [lmap c $line_codes {list $c {*}[dict get $measured [list $c $centre]]}]
    set line_q [lmap c $line_codes {list $c {*}[dict get $measured [list $centre $c]]}]
    set centre_gamma [dict get $measured [list $centre $centre]]
    say [format "Gamma_in(64,64) = (%.4f, %.4f), so the target farthest from it is at antenna phase %.1f deg" \
        {*}$centre_gamma [codes::farthest_phase $centre_gamma $pass $leak]]

    # Start each phase from the separable estimate and one code beside it on each axis
    set point [dict create]
    set tried [dict create]
    set next [dict create]
    foreach phase $phases {
        lassign [codes::estimate $line_i $line_q $centre_gamma [target $phase]] ci cq
        say "phase [format %3d $phase]: codes ($ci, $cq) from the centre lines"
        dict set point $phase [list $ci $cq]
        dict set tried $phase {}
        dict set next $phase [list [list $ci $cq] [list [expr {$ci < 127 ? $ci + 1 : $ci - 1}] $cq] \
            [list $ci [expr {$cq < 127 ? $cq + 1 : $cq - 1}]]]
    }

    # Measure, fit locally, and move to the cell of codes around the fitted point, until every
    # phase's cell has been measured
    for {set round 1} {$round <= $rounds} {incr round} {
        set sequence [concat {*}[dict values $next]]
        if {[llength $sequence] == 0} {
            break
        }
        measure_codes refine$round $sequence
        foreach phase $phases {
            dict set tried $phase [lsort -unique [concat [dict get $tried $phase] [dict get $next $phase]]]
            set fitted [codes::solve [local [dict get $tried $phase] [dict get $point $phase]] [target $phase]]
            dict set point $phase $fitted
            set cell [codes::cell {*}$fitted]
            dict set next $phase [lmap codes $cell {
                if {[dict exists $measured $codes]} continue
                set codes
            }]
            say [format "phase %3d, round %d: fitted codes (%.2f, %.2f), %d of its cell still to measure" \
                $phase $round {*}$fitted [llength [dict get $next $phase]]]
        }
    }

    # Walk by a shrinking pattern from each nearest code still well off its target, because the
    # local fit stalls where the map bends at the edge of a dead zone
    set table [lmap codes [dict keys $measured] {entry $codes}]
    set walk [dict create]
    foreach phase $phases {
        set nearest [codes::nearest $table [target $phase]]
        set error [codes::distance [lrange $nearest 2 3] [target $phase]]
        if {$error > $walk_from} {
            dict set walk $phase [list [lrange $nearest 0 1] [expr {$error > 0.01 ? 16 : 2}]]
        }
    }
    for {set round 1} {$round <= $walks && [dict size $walk] > 0} {incr round} {
        set sequence {}
        dict for {phase state} $walk {
            lassign $state current step
            lappend sequence {*}[codes::pattern {*}$current $step]
        }
        measure_codes walk$round $sequence
        foreach phase [dict keys $walk] {
            lassign [dict get $walk $phase] current step
            set best $current
            set best_distance [codes::distance [dict get $measured $current] [target $phase]]
            foreach codes [codes::pattern {*}$current $step] {
                set distance [codes::distance [dict get $measured $codes] [target $phase]]
                if {$distance < $best_distance} {
                    set best $codes
                    set best_distance $distance
                }
            }
            if {$best eq $current} {
                set step [expr {$step/2}]
            }
            say [format "phase %3d, walk %d: codes %s, %.4f from the target" $phase $round $best $best_distance]
            if {$step < 1} {
                dict unset walk $phase
            } else {
                dict set walk $phase [list $best $step]
            }
        }
    }

    # Choose the nearest measured code for each phase
    set table [lmap codes [dict keys $measured] {entry $codes}]
    set chosen [dict create]
    foreach phase $phases {
        set nearest [codes::nearest $table [target $phase]]
        dict set chosen $phase $nearest
        say [format "phase %3d: codes %s, %.4f from the target" $phase [lrange $nearest 0 1] \
            [codes::distance [lrange $nearest 2 3] [target $phase]]]
    }
    say "[dict size $measured] codes measured"

    # Transistor transients with and without cancellation, and the canceller's reflection there
    set worst Inf
    set table_error 0.0
    foreach phase $phases {
        set nearest [dict get $chosen $phase]
        lassign [leakage $phase [lrange $nearest 0 1]] db gamma
        set difference [codes::distance $gamma [lrange $nearest 2 3]]
        say [format "phase %3d: %.2f dB below uncancelled, Gamma_in (%.4f, %.4f) in the circuit against (%.4f, %.4f) in the table, %.4f apart" \
            $phase $db {*}$gamma {*}[lrange $nearest 2 3] $difference]
        set worst [expr {min($worst, $db)}]
        set table_error [expr {max($table_error, $difference)}]
    }

    # Skip the axis deck in a mismatch sample, whose rows judge the residual alone
    set sample [mismatch_sample $header]
    if {!$sample} {
        set axis [axis_error [lrange [dict get $chosen 0] 0 1]]
    }
    say [format "%.1f CPU s in ngspice" $cpu]
    puts [format "worst_db = %.3f" $worst]
    if {!$sample} {
        puts [format "axis_error_deg = %.2f" $axis]
    }
    puts [format "table_error = %.5f" $table_error]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
