# Engine sign tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools codes.tcl]
source [file join $root tools engine.tcl]

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![string is double -strict $a] || abs($a - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# IF outputs of a known receiver, o = (12, -35) mV and K = ((3, 11), (-9, 4))
proc receiver {wave} {
    return [engine::predict {0.012 -0.035 3.0 11.0 -9.0 4.0} $wave]
}

proc samples {waves} {
    return [lmap wave $waves {concat $wave [receiver $wave]}]
}

puts "engine tests: affine fit"

test affine-known {a silent run and two tones a quarter turn apart give o and K back} -body {
    engine::affine_fit [samples {{0 0} {0 -0.006} {0.006 0}}]
} -match near -result {{0.012 1e-9} {-0.035 1e-9} {3.0 1e-6} {11.0 1e-6} {-9.0 1e-6} {4.0 1e-6}}

test affine-order {four unequal waves fit alike in either order} -body {
    set waves {{0.001 0.002} {-0.004 0.003} {0.005 -0.001} {0.0 -0.006}}
    list {*}[engine::affine_fit [samples $waves]] {*}[engine::affine_fit [samples [lreverse $waves]]]
} -match near -result [lrepeat 2 {0.012 1e-9} {-0.035 1e-9} {3.0 1e-6} {11.0 1e-6} {-9.0 1e-6} {4.0 1e-6}]

test affine-swapped-tones {tones swapped between 0 and 90 degrees turn K, so a quadrature slip shows} -body {
    set fitted [engine::affine_fit [list [concat {0 0} [receiver {0 0}]] \
        [concat {0 -0.006} [receiver {0.006 0}]] [concat {0.006 0} [receiver {0 -0.006}]]]]
    lrange $fitted 2 5
} -match near -result {{-11.0 1e-6} {-3.0 1e-6} {-4.0 1e-6} {9.0 1e-6}}

test affine-one-line {waves along one line leave K open and are refused} -body {
    engine::affine_fit [samples {{0 0} {0.003 0.001} {0.006 0.002}}]
} -returnCodes error -match glob -result {*lie on one line*}

test affine-garbled {two samples, a short sample or a word among the numbers is refused} -body {
    list [catch {engine::affine_fit [samples {{0 0} {0.006 0}}]}] \
        [catch {engine::affine_fit {{0 0 0.01} {0.006 0 0.02 0.01} {0 0.006 0.03 0.0}}}] \
        [catch {engine::affine_fit {{0 0 0.01 0.0} {0.006 0 x 0.01} {0 0.006 0.03 0.0}}}]
} -result {1 1 1}

puts "engine tests: waves and signs"

test wave-known {alpha + beta Gamma with alpha = 0.01 - 0.02j, beta = 0.3 + 0.1j, Gamma = 0.2 - 0.1j} -body {
    engine::wave {0.01 -0.02 0.3 0.1} {0.2 -0.1}
} -match near -result {{0.08 1e-12} {-0.03 1e-12}}

test board-line-known {two board runs give alpha and beta back} -body {
    set alpha {0.02 -0.05}
    set beta {0.1 0.2}
    set loaded [engine::wave [concat $alpha $beta] {-0.3333333333333333 0}]
    codes::board_line $alpha $loaded 25
} -match near -result {{0.02 1e-12} {-0.05 1e-12} {0.1 1e-9} {0.2 1e-9}}

test comparator-offset {a comparator is high only above its own offset, in both orders} -body {
    list [engine::comparator 0.005 0.002] [engine::comparator 0.002 0.005] \
        [engine::comparator -0.002 -0.003] [engine::comparator -0.003 -0.002] [engine::comparator 0.002 0.002]
} -result {1 0 1 0 0}

test comparator-garbled {an input that is not a number is refused} -body {
    engine::comparator 5mV 0.002
} -returnCodes error -match glob -result {*not a number*}

puts "engine tests: margin rule"

test bound-largest {the bound is three times the largest error, wherever it stands and whatever its sign} -body {
    list [engine::bound {0.001 -0.0004}] [engine::bound {-0.0004 0.001}] [engine::bound {0.0002 -0.002}]
} -match near -result {{0.003 1e-12} {0.003 1e-12} {0.006 1e-12}}

test bound-none {with no error seen an estimate has no bound} -body {
    engine::bound {}
} -result Inf

test if-bound-known {an error of 0.01 through |beta| = 0.5 and rows of norm 5 and 10} -body {
    engine::if_bound 0.01 {0 0 0.3 0.4} {0 0 3.0 4.0 6.0 -8.0}
} -match near -result {{0.025 1e-12} {0.05 1e-12}}

test trusted-margin {a decision stands when measured, or when its margin clears the bound on either side} -body {
    list [engine::trusted 0.0 0.003 1] [engine::trusted 0.005 0.003 0] [engine::trusted -0.002 0.003 0] \
        [engine::trusted -0.004 0.003 0] [engine::trusted 0.003 0.003 0] [engine::trusted 1.0 Inf 0]
} -result {1 1 0 1 0 0}

test trusted-garbled {a margin or a flag that is garbled is refused} -body {
    list [catch {engine::trusted x 0.003 0}] [catch {engine::trusted 0.01 0.003 maybe}]
} -result {1 1}

puts "engine tests: estimates"

# Skewed plane, 0.005 a code on I and 0.004 on Q with a turn
proc plane_entry {ci cq} {
    return [list $ci $cq [expr {0.1 - 0.005*$ci + 0.001*$cq}] [expr {-0.2 + 0.0005*$ci - 0.004*$cq}]]
}

test local-plane {a plane through the nearest codes gives a code outside them exactly} -body {
    set table {}
    foreach {ci cq} {40 40 41 40 40 41 41 41 60 90} {
        lappend table [plane_entry $ci $cq]
    }
    engine::local_estimate $table {43 42} 4
} -match near -result [list [list [lindex [plane_entry 43 42] 2] 1e-12] [list [lindex [plane_entry 43 42] 3] 1e-12] \
    [list [expr {hypot(2, 1)}] 1e-12]]

test local-one-axis {codes that span one axis only are refused} -body {
    engine::local_estimate [list [plane_entry 40 40] [plane_entry 41 40] [plane_entry 42 40]] {43 42} 3
} -returnCodes error -match glob -result {*do not span both axes*}

test local-widens {a fit that starts on one axis takes further codes until it spans both} -body {
    set table [list [plane_entry 40 40] [plane_entry 41 40] [plane_entry 42 40] [plane_entry 40 50]]
    lrange [engine::local_estimate $table {41 41} 3] 0 1
} -match near -result [list [list [lindex [plane_entry 41 41] 2] 1e-12] [list [lindex [plane_entry 41 41] 3] 1e-12]]

# Line that bends as a parabola on the real part and runs straight on the imaginary part
proc parabola_line {} {
    set line {}
    foreach c {0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127} {
        lappend line [list $c [expr {0.3 - 0.00004*($c - 20)**2}] [expr {-0.004*$c}]]
    }
    return $line
}

test cubic-parabola {the cubic fill follows a parabola between codes 8 apart, where the linear one cuts it} -body {
    set cubic [lindex [engine::cubic_fill [parabola_line]] 44]
    set linear [lindex [codes::fill [parabola_line]] 44]
    list {*}$cubic [expr {[lindex $linear 0] - (0.3 - 0.00004*24**2)}]
} -match near -result {{0.27696 1e-12} {-0.176 1e-12} {-0.00064 1e-9}}

test cubic-through-points {the cubic fill passes through every measured code, the last included} -body {
    set filled [engine::cubic_fill [lreverse [parabola_line]]]
    list [llength $filled] {*}[lindex $filled 40] {*}[lindex $filled 127]
} -match near -result [list {128 0} {0.284 1e-12} {-0.16 1e-12} [list [expr {0.3 - 0.00004*107**2}] 1e-12] {-0.508 1e-12}]

test cubic-garbled {a line that stops short of code 127 is refused} -body {
    engine::cubic_fill [lrange [parabola_line] 0 end-1]
} -returnCodes error -match glob -result {*from code 0 to code 127*}

# Map with a coupling term kappa = 0.02 + 0.3j between the axes
proc coupled_map {ci cq} {
    set ar [expr {-0.004*($ci - 64)}]
    set bi [expr {-0.004*($cq - 64)}]
    set pr 0.0
    set pi [expr {$ar*$bi}]
    return [list [expr {0.1 + $ar + 0.02*$pr - 0.3*$pi}] [expr {0.1 + $bi + 0.02*$pi + 0.3*$pr}]]
}

proc coupled_fills {} {
    set line_i {}
    set line_q {}
    foreach c {0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127} {
        lappend line_i [list $c {*}[coupled_map $c 64]]
        lappend line_q [list $c {*}[coupled_map 64 $c]]
    }
    return [list [codes::fill $line_i] [codes::fill $line_q]]
}

test separable-product {the separable estimate and the product of the line moves at a corner code} -body {
    lassign [coupled_fills] fill_i fill_q
    engine::separable $fill_i $fill_q {0.1 0.1} {96 32}
} -match near -result {{-0.028 1e-12} {0.228 1e-12} {0.0 1e-12} {-0.016384 1e-9}}

test coupling-known {the coupling fitted on corner codes is the one the map holds} -body {
    lassign [coupled_fills] fill_i fill_q
    set pairs {}
    foreach code {{96 32} {40 100} {110 110} {20 20} {70 10}} {
        lassign [engine::separable $fill_i $fill_q {0.1 0.1} $code] re im pr pi
        lassign [coupled_map {*}$code] gr gi
        lappend pairs [list [expr {$gr - $re}] [expr {$gi - $im}] $pr $pi]
    }
    engine::coupling $pairs
} -match near -result {{0.02 1e-9} {0.3 1e-9}}

test coupling-none {codes on the centre lines alone carry no coupling and are refused} -body {
    engine::coupling {{0.0 0.0 0.0 0.0}}
} -returnCodes error -match glob -result {*no code off the centre lines*}

test separable-garbled {a code out of range is refused} -body {
    lassign [coupled_fills] fill_i fill_q
    engine::separable $fill_i $fill_q {0.1 0.1} {128 3}
} -returnCodes error -match glob -result {*not a pair of codes*}

puts "engine tests: calcore in its testbench"

set scratch [makeDirectory engine-scratch]
set image [engine::compile $root $scratch]

# Sign model at the top level's polarity: the I output rises with the I code, the Q output falls
proc signs {target_i target_q axis code} {
    lassign $code ci cq
    if {$axis eq "I"} {
        return [list [expr {$ci > $target_i ? 1 : 0}] $axis {*}$code]
    }
    return [list [expr {$cq < $target_q ? 1 : 0}] $axis {*}$code]
}

test run-known-target {calcore stops next to a target between codes and asserts LOCKED} -body {
    lassign [engine::run $image {signs 70.4 57.7}] final decisions
    lassign $final ci cq locked rise
    list [expr {$ci in {70 71}}] [expr {$cq in {57 58}}] $locked [expr {$rise > 0 && $rise <= 32}]
} -result {1 1 1 1}

test run-edges {32 cycles give 32 decisions on each axis, I first on the falling edge} -body {
    lassign [engine::run $image {signs 70.4 57.7}] final decisions
    set axes [lmap decision $decisions {lindex $decision 1}]
    list [llength [lsearch -all $axes I]] [llength [lsearch -all $axes Q]] [lindex $axes 0] [lindex $axes 1]
} -result {32 32 I Q}

test run-swapped-sign {an I output of the wrong sign drives the I code to an end} -body {
    lassign [engine::run $image {apply {{axis code} {
        lassign $code ci cq
        if {$axis eq "I"} {
            return [expr {$ci < 70.4 ? 1 : 0}]
        }
        return [expr {$cq < 57.7 ? 1 : 0}]
    }}}] final
    expr {[lindex $final 0] in {0 127}}
} -result 1

test run-garbled {a sign that is neither 0 nor 1 is refused} -body {
    engine::run $image {apply {{axis code} {return x}}}
} -returnCodes error -match glob -result {*not 0 or 1*}

cleanupTests
