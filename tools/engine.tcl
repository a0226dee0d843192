# Comparator signs for the calibration engine

namespace eval engine {}

proc engine::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "engine: $what holds '$value', which is not a number"
        }
    }
}

# Affine fit of the IF outputs to the wave toward RFIN, IF = o + K e
#
# samples is a list of {e_re e_im if_i if_q}, three or more, whose waves span the plane.
# Returns {o_i o_q k_ir k_ii k_qr k_qi}, the rows of K acting on {e_re e_im}.
proc engine::affine_fit {samples} {
    if {[llength $samples] < 3} {
        error "engine: an affine fit needs three waves or more, got [llength $samples]"
    }
    foreach sample $samples {
        if {[llength $sample] != 4} {
            error "engine: a sample is {e_re e_im if_i if_q}, got '$sample'"
        }
        engine::numbers sample $sample
    }

    # Centre the waves and the outputs
    set count [llength $samples]
    foreach name {mean_re mean_im mean_if_i mean_if_q} {
        set $name 0.0
    }
    foreach sample $samples {
        lassign $sample er ei yi yq
        set mean_re [expr {$mean_re + $er/$count}]
        set mean_im [expr {$mean_im + $ei/$count}]
        set mean_if_i [expr {$mean_if_i + $yi/$count}]
        set mean_if_q [expr {$mean_if_q + $yq/$count}]
    }
    foreach name {srr sri sii pr pi qr qi} {
        set $name 0.0
    }
    foreach sample $samples {
        lassign $sample er ei yi yq
        set dr [expr {$er - $mean_re}]
        set di [expr {$ei - $mean_im}]
        set srr [expr {$srr + $dr*$dr}]
        set sri [expr {$sri + $dr*$di}]
        set sii [expr {$sii + $di*$di}]
        set pr [expr {$pr + $dr*($yi - $mean_if_i)}]
        set pi [expr {$pi + $di*($yi - $mean_if_i)}]
        set qr [expr {$qr + $dr*($yq - $mean_if_q)}]
        set qi [expr {$qi + $di*($yq - $mean_if_q)}]
    }

    # Refuse waves on one line, whose fit leaves one direction of K free
    set det [expr {$srr*$sii - $sri*$sri}]
    if {$srr + $sii == 0.0 || $det <= 1e-9*($srr + $sii)**2} {
        error "engine: the waves lie on one line, so K is not fixed"
    }
    set k_ir [expr {($pr*$sii - $pi*$sri)/$det}]
    set k_ii [expr {($pi*$srr - $pr*$sri)/$det}]
    set k_qr [expr {($qr*$sii - $qi*$sri)/$det}]
    set k_qi [expr {($qi*$srr - $qr*$sri)/$det}]
    set o_i [expr {$mean_if_i - $k_ir*$mean_re - $k_ii*$mean_im}]
    set o_q [expr {$mean_if_q - $k_qr*$mean_re - $k_qi*$mean_im}]
    return [list $o_i $o_q $k_ir $k_ii $k_qr $k_qi]
}

# IF outputs {if_i if_q} that a fitted model gives for a wave
proc engine::predict {model wave} {
    if {[llength $model] != 6 || [llength $wave] != 2} {
        error "engine: a model has six numbers and a wave two"
    }
    engine::numbers model $model
    engine::numbers wave $wave
    lassign $model o_i o_q k_ir k_ii k_qr k_qi
    lassign $wave er ei
    return [list [expr {$o_i + $k_ir*$er + $k_ii*$ei}] [expr {$o_q + $k_qr*$er + $k_qi*$ei}]]
}

# Wave alpha + beta Gamma toward RFIN for a reflection at REFL
proc engine::wave {line gamma} {
    if {[llength $line] != 4 || [llength $gamma] != 2} {
        error "engine: a board line has four numbers and a reflection two"
    }
    engine::numbers line $line
    engine::numbers reflection $gamma
    lassign $line ar ai br bi
    lassign $gamma gr gi
    return [list [expr {$ar + $br*$gr - $bi*$gi}] [expr {$ai + $br*$gi + $bi*$gr}]]
}

# Comparator output for a differential input, high only above its offset
proc engine::comparator {value offset} {
    engine::numbers comparator [list $value $offset]
    return [expr {$value > $offset ? 1 : 0}]
}

# Largest IF change on each axis {i q} that an error of size gamma_error in Gamma can cause
#
# The error reaches the wave through beta, and each IF axis through its row of K.
proc engine::if_bound {gamma_error line model} {
    engine::numbers bound [list $gamma_error]
    if {$gamma_error < 0} {
        error "engine: an error bound cannot be negative"
    }
    if {$gamma_error == Inf} {
        return {Inf Inf}
    }
    lassign $line - - br bi
    lassign $model - - k_ir k_ii k_qr k_qi
    set wave [expr {$gamma_error*hypot($br, $bi)}]
    return [list [expr {$wave*hypot($k_ir, $k_ii)}] [expr {$wave*hypot($k_qr, $k_qi)}]]
}

