# ------------------------------------------------------------------------------
# post.tcl -- figures of each kerpa bench from its waveforms
# ------------------------------------------------------------------------------
# usage: tclsh tcl/post.tcl BENCH  (reads $SIGNOFF_DIR/BENCH.txt)

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import kerpa::measure::*

set f0          2.44e9
set load_ohm    50.0

proc waves_of {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    return [read_waves [file join $::env(SIGNOFF_DIR) $bench.txt]]
}

# EN and READY rising edges at half the core rail, and that level
proc wake_edges {waves} {
    set t [column $waves time]
    set half [expr {0.5 * [lindex [column $waves v(vdd)] end]}]
    set en_rise [crossing $t [column $waves v(en)] $half rise]
    set ready_rise [crossing $t [column $waves v(ready)] $half rise $en_rise]
    return [list $en_rise $ready_rise $half]
}

proc window_mean_product {times a b start stop} {
    set product {}
    foreach x $a y $b { lappend product [expr {$x * $y}] }
    return [mean $times $product $start $stop]
}

# ------------------------------------------------------------------------------
# pa: 30 ns to settle, then 20 periods read
# ------------------------------------------------------------------------------
proc post_pa {} {
    set waves [waves_of pa]
    dict for {name value} [pa_figures $waves] {
        print_figure $name $value
    }
    print_figure iq_m1_ma [expr {1e3 * [lindex [column $waves iq_m1] 0]}]
}

# Figures of one pa-body run, in print order
proc pa_figures {waves} {
    set t [column $waves time]
    set start 30e-9
    set periods 20
    set stop [expr {$start + $periods / $::f0}]

    set load [column $waves v(load)]
    lassign [harmonic $t $load $::f0 $start $periods 1] first
    lassign [harmonic $t $load $::f0 $start $periods 2] second
    set pout [sine_power $first $::load_ohm]

    # DC power per rail; supply currents are negative when sourcing
    set pdc_vdd [expr {-[window_mean_product $t [column $waves v(vdd)] [column $waves i(vdd)] $start $stop]}]
    set pdc_vpa [expr {-[window_mean_product $t [column $waves v(vpa)] [column $waves i(vpa)] $start $stop]}]
    set pdc [expr {$pdc_vdd + $pdc_vpa}]

    # power delivered into RFIN by the 50 ohm source
    set pin [expr {-[window_mean_product $t [column $waves v(rfin)] [column $waves i(v.xrf.vsig)] $start $stop]}]

    set x [column $waves v(xdut.xcore.xpa.x)]
    set rfout [column $waves v(rfout)]
    set vds_hv {}
    foreach drain $rfout source $x { lappend vds_hv [expr {$drain - $source}] }

    # fundamental power that the stage delivers into the network at RFOUT
    set p_drain [harmonic_power $t $rfout [column $waves i(vdrain)] $::f0 $start $periods 1]
    if {$p_drain <= 0} { error "no fundamental power flows into the network ($p_drain W)" }

    # VBF settles to the replica's VB, through Rf
    set vbf_mean [mean $t [column $waves v(xdut.vbf)] $start $stop]
    set vb_mean [mean $t [column $waves v(xdut.vb)] $start $stop]
    set vcasr_mean [mean $t [column $waves v(xdut.vcasr)] $start $stop]
    set vpa_mean [mean $t [column $waves v(vpa)] $start $stop]

    # drain-gate voltage of each cascode segment
    set vdg_max {}
    foreach segment {0 1 2 3} {
        set gate [column $waves v(xdut.vcas$segment)]
        lappend vdg_max [maximum $t [lmap drain $rfout g $gate { expr {$drain - $g} }] $start $stop]
    }

    return [dict create \
        pout_dbm         [dbm $pout] \
        pae_pct          [pae_percent $pout $pin $pdc] \
        h2_dbc           [ratio_db $second $first] \
        pdc_mw           [expr {1e3 * $pdc}] \
        pdc_vdd_mw       [expr {1e3 * $pdc_vdd}] \
        pdc_vpa_mw       [expr {1e3 * $pdc_vpa}] \
        pin_dbm          [dbm $pin] \
        p_drain_dbm      [dbm $p_drain] \
        drain_eff_pct    [expr {100.0 * $p_drain / $pdc_vpa}] \
        network_eff_pct  [expr {100.0 * $pout / $p_drain}] \
        vds_lv_max_v     [maximum $t $x $start $stop] \
        vds_hv_max_v     [maximum $t $vds_hv $start $stop] \
        vbf_error_mv     [expr {1e3 * ($vbf_mean - $vb_mean)}] \
        vcas_headroom_mv [expr {1e3 * ($vpa_mean - $vcasr_mean)}] \
        vb_mv            [expr {1e3 * $vb_mean}] \
        vdg_seg0_max_v   [lindex $vdg_max 0] \
        vdg_seg1_max_v   [lindex $vdg_max 1] \
        vdg_seg2_max_v   [lindex $vdg_max 2] \
        vdg_seg3_max_v   [lindex $vdg_max 3]]
}

