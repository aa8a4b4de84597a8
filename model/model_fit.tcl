# ------------------------------------------------------------------------------
# model_fit.tcl -- fit of the kerpa_pa behavioural model
# ------------------------------------------------------------------------------
package provide kerpa::model 1.0

namespace eval kerpa::model {
    variable pi [expr {acos(-1.0)}]
    variable source_ohm 50.0
    variable load_ohm 50.0
    namespace export {[a-z]*}
}

proc kerpa::model::fail {message} {
    return -code error -errorcode {KERPA MODEL} "model fit: $message"
}

proc kerpa::model::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {abs($value) < Inf}} result]} { return 0 }
    return $result
}

proc kerpa::model::require_numbers {what values} {
    if {[llength $values] == 0} { fail "$what is empty" }
    foreach value $values {
        if {![finite $value]} { fail "$what holds '$value', which is not a finite number" }
    }
}

proc kerpa::model::require_rising {what values} {
    set previous -Inf
    foreach value $values {
        if {$value <= $previous} { fail "$what must rise ($value after $previous)" }
        set previous $value
    }
}

# ------------------------------------------------------------------------------
# Linear least squares
# ------------------------------------------------------------------------------
# Gaussian elimination with partial pivoting; matrix is a list of rows
proc kerpa::model::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} { fail "matrix and vector differ in size" }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    set scale 0.0
    foreach row $rows {
        foreach value [lrange $row 0 end-1] { set scale [expr {max($scale, abs($value))}] }
    }
    if {$scale == 0} { fail "the system is singular" }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} { fail "the system is singular" }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap

        set head [lindex $rows $column]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / double([lindex $head $column])}]
            if {$factor == 0} continue
            set updated {}
            foreach a [lindex $rows $row] b $head { lappend updated [expr {$a - $factor * $b}] }
            lset rows $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $rows $row end] / double([lindex $rows $row $row])}]
    }
    return $result
}

# Coefficients c that minimise sum (targets - sum c_j basis_j)^2; each basis is
# a list of the same length as targets
proc kerpa::model::least_squares {bases targets} {
    set count [llength $targets]
    require_numbers targets $targets
    if {[llength $bases] == 0} { fail "least squares needs at least one basis" }
    if {$count < [llength $bases]} { fail "[llength $bases] coefficients from $count points" }
    foreach basis $bases {
        if {[llength $basis] != $count} { fail "a basis has [llength $basis] points, the targets $count" }
        require_numbers basis $basis
    }
    set normal {}
    set right {}
    foreach first $bases {
        set row {}
        foreach second $bases {
            set sum 0.0
            foreach a $first b $second { set sum [expr {$sum + $a * $b}] }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach a $first y $targets { set sum [expr {$sum + $a * $y}] }
        lappend right $sum
    }
    return [solve $normal $right]
}

# ------------------------------------------------------------------------------
# Nelder-Mead simplex
# ------------------------------------------------------------------------------
# Least of the command prefix function over a point list, from start with
# the given first steps; a fixed number of iterations keeps it repeatable.
proc kerpa::model::minimize {function start steps {iterations 600}} {
    set size [llength $start]
    if {[llength $steps] != $size} { fail "minimize needs one step for each coordinate" }
    require_numbers "start point" $start

    set simplex [list $start]
    for {set index 0} {$index < $size} {incr index} {
        set point $start
        lset point $index [expr {[lindex $start $index] + [lindex $steps $index]}]
        lappend simplex $point
    }
    set costs {}
    foreach point $simplex { lappend costs [cost $function $point] }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $costs]
        set simplex [lmap index $order { lindex $simplex $index }]
        set costs [lmap index $order { lindex $costs $index }]

        # centroid of all but the worst
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid p $point { expr {$c + $p / double($size)} }]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst { expr {2.0 * $c - $w} }]
        set reflected_cost [cost $function $reflected]

        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centroid w $worst { expr {3.0 * $c - 2.0 * $w} }]
            set expanded_cost [cost $function $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset simplex end $expanded
                lset costs end $expanded_cost
            } else {
                lset simplex end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset simplex end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centroid w $worst { expr {0.5 * ($c + $w)} }]
            set contracted_cost [cost $function $contracted]
            if {$contracted_cost < [lindex $costs end]} {
                lset simplex end $contracted
                lset costs end $contracted_cost
            } else {
                # shrink toward the best
                set best [lindex $simplex 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap b $best p [lindex $simplex $index] { expr {0.5 * ($b + $p)} }]
                    lset simplex $index $point
                    lset costs $index [cost $function $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $costs] 0]
    return [list [lindex $simplex $best] [lindex $costs $best]]
}

