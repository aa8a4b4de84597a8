# ------------------------------------------------------------------------------
# seq_model_bench.tcl -- sequencer RTL driving the fitted model
# ------------------------------------------------------------------------------
# The settling terms that READY is checked against are fitted here, from this
# run's own short transistor wake-up at the corner. The model's drive terms
# keep their defaults in kerpa_pa.va: every output check is a ratio to the
# model's own settled level, which the fitted settling terms set.
set here [file dirname [file normalize [info script]]]
source [file join $here model_bench.tcl]

set en_first   150e-9
set en_fall    2.6e-6
set en_again   2.8e-6
set stop       4.9e-6
set drive_dbm  0

# limits that READY must meet against the model
set ready_max      2.0e-6
set bias_band      0.02
set output_band_db 1.0
set output_after   20e-9
set clamp_dbc      -20.0

# ------------------------------------------------------------------------------
# Model deck: the RTL through d_cosim drives bias_on and release
# ------------------------------------------------------------------------------
proc sequencer_deck {} {
    global en_first en_fall en_again stop drive_dbm
    set en_wave "pwl(0 0 $en_first 0 [expr {$en_first + 0.5e-9}] {vdd} $en_fall {vdd}\
        [expr {$en_fall + 0.5e-9}] 0 $en_again 0 [expr {$en_again + 0.5e-9}] {vdd})"
    set text "[model_head {model driven by the sequencer RTL}]\n.include seq_rtl.inc\n"
    append text [join [list \
        "ven    en_drive 0 $en_wave" \
        "ren    en_drive EN 200" \
        "xclk   CLK 0 kerpa_clock level={vdd}" \
        "vpwr   PWR 0 {vdd}" \
        "xseq   CLK EN PWR PWR bias_on fast release seg1 seg2 seg3 READY VDD 0 kerpa_seq" \
        "xrf    RFIN 0 kerpa_rf_source pin_dbm=$drive_dbm freq=2.44e9" \
        "ndut   RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit" \
        "xnet   VPA RFOUT LOAD 0 kerpa_network" \
        "rload  LOAD 0 50"] \n]\n
    append text [model_control]
    append text [transient_output seq.txt 5p $stop 20p "v(en) v(ready) v(release) v(vbf) v(load)"]
    return $text
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
proc check {condition message} {
    incr ::checks
    if {!$condition} {
        incr ::failures
        puts stderr "seqmodel: FAIL $message"
    }
}

proc seq_main {} {
    global root osdi f0 load_ohm en_fall stop ready_max bias_band output_band_db output_after clamp_dbc

    set run_dir [file normalize [environment SIGNOFF_DIR]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} { require_file [environment $name] $name }
    set vdd [environment SIGNOFF_VDD]
    set source [require_file [file join $root model kerpa_pa.va] "model source"]
    set osdi [require_file [file join $root build model kerpa_pa.osdi] "compiled model (make model)"]
    if {[file mtime $osdi] < [file mtime $source]} { bench_fail "$osdi is older than $source (make model)" }

    # transistor wake-up and quiescent bias
    set wake_dir [make_folder [file join $run_dir wake]]
    sequencer_include $wake_dir
    write_file [file join $wake_dir wake.sp] [wake_deck]
    set quiet_dir [make_folder [file join $run_dir quiet]]
    write_file [file join $quiet_dir quiet.sp] [quiet_deck]
    run_all [list [list $wake_dir wake.sp wake.txt] [list $quiet_dir quiet.sp quiet.log]] 2

    set quiet [echoed [file join $quiet_dir quiet.log] quiet {vbf iq vbf_high iq_high}]
    set vbf_final [dict get $quiet vbf]
    set iq [dict get $quiet iq]
    set v_on [kerpa::model::threshold [list $vbf_final $iq] [list [dict get $quiet vbf_high] [dict get $quiet iq_high]]]

    set waves [kerpa::measure::read_waves [file join $wake_dir wake.txt]]
    set t [kerpa::measure::column $waves time]
    set half [expr {0.5 * $vdd}]
    set bias_on_edge [kerpa::measure::crossing $t [kerpa::measure::column $waves v(xdut.bias_on)] $half rise]
    set release_edge [kerpa::measure::crossing $t [kerpa::measure::column $waves v(xdut.seg0)] $half rise $bias_on_edge]
    set wake_vbf [kerpa::measure::column $waves v(xdut.xanalog.vbf)]
    set wake_stage [lmap i [kerpa::measure::column $waves i(vdrain)] { expr {-$i} }]
    set wake_end [lindex $t end]

    # settling terms, fitted as the model bench fits them
    set p [dict create vbf_final $vbf_final iq0 $iq v_on $v_on q_soft 0.02]
    lassign [samples $t $wake_vbf $bias_on_edge [expr {$release_edge - 2e-9}] 2e-9] times values
    set charge [kerpa::model::fit_charge \
        [lmap at $times { expr {$at - $bias_on_edge} }] [lmap v $values { expr {$v / $vbf_final} }]]
    set p [dict merge $p [dict remove $charge rms]]
    lassign [samples $t $wake_stage $release_edge [expr {$release_edge + 40e-9}] 0.5e-9] times currents
    set opened {}
    foreach at $times current $currents {
        set bias [kerpa::model::bias_factor [kerpa::measure::value_at $t $wake_vbf $at] $vbf_final $v_on 0.02]
        lappend opened [expr {$current / ($iq * $bias * $bias)}]
    }
    dict set p tau_rel [kerpa::model::fit_rise [lmap at $times { expr {$at - $release_edge} }] $opened]
    set before [kerpa::measure::value_at $t $wake_vbf $release_edge]
    lassign [samples $t $wake_vbf $release_edge $wake_end 1e-9] times values
    set p [dict merge $p [kerpa::model::fit_kick [lmap at $times { expr {$at - $release_edge} }] \
        [lmap v $values { expr {$v - $before} }] [dict get $p tau_rel]]]

    # model run
    set model_dir [file join $run_dir model]
    file mkdir $model_dir
    write_file [file join $model_dir kerpa_pa_fit.mod] [kerpa::model::model_card kerpa_pa_fit $p]
    sequencer_include $model_dir
    write_file [file join $model_dir seq.sp] [sequencer_deck]
    run_all [list [list $model_dir seq.sp seq.txt]] 1

    set waves [kerpa::measure::read_waves [file join $model_dir seq.txt]]
    set t [kerpa::measure::column $waves time]
    set en [kerpa::measure::column $waves v(en)]
    set ready [kerpa::measure::column $waves v(ready)]
    set release [kerpa::measure::column $waves v(release)]
    set vbf [kerpa::measure::column $waves v(vbf)]
    set load [kerpa::measure::column $waves v(load)]

    # both wake-ups: the first from rest, the second after 200 ns of EN low
    set ::checks 0
    set ::failures 0
    set en_rises [list [kerpa::measure::crossing $t $en $half rise]]
    set fall [kerpa::measure::crossing $t $en $half fall [lindex $en_rises 0]]
    lappend en_rises [kerpa::measure::crossing $t $en $half rise $fall]
    set ends [list $fall $stop]
    set worst_bias 0.0
    set worst_output 0.0
    set margins {}
    foreach en_rise $en_rises end $ends wake {first second} {
        set ready_rise [kerpa::measure::crossing $t $ready $half rise $en_rise]
        set release_rise [kerpa::measure::crossing $t $release $half rise $en_rise]
        check [expr {$ready_rise - $en_rise <= $ready_max}] "$wake wake-up: READY [expr {1e6 * ($ready_rise - $en_rise)}] us after EN"
        check [expr {$release_rise < $ready_rise}] "$wake wake-up: release after READY"

        # bias at READY against the model's settled level
        set error [expr {abs([kerpa::measure::value_at $t $vbf $ready_rise] / $vbf_final - 1.0)}]
        set worst_bias [expr {max($worst_bias, $error)}]
        check [expr {$error <= $bias_band}] "$wake wake-up: VBF [expr {100 * $error}] % from settled at READY"
        if {$error <= $bias_band} {
            set settled [kerpa::measure::settle_time $t $vbf $vbf_final $bias_band $en_rise $ready_rise]
            lappend margins [expr {$ready_rise - $settled}]
        } else {
            lappend margins 0.0
        }

        # output from 20 ns after READY against the level 20 periods before the wake-up's end
        set final_start [expr {$end - 1e-9 - 20.0 / $f0}]
        lassign [kerpa::measure::harmonic $t $load $f0 $final_start 20 1] amplitude
        set final_dbm [kerpa::measure::dbm [kerpa::measure::sine_power $amplitude $load_ohm]]
        set levels [kerpa::measure::power_envelope $t $load $f0 [expr {$ready_rise + $output_after}] $final_start $load_ohm]
        set deviation [kerpa::measure::deviation_db $levels $final_dbm]
        set worst_output [expr {max($worst_output, $deviation)}]
        check [expr {$deviation <= $output_band_db}] "$wake wake-up: output $deviation dB from its final level after READY"

        # nothing reaches the load before the release
        set clamped [kerpa::measure::power_envelope $t $load $f0 [expr {$en_rise + 50e-9}] [expr {$release_rise - 1e-9}] $load_ohm]
        set leak [expr {[tcl::mathfunc::max {*}$clamped] - $final_dbm}]
        check [expr {$leak <= $clamp_dbc}] "$wake wake-up: $leak dBc at the load before release"
    }

    # EN falling clears READY at once
    set ready_fall [kerpa::measure::crossing $t $ready $half fall $fall]
    check [expr {$ready_fall - $fall <= 2e-9}] "READY falls [expr {1e9 * ($ready_fall - $fall)}] ns after EN"

    figure failures $::failures
    figure checks $::checks
    figure bias_error_pct [expr {100.0 * $worst_bias}]
    figure output_error_db $worst_output
    figure ready_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$margins]}]
    foreach {name scale} {tau_fast 1e9 tau_slow 1e9 w_fast 1 tau_rel 1e9 vbf_final 1} {
        figure fit_$name [expr {$scale * [dict get $p $name]}]
    }
}

if {[catch {seq_main} message]} {
    puts stderr "seqmodel: $message"
    exit 1
}
foreach {name value} $::figures { kerpa::measure::print_figure $name $value }