# ------------------------------------------------------------------------------
# sparam: Rollett K and |Delta|, 0.1 to 10 GHz
# ------------------------------------------------------------------------------
proc post_sparam {} {
    foreach {code suffix} {3 "" 0 _c0} {
        set waves [waves_of sparam_c$code]
        set frequencies [column $waves frequency]
        foreach name {11 12 21 22} {
            set list {}
            foreach re [column $waves s${name}_re] im [column $waves s${name}_im] { lappend list [list $re $im] }
            set s($name) $list
        }
        set result [stability $frequencies $s(11) $s(12) $s(21) $s(22)]
        print_figure k_min${suffix}      [dict get $result k_min]
        print_figure delta_max${suffix}  [dict get $result delta_max]
        print_figure k_min${suffix}_ghz  [expr {[dict get $result k_at] / 1e9}]
    }
}

# ------------------------------------------------------------------------------
# loop: gain from the 50 ohm source to the driver output
# ------------------------------------------------------------------------------
proc post_loop {} {
    set waves [waves_of loop]
    set frequencies [column $waves frequency]
    set gain [column $waves gain]
    print_figure peaking_db [peaking_db $frequencies $gain $::f0 1e8 1e10]
    print_figure gain_f0_db [expr {20.0 * log10([value_at $frequencies $gain $::f0])}]
}

# ------------------------------------------------------------------------------
# biasloop: cascode-gate replica loop, opened at VCASFB
# ------------------------------------------------------------------------------
proc post_biasloop {} {
    foreach {code suffix} {3 "" 0 _c0} {
        set waves [waves_of biasloop_c$code]
        set frequencies [column $waves frequency]
        set gain [column $waves gain_db]

        # gain first, so that a loop that never reaches 0 dB still shows it
        print_figure dc_gain${suffix}_db    [lindex $gain 0]
        print_figure peak_gain${suffix}_db  [maximum $frequencies $gain [lindex $frequencies 0] [lindex $frequencies end]]

        set result [phase_margin $frequencies $gain [column $waves phase_deg]]
        print_figure phase_margin${suffix}_deg  [dict get $result margin_deg]
        print_figure crossover${suffix}_mhz     [expr {[dict get $result crossover_hz] / 1e6}]
    }
}