# A cost that is not a finite number ranks last
proc kerpa::model::cost {function point} {
    if {[catch {{*}$function $point} value] || ![finite $value]} { return 1e300 }
    return $value
}

# ------------------------------------------------------------------------------
# Input, bias and output stage
# ------------------------------------------------------------------------------
# Drive amplitude at RFIN from a 50 ohm source of the given available power
# into rin parallel cin
proc kerpa::model::source_amplitude {drive_dbm rin cin f0} {
    variable pi
    variable source_ohm
    if {$rin <= 0 || $cin < 0 || $f0 <= 0} { fail "input needs rin > 0, cin >= 0 and f0 > 0" }
    set open [expr {2.0 * sqrt(2.0 * $source_ohm * 1e-3 * pow(10.0, $drive_dbm / 10.0))}]
    set b [expr {2.0 * $pi * $f0 * $cin}]
    # Zin = 1 / (1/rin + j b)
    set g [expr {1.0 / $rin}]
    set magnitude [expr {hypot($g, $b)}]
    set zin_re [expr {$g / ($magnitude * $magnitude)}]
    set zin_im [expr {-$b / ($magnitude * $magnitude)}]
    set divider [expr {hypot($zin_re, $zin_im) / hypot($zin_re + $source_ohm, $zin_im)}]
    return [expr {$open * $divider}]
}

# Admittance {re im} at frequency f as shunt resistance and capacitance
proc kerpa::model::shunt_rc {admittance f0} {
    variable pi
    lassign $admittance real imaginary
    if {![finite $real] || ![finite $imaginary]} { fail "admittance '$admittance' is not a pair of numbers" }
    if {$real <= 0} { fail "admittance $real S has no positive real part" }
    if {$imaginary < 0} { fail "admittance $imaginary S is inductive, not a capacitance" }
    return [list [expr {1.0 / $real}] [expr {$imaginary / (2.0 * $pi * $f0)}]]
}

# VBF at which a square-law idle current extrapolates to zero, from two
# operating points {vbf current}
proc kerpa::model::threshold {low high} {
    lassign $low vbf_low current_low
    lassign $high vbf_high current_high
    require_numbers "operating points" [list $vbf_low $current_low $vbf_high $current_high]
    if {$current_low <= 0 || $current_high <= $current_low} {
        fail "idle currents $current_low and $current_high A must be positive and rising"
    }
    if {$vbf_high <= $vbf_low} { fail "VBF must rise with the reference ($vbf_low to $vbf_high V)" }
    set root [expr {sqrt($current_high / $current_low)}]
    return [expr {($vbf_high - $root * $vbf_low) / (1.0 - $root)}]
}

# Bias factor of the model, rounded at zero as in kerpa_pa.va
proc kerpa::model::bias_factor {vbf vbf_final v_on q_soft} {
    set x [expr {($vbf - $v_on) / ($vbf_final - $v_on)}]
    return [expr {0.5 * ($x + sqrt($x * $x + $q_soft * $q_soft))}]
}

# Fundamental stage current at full bias; parameters as in kerpa_pa.va
proc kerpa::model::rapp {amplitude parameters} {
    dict with parameters {}
    set linear [expr {$g0 * $amplitude}]
    return [expr {$linear / pow(1.0 + pow($linear / $i1_sat, 2.0 * $p_rapp), 0.5 / $p_rapp)}]
}

# Fit of g0, i1_sat and p_rapp to fundamental currents against amplitude, in
# dB. Three parameters from four levels leave one degree of freedom.
proc kerpa::model::fit_rapp {amplitudes currents} {
    require_numbers amplitudes $amplitudes
    require_numbers currents $currents
    if {[llength $amplitudes] != [llength $currents]} { fail "amplitudes and currents differ in number" }
    if {[llength $amplitudes] < 4} { fail "the compression fit needs four levels, has [llength $amplitudes]" }
    require_rising amplitudes $amplitudes
    foreach current $currents {
        if {$current <= 0} { fail "fundamental current $current A is not positive" }
    }

    # start: the lowest level's gain, the highest current with a margin
    set g_start [expr {[lindex $currents 0] / [lindex $amplitudes 0]}]
    set i_start [expr {1.2 * [lindex $currents end]}]
    set start [list [expr {log($g_start)}] [expr {log($i_start)}] 0.0]
    set steps {0.5 0.3 0.5}
    set function [list ::kerpa::model::rapp_error $amplitudes $currents]
    lassign [minimize $function $start $steps 800] best error
    lassign [minimize $function $best $steps 800] best error
    set parameters [rapp_parameters $best]
    dict set parameters rms_db [expr {sqrt($error / [llength $currents])}]
    return $parameters
}

