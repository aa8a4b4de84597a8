# ---------------------------------------------------------------
# calculator.test -- tcltest cases of the sizing calculator
# ---------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [file normalize [info script]]] .. sizing calculator.tcl]
source [file join [file dirname [file normalize [info script]]] .. sizing characterize.tcl]
source [file join [file dirname [file normalize [info script]]] .. sizing characterize_driver.tcl]

namespace eval kerpa::calc::test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1)}]

    # Half period of an even waveform, theta = 2 pi k / count, k = 0 .. count/2
    proc half {count body} {
        set values {}
        for {set k 0} {$k <= $count / 2} {incr k} {
            set theta [expr {2 * acos(-1) * $k / $count}]
            lappend values [apply [list theta $body] $theta]
        }
        return $values
    }

    proc near {value expected {tolerance 0.01}} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    # Point the calculator at the synthetic tables, and back
    proc useCases {} {
        variable cases
        variable saved [list $::kerpa::calc::tablesDir $::kerpa::calc::tables]
        set ::kerpa::calc::tablesDir $cases
        set ::kerpa::calc::tables [dict create]
        array unset ::kerpa::calc::stage
    }

    proc restore {} {
        variable saved
        lassign $saved ::kerpa::calc::tablesDir ::kerpa::calc::tables
        array unset ::kerpa::calc::stage
    }
}

# ---------------------------------------------------------------
# Fourier coefficients of clipped cosines
# ---------------------------------------------------------------

test fourier-class-a {class A cosine gives I0, I1 and no I2} -body {
    set count 256
    lassign [kerpa::calc::fourier [kerpa::calc::test::half $count {expr {5e-3 + 4e-3 * cos($theta)}}] $count] i0 i1 i2
    list [kerpa::calc::test::near $i0 5e-3] [kerpa::calc::test::near $i1 4e-3] [expr {abs($i2) < 1e-6}]
} -result {1 1 1}

test fourier-class-b {half-wave cosine gives Ipk/pi, Ipk/2, 2 Ipk/(3 pi)} -body {
    set count 256
    set peak 20e-3
    set pi $kerpa::calc::test::pi
    lassign [kerpa::calc::fourier [kerpa::calc::test::half $count {expr {max(0.0, 20e-3 * cos($theta))}}] $count] i0 i1 i2
    list [kerpa::calc::test::near $i0 [expr {$peak / $pi}]] \
         [kerpa::calc::test::near $i1 [expr {$peak / 2}]] \
         [kerpa::calc::test::near $i2 [expr {2 * $peak / (3 * $pi)}]]
} -result {1 1 1}

test conduction-class-b {half-wave cosine conducts for 180 degrees} -body {
    set count 256
    set angle [kerpa::calc::conduction [kerpa::calc::test::half $count {expr {max(0.0, cos($theta))}}] $count]
    expr {abs($angle - 180.0) < 5.0}
} -result 1

# ---------------------------------------------------------------
# Square-law device in class A
# ---------------------------------------------------------------

# The synthetic lv table is 1e-4 (vgs - 0.3)^2 per W/L at every VDS, and the
# hv table passes any current, so the stack current is the square law alone.
test square-law-class-a {I2/I1 of a square-law device is Vg/(4 Vov)} -setup {
    kerpa::calc::test::useCases
} -body {
    set overdrive 0.4
    set drive 0.2
    set result [kerpa::calc::evaluate square 1.2 1.8 10 10 [expr {0.3 + $overdrive}] $drive 1.0 \
        ropt 1.0 rld 0.0 efficiency 1.0 vcas 2.0]
    set expected [expr {20 * log10($drive / (4 * $overdrive))}]
    expr {abs([dict get $result h2] - $expected) < 0.2}
} -cleanup {
    kerpa::calc::test::restore
} -result 1

test square-law-current {class A fundamental of the square law is 2 K Vov Vg} -setup {
    kerpa::calc::test::useCases
} -body {
    set result [kerpa::calc::evaluate square 1.2 1.8 10 10 0.7 0.2 1.0 ropt 1.0 rld 0.0 efficiency 1.0 vcas 2.0]
    set expected [expr {10 * (2.0 / 0.13) * 2 * 1e-4 * 0.4 * 0.2}]
    kerpa::calc::test::near [dict get $result i1] $expected
} -cleanup {
    kerpa::calc::test::restore
} -result 1

