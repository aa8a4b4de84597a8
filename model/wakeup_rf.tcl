# ------------------------------------------------------------------------------
# wakeup_rf.tcl -- wake-up with RF, transistors against the model
# ------------------------------------------------------------------------------
# usage: tclsh model/wakeup_rf.tcl transistor RUN OUT
#        tclsh model/wakeup_rf.tcl model RUN OUT STOP
#        tclsh model/wakeup_rf.tcl compare OUT
# RUN is a run folder of the model bench (header.spice, cells.spice and
# model/kerpa_pa_fit.mod of one corner). OUT is the folder of this record.
set here [file dirname [file normalize [info script]]]
source [file join $here model_bench.tcl]
namespace import kerpa::measure::*

set en_at    150e-9

# The transistor run stops 0.8 us after READY. RF costs about 25 CPU minutes
# a microsecond once the stage is released, and the bias has settled there.
set transistor_stop 2.6e-6

proc read_text {path} {
    set channel [open [require_file $path "input"] r]
    set text [read $channel]
    close $channel
    return $text
}

# supplies, EN at 150 ns, IREF with EN, 0 dBm from t = 0
proc stimulus {} {
    return [join {
        "vdd   VDD 0 {vdd}"
        "vpa   VPA 0 {vpa}"
        "xen   EN  0 kerpa_step at=150n level={vdd}"
        "xclk  CLK 0 kerpa_clock level={vdd}"
        "iref  VDD IREF pwl(0 0 150n 0 170n 10u)"
        "xrf   RFIN 0 kerpa_rf_source pin_dbm=0 freq=2.44e9"
    } \n]
}

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
proc transistor {run out} {
    global root transistor_stop
    make_folder $out
    foreach name {header.spice cells.spice} {
        file copy -force [require_file [file join $run $name] "model bench output"] [file join $out $name]
    }
    sequencer_include $out
    set deck [join [list \
        "* whole macro, RF from t = 0, EN at 150 ns" \
        ".include header.spice" \
        ".include cells.spice" \
        ".include [file join $root netlist kerpa.spice]" \
        ".include [file join $root bench inc sources.inc]" \
        ".include [file join $root bench inc network.inc]" \
        ".include seq_rtl.inc" \
        [stimulus] \
        "rpwr0 PWR0 VDD 200" \
        "rpwr1 PWR1 VDD 200" \
        "xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa" \
        "xnet  VPA RFOUT LOAD 0 kerpa_network" \
        "rload LOAD 0 50" \
        "" \
        ".control" \
        "set num_threads=1"] \n]
    append deck "\n[transient_output wave.txt 5p $transistor_stop 250p \
        {v(EN) v(READY) v(LOAD) v(xdut.seg0) v(xdut.xanalog.vbf)}]"
    write_file [file join $out transistor.sp] $deck
    run_all [list [list $out transistor.sp wave.txt]] 1
}

# ------------------------------------------------------------------------------
# Model run: the sequencer's RTL drives the fitted model
# ------------------------------------------------------------------------------
proc model {run out stop} {
    global root
    file mkdir $out
    file copy -force [require_file [file join $run model kerpa_pa_fit.mod] "fitted model card"] $out
    sequencer_include $out
    set osdi [require_file [file join $root build model kerpa_pa.osdi] "compiled model (make model)"]

    # the corner's supplies, read from the header that fitted the model
    set header [read_text [file join $run header.spice]]
    foreach name {vdd vpa} {
        if {![regexp -line "^\\.param $name=(\\S+)" $header -> value]} {
            bench_fail "no $name in [file join $run header.spice]"
        }
        set supply($name) $value
    }
    set deck [join [list \
        "* fitted model, sequencer RTL, RF from t = 0, EN at 150 ns" \
        ".param vdd=$supply(vdd) vpa=$supply(vpa)" \
        ".include [file join $root bench inc sources.inc]" \
        ".include [file join $root bench inc network.inc]" \
        ".include seq_rtl.inc" \
        ".include kerpa_pa_fit.mod" \
        [stimulus] \
        "vpwr  PWR 0 {vdd}" \
        "xseq  CLK EN PWR PWR bias_on fast release seg1 seg2 seg3 READY VDD 0 kerpa_seq" \
        "ndut  RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit" \
        "xnet  VPA RFOUT LOAD 0 kerpa_network" \
        "rload LOAD 0 50" \
        "" \
        ".control" \
        "pre_osdi $osdi" \
        "set num_threads=1"] \n]
    append deck "\n[transient_output wave.txt 5p $stop 20p {v(EN) v(READY) v(LOAD) v(release) v(vbf)}]"
    write_file [file join $out model.sp] $deck
    run_all [list [list $out model.sp wave.txt]] 1
}