# Error bound of an estimate, three times the largest error seen, or Inf with none seen
proc engine::bound {errors} {
    engine::numbers error $errors
    if {[llength $errors] == 0} {
        return Inf
    }
    set largest 0.0
    foreach value $errors {
        set largest [expr {max($largest, abs($value))}]
    }
    return [expr {3.0*$largest}]
}

# Whether a decision can stand: from a measured code, or with a margin beyond the bound
proc engine::trusted {margin bound measured} {
    engine::numbers margin [list $margin $bound]
    if {![string is boolean -strict $measured]} {
        error "engine: measured must be a boolean, got '$measured'"
    }
    if {$measured} {
        return 1
    }
    return [expr {abs($margin) > $bound ? 1 : 0}]
}

# Plane through the nearest entries of a table of {ci cq re im} to a code
#
# Takes count entries, or more until they span both axes. Returns the plane, as engine::plane
# gives it, and the distance of the nearest entry in codes.
proc engine::nearest_plane {table code {count 6}} {
    lassign $code ci cq
    engine::numbers code $code
    set ranked [lsort -real -index 0 [lmap entry $table {
        lassign $entry i q
        list [expr {hypot($i - $ci, $q - $cq)}] {*}$entry
    }]]
    if {[llength $ranked] < 3} {
        error "engine: a local estimate needs three codes or more"
    }
    for {set taken $count} {$taken <= [llength $ranked]} {incr taken} {
        set fit [engine::plane [lmap entry [lrange $ranked 0 [expr {$taken - 1}]] {lrange $entry 1 end}]]
        if {$fit ne {}} {
            return [list $fit [lindex $ranked 0 0]]
        }
    }
    error "engine: the table's codes do not span both axes"
}

# Reflection {re im distance} at a code from a plane through the nearest entries of a table
proc engine::local_estimate {table code {count 6}} {
    lassign [engine::nearest_plane $table $code $count] fit distance
    lassign $fit mean_i mean_q g_re g_im a_re a_im b_re b_im
    lassign $code ci cq
    set di [expr {$ci - $mean_i}]
    set dq [expr {$cq - $mean_q}]
    return [list [expr {$g_re + $a_re*$di + $b_re*$dq}] [expr {$g_im + $a_im*$di + $b_im*$dq}] $distance]
}

# Plane Gamma = g0 + a (ci - mean) + b (cq - mean) through entries, or empty when they span one axis
proc engine::plane {entries} {
    set count [llength $entries]
    foreach name {mean_i mean_q mean_re mean_im sii siq sqq ri rq ii iq} {
        set $name 0.0
    }
    foreach entry $entries {
        lassign $entry ci cq re im
        set mean_i [expr {$mean_i + $ci/double($count)}]
        set mean_q [expr {$mean_q + $cq/double($count)}]
        set mean_re [expr {$mean_re + $re/$count}]
        set mean_im [expr {$mean_im + $im/$count}]
    }
    foreach entry $entries {
        lassign $entry ci cq re im
        set di [expr {$ci - $mean_i}]
        set dq [expr {$cq - $mean_q}]
        set sii [expr {$sii + $di*$di}]
        set siq [expr {$siq + $di*$dq}]
        set sqq [expr {$sqq + $dq*$dq}]
        set ri [expr {$ri + $di*($re - $mean_re)}]
        set rq [expr {$rq + $dq*($re - $mean_re)}]
        set ii [expr {$ii + $di*($im - $mean_im)}]
        set iq [expr {$iq + $dq*($im - $mean_im)}]
    }
    set det [expr {$sii*$sqq - $siq*$siq}]
    if {$det < 1e-6*max(1.0, ($sii + $sqq)**2)} {
        return {}
    }
    return [list $mean_i $mean_q $mean_re $mean_im \
        [expr {($ri*$sqq - $rq*$siq)/$det}] [expr {($ii*$sqq - $iq*$siq)/$det}] \
        [expr {($rq*$sii - $ri*$siq)/$det}] [expr {($iq*$sii - $ii*$siq)/$det}]]
}

# Cubic interpolation of a measured line at every integer code from 0 to 127
#
# line is a list of {code re im} that must span both ends of the code range, as for
# codes::fill. Each segment is a cubic Hermite curve whose slopes are the central differences
# of the neighbouring codes, which follows the bend of the map between codes 8 apart.
proc engine::cubic_fill {line} {
    set line [lsort -integer -index 0 $line]

    # Refuse what codes::fill refuses
    codes::fill $line

    set count [llength $line]
    set filled {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set previous [lindex $line [expr {max($k - 1, 0)}]]
        set left [lindex $line $k]
        set right [lindex $line [expr {$k + 1}]]
        set next [lindex $line [expr {min($k + 2, $count - 1)}]]
        set c0 [lindex $left 0]
        set c1 [lindex $right 0]
        set width [expr {double($c1 - $c0)}]
        set slopes {}
        foreach part {1 2} {
            lappend slopes [expr {([lindex $right $part] - [lindex $previous $part])/
                double($c1 - [lindex $previous 0])}]
            lappend slopes [expr {([lindex $next $part] - [lindex $left $part])/
                double([lindex $next 0] - $c0)}]
        }
        for {set c $c0} {$c < $c1} {incr c} {
            set u [expr {($c - $c0)/$width}]
            set h00 [expr {(1 + 2*$u)*(1 - $u)**2}]
            set h10 [expr {$u*(1 - $u)**2}]
            set h01 [expr {$u*$u*(3 - 2*$u)}]
            set h11 [expr {$u*$u*($u - 1)}]
            set point {}
            foreach part {1 2} {slope_left slope_right} $slopes {
                lappend point [expr {$h00*[lindex $left $part] + $h10*$width*$slope_left +
                    $h01*[lindex $right $part] + $h11*$width*$slope_right}]
            }
            lappend filled $point
        }
    }
    lappend filled [lrange [lindex $line end] 1 2]
    return $filled
}