proc kerpa::model::rapp_parameters {point} {
    lassign $point log_g0 log_i1_sat log_p
    return [dict create g0 [expr {exp($log_g0)}] i1_sat [expr {exp($log_i1_sat)}] p_rapp [expr {exp($log_p)}]]
}

proc kerpa::model::rapp_error {amplitudes currents point} {
    set parameters [rapp_parameters $point]
    if {[dict get $parameters p_rapp] > 20} { return 1e300 }
    set sum 0.0
    foreach amplitude $amplitudes current $currents {
        set error [expr {20.0 * log10([rapp $amplitude $parameters] / $current)}]
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# First-order responses
# ------------------------------------------------------------------------------
# Response of tau d/dt y + y = u to a sampled input, exact for an input that
# is linear between samples; starts at y0
proc kerpa::model::lowpass {times inputs tau {y0 0.0}} {
    if {$tau <= 0} { fail "time constant $tau must be positive" }
    set output [list $y0]
    set y $y0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set u0 [lindex $inputs $index-1]
        set u1 [lindex $inputs $index]
        set decay [expr {exp(-$step / $tau)}]
        set slope [expr {$step > 0 ? ($u1 - $u0) / $step : 0.0}]
        set y [expr {$u1 - $slope * $tau + ($y - $u0 + $slope * $tau) * $decay}]
        lappend output $y
    }
    return $output
}

proc kerpa::model::step_response {times tau} {
    return [lmap t $times { expr {$t <= 0 ? 0.0 : 1.0 - exp(-$t / $tau)} }]
}

# Rise of two cascaded lags of tau_fast to a unit step
proc kerpa::model::cascade_response {times tau} {
    return [lmap t $times { expr {$t <= 0 ? 0.0 : 1.0 - (1.0 + $t / $tau) * exp(-$t / $tau)} }]
}

# Charge w c(t) + (1 - w)(1 - e^-t/tau_slow) fitted to a normalised waveform
# from the enable edge, c being the cascade of tau_fast. tau_fast is fitted
# to the rise up to 95 %, and w and tau_slow to the tail from four times the
# cascade's half-rise time, where the replica's overshoot decays; the two
# fits alternate, each holding the other's result. A single fit over both
# lets the steep rise outweigh the tail, which sets the settling.
proc kerpa::model::fit_charge {times values} {
    require_numbers times $times
    require_numbers values $values
    if {[llength $times] != [llength $values]} { fail "charge times and values differ in number" }
    if {[llength $times] < 10} { fail "the charge fit needs at least ten samples" }
    require_rising "charge times" $times
    if {[lindex $times 0] < 0} { fail "charge times must start at or after the edge" }
    if {abs([lindex $values end] - 1.0) > 0.05} {
        fail "the charge ends at [lindex $values end], not settled near 1"
    }

    set rise_times {}
    set rise_values {}
    foreach t $times value $values {
        lappend rise_times $t
        lappend rise_values $value
        if {$value >= 0.95} break
    }
    if {[lindex $rise_values end] < 0.95} { fail "the charge never reaches 95 %" }
    if {[llength $rise_times] < 5} { fail "the charge rises within [llength $rise_times] samples" }

    set weight 1.0
    set tau_fast [expr {0.3 * [lindex $rise_times end]}]
    set tau_slow [expr {10.0 * $tau_fast}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set function [list ::kerpa::model::rise_part_error $rise_times $rise_values $weight $tau_slow]
        lassign [minimize $function [list [expr {log($tau_fast)}]] {0.3} 200] point
        set tau_fast [expr {exp([lindex $point 0])}]

        set tail_times {}
        set tail_values {}
        foreach t $times value $values {
            if {$t < 4.0 * 1.678 * $tau_fast} continue
            lappend tail_times $t
            lappend tail_values $value
        }
        if {[llength $tail_times] < 5} { fail "the charge has no tail after [expr {4.0 * 1.678 * $tau_fast}] s" }
        set span [expr {[lindex $tail_times end] - [lindex $tail_times 0]}]
        set function [list ::kerpa::model::tail_error $tail_times $tail_values $tau_fast]
        lassign [minimize $function [list [expr {log(0.3 * $span)}]] {0.5} 200] point
        set tau_slow [expr {exp([lindex $point 0])}]
        lassign [tail_weight $tail_times $tail_values $tau_fast $tau_slow] weight
    }

    set sum 0.0
    foreach y [charge_response $times $weight $tau_fast $tau_slow] value $values {
        set sum [expr {$sum + ($y - $value) ** 2}]
    }
    return [dict create w_fast $weight tau_fast $tau_fast tau_slow $tau_slow \
        rms [expr {sqrt($sum / [llength $values])}]]
}

proc kerpa::model::charge_response {times weight tau_fast tau_slow} {
    return [lmap fast [cascade_response $times $tau_fast] slow [step_response $times $tau_slow] {
        expr {$weight * $fast + (1.0 - $weight) * $slow}
    }]
}

proc kerpa::model::rise_part_error {times values weight tau_slow point} {
    set tau_fast [expr {exp([lindex $point 0])}]
    set sum 0.0
    foreach y [charge_response $times $weight $tau_fast $tau_slow] value $values {
        set sum [expr {$sum + ($y - $value) ** 2}]
    }
    return $sum
}

# w for given time constants, linear in the tail, and the squared error
proc kerpa::model::tail_weight {times values tau_fast tau_slow} {
    set fast [cascade_response $times $tau_fast]
    set slow [step_response $times $tau_slow]
    set basis [lmap f $fast s $slow { expr {$f - $s} }]
    set target [lmap v $values s $slow { expr {$v - $s} }]
    set weight [lindex [least_squares [list $basis] $target] 0]
    set sum 0.0
    foreach b $basis y $target { set sum [expr {$sum + ($weight * $b - $y) ** 2}] }
    return [list $weight $sum]
}

proc kerpa::model::tail_error {times values tau_fast point} {
    set tau_slow [expr {exp([lindex $point 0])}]
    if {$tau_slow < $tau_fast} { return 1e300 }
    lassign [tail_weight $times $values $tau_fast $tau_slow] weight sum
    if {$weight < 0 || $weight > 2} { return 1e300 }
    return $sum
}

# Time constant of a normalised first-order rise 1 - e^-t/tau
proc kerpa::model::fit_rise {times values} {
    require_numbers times $times
    require_numbers values $values
    if {[llength $times] != [llength $values]} { fail "rise times and values differ in number" }
    if {[llength $times] < 5} { fail "the rise fit needs at least five samples" }
    require_rising "rise times" $times
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} { fail "rise times span no time" }
    set function [list ::kerpa::model::rise_error $times $values]
    lassign [minimize $function [list [expr {log(0.1 * $span)}]] {0.7} 200] point
    return [expr {exp([lindex $point 0])}]
}

