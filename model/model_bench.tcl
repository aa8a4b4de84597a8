# ------------------------------------------------------------------------------
# model_bench.tcl -- kerpa_pa model fitted and checked at one corner
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]
source [file join $here model_fit.tcl]

set f0          2.44e9
set load_ohm    50.0
set fitted_dbm  {-10 -6 -3 0}
set held_dbm    {-8 -4.5 -1.5}
set step_dbm    0
set jobs        3

# read window of the pa body: 20 periods from 30 ns
set read_start  30e-9
set read_periods 20

# ------------------------------------------------------------------------------
# Environment and folders
# ------------------------------------------------------------------------------
proc bench_fail {message} {
    return -code error -errorcode {KERPA MODEL BENCH} $message
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { bench_fail "$name is not set" }
    return $::env($name)
}

proc require_file {path what} {
    if {![file exists $path]} { bench_fail "$what $path is missing" }
    return $path
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice reads .spiceinit from its working folder
proc make_folder {path} {
    file mkdir $path
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [require_file [file join $osdi $model.osdi] {kit model}]"
    }
    write_file [file join $path .spiceinit] "[join $lines \n]\n"
    return $path
}

proc level_tag {dbm} {
    return [string map {- m . p} [format %g $dbm]]
}

# ------------------------------------------------------------------------------
# Simulation pool
# ------------------------------------------------------------------------------
# Each run is {folder deck output}: ngspice runs in its folder, and a run
# fails on a non-zero exit, an error or abort in its log, or a missing output.
proc run_all {runs limit} {
    set queue $runs
    set ::pool_running 0
    set ::pool_failures {}
    while {[llength $queue] > 0 || $::pool_running > 0} {
        while {$::pool_running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue run]
            start_run {*}$run
        }
        vwait ::pool_done
    }
    if {[llength $::pool_failures] > 0} { bench_fail "ngspice failed: [join $::pool_failures {; }]" }
}

proc start_run {folder deck output} {
    set log [file join $folder [file rootname $deck].log]
    file delete -force [file join $folder $output] $log
    set previous [pwd]
    cd $folder
    set channel [open |[list ngspice -b $deck 2>@1] r]
    cd $previous
    set logfile [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_run $channel $logfile $folder $deck $output]
    incr ::pool_running
}

proc finish_run {channel logfile folder deck output} {
    puts -nonewline $logfile [read $channel]
    if {![eof $channel]} return
    close $logfile
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr ::pool_running -1
    set log [file join $folder [file rootname $deck].log]
    if {$status} {
        lappend ::pool_failures "$folder/$deck exited with an error ($message)"
    } elseif {![file exists [file join $folder $output]]} {
        lappend ::pool_failures "$folder/$deck wrote no $output"
    } else {
        set logfile [open $log r]
        set text [read $logfile]
        close $logfile
        if {[regexp -line -nocase {^.*(error|aborted|timestep too small|unable to open).*$} $text line]} {
            lappend ::pool_failures "$folder/$deck: [string trim $line]"
        }
    }
    set ::pool_done 1
}

# name = value lines that a deck echoes with a prefix, and its last line
# "prefix done"
proc echoed {path prefix names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {line name value} [regexp -all -line -inline "^$prefix (\\w+) = (\\S+)\\s*$" $text] {
        if {![string is double -strict $value]} { bench_fail "$path: $name is '$value', not a number" }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} { bench_fail "$path gives no $prefix $name" }
    }
    if {![regexp -line "^$prefix done$" $text]} { bench_fail "$path stops before '$prefix done'" }
    return $values
}

