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

test harmonic-power-phase {1.2 V and 20 mA at 60 degrees deliver 6 mW} -body {
    lassign [synthetic {1.2 * cos(2 * acos(-1.0) * 2.44e9 * $t + 0.3)} 2.44e9 12] times volts
    lassign [synthetic {0.02 * cos(2 * acos(-1.0) * 2.44e9 * $t + 0.3 - acos(-1.0) / 3)} 2.44e9 12] times amps
    near [kerpa::measure::harmonic_power $times $volts $amps 2.44e9 0 10 1] 6.0e-3 0.05e-3
} -result 1

test harmonic-power-sign {a current drawn out of the node gives negative power} -body {
    lassign [synthetic {1.2 * cos(2 * acos(-1.0) * 2.44e9 * $t)} 2.44e9 12] times volts
    lassign [synthetic {-0.02 * cos(2 * acos(-1.0) * 2.44e9 * $t)} 2.44e9 12] times amps
    near [kerpa::measure::harmonic_power $times $volts $amps 2.44e9 0 10 1] -12.0e-3 0.1e-3
} -result 1

test harmonic-power-other-harmonic {power at f0 ignores a 2f0 current} -body {
    lassign [synthetic {1.0 * cos(2 * acos(-1.0) * 1e9 * $t)} 1e9 8] times volts
    lassign [synthetic {0.01 * cos(2 * acos(-1.0) * 1e9 * $t) + 0.05 * cos(4 * acos(-1.0) * 1e9 * $t)} 1e9 8] times amps
    near [kerpa::measure::harmonic_power $times $volts $amps 1e9 0 6 1] 5.0e-3 0.05e-3
} -result 1

test harmonic-power-dc {harmonic power refuses k = 0} -body {
    kerpa::measure::harmonic_power {0 1e-9 2e-9} {0 1 0} {0 1 0} 1e9 0 1 0
} -returnCodes error -match glob -result {*k >= 1*}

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
# Loop gain and phase margin
# ------------------------------------------------------------------------------
# loop gain a0 / prod(1 + j f / pole) at 40 points a decade, phase wrapped
# into (-180, 180] as a simulator may give it
proc loop_response {a0 poles low high} {
    set frequencies {}
    set gains {}
    set phases {}
    set steps [expr {int(round(40 * log10($high / $low)))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$low * pow(10.0, $step / 40.0)}]
        set magnitude $a0
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole)}]
        }
        lappend frequencies $f
        lappend gains [expr {20.0 * log10($magnitude)}]
        lappend phases [expr {180.0 / acos(-1.0) * atan2(sin($phase), cos($phase))}]
    }
    return [list $frequencies $gains $phases]
}