proc kerpa::model::rise_error {times values point} {
    set sum 0.0
    foreach y [step_response $times [expr {exp([lindex $point 0])}]] v $values {
        set sum [expr {$sum + ($y - $v) * ($y - $v)}]
    }
    return $sum
}

# Kick rel_kick (r - k) on VBF after the release, where r rises with
# tau_rel and k follows r with tau_kick; fitted to VBF less its level
# before the release
proc kerpa::model::fit_kick {times values tau_rel} {
    require_numbers times $times
    require_numbers values $values
    if {[llength $times] != [llength $values]} { fail "kick times and values differ in number" }
    if {[llength $times] < 5} { fail "the kick fit needs at least five samples" }
    require_rising "kick times" $times
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set function [list ::kerpa::model::kick_error $times $values $tau_rel]
    lassign [minimize $function [list [expr {log(0.1 * $span)}]] {0.7} 200] point
    set tau_kick [expr {exp([lindex $point 0])}]
    lassign [kick_gain $times $values $tau_rel $tau_kick] gain
    return [dict create rel_kick $gain tau_kick $tau_kick]
}

proc kerpa::model::kick_shape {times tau_rel tau_kick} {
    set opened [step_response $times $tau_rel]
    set followed [lowpass $times $opened $tau_kick]
    return [lmap r $opened k $followed { expr {$r - $k} }]
}

