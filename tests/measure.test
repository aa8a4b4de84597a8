# ------------------------------------------------------------------------------
# measure.test -- tests of the waveform measurements
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
if {![info exists ::kerpa_root]} {
    set ::kerpa_root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $::kerpa_root tcl]
}
source [file join $::kerpa_root tcl measure.tcl]

set cases [file join $::kerpa_root tests cases]
set pi [expr {acos(-1.0)}]

# sampled waveform: uneven steps, as a transient writes them
proc synthetic {expression f0 periods {offset 0.0}} {
    set times {}
    set values {}
    set t 0.0
    set stop [expr {$periods / double($f0)}]
    set index 0
    set function [list {t} "expr {$expression}"]
    while {$t < $stop} {
        lappend times $t
        lappend values [apply $function $t]
        set step [expr {($index % 3 == 0 ? 0.7 : 1.15) / ($f0 * 200.0)}]
        set t [expr {$t + $step}]
        incr index
    }
    lappend times $stop
    lappend values [apply $function $stop]
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Sine of known amplitude and phase
# ------------------------------------------------------------------------------
test sine-amplitude {amplitude of a 0.7 V sine at 2.44 GHz} -body {
    lassign [synthetic {0.7 * cos(2 * acos(-1.0) * 2.44e9 * $t + 0.5236)} 2.44e9 12] times values
    lassign [kerpa::measure::harmonic $times $values 2.44e9 [expr {2 / 2.44e9}] 10 1] amplitude phase
    list [near $amplitude 0.7 0.002] [near $phase 0.5236 0.01]
} -result {1 1}

test sine-phase-late-window {phase refers to t = 0 for any window start} -body {
    lassign [synthetic {0.3 * cos(2 * acos(-1.0) * 1e9 * $t - 1.2)} 1e9 9] times values
    lassign [kerpa::measure::harmonic $times $values 1e9 [expr {3.3e-9}] 5 1] amplitude phase
    list [near $amplitude 0.3 0.001] [near $phase -1.2 0.01]
} -result {1 1}

test second-harmonic-dbc {a 2f0 tone 40 dB down reads -40 dBc} -body {
    lassign [synthetic {1.0 * cos(2 * acos(-1.0) * 2.44e9 * $t) + 0.01 * cos(4 * acos(-1.0) * 2.44e9 * $t + 0.3)} 2.44e9 10] times values
    lassign [kerpa::measure::harmonic $times $values 2.44e9 0 10 1] first
    lassign [kerpa::measure::harmonic $times $values 2.44e9 0 10 2] second
    near [kerpa::measure::ratio_db $second $first] -40.0 0.1
} -result 1

test dc-term {harmonic 0 is the mean} -body {
    lassign [synthetic {1.8 + 0.5 * sin(2 * acos(-1.0) * 1e9 * $t)} 1e9 6] times values
    lassign [kerpa::measure::harmonic $times $values 1e9 0 5 0] dc
    list [near $dc 1.8 0.001] [near [kerpa::measure::mean $times $values 0 5e-9] 1.8 0.001]
} -result {1 1}

# ------------------------------------------------------------------------------
# Power, PAE and signs
# ------------------------------------------------------------------------------
test pout-50-ohm {1 V peak into 50 ohm is +10 dBm} -body {
    near [kerpa::measure::dbm [kerpa::measure::sine_power 1.0 50.0]] 10.0 1e-9
} -result 1

test pout-half-amplitude {half the amplitude is 6.02 dB less} -body {
    near [kerpa::measure::dbm [kerpa::measure::sine_power 0.5 50.0]] 3.9794 1e-3
} -result 1

test supply-sign {a sourcing supply shows negative current and positive power} -body {
    list [near [kerpa::measure::supply_power {{1.8 -0.010} {1.2 -0.002}}] 0.0204 1e-12] \
         [near [kerpa::measure::supply_power {{1.8 0.010}}] -0.018 1e-12]
} -result {1 1}

test pae-value {PAE of 8 mW out, 1 mW in, 20 mW DC is 35 percent} -body {
    near [kerpa::measure::pae_percent 8e-3 1e-3 20e-3] 35.0 1e-9
} -result 1

test pae-no-dc {PAE with no DC power fails} -body {
    kerpa::measure::pae_percent 8e-3 1e-3 0.0
} -returnCodes error -match glob -result {*DC power*}

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
test rollett-unilateral-match {a matched amplifier with small feedback has a large K} -body {
    lassign [kerpa::measure::rollett {0.1 0} {0.01 0} {3.0 0} {0.1 0}] k delta
    list [near $k [expr {(1 - 0.01 - 0.01 + 0.02 * 0.02) / (2 * 0.03)}] 1e-9] [near $delta 0.02 1e-12]
} -result {1 1}

test rollett-complex {K and |Delta| of complex S-parameters} -body {
    # S11 = 0.5j, S22 = 0.5j, S12 S21 = 0.1 * 2 = 0.2: Delta = -0.25 - 0.2 = -0.45
    lassign [kerpa::measure::rollett {0 0.5} {0.1 0} {2.0 0} {0 0.5}] k delta
    list [near $delta 0.45 1e-12] [near $k [expr {(1 - 0.25 - 0.25 + 0.45 * 0.45) / 0.4}] 1e-9]
} -result {1 1}

test stability-worst-first {least K found when it comes first} -body {
    set s11 {{0.6 0} {0.1 0} {0.1 0}}
    set s12 {{0.1 0} {0.01 0} {0.01 0}}
    set s21 {{4.0 0} {3.0 0} {3.0 0}}
    set s22 {{0.6 0} {0.1 0} {0.1 0}}
    set result [kerpa::measure::stability {1e8 1e9 1e10} $s11 $s12 $s21 $s22]
    dict get $result k_at
} -result 1e8

test stability-worst-last {least K found when it comes last} -body {
    set s11 {{0.1 0} {0.1 0} {0.6 0}}
    set s12 {{0.01 0} {0.01 0} {0.1 0}}
    set s21 {{3.0 0} {3.0 0} {4.0 0}}
    set s22 {{0.1 0} {0.1 0} {0.6 0}}
    set result [kerpa::measure::stability {1e8 1e9 1e10} $s11 $s12 $s21 $s22]
    dict get $result k_at
} -result 1e10

test worst-both-orders {the worst corner is picked in either order} -body {
    list [kerpa::measure::worst {typ 8.5 slow_cold 6.4 fast_hot 9.1} min] \
         [kerpa::measure::worst {fast_hot 9.1 slow_cold 6.4 typ 8.5} min] \
         [kerpa::measure::worst {slow_cold -31 typ -36} max] \
         [kerpa::measure::worst {typ -36 slow_cold -31} max]
} -result {{slow_cold 6.4} {slow_cold 6.4} {slow_cold -31} {slow_cold -31}}

# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------
test peaking-flat {a flat response has no peaking} -body {
    near [kerpa::measure::peaking_db {1e8 1e9 2.44e9 5e9 1e10} {2 2 2 2 2} 2.44e9 1e8 1e10] 0.0 1e-9
} -result 1

test peaking-low-end {a gain twice the 2.44 GHz value at 0.1 GHz reads 6.02 dB} -body {
    near [kerpa::measure::peaking_db {1e8 1e9 2.44e9 5e9 1e10} {4 3 2 1 0.5} 2.44e9 1e8 1e10] 6.0206 1e-3
} -result 1

# ------------------------------------------------------------------------------
# Edges and settling
# ------------------------------------------------------------------------------
test crossing-edge {a falling edge is not taken for a rising one} -body {
    set times  {0 1 2 3 4 5 6}
    set values {1.2 1.2 0.0 0.0 0.0 1.2 1.2}
    list [kerpa::measure::crossing $times $values 0.6 rise] [kerpa::measure::crossing $times $values 0.6 fall]
} -result {4.5 1.5}

test crossing-missing {no edge fails} -body {
    kerpa::measure::crossing {0 1 2} {0 0 0} 0.6 rise
} -returnCodes error -match glob -result {*no rise crossing*}

test settle-exponential {first-order step settles to 2 percent after 3.91 tau} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend values [expr {0.4 * (1 - exp(-$t / 100e-9))}]
    }
    set settled [kerpa::measure::settle_time $times $values 0.4 0.02 0 2e-6]
    near $settled [expr {100e-9 * log(50.0)}] 1.5e-9
} -result 1

