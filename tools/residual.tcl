# Residual leakage bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phasor.tcl]
source [file join $root tools codes.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools engine.tcl]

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

# Take the same trapezoidal step ceiling in every deck. Trapezoidal steps of h answer a carrier
# f as a circuit would at tan(pi f h)/(pi h), which is 0.19 % high at 1 ps and 2.2 % at 3.33 ps,
# where the board's coupler, the hybrid, the 45 degree line and the tuned stages turned the axis
# deck's axes by 16 degrees. From 1 ps to 0.5 ps they turn by 1.2 degrees, and the canceller's
# reflection at seven codes moves by 0.0043 at most.
set ceiling 1p

# Stride of the two centre lines and the bound on refinement rounds
set stride 8
set rounds 4

# Pattern walk: from how far off a phase walks, and at most how many rounds
set walk_from 0.005
set walks 10

# IF records of the receiver fit and the leakage runs, averaged from if_from to their end. The IF outputs start
# from an operating point with the LO off and settle behind the bbamp's gate capacitance, so
# 2 ns records left the IF model up to 15 mV off the leakage runs, and these keep it within 5 mV.
set if_record 4.0e-9
set if_from 3.0e-9

# Offset search: half span around the receiver's own offset, and bisection steps (0.25 mV)
set offset_span 0.032
set offset_steps 8

# Estimates of Gamma: the nearest codes of a local fit, how far from a measured code it may
# be used, and the bound on rounds of measurements before the engine's decisions must stand
set neighbours 6
set near 2.0
set engine_rounds 8

# Codes measured so far, as "ci cq" -> {re im}: in measured with the carrier of the leakage
# runs, in small at small signal, and the CPU spent in ngspice
set measured [dict create]
set small [dict create]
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
        ".include \"$root/benches/models/clock.spice\"" \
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
        dict set ::boards $phase [codes::board_line {*}$pair 25]
    }
    return $targets
}

# Codes of a sequence not yet in a table (measured or small), each once, sorted
proc unmeasured {table sequence} {
    return [lsort -unique [lmap codes $sequence {
        if {[dict exists [set ::$table] $codes]} continue
        set codes
    }]]
}

# Measure the reflection of the canceller alone at the codes not yet in the table
proc measure_codes {name sequence} {
    global measured record ceiling
    set sequence [unmeasured measured $sequence]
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

# Reflection of the canceller alone at small signal, at the codes not yet in that table
#
# An AC analysis at the carrier has no step to warp it and costs one operating point a code. The
# search for the best codes runs on this table, and the estimates of the engine's decisions
# correct it to the carrier's reflection by what the measured codes show.
proc measure_small {name sequence} {
    global small frequency
    set sequence [unmeasured small $sequence]
    if {[llength $sequence] == 0} {
        return
    }
    say "$name: [llength $sequence] codes at small signal"
    set text [deck_head "canceller code table at small signal"]
    append text \n [canceller refl]
    append text \n "Vsource source 0 dc 0 ac 1" \n "Rsource source refl 50"
    append text \n ".control" \n "save v(port) i(vsense)"
    set index 0
    foreach codes $sequence {
        append text \n [set_bits {*}$codes]
        append text \n "ac lin 1 $frequency $frequency"
        append text \n "let g = (v(port) - 50*i(vsense))/(v(port) + 50*i(vsense))"
        append text \n "let g_re = real(g)" \n "let g_im = imag(g)"
        append text \n "echo \"$index \$&g_re \$&g_im\" >> $name.gamma" \n "destroy all"
        incr index
    }
    append text \n ".endc" \n ".end"
    file delete [file join $::work $name.gamma]
    simulate $name $text {}

    # One line a code, in order: index, real and imaginary part
    set channel [open [file join $::work $name.gamma] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength $sequence]} {
        error "residual: $name wrote [llength $lines] reflections for [llength $sequence] codes (see $name.log)"
    }
    foreach codes $sequence line $lines index [lsearch -all $sequence *] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] != $index ||
                ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
            error "residual: $name wrote '$line' for codes $codes, not its index and a reflection"
        }
        dict set small $codes [lrange $fields 1 2]
    }
}

# Table entry {ci cq re im} of a code, from the measured table or the small-signal one
proc entry {codes {table measured}} {
    return [concat $codes [dict get [set ::$table] $codes]]
}

