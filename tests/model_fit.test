# ------------------------------------------------------------------------------
# model_fit.test -- tests of the kerpa_pa model fit
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
if {![info exists ::kerpa_root]} {
    set ::kerpa_root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $::kerpa_root tcl]
}
source [file join $::kerpa_root model model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc grid {start stop step} {
    set result {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-15} {incr index} {
        lappend result [expr {$start + $index * $step}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Least squares and the simplex
# ------------------------------------------------------------------------------
test least-squares-line {a line through exact points is recovered} -body {
    set x {0.0 1.0 2.0 3.0 4.0}
    set y [lmap v $x { expr {2.5 - 0.75 * $v} }]
    lassign [kerpa::model::least_squares [list [lrepeat 5 1.0] $x] $y] offset slope
    list [near $offset 2.5 1e-12] [near $slope -0.75 1e-12]
} -result {1 1}

test least-squares-order {swapping the bases swaps the coefficients} -body {
    set x {1.0 2.0 3.0 4.0}
    set y [lmap v $x { expr {0.3 * $v + 2.0 * $v * $v} }]
    set squares [lmap v $x { expr {$v * $v} }]
    list [lmap c [kerpa::model::least_squares [list $x $squares] $y] { format %.6f $c }] \
         [lmap c [kerpa::model::least_squares [list $squares $x] $y] { format %.6f $c }]
} -result {{0.300000 2.000000} {2.000000 0.300000}}

test least-squares-short {a basis shorter than the targets fails} -body {
    kerpa::model::least_squares {{1 2 3}} {1 2 3 4}
} -returnCodes error -match glob -result {*has 3 points, the targets 4*}

test least-squares-singular {two equal bases fail} -body {
    kerpa::model::least_squares {{1 2 3} {1 2 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test least-squares-garbled {a target that is no number fails} -body {
    kerpa::model::least_squares {{1 2 3}} {1 abc 3}
} -returnCodes error -match glob -result {*'abc'*}

test minimize-bowl {the simplex finds the least of a shifted bowl} -body {
    proc bowl {point} {
        lassign $point x y
        expr {($x - 1.5) ** 2 + 4.0 * ($y + 0.5) ** 2}
    }
    lassign [kerpa::model::minimize bowl {0.0 0.0} {0.5 0.5}] point cost
    list [near [lindex $point 0] 1.5 1e-4] [near [lindex $point 1] -0.5 1e-4] [near $cost 0.0 1e-8]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Input, bias and compression
# ------------------------------------------------------------------------------
test source-matched {a matched 50 ohm input sees half the open-circuit voltage} -body {
    # 0 dBm available: 0.316 V into 50 ohm
    near [kerpa::model::source_amplitude 0 50.0 0.0 2.44e9] 0.316228 1e-6
} -result 1

test source-capacitive {a capacitive input divides by |Z / (Z + 50)|} -body {
    set w [expr {2 * acos(-1.0) * 2.44e9}]
    set zin [expr {1.0 / ($w * 1e-12)}]
    set expected [expr {0.632456 * $zin / hypot(50.0, $zin)}]
    near [kerpa::model::source_amplitude 0 1e12 1e-12 2.44e9] $expected 1e-5
} -result 1

test shunt-rc {an admittance of 2 mS and 0.5 pF at 2.44 GHz} -body {
    set b [expr {2 * acos(-1.0) * 2.44e9 * 0.5e-12}]
    lassign [kerpa::model::shunt_rc [list 2e-3 $b] 2.44e9] r c
    list [near $r 500.0 1e-9] [near $c 0.5e-12 1e-20]
} -result {1 1}

test shunt-rc-sign {an admittance with a negative real part fails} -body {
    kerpa::model::shunt_rc {-2e-3 1e-3} 2.44e9
} -returnCodes error -match glob -result {*no positive real part*}

test shunt-rc-garbled {an admittance that is no pair of numbers fails} -body {
    kerpa::model::shunt_rc {2e-3} 2.44e9
} -returnCodes error -match glob -result {*not a pair of numbers*}

test threshold-square-law {square-law currents give back their threshold} -body {
    # I = 0.2 (V - 0.38)^2
    set low [list 0.52 [expr {0.2 * 0.14 ** 2}]]
    set high [list 0.55 [expr {0.2 * 0.17 ** 2}]]
    near [kerpa::model::threshold $low $high] 0.38 1e-9
} -result 1

test threshold-swapped {the higher operating point first fails} -body {
    kerpa::model::threshold [list 0.55 [expr {0.2 * 0.17 ** 2}]] [list 0.52 [expr {0.2 * 0.14 ** 2}]]
} -returnCodes error -match glob -result {*rising*}

test bias-factor-unity {the bias factor is 1 at the settled VBF and 0 far below} -body {
    list [near [kerpa::model::bias_factor 0.52 0.52 0.38 0.02] 1.0 1e-3] \
         [near [kerpa::model::bias_factor 0.0 0.52 0.38 0.02] 0.0 1e-3]
} -result {1 1}

test rapp-known {the compression fit recovers its own curve} -body {
    set truth {g0 0.054 i1_sat 0.015 p_rapp 2.0}
    set amplitudes {0.17 0.27 0.38 0.53}
    set currents [lmap a $amplitudes { kerpa::model::rapp $a $truth }]
    set fit [kerpa::model::fit_rapp $amplitudes $currents]
    list [relative [dict get $fit g0] 0.054 0.01] [relative [dict get $fit i1_sat] 0.015 0.01] \
         [relative [dict get $fit p_rapp] 2.0 0.05] [expr {[dict get $fit rms_db] < 0.01}]
} -result {1 1 1 1}

test rapp-order {amplitudes out of order fail} -body {
    kerpa::model::fit_rapp {0.27 0.17 0.38 0.53} {0.011 0.008 0.013 0.014}
} -returnCodes error -match glob -result {*must rise*}

test rapp-three-levels {three levels are too few for the compression fit} -body {
    kerpa::model::fit_rapp {0.17 0.27 0.38} {0.008 0.011 0.013}
} -returnCodes error -match glob -result {*four levels*}

# ------------------------------------------------------------------------------
# Time responses
# ------------------------------------------------------------------------------
test lowpass-step {a lag of 10 ns reaches 63 percent at 10 ns} -body {
    set times [grid 0 30e-9 0.5e-9]
    set output [kerpa::model::lowpass $times [lrepeat [llength $times] 1.0] 10e-9]
    near [lindex $output 20] [expr {1.0 - exp(-1.0)}] 1e-9
} -result 1

test charge-known {the charge fit recovers a fast rise and a decaying overshoot} -body {
    set times [grid 0 1.4e-6 2e-9]
    set values [lmap c [kerpa::model::cascade_response $times 20e-9] s [kerpa::model::step_response $times 200e-9] {
        expr {1.04 * $c - 0.04 * $s}
    }]
    set fit [kerpa::model::fit_charge $times $values]
    list [relative [dict get $fit tau_fast] 20e-9 0.05] [relative [dict get $fit tau_slow] 200e-9 0.02] \
         [near [dict get $fit w_fast] 1.04 0.002]
} -result {1 1 1}

test charge-unsettled {a charge that ends far from its final value fails} -body {
    set times [grid 0 100e-9 2e-9]
    kerpa::model::fit_charge $times [kerpa::model::step_response $times 200e-9]
} -returnCodes error -match glob -result {*not settled*}

test charge-garbled {a charge sample that is no number fails} -body {
    set times [grid 0 100e-9 5e-9]
    set values [lrepeat [llength $times] 1.0]
    lset values 3 nan
    kerpa::model::fit_charge $times $values
} -returnCodes error -match glob -result {*not a finite number*}

test rise-known {the rise fit recovers its time constant} -body {
    set times [grid 0 40e-9 0.5e-9]
    relative [kerpa::model::fit_rise $times [kerpa::model::step_response $times 5.5e-9]] 5.5e-9 1e-3
} -result 1

test kick-known {the kick fit recovers gain and decay} -body {
    set times [grid 0 300e-9 1e-9]
    set values [lmap v [kerpa::model::kick_shape $times 5e-9 45e-9] { expr {4.4e-3 * $v} }]
    set fit [kerpa::model::fit_kick $times $values 5e-9]
    list [relative [dict get $fit rel_kick] 4.4e-3 1e-3] [relative [dict get $fit tau_kick] 45e-9 1e-3]
} -result {1 1}

test step-known {the RF-start fit recovers step gain, fall and recovery} -body {
    set times [grid 0.2e-9 30e-9 0.41e-9]
    set envelope [kerpa::model::envelope $times 0.53 3e-9]
    set dip [kerpa::model::lowpass $times $envelope 2e-9]
    set held [kerpa::model::lowpass $times $envelope 50e-9]
    set values [lmap d $dip h $held { expr {-6e-3 * ($d - $h) - 1.5e-3 * $h} }]
    set fit [kerpa::model::fit_step $times $values 0.53 3e-9 1.5e-3]
    list [relative [dict get $fit step_gain] 6e-3 1e-3] [relative [dict get $fit tau_dip] 2e-9 1e-3] \
         [relative [dict get $fit tau_step] 50e-9 1e-3]
} -result {1 1 1}

test step-sign {a VBF that rises when RF starts gives a negative step gain} -body {
    set times [grid 0.2e-9 30e-9 0.41e-9]
    set envelope [kerpa::model::envelope $times 0.53 3e-9]
    set dip [kerpa::model::lowpass $times $envelope 2e-9]
    set held [kerpa::model::lowpass $times $envelope 50e-9]
    set values [lmap d $dip h $held { expr {2e-3 * ($d - $h) - 0.8e-3 * $h} }]
    set fit [kerpa::model::fit_step $times $values 0.53 3e-9 0.8e-3]
    list [relative [dict get $fit step_gain] -2e-3 1e-3] [relative [dict get $fit tau_step] 50e-9 1e-3]
} -result {1 1}

test step-garbled {a step sample that is no number fails} -body {
    set times [grid 0.2e-9 30e-9 0.41e-9]
    set values [lrepeat [llength $times] -1e-3]
    lset values 5 {}
    kerpa::model::fit_step $times $values 0.53 3e-9 0.0
} -returnCodes error -match glob -result {*not a finite number*}

test step-unresolved {a recovery far longer than the samples fails} -body {
    set times [grid 0.2e-9 30e-9 0.41e-9]
    set envelope [kerpa::model::envelope $times 0.53 3e-9]
    set dip [kerpa::model::lowpass $times $envelope 2e-9]
    set values [lmap d $dip { expr {-6e-3 * $d} }]
    kerpa::model::fit_step $times $values 0.53 3e-9 0.0
} -returnCodes error -match glob -result {*do not resolve*}

# ------------------------------------------------------------------------------
# Driven levels and the model card
# ------------------------------------------------------------------------------
# transistor figures made from a known model, so the fit must give it back
proc known_levels {} {
    set quiet {rin 327.0 cin 0.354e-12 vbf_final 0.5207 v_on 0.385 q_soft 0.02 iq0 3.88e-3 idd0 3.03e-3}
    set truth {g0 0.054 i1_sat 0.015 p_rapp 2.0}
    set first 56.5
    set second 20.0
    set levels [dict create]
    foreach drive {-10 -6 -3 0} {
        set a [kerpa::model::source_amplitude $drive 327.0 0.354e-12 2.44e9]
        set bias [kerpa::model::bias_factor [expr {0.5207 - 1.5e-3 * $a}] 0.5207 0.385 0.02]
        set current [expr {$bias * [kerpa::model::rapp $a $truth]}]
        set pout [expr {($first * $current) ** 2 / 100.0}]
        set k2 [expr {0.45 * exp(-3.4 * $a)}]
        dict set levels $drive [dict create pout_w $pout \
            h2_dbc [expr {20.0 * log10($k2 * $second / $first)}] \
            vbf [expr {0.5207 - 1.5e-3 * $a}] \
            idc [expr {3.88e-3 * $bias * $bias + 0.4 * $current + 30.0 * $current * $current}] \
            idd [expr {3.03e-3 + 1.4e-3 * $a + 0.6e-3 * $a * $a}]]
    }
    return [list $quiet [dict create first $first second $second] $levels]
}

test levels-known {the level fit gives back the model that made the levels} -body {
    lassign [known_levels] quiet transfer levels
    set fit [kerpa::model::fit_levels $quiet $transfer $levels 2.44e9]
    list [relative [dict get $fit g0] 0.054 0.01] [relative [dict get $fit i1_sat] 0.015 0.01] \
         [relative [dict get $fit droop] 1.5e-3 1e-6] [relative [dict get $fit k2] 0.45 1e-6] \
         [relative [dict get $fit k2_fall] 3.4 1e-6] [relative [dict get $fit idd1] 1.4e-3 1e-6] \
         [relative [dict get $fit dc2] 30.0 0.05]
} -result {1 1 1 1 1 1 1}

test levels-missing {a level without its output power fails} -body {
    lassign [known_levels] quiet transfer levels
    dict unset levels -3 pout_w
    kerpa::model::fit_levels $quiet $transfer $levels 2.44e9
} -returnCodes error -match glob -result {*level -3 dBm has no pout_w*}

test levels-garbled {a level figure that is no number fails} -body {
    lassign [known_levels] quiet transfer levels
    dict set levels -6 idd 3.1mA
    kerpa::model::fit_levels $quiet $transfer $levels 2.44e9
} -returnCodes error -match glob -result {*'3.1mA'*}

test levels-no-transfer {a missing transfer at 2f0 fails} -body {
    lassign [known_levels] quiet transfer levels
    kerpa::model::fit_levels $quiet [dict create first 56.5] $levels 2.44e9
} -returnCodes error -match glob -result {*second harmonic is missing*}

test card-known {the model card lists every parameter in order} -body {
    kerpa::model::model_card kerpa_pa_fit {rin 327.5 g0 0.054}
} -result ".model kerpa_pa_fit kerpa_pa\n+ g0         = 0.054\n+ rin        = 327.5\n"

test card-unknown {a name that kerpa_pa.va does not declare fails} -body {
    kerpa::model::model_card kerpa_pa_fit {rin 327.5 gain 3}
} -returnCodes error -match glob -result {*no parameter gain*}

test card-declared {every name of the card is declared in kerpa_pa.va} -body {
    set channel [open [file join $::kerpa_root model kerpa_pa.va] r]
    set text [read $channel]
    close $channel
    set declared [lmap {line name} [regexp -all -inline -line {^\s*parameter real (\w+)} $text] { set name }]
    set card [kerpa::model::model_card test [dict create {*}[concat {*}[lmap name $declared { list $name 1.0 }]]]]
    llength [split [string trim $card] \n]
} -result 34

::tcltest::cleanupTests
