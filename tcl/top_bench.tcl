# ------------------------------------------------------------------------------
# top_bench.tcl -- whole macro from EN with RF, against a settled run
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model model_bench.tcl]

# The sequencer's co-simulation cannot be restarted, so the settled output
# level comes from a run of its own: the pa body at 0 dBm and code 3, read as
# the pa bench reads it. The two runs go side by side.
proc top_deck {} {
    set text "[transistor_head {whole macro from EN rising, RF from SETTLE on}]\n.include seq_rtl.inc\n"
    append text [join {
        ".option method=gear reltol=1e-4 rshunt=1e12"
        ""
        "* supplies, EN at 150 ns, IREF with EN"
        "vdd   VDD 0 {vdd}"
        "vpa   VPA 0 {vpa}"
        "xen   EN  0 kerpa_step at=150n level={vdd}"
        "xclk  CLK 0 kerpa_clock level={vdd}"
        "iref  VDD IREF pwl(0 0 150n 0 170n 10u)"
        "rpwr0 PWR0 VDD 200"
        "rpwr1 PWR1 VDD 200"
        ""
        "* RF starts 1.4 us after EN, inside SETTLE, while the output is clamped"
        "xrf   RFIN 0 kerpa_rf_source pin_dbm=0 freq=2.44e9 delay=1.55u"
        "xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa"
        "xnet  VPA RFOUT LOAD 0 kerpa_network"
        "rload LOAD 0 50"
        ""
        ".control"
        "set num_threads=1"
    } \n]\n
    append text [transient_output top.txt 5p 1.95u 250p \
        "v(EN) v(READY) v(VDD) v(LOAD) v(xdut.seg0) v(xdut.xanalog.vbf) v(xdut.xanalog.vb)"]
    return $text
}

proc settled_deck {} {
    global root
    set text "[transistor_head {settled level: pa body at 0 dBm, code 3}]\n"
    append text ".param drive_dbm=0 code=3\n"
    append text ".include [file join $root bench inc pa_body.inc]\n.end\n"
    return $text
}

proc main {} {
    global root

    set run_dir [file normalize [environment SIGNOFF_DIR]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} { require_file [environment $name] $name }

    set top_dir [make_folder [file join $run_dir wake]]
    sequencer_include $top_dir
    write_file [file join $top_dir top.sp] [top_deck]
    set settled_dir [make_folder [file join $run_dir settled]]
    write_file [file join $settled_dir settled.sp] [settled_deck]

    puts stderr "top: whole macro and settled run, side by side"
    run_all [list [list $top_dir top.sp top.txt] [list $settled_dir settled.sp pa.txt]] 2

    # the figures are the post script's, from both runs' waveforms
    set ::env(SIGNOFF_DIR) $run_dir
    if {[catch {exec tclsh [file join $root tcl post.tcl] top 2>@ stderr} output]} {
        bench_fail "post.tcl top: $output"
    }
    puts $output
}

if {[catch {main} message]} {
    puts stderr "top bench: $message"
    exit 1
}