# Leakage at RFIN with the canceller at fixed codes, against REFL and RFIN ended in 50 ohm
#
# Both are the wave that leaves the coupler toward RFIN, so the receiver's own input match
# cancels. The record runs on to settle the IF outputs. Returns the residual in dB and the
# canceller's reflection in the circuit, both over the code table's window, and the IF outputs
# and the wave over the IF window.
proc leakage {phase codes} {
    global frequency record settled ceiling if_record if_from
    set text [deck_head "residual leakage at antenna phase $phase"]
    append text \n [canceller refl]
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Xtx tx 0 transmitter rise=1p"
    append text \n "Xcoupler tx ant refl rfin 0 coupler"
    append text \n "Xantenna ant 0 antenna phase=$phase"
    append text \n [receiver_load]
    append text \n "Xtx_ref tx_ref 0 transmitter rise=1p"
    append text \n "Xcoupler_ref tx_ref ant_ref refl_ref rfin_ref 0 coupler"
    append text \n "Xantenna_ref ant_ref 0 antenna phase=$phase"
    append text \n "Rrefl_ref refl_ref 0 50" \n "Rrfin_ref rfin_ref 0 50"
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n [set_bits {*}$codes]
    set vectors {v(xcoupler.e4) v(xcoupler_ref.e4) v(port) i(vsense)}
    append text \n "save $vectors v(ifip) v(ifin) v(ifqp) v(ifqn)"
    append text \n "tran 1p $if_record 0 $ceiling"
    append text \n "let vi = v(ifip) - v(ifin)" \n "let vq = v(ifqp) - v(ifqn)"
    append text \n "wrdata leak$phase $vectors vi vq" \n ".endc" \n ".end"
    set waves [simulate leak$phase $text leak$phase]

    # Fit the residual over the same window as the code table, and the IF outputs at the end
    set times [phasor::column $waves time]
    set fitted {}
    foreach name $vectors {
        lassign [slice $times [phasor::column $waves $name] 0 $record] t v
        lappend fitted [phasor::fit $t $v $frequency $settled]
    }
    lassign $fitted cancelled uncancelled port current
    set db [expr {20*log10([phasor::magnitude $uncancelled]/[phasor::magnitude $cancelled])}]
    return [list $db [phasor::gamma $port $current] [list [window_mean $waves vi] [window_mean $waves vq]] \
        [phasor::fit $times [phasor::column $waves v(xcoupler.e4)] $frequency $if_from]]
}

# Receiver behind the canceller, with the IF outputs' loads off the block
#
# ngspice draws mismatch in the order in which instances expand, so the receiver follows the
# canceller in every deck of a sample. The comparators and their clock buffer come after it and
# draw last, and they take no DC from the IF outputs, so the decks that fit the IF outputs leave
# them out.
proc receiver_load {} {
    set lines [list "Xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn ok vcc vdd 0 receiver"]
    foreach node {ifip ifin ifqp ifqn} {
        lappend lines "C$node $node 0 0.5p"
    }
    return [join $lines \n]
}

# Clock buffer and comparators behind the receiver, for the offset search
#
# They follow the receiver in the order of spice/sutleakcal.spice. The series sources shift the
# comparator inputs for the offset search.
proc comparator_block {clock_delay} {
    set lines {}
    foreach node {ifip ifin ifqp ifqn} {
        lappend lines "Vshift$node c$node $node 0"
    }
    lappend lines "Xclock clk 0 smooth_clock vhigh={vdd} delay=$clock_delay" \
        "Xbuffer clk clki clkq vdd 0 clkbuf" \
        "Xcomparator_i cifip cifin clki deci decib vdd 0 strongarm" \
        "Xcomparator_q cifqp cifqn clkq decq decqb vdd 0 strongarm"
    return [join $lines \n]
}

# Mean of one vector of a record over the IF window
proc window_mean {waves name} {
    global if_from
    set times [phasor::column $waves time]
    lassign [slice $times [phasor::column $waves $name] $if_from [lindex $times end]] - values
    if {[llength $values] < 10} {
        error "residual: too few points of $name after [format %g $if_from] s"
    }
    return [expr {[tcl::mathop::+ {*}$values]/[llength $values]}]
}

