# ------------------------------------------------------------------------------
# measure.tcl -- waveform measurements of the kerpa benches
# ------------------------------------------------------------------------------
package provide kerpa::measure 1.0

namespace eval kerpa::measure {
    variable pi [expr {acos(-1.0)}]
    variable samples_per_period 256
    namespace export {[a-z]*}
}

proc kerpa::measure::fail {message} {
    return -code error -errorcode {KERPA MEASURE} "measure: $message"
}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of names,
# then one row of numbers a time point.
proc kerpa::measure::read_waves {path} {
    if {![file exists $path]} { fail "waveform file $path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} { fail "$path holds no waveform (fewer than two rows)" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} { fail "$path has no header of vector names" }
    foreach name $names {
        if {[string is double -strict $name]} { fail "$path has no header of vector names" }
    }

    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $row has [llength $values] values, expected [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$path line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }

    set waves [dict create]
    foreach name $names column $columns {
        dict set waves [string tolower $name] $column
    }
    dict set waves _names [string tolower $names]
    dict set waves _path $path
    return $waves
}

proc kerpa::measure::column {waves name} {
    set key [string tolower $name]
    if {![dict exists $waves $key] || $key eq "_names"} {
        fail "vector $name is not in [dict get $waves _path] (has [dict get $waves _names])"
    }
    return [dict get $waves $key]
}

# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
proc kerpa::measure::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        fail "time $at lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Uniform samples on [start, stop) by linear interpolation
proc kerpa::measure::resample {times values start stop count} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "window $start to $stop lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set step [expr {($stop - $start) / double($count)}]
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set sample 0} {$sample < $count} {incr sample} {
        set at [expr {$start + $sample * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $at} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Harmonics and averages
# ------------------------------------------------------------------------------
# Amplitude and phase of harmonic k over whole periods of f0 from start,
# for v = A cos(k w t + phase).
proc kerpa::measure::harmonic {times values f0 start periods k} {
    variable pi
    variable samples_per_period
    if {$f0 <= 0 || $periods < 1 || $k < 0} { fail "harmonic needs f0 > 0, periods >= 1 and k >= 0" }
    set stop [expr {$start + $periods / double($f0)}]
    set count [expr {$periods * $samples_per_period}]
    set samples [resample $times $values $start $stop $count]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2.0 * $pi * $k * $index / double($samples_per_period)}]
        set real      [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        incr index
    }
    set scale [expr {($k == 0 ? 1.0 : 2.0) / $count}]
    set real [expr {$real * $scale}]
    set imaginary [expr {$imaginary * $scale}]
    set amplitude [expr {hypot($real, $imaginary)}]
    # phase referred to t = 0, not to the window start
    set phase [expr {atan2($imaginary, $real) - 2.0 * $pi * $k * $f0 * $start}]
    set phase [expr {atan2(sin($phase), cos($phase))}]
    return [list $amplitude $phase]
}

# Average power of harmonic k flowing with the current, from a voltage and a
# current waveform over the same window
proc kerpa::measure::harmonic_power {times volts amps f0 start periods k} {
    if {$k < 1} { fail "harmonic power needs k >= 1" }
    lassign [harmonic $times $volts $f0 $start $periods $k] voltage voltage_phase
    lassign [harmonic $times $amps $f0 $start $periods $k] current current_phase
    return [expr {0.5 * $voltage * $current * cos($voltage_phase - $current_phase)}]
}

proc kerpa::measure::mean {times values start stop} {
    if {$stop <= $start} { fail "mean needs a window of positive length" }
    set count 4096
    set samples [resample $times $values $start $stop $count]
    set sum 0.0
    foreach sample $samples { set sum [expr {$sum + $sample}] }
    return [expr {$sum / $count}]
}