# ---------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------

test worst-either-order {the worst I2/I1 is found in both corner orders} -body {
    set slowCold {point slow_cold h2 -17.5 pload 4.9e-3}
    set fastHot  {point fast_hot  h2 -21.0 pload 6.1e-3}
    list [dict get [kerpa::calc::worst [list $slowCold $fastHot] h2 max] point] \
         [dict get [kerpa::calc::worst [list $fastHot $slowCold] h2 max] point] \
         [dict get [kerpa::calc::worst [list $slowCold $fastHot] pload min] point] \
         [dict get [kerpa::calc::worst [list $fastHot $slowCold] pload min] point]
} -result {slow_cold slow_cold slow_cold slow_cold}

# ---------------------------------------------------------------
# Broken tables
# ---------------------------------------------------------------

test table-missing {a missing table fails with a clear message} -setup {
    kerpa::calc::test::useCases
} -body {
    kerpa::calc::table no_such_corner lv
} -cleanup {
    kerpa::calc::test::restore
} -returnCodes error -match glob -result {*no_such_corner_lv.tbl is missing*}

test table-garbled {a garbled row fails with its line number} -setup {
    kerpa::calc::test::useCases
} -body {
    kerpa::calc::table garbled lv
} -cleanup {
    kerpa::calc::test::restore
} -returnCodes error -match glob -result {*garbled_lv.tbl is garbled at line 3*}

test table-headless {a table without its header line is refused} -setup {
    kerpa::calc::test::useCases
} -body {
    kerpa::calc::table headless lv
} -cleanup {
    kerpa::calc::test::restore
} -returnCodes error -match glob -result {*headless_lv.tbl has no kerpa header line*}

# ---------------------------------------------------------------
# Dynamic stage on synthetic tables
# ---------------------------------------------------------------

# A network that is 10 ohm at every harmonic with a unit transfer: LD and CM
# open, the arm a short, no loss but the DC resistance of LD.
namespace eval kerpa::calc::test {
    variable resistive {f0 2.44e9 ql 1e9 qc 1e9 rload 10.0 ld 1.0 cm 1e-21 lm 1e-18 cb 1.0}
    variable bare {wireX 0.0 wireDrain 0.0 ccas 0.0 casFeed 1e3}

    # Square-law M1 (10 fingers, VGQ 0.7 V, 0.2 V of drive) under a
    # transconductor cascode (10 mS a finger) at VCAS 2 V and VPA 3 V
    proc stage {corner} {
        variable resistive
        variable bare
        kerpa::calc::solveStage $corner 10 10 0.7 {{1 0.2 0.0}} 2.0 3.0 $resistive $bare
    }

    proc phaseDegrees {phasor} {
        expr {atan2([lindex $phasor 2], [lindex $phasor 1]) * 180 / acos(-1)}
    }
}

test stage-class-a {without charges the port current is the class A square law} -setup {
    kerpa::calc::test::useCases
} -body {
    set result [kerpa::calc::test::stage square]
    lassign [dict get $result currents] first second
    set expected [expr {10 * (2.0 / 0.13) * 2 * 1e-4 * 0.4 * 0.2}]
    list [kerpa::calc::test::near [kerpa::calc::cabs [lrange $first 1 2]] $expected] \
         [expr {abs([kerpa::calc::test::phaseDegrees $first]) < 1.0}] \
         [expr {abs([dict get $result i2i1] - 20 * log10(0.2 / (4 * 0.4))) < 0.2}]
} -cleanup {
    kerpa::calc::test::restore
} -result {1 1 1}