# Separable estimate from the two centre lines, and the product of their moves from the centre
#
# fill_i and fill_q hold {re im} at every code, as engine::cubic_fill gives them. Returns
# {re im p_re p_im}, where line_i(ci) + line_q(cq) - centre is the estimate and p is
# (line_i(ci) - centre)(line_q(cq) - centre), the shape of the hybrid's coupling between the axes.
proc engine::separable {fill_i fill_q centre code} {
    lassign $code ci cq
    if {![string is integer -strict $ci] || ![string is integer -strict $cq] ||
        $ci < 0 || $ci > 127 || $cq < 0 || $cq > 127} {
        error "engine: '$code' is not a pair of codes from 0 to 127"
    }
    lassign [lindex $fill_i $ci] ir ii
    lassign [lindex $fill_q $cq] qr qi
    lassign $centre cr cm
    set ar [expr {$ir - $cr}]
    set ai [expr {$ii - $cm}]
    set br [expr {$qr - $cr}]
    set bi [expr {$qi - $cm}]
    return [list [expr {$ir + $qr - $cr}] [expr {$ii + $qi - $cm}] \
        [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

# Complex factor kappa that best maps the products p onto the residuals r, by least squares
#
# pairs is a list of {r_re r_im p_re p_im}.
proc engine::coupling {pairs} {
    set numerator_re 0.0
    set numerator_im 0.0
    set size 0.0
    foreach pair $pairs {
        if {[llength $pair] != 4} {
            error "engine: a pair is {r_re r_im p_re p_im}, got '$pair'"
        }
        engine::numbers pair $pair
        lassign $pair rr ri pr pi
        set numerator_re [expr {$numerator_re + $pr*$rr + $pi*$ri}]
        set numerator_im [expr {$numerator_im + $pr*$ri - $pi*$rr}]
        set size [expr {$size + $pr*$pr + $pi*$pi}]
    }
    if {$size < 1e-24} {
        error "engine: no code off the centre lines to fit the coupling on"
    }
    return [list [expr {$numerator_re/$size}] [expr {$numerator_im/$size}]]
}

# Compile calcore and its testbench into a folder, and return the image
proc engine::compile {root folder} {
    set image [file join $folder residual_engine]
    set sources [lmap path {rtl/calcore.sv rtl/calcore_cosim.sv benches/residual_engine.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -s residual_engine -o $image {*}$sources 2>@1} message]} {
        error "engine: iverilog failed on calcore: $message"
    }
    return $image
}

# Run calcore from reset in its testbench, answering each comparator it asks for
#
# command is called with the axis (I or Q) and the codes {ci cq} that the comparator sees, and
# returns a list whose first element is the sign. Returns {ci cq locked rise_cycle}, with a
# rise cycle of 0 when LOCKED never rose, and the list of everything command returned.
proc engine::run {image command} {
    set channel [open |[list vvp -n $image 2>@1] r+]
    fconfigure $channel -buffering line
    set decisions {}
    set final {}
    set failure [catch {
        while {[gets $channel line] >= 0} {
            if {[regexp {^decide ([IQ]) (\d+) (\d+)$} $line - axis ci cq]} {
                set decision [{*}$command $axis [list $ci $cq]]
                set sign [lindex $decision 0]
                if {$sign ne "0" && $sign ne "1"} {
                    error "engine: the sign for $axis at ($ci, $cq) is '$sign', not 0 or 1"
                }
                lappend decisions $decision
                puts $channel $sign
            } elseif {[regexp {^final (\d+) (\d+) locked ([01]) rose (\d+)$} $line - ci cq locked rise]} {
                set final [list $ci $cq $locked $rise]
            } else {
                error "engine: calcore testbench: $line"
            }
        }
    } message]

    # Close the pipe whatever happened, so that no vvp is left waiting for a sign
    if {[catch {close $channel} closing] && !$failure} {
        set failure 1
        set message "engine: vvp failed: $closing"
    }
    if {$failure} {
        error $message
    }
    if {$final eq {}} {
        error "engine: the calcore testbench ended without its final codes"
    }
    return [list $final $decisions]
}