test envelope-step {a 1 dB step in amplitude shows as 1 dB deviation} -body {
    lassign [synthetic {($t < 5e-9 ? 0.891 : 1.0) * cos(2 * acos(-1.0) * 1e9 * $t)} 1e9 10] times values
    set levels [kerpa::measure::power_envelope $times $values 1e9 0 10e-9 50.0]
    near [kerpa::measure::deviation_db $levels [lindex $levels end]] 1.0 0.01
} -result 1

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
test waves-missing {a missing waveform file fails with its name} -body {
    kerpa::measure::read_waves [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no_such_file.txt is missing*}

test waves-garbled {a garbled number fails with its line} -body {
    kerpa::measure::read_waves [file join $cases waves_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a number*}

test waves-short-row {a short row fails} -body {
    kerpa::measure::read_waves [file join $cases waves_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 values*}

test waves-no-header {a file without names fails} -body {
    kerpa::measure::read_waves [file join $cases waves_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test waves-missing-vector {asking for a vector that is not there fails} -body {
    set path [makeFile "time v(out)\n0 1\n1e-9 2\n2e-9 3\n" waves_ok.txt]
    set waves [kerpa::measure::read_waves $path]
    kerpa::measure::column $waves v(rfout)
} -returnCodes error -match glob -result {*v(rfout) is not in*}

test window-outside {a window beyond the waveform fails} -body {
    kerpa::measure::harmonic {0 1e-9 2e-9} {0 1 0} 1e9 1e-9 5 1
} -returnCodes error -match glob -result {*outside the waveform*}

test figure-nan {a figure that is not a number is never printed} -body {
    kerpa::measure::print_figure pout_dbm nan
} -returnCodes error -match glob -result {*no numeric value*}

cleanupTests