# IF model of the receiver, IF = o + K e, from a tone at RFIN through 50 ohm
#
# The first run has no tone and gives the offsets with the LO running. The tone phasors are
# fitted from the source itself, so they share the convention of the wave at the coupler.
proc fit_receiver {amplitude} {
    global frequency ceiling if_record if_from
    set text [deck_head "receiver IF model"]
    append text \n [canceller refl] \n "Rrefl refl 0 50"
    append text \n "Xlo loip loin loqp loqn 0 lo_source"
    append text \n "Vtone tone 0 sin(0 0 $frequency 0 0 0)" \n "Rtone tone rfin 50"
    append text \n [receiver_load]
    append text \n ".control" \n "set wr_singlescale" \n "set wr_vecnames"
    append text \n [set_bits 64 64]
    append text \n "save v(tone) v(ifip) v(ifin) v(ifqp) v(ifqn)"
    set runs [list 0 0 $amplitude 0 $amplitude 90]
    set index 0
    foreach {size degrees} $runs {
        append text \n "alter @vtone\[sin\] = \[ 0 [format %.6g $size] $frequency 0 0 $degrees \]"
        append text \n "tran 1p $if_record 0 $ceiling"
        append text \n "let vi = v(ifip) - v(ifin)" \n "let vq = v(ifqp) - v(ifqn)"
        append text \n "wrdata receiver_$index v(tone) vi vq" \n "destroy all"
        incr index
    }
    append text \n ".endc" \n ".end"
    simulate receiver $text {}

    set samples {}
    for {set index 0} {$index < 3} {incr index} {
        set waves [phasor::read [file join $::work receiver_$index]]
        set wave [phasor::fit [phasor::column $waves time] [phasor::column $waves v(tone)] $frequency $if_from]
        lappend samples [list {*}$wave [window_mean $waves vi] [window_mean $waves vq]]
        say [format "receiver run %d: wave (%.2f, %.2f) mV, IF (%.2f, %.2f) mV" $index \
            {*}[lmap value [lindex $samples end] {expr {1e3*$value}}]]
    }
    return [engine::affine_fit $samples]
}

# Offsets of both comparators with the clock running, by bisection on a DC input shift
#
# The LO is off, so each comparator sees the receiver's own DC output plus the shift. Each
# step starts from an operating point, at which the I comparator's latch is metastable because
# CLK low makes it evaluate. The I decision is therefore taken at the falling edge of CLK at
# 6 ns, after the rising edge at 1 ns has reset it, and the Q decision at that rising edge.
proc comparator_offsets {} {
    global offset_span offset_steps
    set text [deck_head "comparator offsets"]
    append text \n [canceller refl] \n "Rrefl refl 0 50"
    append text \n "Xlo loip loin loqp loqn 0 lo_source amplitude=0" \n "Rrfin rfin 0 50"
    append text \n [receiver_load] \n [comparator_block 1n]
    append text \n ".control"
    append text \n [set_bits 64 64]
    append text \n "save v(deci) v(decq) v(ifip) v(ifin) v(ifqp) v(ifqn)"
    append text \n "let own = vector(2)" \n "let bounds = vector(4)" \n "let half = supply/2"
    append text \n "op"
    append text \n "let const.own\[0\] = v(ifip) - v(ifin)" \n "let const.own\[1\] = v(ifqp) - v(ifqn)"
    append text \n "destroy all"
    append text \n "let bounds\[0\] = -own\[0\] - $offset_span" \n "let bounds\[1\] = -own\[0\] + $offset_span"
    append text \n "let bounds\[2\] = -own\[1\] - $offset_span" \n "let bounds\[3\] = -own\[1\] + $offset_span"
    append text \n "let step = 0"
    append text \n "while step < $offset_steps"
    append text \n [join {
        {  let shift_i = (bounds[0] + bounds[1])/2}
        {  let shift_q = (bounds[2] + bounds[3])/2}
        {  let up_i = shift_i/2}
        {  let down_i = -shift_i/2}
        {  let up_q = shift_q/2}
        {  let down_q = -shift_q/2}
        {  alter vshiftifip dc = up_i}
        {  alter vshiftifin dc = down_i}
        {  alter vshiftifqp dc = up_q}
        {  alter vshiftifqn dc = down_q}
        {  tran 10p 8.5n 0 50p}
        {  let last = length(v(deci)) - 1}
        {  let decision_i = v(deci)[last]}
        {  let decision_q = v(decq)[last]}
        {  echo "offset step $&const.step: shift $&const.shift_i $&const.shift_q V, decisions $&decision_i $&decision_q"}
        {  if decision_i > const.half}
        {    let const.bounds[1] = const.shift_i}
        {  else}
        {    let const.bounds[0] = const.shift_i}
        {  end}
        {  if decision_q > const.half}
        {    let const.bounds[3] = const.shift_q}
        {  else}
        {    let const.bounds[2] = const.shift_q}
        {  end}
        {  destroy all}
        {  let step = step + 1}
        {end}
    } \n]
    append text \n "echo \"offsets $&own $&bounds\""
    append text \n ".endc" \n ".end"
    simulate offsets $text {}

    set channel [open [file join $::work offsets.log] r]
    set log [read $channel]
    close $channel
    set number {([-+0-9.eE]+)}
    if {![regexp -line "^\"?offsets [join [lrepeat 6 $number] { }]\"?\\s*\$" $log - own_i own_q low_i high_i low_q high_q]} {
        error "residual: the offset search printed no result (see offsets.log)"
    }

    # Refuse a search that never saw both decisions, because its offset lies outside the span
    set offsets {}
    foreach axis {i q} {
        set own [set own_$axis]
        set low [set low_$axis]
        set high [set high_$axis]
        if {$low <= -$own - $offset_span + 1e-9 || $high >= -$own + $offset_span - 1e-9} {
            error [format "residual: the %s comparator's offset lies beyond %.0f mV of the receiver's own" \
                [string toupper $axis] [expr {1e3*$offset_span}]]
        }
        lappend offsets [expr {$own + ($low + $high)/2}]
    }
    say [format "comparator offsets: I %.2f mV, Q %.2f mV, within %.2f mV (receiver with the LO off: %.2f, %.2f mV)" \
        {*}[lmap value [concat $offsets [expr {2*$offset_span/2**$offset_steps}] $own_i $own_q] {expr {1e3*$value}}]]
    return $offsets
}