proc kerpa::model::kick_gain {times values tau_rel tau_kick} {
    set shape [kick_shape $times $tau_rel $tau_kick]
    set gain [lindex [least_squares [list $shape] $values] 0]
    set sum 0.0
    foreach s $shape v $values { set sum [expr {$sum + ($gain * $s - $v) ** 2}] }
    return [list $gain $sum]
}

proc kerpa::model::kick_error {times values tau_rel point} {
    set tau_kick [expr {exp([lindex $point 0])}]
    if {$tau_kick < 1e-3 * $tau_rel} { return 1e300 }
    return [lindex [kick_gain $times $values $tau_rel $tau_kick] 1]
}

# ------------------------------------------------------------------------------
# Bias step at RF start
# ------------------------------------------------------------------------------
# Envelope of the model when a drive of amplitude A starts at t = 0:
# tau_env d/dt ms + ms = A^2/2, a = sqrt(2 ms)
proc kerpa::model::envelope {times amplitude tau_env} {
    return [lmap t $times {
        expr {$t <= 0 ? 0.0 : $amplitude * sqrt(1.0 - exp(-$t / $tau_env))}
    }]
}

# VBF less its rest level after RF starts: -step_gain (d - h) - droop h, d
# and h following the envelope with tau_dip and tau_step. The step can be a
# drop or a rise, with the sign of step_gain. droop (V per volt of
# amplitude) is known from the driven levels; step_gain, tau_dip and tau_step
# are fitted, step_gain by linear least squares for each pair of lags. A
# recovery of more than longest is not resolved by the samples and fails.
proc kerpa::model::fit_step {times values amplitude tau_env droop {longest 500e-9}} {
    require_numbers times $times
    require_numbers values $values
    if {[llength $times] != [llength $values]} { fail "step times and values differ in number" }
    if {[llength $times] < 10} { fail "the step fit needs at least ten samples" }
    require_rising "step times" $times
    if {$amplitude <= 0} { fail "the step fit needs a drive amplitude above zero" }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set function [list ::kerpa::model::step_error $times $values $amplitude $tau_env $droop $longest]
    set best {}
    foreach dip {0.03 0.1} recovery {0.5 3.0} {
        set start [list [expr {log($dip * $span)}] [expr {log($recovery * $span)}]]
        set result [minimize $function $start {0.5 0.5} 400]
        if {$best eq {} || [lindex $result 1] < [lindex $best 1]} { set best $result }
    }
    lassign [lmap x [lindex $best 0] { expr {exp($x)} }] tau_dip tau_step
    if {[lindex $best 1] >= 1e300 || $tau_step > 0.99 * $longest} {
        fail "VBF recovers after RF start with more than [expr {$longest * 1e9}] ns, which the samples do not resolve"
    }
    lassign [step_gain $times $values $amplitude $tau_env $droop $tau_dip $tau_step] gain sum
    return [dict create step_gain $gain tau_dip $tau_dip tau_step $tau_step rms [expr {sqrt($sum / [llength $values])}]]
}

proc kerpa::model::step_gain {times values amplitude tau_env droop tau_dip tau_step} {
    set envelope [envelope $times $amplitude $tau_env]
    set dip [lowpass $times $envelope $tau_dip]
    set held [lowpass $times $envelope $tau_step]
    set basis [lmap d $dip h $held { expr {-($d - $h)} }]
    set target [lmap v $values h $held { expr {$v + $droop * $h} }]
    set gain [lindex [least_squares [list $basis] $target] 0]
    set sum 0.0
    foreach b $basis y $target { set sum [expr {$sum + ($gain * $b - $y) ** 2}] }
    return [list $gain $sum]
}

proc kerpa::model::step_error {times values amplitude tau_env droop longest point} {
    lassign [lmap x $point { expr {exp($x)} }] tau_dip tau_step
    if {$tau_dip < 1e-12 || $tau_step < 2.0 * $tau_dip || $tau_step > $longest} { return 1e300 }
    return [lindex [step_gain $times $values $amplitude $tau_env $droop $tau_dip $tau_step] 1]
}