# ------------------------------------------------------------------------------
# wakeup: EN step at 100 ns, no RF
# ------------------------------------------------------------------------------
proc post_wakeup {} {
    set waves [waves_of wakeup]
    set t [column $waves time]
    lassign [wake_edges $waves] en_rise ready_rise half
    set charge_end [crossing $t [column $waves v(xdut.fast)] $half fall $en_rise]

    set vbf [column $waves v(xdut.xanalog.vbf)]
    set vbf_final [lindex $vbf end]
    set vbf_ready [value_at $t $vbf $ready_rise]
    set vbf_charge [value_at $t $vbf $charge_end]

    set driver [column $waves v(xdut.xanalog.xcore.xdriver.in)]
    set driver_final [lindex $driver end]
    set driver_settled [settle_time $t $driver $driver_final 0.02 $en_rise [lindex $t end]]

    # cascode gate from the release of its clamp
    set stop [lindex $t end]
    set release_rise [crossing $t [column $waves v(xdut.seg0)] $half rise $en_rise]
    set vcas [column $waves v(xdut.xanalog.vcas0)]
    set vcas_final [lindex $vcas end]
    set vcas_settled [settle_band $t $vcas $vcas_final 0.015 $release_rise $stop]

    # with VCAS clamped the stage is off, so VPA feeds the regulator alone
    set clamped_from [expr {$release_rise - 60e-9}]
    set clamped_to [expr {$release_rise - 5e-9}]
    set ivpa_clamped [expr {-[mean $t [column $waves i(vpa)] $clamped_from $clamped_to]}]

    print_figure ready_us          [expr {1e6 * ($ready_rise - $en_rise)}]
    print_figure bias_error_pct    [expr {100.0 * abs($vbf_ready - $vbf_final) / abs($vbf_final)}]
    print_figure charge_error_pct  [expr {100.0 * abs($vbf_charge - $vbf_final) / abs($vbf_final)}]
    print_figure vbf_charge_v      $vbf_charge
    print_figure vbf_final_v       $vbf_final
    print_figure driver_settle_us  [expr {1e6 * ($driver_settled - $en_rise)}]
    print_figure vcas_start_v      [value_at $t $vcas $release_rise]
    print_figure vcas_final_v      $vcas_final
    print_figure vcas_settle_ns    [expr {1e9 * ($vcas_settled - $release_rise)}]
    print_figure vcas_overshoot_mv [expr {1e3 * ([maximum $t $vcas $release_rise $stop] - $vcas_final)}]
    print_figure ivpa_clamped_ua   [expr {1e6 * $ivpa_clamped}]
}

# ------------------------------------------------------------------------------
# top: EN step with RF from SETTLE on, against the settled pa-body run
# ------------------------------------------------------------------------------
proc post_top {} {
    set waves [read_waves [file join $::env(SIGNOFF_DIR) wake top.txt]]
    set t [column $waves time]

    # settled level over the settled run's read window, as pa reads it
    set settled [read_waves [file join $::env(SIGNOFF_DIR) settled pa.txt]]
    set periods 20
    lassign [harmonic [column $settled time] [column $settled v(load)] $::f0 30e-9 $periods 1] settled_amplitude
    set settled_dbm [dbm [sine_power $settled_amplitude $::load_ohm]]

    lassign [wake_edges $waves] en_rise ready_rise half
    set release_rise [crossing $t [column $waves v(xdut.seg0)] $half rise $en_rise]
    if {$release_rise >= $ready_rise} { error "top: the clamp is released at or after READY" }

    set load [column $waves v(load)]
    set final_periods 20
    set final_start [expr {[lindex $t end] - $final_periods / $::f0}]
    lassign [harmonic $t $load $::f0 $final_start $final_periods 1] final_amplitude
    set final_dbm [dbm [sine_power $final_amplitude $::load_ohm]]

    set from [expr {$ready_rise + 20e-9}]
    if {$from >= $final_start} { error "top: the run ends too soon after READY" }
    set levels [power_envelope $t $load $::f0 $from [lindex $t end] $::load_ohm]

    # leakage through the clamp: the loudest period of the last 60 ns before release
    set clamped [power_envelope $t $load $::f0 [expr {$release_rise - 60e-9}] [expr {$release_rise - 1e-9}] $::load_ohm]
    set leak_dbm [tcl::mathfunc::max {*}$clamped]

    # VBF over the first period from 20 ns after READY, against the replica's
    # VB, to which it settles through Rf
    set vbf [column $waves v(xdut.xanalog.vbf)]
    set vbf_after [mean $t $vbf $from [expr {$from + 1.0 / $::f0}]]
    set settled_vbf [mean $t [column $waves v(xdut.xanalog.vb)] $from [expr {$from + 1.0 / $::f0}]]

    print_figure pout_dbm     $final_dbm
    print_figure settled_dbm  $settled_dbm
    print_figure settle_db    [deviation_db $levels $settled_dbm]
    print_figure clamp_leak_dbc [expr {$leak_dbm - $settled_dbm}]
    print_figure vbf_step_mv  [expr {1e3 * ($vbf_after - $settled_vbf)}]
    print_figure release_to_ready_ns [expr {1e9 * ($ready_rise - $release_rise)}]
    print_figure ready_us     [expr {1e6 * ($ready_rise - $en_rise)}]
}