proc kerpa::measure::maximum {times values start stop} {
    set found 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        if {!$found || $v > $best} { set best $v ; set found 1 }
    }
    if {!$found} { fail "no sample between $start and $stop" }
    return $best
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
proc kerpa::measure::dbm {watts} {
    if {$watts <= 0} { fail "power $watts W has no dBm value" }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

proc kerpa::measure::sine_power {amplitude resistance} {
    if {$resistance <= 0} { fail "load resistance must be positive" }
    return [expr {$amplitude * $amplitude / (2.0 * $resistance)}]
}

# DC power drawn from supplies. Each rail is {volts current}: the current of an
# ngspice voltage source is positive from its + node through the source, so a
# supply that delivers power shows a negative current.
proc kerpa::measure::supply_power {rails} {
    set total 0.0
    foreach rail $rails {
        lassign $rail volts current
        set total [expr {$total - $volts * $current}]
    }
    return $total
}

proc kerpa::measure::pae_percent {output_watts input_watts dc_watts} {
    if {$dc_watts <= 0} { fail "DC power $dc_watts W is not positive" }
    return [expr {100.0 * ($output_watts - $input_watts) / $dc_watts}]
}

proc kerpa::measure::ratio_db {amplitude reference} {
    if {$reference <= 0 || $amplitude <= 0} { fail "ratio of $amplitude to $reference has no dB value" }
    return [expr {20.0 * log10($amplitude / $reference)}]
}

# ------------------------------------------------------------------------------
# Stability from S-parameters
# ------------------------------------------------------------------------------
# Each S is a list {real imaginary}; returns {K |Delta|}
proc kerpa::measure::rollett {s11 s12 s21 s22} {
    lassign $s11 a11 b11
    lassign $s12 a12 b12
    lassign $s21 a21 b21
    lassign $s22 a22 b22
    set product_real      [expr {$a11 * $a22 - $b11 * $b22}]
    set product_imaginary [expr {$a11 * $b22 + $b11 * $a22}]
    set cross_real        [expr {$a12 * $a21 - $b12 * $b21}]
    set cross_imaginary   [expr {$a12 * $b21 + $b12 * $a21}]
    set delta [expr {hypot($product_real - $cross_real, $product_imaginary - $cross_imaginary)}]
    set cross [expr {hypot($cross_real, $cross_imaginary)}]
    if {$cross == 0} { fail "S12 S21 is zero, K is undefined" }
    set m11 [expr {hypot($a11, $b11)}]
    set m22 [expr {hypot($a22, $b22)}]
    set k [expr {(1.0 - $m11 * $m11 - $m22 * $m22 + $delta * $delta) / (2.0 * $cross)}]
    return [list $k $delta]
}

# Least K and greatest |Delta| over frequency, with where each occurs
proc kerpa::measure::stability {frequencies s11 s12 s21 s22} {
    set count [llength $frequencies]
    foreach list [list $s11 $s12 $s21 $s22] {
        if {[llength $list] != $count} { fail "S-parameter lists and frequencies differ in length" }
    }
    if {$count == 0} { fail "no S-parameter points" }
    set k_min Inf
    set delta_max -Inf
    foreach f $frequencies a $s11 b $s12 c $s21 d $s22 {
        lassign [rollett $a $b $c $d] k delta
        if {$k < $k_min} { set k_min $k ; set k_at $f }
        if {$delta > $delta_max} { set delta_max $delta ; set delta_at $f }
    }
    return [dict create k_min $k_min k_at $k_at delta_max $delta_max delta_at $delta_at]
}

# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------
# Greatest gain over its value at the reference frequency, in dB; the
# magnitudes are linear.
proc kerpa::measure::peaking_db {frequencies magnitudes reference low high} {
    set reference_gain [value_at $frequencies $magnitudes $reference]
    set best -Inf
    foreach f $frequencies m $magnitudes {
        if {$f < $low || $f > $high} continue
        if {$m > $best} { set best $m }
    }
    if {$best == -Inf} { fail "no point between $low and $high Hz" }
    return [ratio_db $best $reference_gain]
}

proc kerpa::measure::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {abs($value) < Inf}} result]} { return 0 }
    return $result
}