# ------------------------------------------------------------------------------
# Driven levels
# ------------------------------------------------------------------------------
# Compression, second harmonic, droop and rail currents from the fitted
# levels. parameters holds the quiescent ones (rin cin vbf_final v_on q_soft
# iq0 idd0); transfer holds the load voltage per ampere of stage current at
# f0 and 2f0 (first, second); levels maps the drive in dBm to the figures of
# the transistors there (pout_w h2_dbc vbf idc idd).
proc kerpa::model::fit_levels {parameters transfer levels f0} {
    variable load_ohm
    foreach name {rin cin vbf_final v_on q_soft iq0 idd0} {
        if {![dict exists $parameters $name]} { fail "quiescent parameter $name is missing" }
        require_numbers $name [list [dict get $parameters $name]]
    }
    dict with parameters {}
    foreach name {first second} {
        if {![dict exists $transfer $name] || ![finite [dict get $transfer $name]] || [dict get $transfer $name] <= 0} {
            fail "the stage-to-load transfer at the [expr {$name eq "first" ? "fundamental" : "second harmonic"}] is missing or not positive"
        }
    }
    set first [dict get $transfer first]
    set second [dict get $transfer second]

    set drives [lsort -real [dict keys $levels]]
    set amplitudes {}
    foreach drive $drives {
        set figures [dict get $levels $drive]
        foreach name {pout_w h2_dbc vbf idc idd} {
            if {![dict exists $figures $name]} { fail "level $drive dBm has no $name" }
            require_numbers "$name at $drive dBm" [list [dict get $figures $name]]
        }
        if {[dict get $figures pout_w] <= 0} { fail "level $drive dBm delivers no power" }
        lappend amplitudes [source_amplitude $drive $rin $cin $f0]
    }

    # settled VBF against drive
    set drops [lmap drive $drives { expr {$vbf_final - [dict get $levels $drive vbf]} }]
    set droop [lindex [least_squares [list $amplitudes] $drops] 0]

    # fundamental stage current at full bias
    set biases {}
    set targets {}
    foreach drive $drives amplitude $amplitudes {
        set bias [bias_factor [expr {$vbf_final - $droop * $amplitude}] $vbf_final $v_on $q_soft]
        set current [expr {sqrt(2.0 * $load_ohm * [dict get $levels $drive pout_w]) / $first}]
        lappend biases $bias
        lappend targets [expr {$current / $bias}]
    }
    set compression [fit_rapp $amplitudes $targets]

    # DC of the stage and of VDD
    set fundamentals [lmap amplitude $amplitudes bias $biases { expr {$bias * [rapp $amplitude $compression]} }]
    set stage [lmap drive $drives bias $biases { expr {[dict get $levels $drive idc] - $iq0 * $bias * $bias} }]
    lassign [least_squares [list $fundamentals [lmap i $fundamentals { expr {$i * $i} }]] $stage] dc1 dc2
    set core [lmap drive $drives { expr {[dict get $levels $drive idd] - $idd0} }]
    lassign [least_squares [list $amplitudes [lmap a $amplitudes { expr {$a * $a} }]] $core] idd1 idd2

    # second harmonic, exponential in the amplitude
    set logs [lmap drive $drives { expr {log(pow(10.0, [dict get $levels $drive h2_dbc] / 20.0) * $first / $second)} }]
    lassign [least_squares [list [lrepeat [llength $drives] 1.0] [lmap a $amplitudes { expr {-$a} }]] $logs] log_k2 k2_fall

    return [dict merge [dict remove $compression rms_db] [dict create \
        droop $droop dc1 $dc1 dc2 $dc2 idd1 $idd1 idd2 $idd2 \
        k2 [expr {exp($log_k2)}] k2_fall $k2_fall rms_db [dict get $compression rms_db]]]
}

# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------
# .model card of kerpa_pa; every name must be a parameter of kerpa_pa.va
proc kerpa::model::model_card {name parameters} {
    set known {rin cin tau_env a_floor v_edge tau_fast tau_slow w_fast vbf_final step_gain tau_dip tau_step
        droop rel_kick tau_kick v_on q_soft iq0 tau_rel g0 i1_sat p_rapp k2 k2_fall dc1 dc2 gout cout
        c_block idd0 idd1 idd2 ipa0}
    set lines [list ".model $name kerpa_pa"]
    foreach key [lsort [dict keys $parameters]] {
        if {$key ni $known} { fail "kerpa_pa has no parameter $key" }
        set value [dict get $parameters $key]
        if {![finite $value]} { fail "parameter $key is '$value', not a finite number" }
        lappend lines [format "+ %-10s = %.8g" $key $value]
    }
    return "[join $lines \n]\n"
}