# ------------------------------------------------------------------------------
# Transient and its waveform file, the end of every deck here
# ------------------------------------------------------------------------------
proc transient_output {output step stop tmax vectors {start 0}} {
    return [join [list \
        "save $vectors" \
        "tran $step $stop $start $tmax" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=9" \
        "wrdata $output $vectors" \
        ".endc" ".end"] \n]\n
}

# Time from rest after which a model run may be read: the RF-start step has
# decayed to e^-6 of itself and the envelope has settled
proc model_settle {tau_step tau_env} {
    return [expr {max(100e-9, 6.0 * $tau_step, 30.0 * $tau_env)}]
}

# ------------------------------------------------------------------------------
# Transistor decks
# ------------------------------------------------------------------------------
proc transistor_head {title} {
    global root
    set lines [list "* $title" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join $root netlist kerpa.spice]" \
        ".include [file join $root bench inc sources.inc]" \
        ".include [file join $root bench inc network.inc]"]
    return [join $lines \n]
}

# the pa body at one drive level; the step level also writes its first
# estimate pass, which starts RF from the rest levels
proc level_deck {dbm step} {
    global root
    set text "[transistor_head "pa body at $dbm dBm drive"]\n.param drive_dbm=$dbm code=3\n"
    append text ".include [file join $root bench inc pa_body.inc]\n"
    if {$step} {
        append text [join {
            ".control"
            "setplot tran1"
            "set wr_singlescale"
            "set wr_vecnames"
            "option numdgt=9"
            "wrdata start.txt v(xdut.vbf)"
            ".endc"
        } \n]\n
    }
    append text ".end\n"
    return $text
}

# quiescent bias: operating points at IREF and 1.2 IREF, and the admittances
# at RFIN and RFOUT with the other port shorted
proc quiet_deck {} {
    set text "[transistor_head {quiescent bias and port admittances}]\n"
    append text [join {
        "vdd   VDD 0 {vdd}"
        "vpa   VPA 0 {vpa}"
        "iref  VDD IREF 10u"
        "xon   bias_on VDD 0 kerpa_level level={vdd}"
        "xfast fast    VDD 0 kerpa_level level=0"
        "xrel  release VDD 0 kerpa_level level={vdd}"
        "vin   RFIN 0 dc 0 ac 1"
        "xdut  RFIN RFOUT IREF bias_on fast release release release release VDD VPA 0 kerpa_analog"
        "vout  RFOUT 0 dc {vpa} ac 0"
        ""
        ".control"
        "set num_threads=1"
        "save v(xdut.vbf) i(vdd) i(vpa) i(vout) i(vin)"
        "op"
        "let vbf = v(xdut.vbf)"
        "let iq = -i(vout)"
        "let idd = -i(vdd)"
        "let ipa = -i(vpa)"
        "echo \"quiet vbf = $&vbf\""
        "echo \"quiet iq = $&iq\""
        "echo \"quiet idd = $&idd\""
        "echo \"quiet ipa = $&ipa\""
        ""
        "ac lin 1 2.44e9 2.44e9"
        "let yin_re = real(-i(vin))"
        "let yin_im = imag(-i(vin))"
        "echo \"quiet yin_re = $&yin_re\""
        "echo \"quiet yin_im = $&yin_im\""
        "alter vin acmag=0"
        "alter vout acmag=1"
        "ac lin 1 2.44e9 2.44e9"
        "let yout_re = real(-i(vout))"
        "let yout_im = imag(-i(vout))"
        "echo \"quiet yout_re = $&yout_re\""
        "echo \"quiet yout_im = $&yout_im\""
        ""
        "alter iref dc=12u"
        "op"
        "let vbf_high = v(xdut.vbf)"
        "let iq_high = -i(vout)"
        "echo \"quiet vbf_high = $&vbf_high\""
        "echo \"quiet iq_high = $&iq_high\""
        "echo quiet done"
        ".endc"
        ".end"
    } \n]\n
    return $text
}

# whole macro from EN rising, no RF, until 370 ns after the release
proc wake_deck {} {
    set text "[transistor_head {wake-up from EN, no RF}]\n.include seq_rtl.inc\n"
    append text [join {
        "vdd   VDD 0 {vdd}"
        "vpa   VPA 0 {vpa}"
        "xen   EN  0 kerpa_step at=100n level={vdd}"
        "xclk  CLK 0 kerpa_clock level={vdd}"
        "iref  VDD IREF pwl(0 0 100n 0 120n 10u)"
        "rpwr0 PWR0 VDD 200"
        "rpwr1 PWR1 VDD 200"
        "xrf   RFIN 0 kerpa_rf_source pin_dbm=-200"
        "xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa"
        "vdrain RFOUT RFOUT_NET 0"
        "xnet  VPA RFOUT_NET LOAD 0 kerpa_network"
        "rload LOAD 0 50"
        ""
        ".control"
        "set num_threads=1"
    } \n]\n
    append text [transient_output wake.txt 1n 2u 1n \
        "v(vdd) v(xdut.bias_on) v(xdut.seg0) v(xdut.xanalog.vbf) i(vdrain)"]
    return $text
}

# The sequencer's RTL image is named through $ROOT, which only the sign-off's
# own decks expand, so a copy with the path written in is placed beside the deck.
proc sequencer_include {folder} {
    global root
    set image [require_file [file join $root build seq kerpa_seq.vvp] "sequencer image (make seq)"]
    set channel [open [file join $root bench inc seq_rtl.inc] r]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT/build/seq/kerpa_seq.vvp} $text] < 0} {
        bench_fail "bench/inc/seq_rtl.inc no longer names \$ROOT/build/seq/kerpa_seq.vvp"
    }
    write_file [file join $folder seq_rtl.inc] [string map [list {$ROOT/build/seq/kerpa_seq.vvp} $image] $text]
}