# ------------------------------------------------------------------------------
# Envelope, VBF and their comparison
# ------------------------------------------------------------------------------
# One row a period: time, load power (dBm), VBF (V). Each period is measured
# on its own slice of the waveform, so the run is read once.
proc envelope {folder names} {
    global f0 load_ohm
    set waves [read_waves [file join $folder wave.txt]]
    set t [column $waves time]
    lassign $names load_name vbf_name
    set load [column $waves $load_name]
    set vbf [column $waves $vbf_name]
    set en [column $waves v(en)]
    set ready [column $waves v(ready)]
    set periods [expr {int(floor(([lindex $t end] - 1e-9) * $f0))}]
    set rows {}
    set first 0
    set last [expr {[llength $t] - 1}]
    for {set period 0} {$period < $periods} {incr period} {
        set start [expr {$period / $f0}]
        set stop [expr {($period + 1) / $f0}]
        while {$first < $last && [lindex $t [expr {$first + 1}]] <= $start} { incr first }
        set end $first
        while {$end < $last && [lindex $t $end] < $stop} { incr end }
        set times [lrange $t $first $end]
        lassign [harmonic $times [lrange $load $first $end] $f0 $start 1 1] amplitude
        set level [dbm [sine_power $amplitude $load_ohm]]
        set row [list [expr {$start + 0.5 / $f0}] $level]
        foreach wave [list $vbf $en $ready] {
            lappend row [mean $times [lrange $wave $first $end] $start $stop]
        }
        lappend rows $row
    }
    set half [expr {0.5 * [lindex $en end]}]
    set en_rise [crossing $t $en $half rise]
    set ready_rise [crossing $t $ready $half rise $en_rise]
    return [list $rows $en_rise $ready_rise]
}

proc write_rows {path rows} {
    set channel [open $path w]
    puts $channel "# time_s load_dbm vbf_v en_v ready_v"
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

proc compare {out} {
    lassign [envelope [file join $out transistor] {v(load) v(xdut.xanalog.vbf)}] \
        circuit en_rise ready_rise
    lassign [envelope [file join $out model] {v(load) v(vbf)}] model model_en model_ready
    write_rows [file join $out transistor.env] $circuit
    write_rows [file join $out model.env] $model

    # periods of both runs, from 20 ns after READY to the transistor run's end;
    # VBF from the end of its charge (within 1 % of final) to the same end
    set from [expr {$ready_rise + 20e-9}]
    set vbf_final [lindex $circuit end 2]
    set charged(circuit) ""
    set charged(model) ""
    set worst_db 0.0
    set worst_mv 0.0
    foreach row $circuit other $model {
        if {$row eq "" || $other eq ""} break
        lassign $row time level vbf
        lassign $other - model_level model_vbf
        if {$time < $en_rise} continue
        foreach which {circuit model} value [list $vbf $model_vbf] {
            if {abs($value - $vbf_final) > 0.01 * $vbf_final} { set charged($which) "" } \
            elseif {$charged($which) eq ""} { set charged($which) $time }
        }
        if {$charged(circuit) ne ""} {
            set worst_mv [expr {max($worst_mv, abs(1e3 * ($model_vbf - $vbf)))}]
        }
        if {$time < $from} continue
        set worst_db [expr {max($worst_db, abs($model_level - $level))}]
    }
    foreach which {circuit model} {
        if {$charged($which) eq ""} { bench_fail "VBF of the $which run does not settle within 1 %" }
    }
    set final_circuit [lindex $circuit end 1]
    set final_model [lindex $model [expr {[llength $circuit] - 1}] 1]
    print_figure ready_us [expr {1e6 * ($ready_rise - $en_rise)}]
    print_figure model_ready_us [expr {1e6 * ($model_ready - $model_en)}]
    print_figure charge_ns [expr {1e9 * ($charged(circuit) - $en_rise)}]
    print_figure model_charge_ns [expr {1e9 * ($charged(model) - $model_en)}]
    print_figure circuit_final_dbm $final_circuit
    print_figure model_final_dbm $final_model
    print_figure envelope_error_db $worst_db
    print_figure vbf_error_mv $worst_mv
    print_figure model_10us_dbm [lindex $model end 1]
}

set mode [lindex $argv 0]
if {[catch {
    switch -- $mode {
        transistor { transistor [lindex $argv 1] [lindex $argv 2] }
        model      { model [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] }
        compare    { compare [lindex $argv 1] }
        default    { bench_fail "usage: wakeup_rf.tcl transistor|model|compare ..." }
    }
} message]} {
    puts stderr "wakeup_rf: $message"
    exit 1
}