# Run calcore from reset on the signs of one phase
#
# Returns {ci cq locked rise_cycle} and the decisions, each {sign axis ci cq margin kind trusted}.
proc run_engine {image phase} {
    return [engine::run $image [list decide $phase]]
}

# Reflection at a code for the engine: {re im bound kind distance}, measured where the table
# holds it
#
# Elsewhere the small-signal reflection is corrected by the difference between the two tables,
# of kind near or far by the distance in codes to the nearest code in both, and a code not yet
# at small signal takes the separable estimate from the centre lines with the coupling term,
# corrected alike.
proc reflection {code} {
    global measured small estimates fill_i fill_q centre_small kappa bound_separable
    if {[dict exists $measured $code]} {
        return [list {*}[dict get $measured $code] 0.0 measured 0.0]
    }
    if {[dict exists $estimates $code]} {
        return [dict get $estimates $code]
    }
    lassign [correction $code] dr di bound class distance
    if {[dict exists $small $code]} {
        lassign [dict get $small $code] re im
        set best [list [expr {$re + $dr}] [expr {$im + $di}] $bound $class $distance]
    } else {
        lassign [engine::separable $fill_i $fill_q $centre_small $code] re im pr pi
        lassign $kappa kr ki
        set best [list [expr {$re + $kr*$pr - $ki*$pi + $dr}] [expr {$im + $kr*$pi + $ki*$pr + $di}] \
            [expr {$bound_separable + $bound}] separable $distance]
    }
    dict set estimates $code $best
    return $best
}

# Difference {re im} between the measured and the small-signal tables at a code, its bound,
# its kind and the distance to the nearest code in both
#
# Within near codes of one the bound is the largest error seen there; farther out it grows with
# the distance at the largest rate seen.
proc correction {code} {
    global near bound_near rate_far difference_table
    lassign [estimate_difference $difference_table $code] dr di distance
    if {$distance <= $near} {
        return [list $dr $di $bound_near near $distance]
    }
    return [list $dr $di [expr {$rate_far*$distance}] far $distance]
}

# Entries {ci cq re im} of the difference between the two tables, at every code in both
proc differences {} {
    global measured small
    set found {}
    dict for {codes gamma} $measured {
        if {![dict exists $small $codes]} continue
        lassign $gamma mr mi
        lassign [dict get $small $codes] sr si
        lappend found [list {*}$codes [expr {$mr - $sr}] [expr {$mi - $si}]]
    }
    return $found
}