# ------------------------------------------------------------------------------
# Model decks
# ------------------------------------------------------------------------------
proc model_head {title} {
    global root osdi
    set lines [list "* $title" \
        ".include [file join $root bench inc sources.inc]" \
        ".include [file join $root bench inc network.inc]" \
        ".include kerpa_pa_fit.mod" \
        ".param vdd=[environment SIGNOFF_VDD] vpa=[environment SIGNOFF_VPA]" \
        "vdd   VDD 0 {vdd}" \
        "vpa   VPA 0 {vpa}"]
    return [join $lines \n]
}

proc model_control {} {
    global osdi
    return ".control\npre_osdi $osdi\nset num_threads=1\n"
}

# stage current to load voltage at f0 and 2f0
proc model_ac_deck {} {
    set text "[model_head {model: stage current to load}]\n"
    append text [join {
        "ven    bias_on 0 {vdd}"
        "vrel   release 0 {vdd}"
        "rsrc   RFIN 0 50"
        "ndut   RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit"
        "istage RFOUT 0 dc 0 ac 1"
        "xnet   VPA RFOUT LOAD 0 kerpa_network"
        "rload  LOAD 0 50"
    } \n]\n
    append text [model_control]
    foreach {name frequency} {first 2.44e9 second 4.88e9} {
        append text "ac lin 1 $frequency $frequency\n"
        append text "let h_$name = mag(v(load))\n"
        append text "echo \"transfer $name = \$&h_$name\"\n"
    }
    append text "echo transfer done\n.endc\n.end\n"
    return $text
}

# a drive level from rest, read once the model has settled
proc model_level_deck {dbm start stop} {
    set text "[model_head "model at $dbm dBm drive"]\n"
    append text [join [list \
        "ven    bias_on 0 {vdd}" \
        "vrel   release 0 {vdd}" \
        "xrf    RFIN 0 kerpa_rf_source pin_dbm=$dbm freq=2.44e9" \
        "ndut   RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit" \
        "vdrain RFOUT RFOUT_NET 0" \
        "xnet   VPA RFOUT_NET LOAD 0 kerpa_network" \
        "rload  LOAD 0 50"] \n]\n
    append text [model_control]
    append text [transient_output pa.txt 2p $stop 2p \
        "v(load) v(rfin) v(vdd) v(vpa) v(vbf) i(vdd) i(vpa) i(v.xrf.vsig) i(vdrain)" $start]
    return $text
}