# Node X and the drain each carry one capacitance: the X pole at w tau = 1 and
# the drain pole at w R C = 0.5 lag the fundamental by 45 + 26.6 degrees and
# scale it by 1/sqrt(2 x 1.25); at 2f0 they give a further factor of 0.5.
test stage-charge-poles {charge on X and on the drain filter the port current} -setup {
    kerpa::calc::test::useCases
} -body {
    set result [kerpa::calc::test::stage pole]
    lassign [dict get $result currents] first second
    set channel [expr {10 * (2.0 / 0.13) * 2 * 1e-4 * 0.4 * 0.2}]
    list [kerpa::calc::test::near [kerpa::calc::cabs [lrange $first 1 2]] [expr {$channel / sqrt(2.5)}]] \
         [expr {abs([kerpa::calc::test::phaseDegrees $first] + 71.57) < 1.5}] \
         [expr {abs([dict get $result i2i1] - (20 * log10(0.2 / (4 * 0.4)) - 6.02)) < 0.3}]
} -cleanup {
    kerpa::calc::test::restore
} -result {1 1 1}

test stage-load-power {load power and DC drop follow the network} -setup {
    kerpa::calc::test::useCases
} -body {
    set result [kerpa::calc::test::stage square]
    lassign [dict get $result currents] first
    set current [kerpa::calc::cabs [lrange $first 1 2]]
    set drop [kerpa::calc::networkDrop $kerpa::calc::test::resistive]
    list [kerpa::calc::test::near [dict get $result pload] [expr {0.5 * 10.0 * $current ** 2}]] \
         [expr {abs([dict get $result vdc] - (3.0 - [dict get $result i0] * $drop)) < 1e-3}] \
         [kerpa::calc::test::near [dict get $result i0] [expr {10 * (2.0 / 0.13) * 1e-4 * (0.16 + 0.02)}]]
} -cleanup {
    kerpa::calc::test::restore
} -result {1 1 1}

test replica-vcas {VCAS sits one cascode VGS above X for the replica's current} -setup {
    kerpa::calc::test::useCases
} -body {
    set current [expr {(2.0 / 0.13) * 1e-4 * 0.4 ** 2}]
    set expected [expr {0.68 + 0.5 + $current / (8.88889 * 1.125e-3)}]
    expr {abs([kerpa::calc::replicaVcas square 0.7 1.8 0.68] - $expected) < 2e-3}
} -cleanup {
    kerpa::calc::test::restore
} -result 1

# ---------------------------------------------------------------
# Body effect, gate and bulk resistance
# ---------------------------------------------------------------

test body-steps-logarithmic {a current e^2 apart between body steps is e apart halfway} -setup {
    kerpa::calc::test::useCases
} -body {
    kerpa::calc::loadStage body
    set middle [lindex [kerpa::calc::hvCurrent body 1.0 1.0 0.5] 0]
    set low [lindex [kerpa::calc::hvCurrent body 1.0 1.0 0.0] 0]
    list [kerpa::calc::test::near [expr {$low / $middle}] [expr {exp(1)}]] \
         [kerpa::calc::test::near [lindex [kerpa::calc::hvCurrent body 1.0 1.0 0.5] 3] [expr {-2 * $middle}]]
} -cleanup {
    kerpa::calc::test::restore
} -result {1 1}

test gate-resistance {M2's gate resistance is a fixed part and a part over the fingers} -setup {
    kerpa::calc::test::useCases
} -body {
    list [format %.3f [kerpa::calc::gateResistance body hv 96]] [format %.3f [kerpa::calc::gateResistance body lv 160]] \
         [format %.0f [kerpa::calc::bodyResistance body 96]]
} -cleanup {
    kerpa::calc::test::restore
} -result {35.184 0.313 96000}

# ---------------------------------------------------------------
# Network
# ---------------------------------------------------------------

test network-drop {the DC drop of LD is its loss resistance at f0} -body {
    format %.3f [kerpa::calc::networkDrop {f0 2.44e9 ql 10 ld 7.5e-9}]
} -result 11.498

test network-feed-only {LD alone: loss fixed at f0, reactance at k f0} -body {
    set values {f0 2.44e9 ql 10 qc 1e12 rload 50 ld 7.5e-9 cm 1e-21 lm 1e-3 cb 1.0}
    set w [expr {2 * acos(-1) * 2.44e9}]
    set z [kerpa::calc::networkImpedance $values 2]
    list [kerpa::calc::test::near [lindex $z 0] [expr {$w * 7.5e-9 / 10}] 0.02] \
         [kerpa::calc::test::near [lindex $z 1] [expr {2 * $w * 7.5e-9}] 0.02]
} -result {1 1}