# Phase margin of a loop gain against rising frequency, gain in dB and phase
# in degrees, with the phase 0 at low frequency for negative feedback. The
# phase is unwrapped from the first point, and the margin at a crossing is
# 180 degrees less the phase's distance from 0, so a phase that has passed
# -180 gives a negative margin. The least margin over all 0 dB crossings is
# returned with its frequency.
proc kerpa::measure::phase_margin {frequencies gain_db phase_deg} {
    set count [llength $frequencies]
    if {$count < 2} { fail "loop gain needs at least two frequencies" }
    if {[llength $gain_db] != $count || [llength $phase_deg] != $count} {
        fail "loop gain, phase and frequency lists differ in length"
    }
    foreach list [list $frequencies $gain_db $phase_deg] {
        foreach value $list {
            if {![finite $value]} { fail "loop gain data holds '$value', which is not a finite number" }
        }
    }
    set previous 0.0
    foreach f $frequencies {
        if {$f <= $previous} { fail "frequencies must be positive and rising ($f after $previous)" }
        set previous $f
    }

    # unwrap, starting within 180 degrees of 0
    set first [lindex $phase_deg 0]
    set unwrapped [list [expr {$first - 360.0 * round($first / 360.0)}]]
    foreach phase [lrange $phase_deg 1 end] {
        set last [lindex $unwrapped end]
        lappend unwrapped [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
    }
    set start_phase [lindex $unwrapped 0]
    if {abs($start_phase) > 90.0} {
        fail "phase is $start_phase degrees at [lindex $frequencies 0] Hz: the loop is not negative feedback there"
    }
    if {[lindex $gain_db end] >= 0} {
        fail "loop gain is [lindex $gain_db end] dB at [lindex $frequencies end] Hz: the sweep ends before the crossover"
    }

    # crossings, interpolated in log frequency
    set margin Inf
    for {set index 1} {$index < $count} {incr index} {
        set g0 [lindex $gain_db [expr {$index - 1}]]
        set g1 [lindex $gain_db $index]
        if {($g0 >= 0) == ($g1 >= 0)} continue
        set fraction [expr {double($g0) / ($g0 - $g1)}]
        set x0 [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
        set x1 [expr {log10([lindex $frequencies $index])}]
        set p0 [lindex $unwrapped [expr {$index - 1}]]
        set p1 [lindex $unwrapped $index]
        set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
        set crossing_margin [expr {180.0 - abs($phase)}]
        if {$crossing_margin < $margin} {
            set margin $crossing_margin
            set crossover [expr {pow(10.0, $x0 + $fraction * ($x1 - $x0))}]
        }
    }
    if {$margin == Inf} {
        fail "loop gain never crosses 0 dB (from [lindex $gain_db 0] to [lindex $gain_db end] dB)"
    }
    return [dict create margin_deg $margin crossover_hz $crossover]
}

# ------------------------------------------------------------------------------
# Edges and settling
# ------------------------------------------------------------------------------
proc kerpa::measure::crossing {times values level edge {after 0}} {
    if {$edge ni {rise fall}} { fail "edge must be rise or fall, not $edge" }
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {} && $t > $after} {
            set rising  [expr {$previous_v < $level && $v >= $level}]
            set falling [expr {$previous_v > $level && $v <= $level}]
            if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
                if {$v == $previous_v} { return $t }
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    fail "no $edge crossing of $level after $after"
}

# Time from which the waveform stays within fraction of final, searched
# between start and stop
proc kerpa::measure::settle_time {times values final fraction start stop} {
    if {$final == 0} { fail "settling to a final value of zero has no relative band" }
    set band [expr {abs($final) * $fraction}]
    set settled $start
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        if {abs($v - $final) > $band} { set settled $t }
    }
    if {$settled >= $stop} { fail "never settled within $fraction of $final before $stop" }
    return $settled
}

# Time from which the waveform stays within an absolute band about final,
# searched between start and stop. The last exit from the band is
# interpolated on the edge that was crossed.
proc kerpa::measure::settle_band {times values final band start stop} {
    if {[llength $times] != [llength $values]} { fail "time and value lists differ in length" }
    foreach number [list $final $band $start $stop] {
        if {![finite $number]} { fail "settling needs finite numbers, not '$number'" }
    }
    if {$band <= 0} { fail "settling band $band must be positive" }
    if {$stop <= $start} { fail "settling window $start to $stop is empty" }

    set last_out -1
    set inside 0
    set index 0
    foreach t $times v $values {
        if {![finite $t] || ![finite $v]} { fail "waveform holds '$t $v', which is not a pair of numbers" }
        if {$t >= $start && $t <= $stop} {
            incr inside
            if {abs($v - $final) > $band} { set last_out $index }
            set last_in_window $index
        }
        incr index
    }
    if {$inside == 0} { fail "no sample between $start and $stop" }
    if {$last_out < 0} { return $start }
    if {$last_out == $last_in_window} { fail "never settled within $band of $final before $stop" }

    set t0 [lindex $times $last_out]
    set v0 [lindex $values $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set v1 [lindex $values [expr {$last_out + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Output power of each whole carrier period from start to stop, in dBm
proc kerpa::measure::power_envelope {times values f0 start stop resistance} {
    set periods [expr {int(floor(($stop - $start) * $f0 + 1e-9))}]
    if {$periods < 1} { fail "window $start to $stop holds no whole period" }
    if {[llength $times] != [llength $values]} { fail "time and value lists differ in length" }

    # each period is measured on its own slice, so a long run is walked once
    set levels {}
    set first 0
    set last [expr {[llength $times] - 1}]
    for {set period 0} {$period < $periods} {incr period} {
        set at [expr {$start + $period / double($f0)}]
        set to [expr {$at + 1.0 / $f0}]
        while {$first < $last && [lindex $times [expr {$first + 1}]] <= $at} { incr first }
        set end $first
        while {$end < $last && [lindex $times $end] < $to} { incr end }
        lassign [harmonic [lrange $times $first $end] [lrange $values $first $end] $f0 $at 1 1] amplitude
        lappend levels [dbm [sine_power $amplitude $resistance]]
    }
    return $levels
}

# Greatest deviation in dB of a level list from a final level
proc kerpa::measure::deviation_db {levels final} {
    if {[llength $levels] == 0} { fail "no levels to compare" }
    set worst 0.0
    foreach level $levels {
        set deviation [expr {abs($level - $final)}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return $worst
}

# Worst of a dict of corner -> value; direction min or max
proc kerpa::measure::worst {values direction} {
    if {[dict size $values] == 0} { fail "no values to pick a worst from" }
    if {$direction ni {min max}} { fail "direction must be min or max, not $direction" }
    set first 1
    dict for {name value} $values {
        if {$first || ($direction eq "min" && $value < $best) || ($direction eq "max" && $value > $best)} {
            set best $value
            set best_name $name
            set first 0
        }
    }
    return [list $best_name $best]
}

# ------------------------------------------------------------------------------
# Figure output
# ------------------------------------------------------------------------------
proc kerpa::measure::print_figure {name value} {
    if {![string is double -strict $value] || [string match -nocase "*nan*" $value] || [string match -nocase "*inf*" $value]} {
        fail "figure $name has no numeric value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}