# VBF from an RF start at rest
proc model_start_deck {dbm stop} {
    set text "[model_head "model: RF start at $dbm dBm"]\n"
    append text [join [list \
        "ven    bias_on 0 {vdd}" \
        "vrel   release 0 {vdd}" \
        "xrf    RFIN 0 kerpa_rf_source pin_dbm=$dbm freq=2.44e9" \
        "ndut   RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit" \
        "xnet   VPA RFOUT LOAD 0 kerpa_network" \
        "rload  LOAD 0 50"] \n]\n
    append text [model_control]
    append text [transient_output start.txt 5p $stop 5p \
        "v(vbf)"]
    return $text
}

# wake-up with the transistor run's bias_on and release edges
proc model_wake_deck {bias_on release stop} {
    set text "[model_head {model: wake-up, no RF}]\n"
    append text [join [list \
        "xon    bias_on 0 kerpa_step at=$bias_on level={vdd}" \
        "xrel   release 0 kerpa_step at=$release level={vdd}" \
        "rsrc   RFIN 0 50" \
        "ndut   RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit" \
        "vdrain RFOUT RFOUT_NET 0" \
        "xnet   VPA RFOUT_NET LOAD 0 kerpa_network" \
        "rload  LOAD 0 50"] \n]\n
    append text [model_control]
    append text [transient_output wake.txt 1n $stop 1n \
        "v(bias_on) v(release) v(vbf) i(vdrain)"]
    return $text
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
# Figures of a driven run over 20 periods from start, as the pa bench reads
# them; supply and source currents are negative when they deliver.
proc driven_figures {path start} {
    global f0 load_ohm read_periods
    set waves [kerpa::measure::read_waves $path]
    set t [kerpa::measure::column $waves time]
    set stop [expr {$start + $read_periods / $f0}]
    set load [kerpa::measure::column $waves v(load)]
    lassign [kerpa::measure::harmonic $t $load $f0 $start $read_periods 1] first
    lassign [kerpa::measure::harmonic $t $load $f0 $start $read_periods 2] second
    lassign [kerpa::measure::harmonic $t [kerpa::measure::column $waves v(rfin)] $f0 $start $read_periods 1] amplitude
    set pout [kerpa::measure::sine_power $first $load_ohm]

    set mean [dict create]
    foreach {name vector} {vdd v(vdd) vpa v(vpa) idd i(vdd) ipa i(vpa) idrain i(vdrain)} {
        dict set mean $name [kerpa::measure::mean $t [kerpa::measure::column $waves $vector] $start $stop]
    }
    set pdc 0.0
    foreach rail {vdd vpa} current {idd ipa} {
        set product [lmap v [kerpa::measure::column $waves v($rail)] i [kerpa::measure::column $waves i($rail)] { expr {$v * $i} }]
        set pdc [expr {$pdc - [kerpa::measure::mean $t $product $start $stop]}]
    }
    set product [lmap v [kerpa::measure::column $waves v(rfin)] i [kerpa::measure::column $waves i(v.xrf.vsig)] { expr {$v * $i} }]
    set pin [expr {-[kerpa::measure::mean $t $product $start $stop]}]

    set vbf_name [expr {[dict exists $waves v(xdut.vbf)] ? "v(xdut.vbf)" : "v(vbf)"}]
    return [dict create \
        pout_dbm  [kerpa::measure::dbm $pout] \
        pout_w    $pout \
        h2_dbc    [kerpa::measure::ratio_db $second $first] \
        pae_pct   [kerpa::measure::pae_percent $pout $pin $pdc] \
        pdc_mw    [expr {1e3 * $pdc}] \
        amplitude $amplitude \
        idd       [expr {-[dict get $mean idd]}] \
        ipa       [expr {-[dict get $mean ipa]}] \
        idc       [expr {-[dict get $mean idrain]}] \
        vbf       [kerpa::measure::mean $t [kerpa::measure::column $waves $vbf_name] $start $stop]]
}

# A waveform averaged over each whole period from start to stop, given at
# the period centres
proc period_means {times values start stop} {
    global f0
    set per_period 64
    set periods [expr {int(floor(($stop - $start) * $f0 + 1e-9))}]
    if {$periods < 1} { bench_fail "no whole period between $start and $stop" }
    set uniform [kerpa::measure::resample $times $values $start \
        [expr {$start + $periods / $f0}] [expr {$periods * $per_period}]]
    set centres {}
    set means {}
    for {set period 0} {$period < $periods} {incr period} {
        lappend centres [expr {$start + ($period + 0.5) / $f0}]
        set chunk [lrange $uniform [expr {$period * $per_period}] [expr {($period + 1) * $per_period - 1}]]
        lappend means [expr {[tcl::mathop::+ {*}$chunk] / double($per_period)}]
    }
    return [list $centres $means]
}

# the value of greatest magnitude, with its sign
proc extreme {values} {
    set best 0.0
    foreach value $values {
        if {abs($value) > abs($best)} { set best $value }
    }
    return $best
}

# samples every step from start to stop
proc samples {times values start stop step} {
    set at_list {}
    set value_list {}
    for {set at $start} {$at <= $stop + 1e-15} {set at [expr {$at + $step}]} {
        lappend at_list $at
        lappend value_list [kerpa::measure::value_at $times $values $at]
    }
    return [list $at_list $value_list]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
# Figures are kept until every one is computed, so a run that fails prints none.
proc figure {name value} {
    if {![kerpa::measure::finite $value]} { bench_fail "figure $name has no numeric value ($value)" }
    lappend ::figures $name $value
}

proc note {message} {
    puts stderr "model: $message"
}

proc main {} {
    global root osdi f0 load_ohm fitted_dbm held_dbm step_dbm jobs read_start read_periods

    set run_dir [file normalize [environment SIGNOFF_DIR]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} { require_file [environment $name] $name }
    set vdd [environment SIGNOFF_VDD]
    set corner [environment SIGNOFF_CORNER]

    # the compiled model must follow its source
    set source [require_file [file join $root model kerpa_pa.va] "model source"]
    set osdi [require_file [file join $root build model kerpa_pa.osdi] "compiled model (make model)"]
    if {[file mtime $osdi] < [file mtime $source]} { bench_fail "$osdi is older than $source (make model)" }

    # ------------------------------------------------------------------------------
    # Transistor runs
    # ------------------------------------------------------------------------------
    set levels [lsort -real [concat $fitted_dbm $held_dbm]]
    set runs {}
    foreach dbm $levels {
        set folder [make_folder [file join $run_dir level_[level_tag $dbm]]]
        write_file [file join $folder level.sp] [level_deck $dbm [expr {$dbm == $step_dbm}]]
        lappend runs [list $folder level.sp pa.txt]
    }
    set wake_dir [make_folder [file join $run_dir wake]]
    sequencer_include $wake_dir
    write_file [file join $wake_dir wake.sp] [wake_deck]
    set quiet_dir [make_folder [file join $run_dir quiet]]
    write_file [file join $quiet_dir quiet.sp] [quiet_deck]
    lappend runs [list $wake_dir wake.sp wake.txt] [list $quiet_dir quiet.sp quiet.log]

    note "$corner: [llength $runs] transistor runs, $jobs at a time"
    run_all $runs $jobs

    # ------------------------------------------------------------------------------
    # Transistor figures
    # ------------------------------------------------------------------------------
    set quiet [echoed [file join $quiet_dir quiet.log] quiet \
        {vbf iq idd ipa yin_re yin_im yout_re yout_im vbf_high iq_high}]
    dict with quiet {}

    set transistor [dict create]
    foreach dbm $levels {
        dict set transistor $dbm [driven_figures [file join $run_dir level_[level_tag $dbm] pa.txt] $read_start]
    }

    # wake-up edges at half the core rail
    set waves [kerpa::measure::read_waves [file join $wake_dir wake.txt]]
    set t [kerpa::measure::column $waves time]
    set half [expr {0.5 * $vdd}]
    set bias_on_edge [kerpa::measure::crossing $t [kerpa::measure::column $waves v(xdut.bias_on)] $half rise]
    set release_edge [kerpa::measure::crossing $t [kerpa::measure::column $waves v(xdut.seg0)] $half rise $bias_on_edge]
    set wake_vbf [kerpa::measure::column $waves v(xdut.xanalog.vbf)]
    set wake_stage [lmap i [kerpa::measure::column $waves i(vdrain)] { expr {-$i} }]
    set wake_end [lindex $t end]
    if {$wake_end - $release_edge < 200e-9} { bench_fail "the wake-up run ends [expr {1e9 * ($wake_end - $release_edge)}] ns after the release" }

    # ------------------------------------------------------------------------------
    # Fit
    # ------------------------------------------------------------------------------
    lassign [kerpa::model::shunt_rc [list $yin_re $yin_im] $f0] rin cin
    lassign [kerpa::model::shunt_rc [list $yout_re $yout_im] $f0] rout cout
    set p [dict create rin $rin cin $cin gout [expr {1.0 / $rout}] cout $cout \
        vbf_final $vbf iq0 $iq idd0 $idd ipa0 $ipa \
        v_on [kerpa::model::threshold [list $vbf $iq] [list $vbf_high $iq_high]] \
        q_soft 0.02 tau_env 3e-9]

    # output network through the model's own output admittance
    set model_dir [file join $run_dir model]
    file mkdir $model_dir
    write_file [file join $model_dir kerpa_pa_fit.mod] [kerpa::model::model_card kerpa_pa_fit $p]
    write_file [file join $model_dir transfer.sp] [model_ac_deck]
    run_all [list [list $model_dir transfer.sp transfer.log]] 1
    set transfer [echoed [file join $model_dir transfer.log] transfer {first second}]

    set fit [kerpa::model::fit_levels $p $transfer [dict filter $transistor script {dbm figures} {expr {$dbm in $fitted_dbm}}] $f0]
    set p [dict merge $p [dict remove $fit rms_db]]

    # Bias step at RF start, from the first estimate pass. The first period is
    # left out, because the first half-wave reaches VBF through Cc and Rg as a
    # spike of about 1.4 mV that the envelope does not follow.
    set start_waves [kerpa::measure::read_waves [file join $run_dir level_[level_tag $step_dbm] start.txt]]
    set start_t [kerpa::measure::column $start_waves time]
    lassign [period_means $start_t [kerpa::measure::column $start_waves v(xdut.vbf)] [expr {1.0 / $f0}] [lindex $start_t end]] centres means
    set rest [lindex [kerpa::measure::column $start_waves v(xdut.vbf)] 0]
    set dips [lmap v $means { expr {$v - $rest} }]
    set step_amplitude [kerpa::model::source_amplitude $step_dbm $rin $cin $f0]
    set step [kerpa::model::fit_step $centres $dips $step_amplitude [dict get $p tau_env] [dict get $p droop]]
    set p [dict merge $p [dict remove $step rms]]
    set step_rms [dict get $step rms]

    # charge from bias_on, up to the release
    lassign [samples $t $wake_vbf $bias_on_edge [expr {$release_edge - 2e-9}] 2e-9] times values
    set charge [kerpa::model::fit_charge \
        [lmap at $times { expr {$at - $bias_on_edge} }] [lmap v $values { expr {$v / $vbf} }]]
    set p [dict merge $p [dict remove $charge rms]]
    set charge_rms [dict get $charge rms]

    # stage current after the release, over its square-law bias
    lassign [samples $t $wake_stage $release_edge [expr {$release_edge + 40e-9}] 0.5e-9] times currents
    set opened {}
    foreach at $times current $currents {
        set bias [kerpa::model::bias_factor [kerpa::measure::value_at $t $wake_vbf $at] $vbf [dict get $p v_on] 0.02]
        lappend opened [expr {$current / ($iq * $bias * $bias)}]
    }
    dict set p tau_rel [kerpa::model::fit_rise [lmap at $times { expr {$at - $release_edge} }] $opened]

    # VBF kick of the release
    set before [kerpa::measure::value_at $t $wake_vbf $release_edge]
    lassign [samples $t $wake_vbf $release_edge $wake_end 1e-9] times values
    set kick [kerpa::model::fit_kick [lmap at $times { expr {$at - $release_edge} }] \
        [lmap v $values { expr {$v - $before} }] [dict get $p tau_rel]]
    set p [dict merge $p $kick]

    write_file [file join $model_dir kerpa_pa_fit.mod] [kerpa::model::model_card kerpa_pa_fit $p]

    # ------------------------------------------------------------------------------
    # Model runs
    # ------------------------------------------------------------------------------
    set settle [model_settle [dict get $p tau_step] [dict get $p tau_env]]
    set model_start [expr {ceil($settle * $f0) / $f0}]
    set model_stop [expr {$model_start + ($read_periods + 0.5) / $f0}]
    set runs {}
    foreach dbm $levels {
        set folder [file join $model_dir level_[level_tag $dbm]]
        file mkdir $folder
        file copy -force [file join $model_dir kerpa_pa_fit.mod] $folder
        write_file [file join $folder level.sp] [model_level_deck $dbm [expr {$model_start - 1e-9}] $model_stop]
        lappend runs [list $folder level.sp pa.txt]
    }
    set start_stop [expr {max(200e-9, 8.0 * [dict get $p tau_step])}]
    write_file [file join $model_dir start.sp] [model_start_deck $step_dbm $start_stop]
    write_file [file join $model_dir wake.sp] [model_wake_deck $bias_on_edge $release_edge $wake_end]
    lappend runs [list $model_dir start.sp start.txt] [list $model_dir wake.sp wake.txt]
    note "$corner: [llength $runs] model runs"
    run_all $runs $jobs

    set model [dict create]
    foreach dbm $levels {
        dict set model $dbm [driven_figures [file join $model_dir level_[level_tag $dbm] pa.txt] $model_start]
    }

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------
    set worst 0.0
    set worst_held 0.0
    set worst_pae 0.0
    set worst_h2 0.0
    foreach dbm $levels {
        set tag [level_tag $dbm]
        set mine [dict get $model $dbm]
        set theirs [dict get $transistor $dbm]
        set error [expr {[dict get $mine pout_dbm] - [dict get $theirs pout_dbm]}]
        figure pout_${tag}_dbm [dict get $theirs pout_dbm]
        figure model_pout_${tag}_dbm [dict get $mine pout_dbm]
        figure error_${tag}_db $error
        set worst [expr {max($worst, abs($error))}]
        if {$dbm in $held_dbm} { set worst_held [expr {max($worst_held, abs($error))}] }
        set worst_pae [expr {max($worst_pae, abs([dict get $mine pae_pct] - [dict get $theirs pae_pct]))}]
        set worst_h2 [expr {max($worst_h2, abs([dict get $mine h2_dbc] - [dict get $theirs h2_dbc]))}]
    }
    figure pout_error_db       $worst
    figure pout_error_held_db  $worst_held
    figure pae_error_pct       $worst_pae
    figure h2_error_db         $worst_h2

    # transducer gain and drive margin from the 0 dBm drive
    set nominal [dict get $model 0 pout_dbm]
    figure gain_db             $nominal
    figure backoff_drop_db     [expr {$nominal - [dict get $model -3 pout_dbm]}]
    figure psat_dbm            [kerpa::measure::dbm [kerpa::measure::sine_power \
                                    [expr {[dict get $transfer first] * [dict get $p i1_sat]}] $load_ohm]]
    figure fit_rms_db          [dict get $fit rms_db]
    figure fit_step_rms_mv     [expr {1e3 * $step_rms}]
    figure fit_charge_rms_pct  [expr {100.0 * $charge_rms}]

    # RF start, model against the first estimate pass
    set start_waves [kerpa::measure::read_waves [file join $model_dir start.txt]]
    set model_t [kerpa::measure::column $start_waves time]
    lassign [period_means $model_t [kerpa::measure::column $start_waves v(vbf)] [expr {1.0 / $f0}] [lindex $model_t end]] centres means
    set driven [expr {$vbf - [dict get $p droop] * $step_amplitude}]
    figure rf_step_mv          [expr {1e3 * [extreme [lmap v $means { expr {$v - $vbf} }]]}]
    figure rf_step_transistor_mv [expr {1e3 * [extreme $dips]}]
    figure rf_recovery_ns      [expr {1e9 * [kerpa::measure::settle_band $centres $means $driven 0.5e-3 0.0 [lindex $centres end]]}]

    # wake-up, model against the transistors
    set waves [kerpa::measure::read_waves [file join $model_dir wake.txt]]
    set model_t [kerpa::measure::column $waves time]
    set model_on [kerpa::measure::crossing $model_t [kerpa::measure::column $waves v(bias_on)] $half rise]
    set model_release [kerpa::measure::crossing $model_t [kerpa::measure::column $waves v(release)] $half rise $model_on]
    set model_vbf [kerpa::measure::column $waves v(vbf)]
    set model_stage [lmap i [kerpa::measure::column $waves i(vdrain)] { expr {-$i} }]
    figure settle_ns [expr {1e9 * ([kerpa::measure::settle_time $model_t $model_vbf $vbf 0.01 $model_on $model_release] - $model_on)}]
    figure settle_transistor_ns [expr {1e9 * ([kerpa::measure::settle_time $t $wake_vbf $vbf 0.01 $bias_on_edge $release_edge] - $bias_on_edge)}]
    figure idle_settle_ns [expr {1e9 * ([kerpa::measure::settle_time $model_t $model_stage $iq 0.02 $model_release [lindex $model_t end]] - $model_release)}]
    figure idle_settle_transistor_ns [expr {1e9 * ([kerpa::measure::settle_time $t $wake_stage $iq 0.02 $release_edge $wake_end] - $release_edge)}]

    # largest deviation once charged, and once the stage conducts
    set worst_vbf 0.0
    for {set at [expr {$bias_on_edge + 100e-9}]} {$at < $release_edge} {set at [expr {$at + 2e-9}]} {
        set deviation [expr {[kerpa::measure::value_at $model_t $model_vbf $at] - [kerpa::measure::value_at $t $wake_vbf $at]}]
        set worst_vbf [expr {max($worst_vbf, abs($deviation))}]
    }
    set worst_stage 0.0
    for {set at [expr {$release_edge + 20e-9}]} {$at < $wake_end} {set at [expr {$at + 1e-9}]} {
        set deviation [expr {[kerpa::measure::value_at $model_t $model_stage $at] - [kerpa::measure::value_at $t $wake_stage $at]}]
        set worst_stage [expr {max($worst_stage, abs($deviation))}]
    }
    figure charge_error_pct [expr {100.0 * $worst_vbf / $vbf}]
    figure idle_error_pct   [expr {100.0 * $worst_stage / $iq}]

    # fitted parameters
    foreach {name scale unit} {
        rin 1 ohm  cin 1e12 pf  g0 1e3 ms  i1_sat 1e3 ma  p_rapp 1 {}  k2 1 {}  k2_fall 1 per_v
        dc1 1 {}  dc2 1 per_a  gout 1e3 ms  cout 1e12 pf  iq0 1e3 ma  v_on 1 v  vbf_final 1 v
        idd0 1e3 ma  idd1 1e3 ma_per_v  idd2 1e3 ma_per_v2  ipa0 1e3 ma  droop 1e3 mv_per_v
        step_gain 1e3 mv_per_v  tau_dip 1e9 ns  tau_step 1e9 ns  w_fast 1 {}  tau_fast 1e9 ns  tau_slow 1e9 ns
        tau_rel 1e9 ns  rel_kick 1e3 mv  tau_kick 1e9 ns
    } {
        set label [expr {$unit eq "" ? $name : "${name}_$unit"}]
        figure fit_$label [expr {$scale * [dict get $p $name]}]
    }
}

# The records and the sequencer's bench source this file for its decks and
# measurements, and run only their own main.
set figures {}
if {[file normalize $argv0] ne [file normalize [info script]]} return
if {[catch {main} message]} {
    puts stderr "model bench: $message"
    exit 1
}
foreach {name value} $figures {
    kerpa::measure::print_figure $name $value
}