test network-transfer {the load takes rload over the arm impedance of RFOUT's voltage} -body {
    set values {f0 2.44e9 ql 1e12 qc 1e12 rload 50 ld 7.5e-9 cm 1e-12 lm 7.2e-9 cb 1.6e-12}
    set w [expr {2 * acos(-1) * 2.44e9}]
    set reactance [expr {$w * 7.2e-9 - 1.0 / ($w * 1.6e-12)}]
    kerpa::calc::test::near [kerpa::calc::cabs [kerpa::calc::networkTransfer $values 1]] \
        [expr {50.0 / hypot(50.0, $reactance)}]
} -result 1

# A lossless L-match from 50 to 100 ohm needs 50 ohm of series reactance
test network-tune {a lossless network tuned to 100 ohm has the L-match arm} -body {
    set values {f0 2.44e9 ql 1e12 qc 1e12 rload 50 ld 7.5e-9 cm 1e-12 lm 7.2e-9 cb 1.6e-12}
    set w [expr {2 * acos(-1) * 2.44e9}]
    set tuned [kerpa::calc::tuneNetwork 100.0 0.3e-12 $values]
    set z [kerpa::calc::cinv [kerpa::calc::cadd [kerpa::calc::cinv [kerpa::calc::networkImpedance $tuned 1]] \
        [list 0.0 [expr {$w * 0.3e-12}]]]]
    list [kerpa::calc::test::near [lindex $z 0] 100.0] [expr {abs([lindex $z 1]) < 0.5}] \
         [kerpa::calc::test::near [expr {$w * [dict get $tuned lm] - 1.0 / ($w * 1.6e-12)}] 50.0]
} -result {1 1 1}

# ---------------------------------------------------------------
# Driver tables
# ---------------------------------------------------------------

test driver-interpolation {gate drive is linear in N1 and VGQ, in either row order} -body {
    set cases $kerpa::calc::test::cases
    set results {}
    foreach name {driver_ordered driver_shuffled} {
        set drive [kerpa::calc::driverAt [kerpa::calc::readDriverTable $cases/$name.tbl] 150 0.5]
        lappend results [format "%.4f %.4f %.4f %.5f %.5f" [lindex [dict get $drive gate] 0 1] \
            [lindex [dict get $drive gate] 1 1] [lindex [dict get $drive gate] 1 2] [dict get $drive pvdd] [dict get $drive pin]]
    }
    set results
} -result {{0.4700 -0.0550 0.0300 0.00250 0.00035} {0.4700 -0.0550 0.0300 0.00250 0.00035}}

test driver-outside {an N1 beyond the table fails} -body {
    kerpa::calc::driverAt [kerpa::calc::readDriverTable $kerpa::calc::test::cases/driver_ordered.tbl] 320 0.5
} -returnCodes error -match glob -result {*N1 320 lies outside*}

test driver-missing {a missing driver table fails} -body {
    kerpa::calc::readDriverTable $kerpa::calc::test::cases/driver_none.tbl
} -returnCodes error -match glob -result {*driver_none.tbl is missing*}

test driver-garbled {a garbled driver row fails with its line number} -body {
    kerpa::calc::readDriverTable $kerpa::calc::test::cases/driver_garbled.tbl
} -returnCodes error -match glob -result {*driver_garbled.tbl is garbled at line 3*}

test driver-holed {rows that leave a hole in the N1 by VGQ grid fail} -body {
    kerpa::calc::readDriverTable $kerpa::calc::test::cases/driver_holed.tbl
} -returnCodes error -match glob -result {*driver_holed.tbl is garbled*grid*}

test driver-headless {a driver table without its header fails} -body {
    kerpa::calc::readDriverTable $kerpa::calc::test::cases/driver_headless.tbl
} -returnCodes error -match glob -result {*no kerpa header line*}

