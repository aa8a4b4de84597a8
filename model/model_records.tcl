# ------------------------------------------------------------------------------
# model_records.tcl -- long drive and band sweeps on the fitted model
# ------------------------------------------------------------------------------
# usage: tclsh model/model_records.tcl sweep RUN OUT
#        tclsh model/model_records.tcl table OUT CORNER... > doc/records.rst
# RUN is a run folder of the model bench at one corner; its fitted model card
# and header are read, and its transistor levels are copied beside the sweep.
set here [file dirname [file normalize [info script]]]
source [file join $here model_bench.tcl]

set sweep_dbm  {}
for {set step -40} {$step <= 6} {incr step} { lappend sweep_dbm [expr {$step / 2.0}] }
set band_hz    {2.40e9 2.41e9 2.42e9 2.43e9 2.44e9 2.45e9 2.46e9 2.47e9 2.48e9}
set jobs       3

# a drive level at one frequency, read once the model has settled
proc band_deck {dbm frequency start stop} {
    set text [model_level_deck $dbm $start $stop]
    return [string map [list "freq=2.44e9" "freq=$frequency"] $text]
}

proc setting {header name} {
    if {![regexp -line "^\\.param $name=(\\S+)" $header -> value]} {
        bench_fail "the header gives no $name"
    }
    return $value
}