# unity-gain frequency and margin of the same loop, by bisection in log f
proc loop_expected {a0 poles} {
    set low 0.0
    set high 12.0
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        set magnitude $a0
        foreach pole $poles { set magnitude [expr {$magnitude / hypot(1.0, pow(10.0, $middle) / $pole)}] }
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set crossover [expr {pow(10.0, $low)}]
    set margin 180.0
    foreach pole $poles { set margin [expr {$margin - 180.0 / acos(-1.0) * atan($crossover / $pole)}] }
    return [list $crossover $margin]
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

test margin-one-pole {a single pole of 60 dB at 1 kHz crosses at 1 MHz with 90.06 degrees} -body {
    lassign [loop_response 1000.0 {1e3} 1.0 1e9] frequencies gains phases
    set result [kerpa::measure::phase_margin $frequencies $gains $phases]
    set margin [expr {180.0 - 180.0 / acos(-1.0) * atan(sqrt(1000.0 * 1000.0 - 1.0))}]
    list [near [dict get $result margin_deg] $margin 0.1] \
         [expr {[relative [dict get $result crossover_hz] [expr {1e3 * sqrt(1000.0 * 1000.0 - 1.0)}]] < 0.005}]
} -result {1 1}

test margin-two-pole {poles at 1 kHz and 1 MHz under 60 dB leave about 52 degrees} -body {
    lassign [loop_response 1000.0 {1e3 1e6} 1.0 1e10] frequencies gains phases
    lassign [loop_expected 1000.0 {1e3 1e6}] crossover margin
    set result [kerpa::measure::phase_margin $frequencies $gains $phases]
    list [near [dict get $result margin_deg] $margin 0.2] [near $margin 51.8 0.5] \
         [expr {[relative [dict get $result crossover_hz] $crossover] < 0.005}]
} -result {1 1 1}

test margin-double-gain {twice the gain of the two-pole loop is told apart} -body {
    lassign [loop_response 2000.0 {1e3 1e6} 1.0 1e10] frequencies gains phases
    lassign [loop_expected 1000.0 {1e3 1e6}] crossover margin
    set result [kerpa::measure::phase_margin $frequencies $gains $phases]
    expr {$margin - [dict get $result margin_deg] > 5.0}
} -result 1

test margin-past-180 {a phase that wraps past -180 gives a negative margin} -body {
    lassign [loop_response 1000.0 {1e3 1e5 1e5} 1.0 1e10] frequencies gains phases
    lassign [loop_expected 1000.0 {1e3 1e5 1e5}] crossover margin
    set result [kerpa::measure::phase_margin $frequencies $gains $phases]
    list [expr {$margin < 0}] [near [dict get $result margin_deg] $margin 0.3]
} -result {1 1}

test margin-swapped-sign {a loop with its sign swapped fails} -body {
    lassign [loop_response 1000.0 {1e3 1e6} 1.0 1e10] frequencies gains phases
    set swapped {}
    foreach phase $phases { lappend swapped [expr {$phase + 180.0}] }
    kerpa::measure::phase_margin $frequencies $gains $swapped
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-worst-last {the least margin is found when its crossing comes last} -body {
    set result [kerpa::measure::phase_margin {1e3 1e4 1e5 1e6 1e7} {20 -20 20 -20 -40} {-40 -60 -100 -120 -150}]
    list [near [dict get $result margin_deg] 70.0 1e-9] [expr {[relative [dict get $result crossover_hz] [expr {pow(10, 5.5)}]] < 1e-9}]
} -result {1 1}

test margin-worst-first {the least margin is found when its crossing comes first} -body {
    set result [kerpa::measure::phase_margin {1e3 1e4 1e5 1e6 1e7} {20 -20 20 -20 -40} {-80 -140 -60 -40 -30}]
    list [near [dict get $result margin_deg] 70.0 1e-9] [expr {[relative [dict get $result crossover_hz] [expr {pow(10, 3.5)}]] < 1e-9}]
} -result {1 1}

test margin-below-0-db {a loop that stays below 0 dB fails} -body {
    lassign [loop_response 0.5 {1e3 1e6} 1.0 1e10] frequencies gains phases
    kerpa::measure::phase_margin $frequencies $gains $phases
} -returnCodes error -match glob -result {*never crosses 0 dB*}

test margin-above-0-db {a sweep that ends above 0 dB fails} -body {
    lassign [loop_response 1000.0 {1e3 1e6} 1.0 1e5] frequencies gains phases
    kerpa::measure::phase_margin $frequencies $gains $phases
} -returnCodes error -match glob -result {*ends before the crossover*}

test margin-unequal-lists {lists of unequal length fail} -body {
    kerpa::measure::phase_margin {1e3 1e4 1e5} {20 0} {-10 -20 -30}
} -returnCodes error -match glob -result {*differ in length*}

test margin-falling-frequency {frequencies out of order fail} -body {
    kerpa::measure::phase_margin {1e3 1e5 1e4} {20 -20 -30} {-10 -20 -30}
} -returnCodes error -match glob -result {*positive and rising*}

test margin-file-garbled {a garbled loop-gain file fails with its line} -body {
    kerpa::measure::read_waves [file join $cases loop_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a number*}

test margin-file-nan {a loop gain of nan fails} -body {
    set waves [kerpa::measure::read_waves [file join $cases loop_nan.txt]]
    kerpa::measure::phase_margin [kerpa::measure::column $waves frequency] \
        [kerpa::measure::column $waves gain_db] [kerpa::measure::column $waves phase_deg]
} -returnCodes error -match glob -result {*nan*not a finite number*}

test margin-file-no-phase {a loop-gain file without its phase fails} -body {
    set waves [kerpa::measure::read_waves [file join $cases loop_no_phase.txt]]
    kerpa::measure::column $waves phase_deg
} -returnCodes error -match glob -result {*phase_deg is not in*}

test margin-file-missing {a missing loop-gain file fails} -body {
    kerpa::measure::read_waves [file join $cases no_biasloop.txt]
} -returnCodes error -match glob -result {*no_biasloop.txt is missing*}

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

# first-order approach to final from final + offset, sampled every 0.5 ns
proc approach {final offset tau stop} {
    set times {}
    set values {}
    for {set index 0} {$index * 0.5e-9 <= $stop} {incr index} {
        set t [expr {$index * 0.5e-9}]
        lappend times $t
        lappend values [expr {$final + $offset * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test band-rising {a rise from 0 V to 1.5 V with 10 ns settles within 15 mV after 46.05 ns} -body {
    lassign [approach 1.5 -1.5 10e-9 200e-9] times values
    near [kerpa::measure::settle_band $times $values 1.5 0.015 0 200e-9] [expr {10e-9 * log(100.0)}] 0.2e-9
} -result 1

test band-falling {a fall from 0.3 V above settles on the upper edge after 29.96 ns} -body {
    lassign [approach 1.5 0.3 10e-9 200e-9] times values
    near [kerpa::measure::settle_band $times $values 1.5 0.015 0 200e-9] [expr {10e-9 * log(20.0)}] 0.2e-9
} -result 1

test band-from-start {a waveform inside the band from the start settles at the start} -body {
    kerpa::measure::settle_band {0 1e-9 2e-9 3e-9} {1.50 1.51 1.49 1.50} 1.5 0.015 1e-9 3e-9
} -result 1e-9

test band-last-excursion {the last excursion counts, whether it is the larger or the smaller} -body {
    set times {0 10 20 30 40 50 60 70 80}
    set big_first   {1.5 1.5 1.55 1.5 1.5 1.52 1.5 1.5 1.5}
    set small_first {1.5 1.5 1.52 1.5 1.5 1.55 1.5 1.5 1.5}
    list [near [kerpa::measure::settle_band $times $big_first 1.5 0.015 0 80] 52.5 1e-9] \
         [near [kerpa::measure::settle_band $times $small_first 1.5 0.015 0 80] 57.0 1e-9]
} -result {1 1}

test band-never {a waveform still outside the band at the end fails} -body {
    lassign [approach 1.5 -1.5 100e-9 200e-9] times values
    kerpa::measure::settle_band $times $values 1.5 0.015 0 200e-9
} -returnCodes error -match glob -result {*never settled*}

test band-zero {a band of zero fails} -body {
    kerpa::measure::settle_band {0 1 2} {1 1 1} 1.0 0 0 2
} -returnCodes error -match glob -result {*must be positive*}

test band-garbled {a value that is not a number fails} -body {
    kerpa::measure::settle_band {0 1 2} {1.0 x 1.0} 1.0 0.015 0 2
} -returnCodes error -match glob -result {*not a pair of numbers*}

test band-unequal {lists of unequal length fail} -body {
    kerpa::measure::settle_band {0 1 2} {1.0 1.0} 1.0 0.015 0 2
} -returnCodes error -match glob -result {*differ in length*}

test band-outside {a window beyond the waveform fails} -body {
    kerpa::measure::settle_band {0 1 2} {1.0 1.0 1.0} 1.0 0.015 5 9
} -returnCodes error -match glob -result {*no sample between*}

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