# Difference {re im distance} at a code from a plane through the nearest entries of a table of
# differences, or the nearest entry's where they do not span both axes, with the distance of
# the nearest entry in codes
#
# The difference changes slowly with the codes: left out in turn, codes within two of another
# were found again within 0.0003 by the plane and within 0.0022 by the nearest entry alone.
proc estimate_difference {table code} {
    global neighbours
    if {[llength $table] == 0} {
        error "residual: no code is in both tables, so the small-signal table cannot be corrected"
    }
    lassign $code ci cq
    set nearest {}
    set distance Inf
    foreach entry $table {
        lassign $entry i q dr di
        set d [expr {hypot($i - $ci, $q - $cq)}]
        if {$d < $distance} {
            set distance $d
            set nearest [list $dr $di]
        }
    }
    if {[llength $table] >= 3 && ![catch {engine::local_estimate $table $code $neighbours} fit]} {
        return [list {*}[lrange $fit 0 1] $distance]
    }
    return [list {*}$nearest $distance]
}

# One comparator decision of the engine at a code, with its margin and whether it can stand
proc decide {phase axis code} {
    global model offsets boards
    lassign [reflection $code] re im bound kind
    set line [dict get $boards $phase]
    set outputs [engine::predict $model [engine::wave $line [list $re $im]]]
    set bounds [engine::if_bound $bound $line $model]
    set index [expr {$axis eq "I" ? 0 : 1}]
    set value [lindex $outputs $index]
    set offset [lindex $offsets $index]
    set margin [expr {$value - $offset}]
    set trusted [engine::trusted $margin [lindex $bounds $index] [expr {$kind eq "measured"}]]
    return [list [engine::comparator $value $offset] $axis {*}$code $margin $kind $trusted]
}

# Bounds on the estimates of Gamma, from the errors they make on the tables
#
# The separable estimate, with the coupling term fitted to every small-signal code off the
# centre lines, is judged on those codes. The correction is judged by leaving each code of both
# tables out and estimating its difference from the others: by the error, where the nearest
# other lies within near codes, and by the error per code of distance beyond. Errors of earlier
# estimates that were then measured count too.
proc estimator {line_points} {
    global small fill_i fill_q centre_small kappa near bound_separable bound_near rate_far seen estimates difference_table
    set estimates [dict create]
    set difference_table [differences]

    set pairs {}
    dict for {codes gamma} $small {
        if {$codes in $line_points} continue
        lassign [engine::separable $fill_i $fill_q $centre_small $codes] re im pr pi
        lassign $gamma gr gi
        lappend pairs [list [expr {$gr - $re}] [expr {$gi - $im}] $pr $pi]
    }
    set kappa [engine::coupling $pairs]
    lassign $kappa kr ki
    set separable_errors [lmap pair $pairs {
        lassign $pair rr ri pr pi
        expr {hypot($rr - $kr*$pr + $ki*$pi, $ri - $kr*$pi - $ki*$pr)}
    }]

    set near_errors {}
    set far_rates {}
    foreach entry $difference_table {
        set others [lsearch -all -inline -exact -not $difference_table $entry]
        if {[llength $others] == 0} continue
        lassign [estimate_difference $others [lrange $entry 0 1]] dr di distance
        set error [codes::distance [list $dr $di] [lrange $entry 2 3]]
        if {$distance <= $near} {
            lappend near_errors $error
        } else {
            lappend far_rates [expr {$error/$distance}]
        }
    }
    set bound_separable [engine::bound [concat $separable_errors [dict get $seen separable]]]
    set rate_far [engine::bound [concat $far_rates [dict get $seen far]]]
    if {[llength $near_errors] + [llength [dict get $seen near]] > 0} {
        set bound_near [engine::bound [concat $near_errors [dict get $seen near]]]
    } else {
        set bound_near [expr {$rate_far*$near}]
    }
    say [format "coupling (%.3f, %.3f); bounds on Gamma %.4f separable, %.4f corrected near, %.5f a code corrected far (%d, %d and %d errors)" \
        $kr $ki $bound_separable $bound_near $rate_far [llength $separable_errors] [llength $near_errors] [llength $far_rates]]
}