proc sweep {run out} {
    global root osdi f0 sweep_dbm band_hz jobs read_periods held_dbm fitted_dbm
    set osdi [require_file [file join $root build model kerpa_pa.osdi] "compiled model (make model)"]
    set card [require_file [file join $run model kerpa_pa_fit.mod] "fitted model card"]
    set channel [open [require_file [file join $run header.spice] "corner header"] r]
    set header [read $channel]
    close $channel
    set ::env(SIGNOFF_VDD) [setting $header vdd]
    set ::env(SIGNOFF_VPA) [setting $header vpa]
    file mkdir $out

    # read once the model has settled from rest, by the model bench's rule
    set channel [open $card r]
    set text [read $channel]
    close $channel
    foreach name {tau_step tau_env} {
        if {![regexp -line "^\\+ $name\\s*=\\s*(\\S+)" $text -> value]} { bench_fail "$card gives no $name" }
        set fitted($name) $value
    }
    set settle [model_settle $fitted(tau_step) $fitted(tau_env)]
    set start [expr {ceil($settle * $f0) / $f0}]
    set stop [expr {$start + ($read_periods + 0.5) / $f0}]
    set runs {}
    foreach dbm $sweep_dbm {
        set folder [file join $out drive_[level_tag $dbm]]
        file mkdir $folder
        file copy -force $card $folder
        write_file [file join $folder level.sp] [model_level_deck $dbm [expr {$start - 1e-9}] $stop]
        lappend runs [list $folder level.sp pa.txt]
    }
    foreach frequency $band_hz {
        set folder [file join $out band_[expr {round($frequency / 1e6)}]]
        file mkdir $folder
        file copy -force $card $folder
        set band_start [expr {ceil($settle * $frequency) / $frequency}]
        set band_stop [expr {$band_start + ($read_periods + 0.5) / $frequency}]
        write_file [file join $folder level.sp] [band_deck 0 $frequency [expr {$band_start - 1e-9}] $band_stop]
        lappend runs [list $folder level.sp pa.txt]
    }
    run_all $runs $jobs

    set channel [open [file join $out drive.txt] w]
    puts $channel "# drive_dbm pout_dbm pae_pct h2_dbc pdc_mw (model)"
    foreach dbm $sweep_dbm {
        set figures [driven_figures [file join $out drive_[level_tag $dbm] pa.txt] $start]
        puts $channel [format "%.1f %.4f %.3f %.2f %.3f" $dbm [dict get $figures pout_dbm] \
            [dict get $figures pae_pct] [dict get $figures h2_dbc] [dict get $figures pdc_mw]]
    }
    close $channel

    set channel [open [file join $out band.txt] w]
    puts $channel "# frequency_ghz pout_dbm pae_pct h2_dbc (model, 0 dBm drive)"
    foreach frequency $band_hz {
        set f0 $frequency
        set band_start [expr {ceil($settle * $frequency) / $frequency}]
        set figures [driven_figures [file join $out band_[expr {round($frequency / 1e6)}] pa.txt] $band_start]
        puts $channel [format "%.3f %.4f %.3f %.2f" [expr {$frequency / 1e9}] [dict get $figures pout_dbm] \
            [dict get $figures pae_pct] [dict get $figures h2_dbc]]
    }
    close $channel
    set f0 2.44e9

    # the transistor levels of the same fit, for the plots
    set channel [open [file join $out transistor.txt] w]
    puts $channel "# drive_dbm pout_dbm pae_pct h2_dbc held_out (transistors, extracted core)"
    foreach dbm [lsort -real [concat $fitted_dbm $held_dbm]] {
        set figures [driven_figures [file join $run level_[level_tag $dbm] pa.txt] $::read_start]
        puts $channel [format "%.1f %.4f %.3f %.2f %d" $dbm [dict get $figures pout_dbm] \
            [dict get $figures pae_pct] [dict get $figures h2_dbc] [expr {$dbm in $held_dbm}]]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Table of the records, for doc/records.rst
# ------------------------------------------------------------------------------
proc rows {path} {
    set channel [open [require_file $path "record"] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    close $channel
    return $rows
}

proc table {out corners} {
    puts ".. Generated by tclsh model/model_records.tcl table (make records); do not edit."
    puts ""
    set title "kerpa records on the model"
    puts [string repeat = [string length $title]]
    puts $title
    puts [string repeat = [string length $title]]
    puts ""
    puts "Each corner's model is fitted by its own model bench run on the extracted core, at -10 to"
    puts "0 dBm. Figures outside that range are extrapolations of the fit."
    set number 0
    foreach corner $corners {
        incr number
        set title "$number. Drive sweep at $corner"
        puts ""
        puts $title
        puts [string repeat = [string length $title]]
        puts ""
        puts "The table gives the model's output power, PAE, second harmonic and DC power on both rails"
        puts "against the available drive at $corner."
        puts ""
        set rule "=========  ========  =======  =======  ======="
        puts $rule
        puts "Drive dBm  Pout dBm  PAE %    H2 dBc   DC mW"
        puts $rule
        foreach row [rows [file join $out $corner drive.txt]] {
            lassign $row dbm pout pae h2 pdc
            puts [format "%-9s  %-8.2f  %-7.1f  %-7.1f  %.2f" $dbm $pout $pae $h2 $pdc]
        }
        puts $rule
    }
    incr number
    set title "$number. Band"
    puts ""
    puts $title
    puts [string repeat = [string length $title]]
    puts ""
    puts "The table gives the model's output power (dBm) across the band at 0 dBm drive."
    puts ""
    set rule "=========  [join [lrepeat [llength $corners] {=========}] {  }]"
    puts $rule
    set head "GHz      "
    foreach corner $corners { append head [format "  %-9s" $corner] }
    puts [string trimright $head]
    puts $rule
    set columns {}
    foreach corner $corners { lappend columns [rows [file join $out $corner band.txt]] }
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set line [format "%-9s" [lindex [lindex $columns 0 $index] 0]]
        foreach column $columns { append line [format "  %-9.2f" [lindex $column $index 1]] }
        puts [string trimright $line]
    }
    puts $rule
}

set mode [lindex $argv 0]
if {[catch {
    switch -- $mode {
        sweep   { sweep [lindex $argv 1] [lindex $argv 2] }
        table   { table [lindex $argv 1] [lrange $argv 2 end] }
        default { bench_fail "usage: model_records.tcl sweep RUN OUT | table OUT CORNER..." }
    }
} message]} {
    puts stderr "model_records: $message"
    exit 1
}