# 10 to 90 % of a sine takes 2 asin(0.8) of a period; a second harmonic in
# the phase that steepens the rise slows the fall, and its sign swaps them
test edges-sine-and-skew {edge times of a sine, and of a skewed wave in both signs} -body {
    set sine [expr {2 * asin(0.8) / (2 * acos(-1) * 2.44e9)}]
    lassign [kerpa::calc::edges {{1 0.4 0.0}}] rise fall
    lassign [kerpa::calc::edges {{1 0.4 0.0} {2 0.0 0.06}}] riseA fallA
    lassign [kerpa::calc::edges {{1 0.4 0.0} {2 0.0 -0.06}}] riseB fallB
    list [kerpa::calc::test::near $rise $sine] [kerpa::calc::test::near $fall $sine] \
         [expr {$riseA < 0.9 * $fallA}] [kerpa::calc::test::near $riseA $fallB] [kerpa::calc::test::near $fallA $riseB]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------
# Broken charge and gate tables
# ---------------------------------------------------------------

test charge-missing {a missing charge table fails} -body {
    kerpa::calc::readChargeTable $kerpa::calc::test::cases/none_cap.tbl
} -returnCodes error -match glob -result {*none_cap.tbl is missing*}

test charge-garbled {a garbled charge row fails with its line number} -body {
    kerpa::calc::readChargeTable $kerpa::calc::test::cases/garbled_cap.tbl
} -returnCodes error -match glob -result {*garbled_cap.tbl is garbled at line 4*}

test charge-headless {a charge table without its header fails} -body {
    kerpa::calc::readChargeTable $kerpa::calc::test::cases/headless_cap.tbl
} -returnCodes error -match glob -result {*no kerpa header line*}

test charge-column {a charge table without a needed column fails} -body {
    set path $kerpa::calc::test::cases/narrow_cap.tbl
    kerpa::calc::requireColumns [kerpa::calc::readChargeTable $path] {cdg cdd} $path
} -returnCodes error -match glob -result {*narrow_cap.tbl has no column cdg*}

test gate-garbled {a negative resistance in the gate table fails} -body {
    kerpa::calc::readGateTable $kerpa::calc::test::cases/garbled_rg.tbl
} -returnCodes error -match glob -result {*garbled_rg.tbl is garbled at line 3*}

test gate-device {a gate table without the lv row fails} -body {
    kerpa::calc::readGateTable $kerpa::calc::test::cases/lonely_rg.tbl
} -returnCodes error -match glob -result {*lonely_rg.tbl has no row for lv*}

test stage-series-missing {a corner without body-effect tables fails} -setup {
    kerpa::calc::test::useCases
} -body {
    kerpa::calc::seriesFiles no_such_corner hv_vsb
} -cleanup {
    kerpa::calc::test::restore
} -returnCodes error -match glob -result {*no_such_corner_hv_vsb*.tbl is missing*}

# ---------------------------------------------------------------
# Characterization steps
# ---------------------------------------------------------------

namespace eval kerpa::calc::test {
    proc inverse2 {matrix} {
        lassign $matrix row0 row1
        lassign $row0 a b
        lassign $row1 c d
        lassign [kerpa::calc::cmul $a $d] p q
        lassign [kerpa::calc::cmul $b $c] r t
        set determinant [list [expr {$p - $r}] [expr {$q - $t}]]
        set scale [kerpa::calc::cinv $determinant]
        list [list [kerpa::calc::cmul $d $scale] [kerpa::calc::cmul [list [expr {-[lindex $b 0]}] [expr {-[lindex $b 1]}]] $scale]] \
             [list [kerpa::calc::cmul [list [expr {-[lindex $c 0]}] [expr {-[lindex $c 1]}]] $scale] [kerpa::calc::cmul $a $scale]]
    }
}

# A finger with gm 5 mS behind 50 ohm of gate resistance, seen from its
# terminals; the step must give back its own charges less the fringe.
test charges-deembedded {gate resistance and fringe come out of a finger's admittances} -body {
    set omega [expr {2 * acos(-1) * 1e9}]
    set charges {cgg 3.0e-15 cgd -1.5e-15 cdg -1.7e-15 cdd 2.0e-15}
    set inner [list [list [list 0.0 [expr {$omega * 3.0e-15}]] [list 0.0 [expr {$omega * -1.5e-15}]]] \
                    [list [list 5e-3 [expr {$omega * -1.7e-15}]] [list 1e-3 [expr {$omega * 2.0e-15}]]]]
    set impedance [kerpa::calc::test::inverse2 $inner]
    lset impedance 0 0 0 [expr {[lindex $impedance 0 0 0] + 50.0}]
    set outer [kerpa::calc::test::inverse2 $impedance]
    set values {}
    foreach row $outer { foreach entry $row { lappend values [expr {-[lindex $entry 0]}] [expr {-[lindex $entry 1]}] } }
    set result [fingerCharges $values {g d} 50.0 0.3e-15 0.4e-15 $omega]
    lmap value $result expected {2.3e-15 -1.1e-15 -1.3e-15 1.6e-15} { kerpa::calc::test::near $value $expected 1e-3 }
} -result {1 1 1 1}

test driver-normalized {gate phasors turn to a real fundamental} -body {
    set phase 0.7
    set drive [list [list [expr {0.4 * cos($phase)}] [expr {0.4 * sin($phase)}]] \
                    [list [expr {0.05 * cos(2 * $phase - 0.5)}] [expr {0.05 * sin(2 * $phase - 0.5)}]]]
    lmap value [normalized $drive] { format %.5f $value }
} -result {0.40000 0.00000 0.04388 -0.02397}

test deck-phasor {a phasor is re cos - im sin, for either sign of phase} -body {
    set f0 $kerpa::deck::f0
    set result {}
    foreach phase {1.0 -1.0} {
        set times {}
        set values {}
        for {set n 0} {$n <= 8000} {incr n} {
            set t [expr {$n * 15e-9 / 8000}]
            lappend times $t
            lappend values [expr {0.3 * cos(2 * 2 * acos(-1) * $f0 * $t + $phase)}]
        }
        lappend result [lmap value [kerpa::deck::phasor $times $values 2] { format %.3f $value }]
    }
    set result
} -result {{0.162 0.252} {0.162 -0.252}}

test deck-stack {the stage netlist takes the sample's finger counts} -body {
    set text [kerpa::deck::stack 240 144 $kerpa::calc::test::cases/stack_pa.spice]
    list [regexp {XM1 X VG VSS VSS sg13_lv_nmos w=480.0u l=0.13u ng=240 m=1 as=91.8p ad=91.2p ps=575.8u pd=571.2u} $text] \
         [regexp {XM2 RFOUT VCAS X VSS sg13_hv_nmos w=576.0u l=0.45u ng=144 m=1 as=110.6p ad=109.4p} $text] \
         [regexp {XRg VBF VG VSS rhigh} $text] \
         [regexp {XCcas3 VCAS VSS cap_cmim} $text] \
         [regexp {XM2S} $text]
} -result {1 1 1 1 0}

test deck-stack-unmatched {a device line of another form fails} -body {
    kerpa::deck::stack 240 144 $kerpa::calc::test::cases/stack_merged.spice
} -returnCodes error -match glob -result {*no XM2 line of the expected form*}

test deck-stack-unsplit {a cascode without its segments fails} -body {
    kerpa::deck::stack 240 144 $kerpa::calc::test::cases/stack_unsplit.spice
} -returnCodes error -match glob -result {*no .subckt kerpa_pa with the ports VCAS0 to VCAS3*}

test deck-network {the network include takes new element values} -setup {
    set path [::tcltest::makeFile {} network_test.inc]
} -body {
    kerpa::deck::networkInclude $path {ld 4e-09 cm 1.2e-12 lm 6.5e-09 cb 1e-12}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.param ld\s*=\s*4e-09$} $text] [regexp -line {^\.param cb\s*=\s*1e-12$} $text] \
         [regexp -line {^\.param ql\s*=\s*10$} $text]
} -cleanup {
    ::tcltest::removeFile network_test.inc
} -result {1 1 1}

test deck-network-missing {a network without one of the element values fails} -setup {
    set path [::tcltest::makeFile {} network_test.inc]
} -body {
    kerpa::deck::networkInclude $path {ld 4e-09 cm 1.2e-12 lm 6.5e-09 cb 1e-12} $kerpa::calc::test::cases/network_no_cb.inc
} -cleanup {
    ::tcltest::removeFile network_test.inc
} -returnCodes error -match glob -result {*no .param cb in*}

::tcltest::cleanupTests