# Codes that calcore reaches in each phase, measuring every code whose decision could flip
#
# A doubtful decision at a code with no small-signal reflection measures that first, and one
# at a code that has it measures the carrier's reflection there. Returns the final state of
# each phase, the rounds of measurements and the codes measured with the carrier for them.
proc engine_codes {image line_points} {
    global phases engine_rounds measured small seen near
    set seen [dict create separable {} near {} far {}]
    set added 0
    for {set round 1} {1} {incr round} {
        estimator $line_points
        set results [dict create]
        set doubtful [dict create]
        foreach phase $phases {
            lassign [run_engine $image $phase] final decisions
            dict set results $phase $final
            set doubts 0
            foreach decision $decisions {
                lassign $decision sign axis ci cq margin kind trusted
                if {!$trusted} {
                    incr doubts
                    dict set doubtful [list $ci $cq] [reflection [list $ci $cq]]
                }
            }
            say [format "phase %3d, round %d: calcore at (%d, %d), LOCKED %s, %d decisions, %d of them to measure" \
                $phase $round {*}[lrange $final 0 1] [expr {[lindex $final 2] ? "high" : "low"}] \
                [llength $decisions] $doubts]
        }
        if {[dict size $doubtful] == 0} {
            return [list $results [expr {$round - 1}] $added]
        }
        if {$round > $engine_rounds} {
            error "residual: calcore's decisions still rest on [dict size $doubtful] estimated codes after $engine_rounds rounds"
        }
        set at_small {}
        set with_carrier {}
        dict for {codes estimate} $doubtful {
            if {[lindex $estimate 3] eq "separable"} {
                lappend at_small $codes
            } else {
                lappend with_carrier $codes
            }
        }
        measure_small small$round $at_small
        measure_codes engine$round $with_carrier
        incr added [llength $with_carrier]

        # Record how far each estimate lay from what was then measured
        set table [differences]
        dict for {codes estimate} $doubtful {
            lassign $estimate re im bound kind distance
            if {$kind eq "separable"} {
                lassign [estimate_difference $table $codes] dr di
                lassign [dict get $small $codes] sr si
                dict lappend seen separable [codes::distance [list $re $im] [list [expr {$sr + $dr}] [expr {$si + $di}]]]
            } elseif {$kind eq "near"} {
                dict lappend seen near [codes::distance [list $re $im] [dict get $measured $codes]]
            } else {
                dict lappend seen far [expr {[codes::distance [list $re $im] [dict get $measured $codes]]/$distance}]
            }
        }
    }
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
    return [lmap codes $near {entry $codes small}]
}

# Whether the header draws mismatch, from the kit's mismatch sections that it loads
proc mismatch_sample {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    return [regexp -line {^\.lib\s.*_mismatch\s*$} $text]
}