# ------------------------------------------------------------------------------
# steps: the pa body at codes 3, 2, 1 and 0
# ------------------------------------------------------------------------------
proc post_steps {} {
    set result(3) [pa_figures [waves_of pa]]
    foreach code {2 1 0} {
        set result($code) [pa_figures [waves_of steps_c$code]]
    }
    set full [dict get $result(3) pout_dbm]
    set pdc_full [dict get $result(3) pdc_mw]

    set h2_worst -1e9
    set lv_worst 0.0
    set vdg_worst 0.0
    foreach code {3 2 1 0} {
        set figures $result($code)
        foreach {name label} {
            pout_dbm      pout_c%d_dbm
            h2_dbc        h2_c%d_dbc
            pae_pct       pae_c%d_pct
            pdc_mw        pdc_c%d_mw
            vds_lv_max_v  vds_lv_c%d_max_v
            vbf_error_mv  vbf_error_c%d_mv
        } {
            print_figure [format $label $code] [dict get $figures $name]
        }
        set lv_worst [expr {max($lv_worst, [dict get $figures vds_lv_max_v])}]
        if {$code == 3} continue

        print_figure step_c${code}_db [expr {[dict get $figures pout_dbm] - $full}]
        print_figure pdc_c${code}_pct [expr {100.0 * [dict get $figures pdc_mw] / $pdc_full}]
        set h2_worst [expr {max($h2_worst, [dict get $figures h2_dbc])}]

        # an off segment's gate is clamped while RFOUT swings
        for {set segment [expr {$code + 1}]} {$segment <= 3} {incr segment} {
            set vdg_worst [expr {max($vdg_worst, [dict get $figures vdg_seg${segment}_max_v])}]
        }
    }
    print_figure h2_low_codes_dbc  $h2_worst
    print_figure vds_lv_max_v      $lv_worst
    print_figure vdg_off_max_v     $vdg_worst
}

# ------------------------------------------------------------------------------
# stepchange: code 3 to 0, back to 3, then 3 to 2, RF on
# ------------------------------------------------------------------------------
proc post_stepchange {} {
    set waves [waves_of stepchange]
    set t [column $waves time]
    set stop [lindex $t end]
    set half [expr {0.5 * [lindex [column $waves v(vdd)] end]}]
    set load [column $waves v(load)]
    set periods 20

    # each change from the buffered enable of segment 3
    set seg3 [column $waves v(seg3)]
    set down [crossing $t $seg3 $half fall]
    set up   [crossing $t $seg3 $half rise $down]
    set last [crossing $t $seg3 $half fall $up]

    # Each new level is read over the last 20 periods before the next change,
    # and the output must stay within 1 dB of it from the settling time on.
    set worst 0.0
    foreach {code from to} [list 0 $down $up 3 $up $last 2 $last $stop] {
        set read_from [expr {$to - 1e-9 - $periods / $::f0}]
        lassign [harmonic $t $load $::f0 $read_from $periods 1] amplitude
        set level [dbm [sine_power $amplitude $::load_ohm]]
        set levels [power_envelope $t $load $::f0 $from $read_from $::load_ohm]
        set centres {}
        for {set period 0} {$period < [llength $levels]} {incr period} {
            lappend centres [expr {$from + ($period + 0.5) / $::f0}]
        }
        set settle [expr {[settle_band $centres $levels $level 1.0 $from $read_from] - $from}]
        set worst [expr {max($worst, $settle)}]
        print_figure level_c${code}_dbm $level
        print_figure settle_c${code}_ns [expr {1e9 * $settle}]
        if {$code == 3} { set full $level }
    }

    # loudest period of the whole run against the code 3 level
    set envelope [power_envelope $t $load $::f0 0.0 $stop $::load_ohm]
    print_figure settle_ns     [expr {1e9 * $worst}]
    print_figure overshoot_db  [expr {[tcl::mathfunc::max {*}$envelope] - $full}]
    print_figure vds_lv_max_v  [maximum $t [column $waves v(xdut.xcore.xpa.x)] 0.0 $stop]
}