proc main {} {
    global header netlist work centre phases measured small stride rounds walk_from walks pass leak antenna cpu targets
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

    # Measure the two centre lines at small signal
    set line_codes {}
    for {set c 0} {$c < 127} {incr c $stride} {
        lappend line_codes $c
    }
    lappend line_codes 127
    set sequence {}
    foreach c $line_codes {
        lappend sequence [list $c $centre] [list $centre $c]
    }
    measure_small lines $sequence
    set line_points $sequence
    set line_i [lmap c $line_codes {list $c {*}[dict get $small [list $c $centre]]}]
    set line_q [lmap c $line_codes {list $c {*}[dict get $small [list $centre $c]]}]
    set centre_gamma [dict get $small [list $centre $centre]]
    say [format "Gamma_in(64,64) = (%.4f, %.4f) at small signal, so the target farthest from it is at antenna phase %.1f deg" \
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
        measure_small refine$round $sequence
        foreach phase $phases {
            dict set tried $phase [lsort -unique [concat [dict get $tried $phase] [dict get $next $phase]]]
            set fitted [codes::solve [local [dict get $tried $phase] [dict get $point $phase]] [target $phase]]
            dict set point $phase $fitted
            set cell [codes::cell {*}$fitted]
            dict set next $phase [unmeasured small $cell]
            say [format "phase %3d, round %d: fitted codes (%.2f, %.2f), %d of its cell still to measure" \
                $phase $round {*}$fitted [llength [dict get $next $phase]]]
        }
    }

    # Walk by a shrinking pattern from each nearest code still well off its target, because the
    # local fit stalls where the map bends at the edge of a dead zone
    set table [lmap codes [dict keys $small] {entry $codes small}]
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
        measure_small walk$round $sequence
        foreach phase [dict keys $walk] {
            lassign [dict get $walk $phase] current step
            set best $current
            set best_distance [codes::distance [dict get $small $current] [target $phase]]
            foreach codes [codes::pattern {*}$current $step] {
                set distance [codes::distance [dict get $small $codes] [target $phase]]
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

    # Choose the nearest code at small signal for each phase, and measure it, the codes a step
    # from it on each axis and the centre with the carrier. They start the correction of the
    # small-signal table where calcore's last decisions fall, about half a code from the null at
    # small signal.
    set table [lmap codes [dict keys $small] {entry $codes small}]
    set chosen [dict create]
    set seeds [list [list $centre $centre]]
    foreach phase $phases {
        set nearest [codes::nearest $table [target $phase]]
        dict set chosen $phase [lrange $nearest 0 1]
        lappend seeds [lrange $nearest 0 1] {*}[codes::pattern {*}[lrange $nearest 0 1] 1]
        say [format "phase %3d: codes %s, %.4f from the target at small signal" $phase [lrange $nearest 0 1] \
            [codes::distance [lrange $nearest 2 3] [target $phase]]]
    }
    say "[dict size $small] codes measured at small signal"
    measure_small seeds $seeds
    measure_codes best $seeds
    foreach phase $phases {
        set codes [dict get $chosen $phase]
        say [format "phase %3d: codes %s, %.4f from the target with the carrier, %.4f from the small-signal reflection" \
            $phase $codes [codes::distance [dict get $measured $codes] [target $phase]] \
            [codes::distance [dict get $measured $codes] [dict get $small $codes]]]
    }

    # Axis angle at the nominal corners, from the best codes of antenna phase 0
    if {![mismatch_sample $header]} {
        puts [format "axis_error_deg = %.2f" [axis_error [dict get $chosen 0]]]
    }
    calcore_residual $line_i $line_q $line_points
}

# Residual at the codes that calcore reaches on the fitted receiver and comparators, with the
# best of the codes measured with the carrier for comparison
proc calcore_residual {line_i line_q line_points} {
    global measured small phases boards model offsets fill_i fill_q centre_small centre cpu
    set fill_i [engine::cubic_fill $line_i]
    set fill_q [engine::cubic_fill $line_q]
    set centre_small [dict get $small [list $centre $centre]]

    # Size the tone like the wave four codes from the null
    set steps {}
    foreach line [list $line_i $line_q] {
        foreach left [lrange $line 0 end-1] right [lrange $line 1 end] {
            lappend steps [expr {[codes::distance [lrange $left 1 2] [lrange $right 1 2]]/
                ([lindex $right 0] - [lindex $left 0])}]
        }
    }
    set step [expr {[tcl::mathop::+ {*}$steps]/[llength $steps]}]
    set betas [lmap phase $phases {
        lassign [dict get $boards $phase] - - br bi
        expr {hypot($br, $bi)}
    }]
    set amplitude [expr {4*$step*[tcl::mathop::+ {*}$betas]/[llength $betas]}]
    say [format "mean step %.4f a code, so a tone of %.2f mV at RFIN" $step [expr {1e3*$amplitude}]]

    # Fit the receiver and find the comparator offsets
    set model [fit_receiver $amplitude]
    say [format "IF offset o = (%.2f, %.2f) mV with the LO running, K = ((%.2f, %.2f), (%.2f, %.2f))" \
        {*}[lmap value [lrange $model 0 1] {expr {1e3*$value}}] {*}[lrange $model 2 5]]
    set offsets [comparator_offsets]

    # Run calcore until each of its decisions stands, then measure its final codes
    set image [engine::compile $::root $::work]
    lassign [engine_codes $image $line_points] results rounds added
    set finals [lmap phase $phases {lrange [dict get $results $phase] 0 1}]
    set missing [unmeasured measured $finals]
    measure_small finals $missing
    measure_codes finals $missing
    say "calcore's decisions stand after $rounds rounds, on [expr {$added + [llength $missing]}] codes measured with the carrier for them"

    # Leakage at calcore's codes, and the IF outputs there against the model
    set worst Inf
    set best Inf
    set distance 0
    set table_error 0.0
    set if_error 0.0
    set misses {}
    set table [lmap codes [dict keys $small] {entry $codes small}]
    set measured_table [lmap codes [dict keys $measured] {entry $codes}]
    foreach phase $phases {
        lassign [dict get $results $phase] ci cq locked rise
        set codes [list $ci $cq]
        set line [dict get $boards $phase]
        set gamma [dict get $measured $codes]
        lassign [leakage $phase $codes] db circuit outputs wave

        set difference [codes::distance $circuit $gamma]
        set table_error [expr {max($table_error, $difference)}]
        set worst [expr {min($worst, $db)}]

        # Best of the codes measured with the carrier, which hold each phase's null
        set nearest [lrange [codes::nearest $measured_table [target $phase]] 0 1]
        set best_db [residual_db $line [dict get $measured $nearest]]
        set best [expr {min($best, $best_db)}]
        set apart [expr {max(abs($ci - [lindex $nearest 0]), abs($cq - [lindex $nearest 1]))}]
        set distance [expr {max($distance, $apart)}]

        # Compare the IF outputs with the model at the table's Gamma and at the wave simulated
        set predicted [engine::predict $model [engine::wave $line $gamma]]
        set affine [engine::predict $model $wave]
        set code_step [code_steps $table $codes $line]
        set errors {}
        set affine_errors {}
        foreach simulated $outputs expected $predicted fitted $affine limit $code_step axis {I Q} {
            set error [expr {abs($simulated - $expected)}]
            lappend errors $error
            lappend affine_errors [expr {abs($simulated - $fitted)}]
            set if_error [expr {max($if_error, $error)}]
            if {$error > $limit} {
                lappend misses [format "%s at phase %d: %.1f mV against a code step of %.1f mV" \
                    $axis $phase [expr {1e3*$error}] [expr {1e3*$limit}]]
            }
        }

        say [format "phase %3d: calcore (%d, %d), LOCKED %s, best (%d, %d), %d codes apart" \
            $phase $ci $cq [expr {$locked ? "rose at cycle $rise" : "did not rise"}] \
            {*}[lrange $nearest 0 1] $apart]
        say [format "phase %3d: %.2f dB below uncancelled at calcore's codes (%.2f dB from the table), %.2f dB at the best" \
            $phase $db [residual_db $line $gamma] $best_db]
        say [format "phase %3d: Gamma_in (%.4f, %.4f) in the circuit against (%.4f, %.4f) in the table, %.4f apart" \
            $phase {*}$circuit {*}$gamma $difference]
        say [format "phase %3d: IF (%.1f, %.1f) mV, model %.1f and %.1f mV off (%.1f and %.1f mV at the simulated wave), code step %.1f and %.1f mV" \
            $phase {*}[lmap value [concat $outputs $errors $affine_errors $code_step] {expr {1e3*$value}}]]
    }

    say [format "%.1f CPU s in ngspice" $cpu]
    puts [format "worst_db = %.3f" $worst]
    puts [format "best_db = %.3f" $best]
    puts [format "code_distance = %d" $distance]
    puts [format "if_model_error_mv = %.2f" [expr {1e3*$if_error}]]
    puts [format "table_error = %.5f" $table_error]
    if {[llength $misses] > 0} {
        error "residual: the IF model misses by more than a code step, so calcore's codes may be wrong: [join $misses {; }]"
    }
}

# Residual below uncancelled that the board's line gives for a reflection at REFL
proc residual_db {line gamma} {
    lassign $line ar ai
    return [expr {20*log10(hypot($ar, $ai)/[phasor::magnitude [engine::wave $line $gamma]])}]
}

# IF change {i q} of one code step, each on its own axis, from a local fit of the table
proc code_steps {table codes line} {
    global model neighbours
    lassign [engine::nearest_plane $table $codes $neighbours] fit
    lassign $fit - - - - a_re a_im b_re b_im
    lassign $line - - br bi
    set steps {}
    foreach slope [list [list $a_re $a_im] [list $b_re $b_im]] index {0 1} {
        lassign $slope sr si
        set wave [list [expr {$br*$sr - $bi*$si}] [expr {$br*$si + $bi*$sr}]]
        set origin [engine::predict $model {0 0}]
        set moved [engine::predict $model $wave]
        lappend steps [expr {abs([lindex $moved $index] - [lindex $origin $index])}]
    }
    return $steps
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