# ------------------------------------------------------------------------------
# Power-down states: sg13_lv nodes that an sg13_hv device or a VPA net can lift
# ------------------------------------------------------------------------------
set lv_nodes {
    xdut.xanalog.xcore.xpa.x
    xdut.xanalog.xbias.xr
    xdut.xanalog.xbias.xref
    xdut.xanalog.xbias.fbcas
    xdut.xanalog.xbias.hvcas
    xdut.xanalog.xbias.bleed
    xdut.xanalog.xbias.sink
    xdut.xanalog.xbias.pushsink
    xdut.xanalog.xbias.caslow
    xdut.xanalog.xbias.tail
    xdut.xanalog.xbias.dx
    xdut.xanalog.xbias.dref
}

# greatest voltage of each listed node over the whole run, keyed "node run"
proc lv_node_peaks {waves run} {
    set t [column $waves time]
    set peaks [dict create]
    foreach node $::lv_nodes {
        set name [lindex [split $node .] end]
        dict set peaks "$name $run" [maximum $t [column $waves v($node)] [lindex $t 0] [lindex $t end]]
    }
    return $peaks
}

proc print_lv_peak {peaks} {
    lassign [worst $peaks max] where peak
    print_figure lv_node_max_v $peak
    lassign $where node run
    puts "greatest sg13_lv node: $node, $run run"
}

# ------------------------------------------------------------------------------
# pdn: EN low and CLK held, then CLK running for the current
# ------------------------------------------------------------------------------
proc post_pdn {} {
    set waves [waves_of pdn]
    set t [column $waves time]
    set stop [lindex $t end]
    if {$stop < 5e-3} { error "pdn: the run ends at $stop s, before the quiet part is over" }
    # five whole clock periods at the end, after the state is set
    set start [expr {$stop - 5 * 31.25e-9}]
    set idd [expr {-[mean $t [column $waves i(vdd)] $start $stop]}]
    set ipa [expr {-[mean $t [column $waves i(vpa)] $start $stop]}]
    print_figure idd_ua      [expr {1e6 * ($idd + $ipa)}]
    print_figure idd_vdd_ua  [expr {1e6 * $idd}]
    print_figure idd_vpa_ua  [expr {1e6 * $ipa}]
    print_lv_peak [lv_node_peaks $waves pdn]
}

# ------------------------------------------------------------------------------
# vpafirst: VDD at 0 V, VPA up, from each latch state to 20 ms
# ------------------------------------------------------------------------------
proc post_vpafirst {} {
    set currents [dict create]
    set peaks [dict create]
    foreach run {clamped released} {
        set waves [waves_of vpafirst_$run]
        set t [column $waves time]
        set stop [lindex $t end]
        if {$stop < 19.9e-3} { error "vpafirst: the $run run ends at $stop s" }

        # VPA current over the last millisecond
        set ipa [expr {-[mean $t [column $waves i(vpa)] [expr {$stop - 1e-3}] $stop]}]
        dict set currents $run [expr {1e6 * $ipa}]
        set peaks [dict merge $peaks [lv_node_peaks $waves $run]]
    }
    lassign [worst $currents max] run current
    print_figure ivpa_ua $current
    puts "greatest VPA current: $run run"
    print_lv_peak $peaks
}

set bench [lindex $argv 0]
if {[info commands post_$bench] eq ""} {
    puts stderr "post: no bench '$bench'"
    exit 1
}
if {[catch {post_$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
