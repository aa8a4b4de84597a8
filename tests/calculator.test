# ---------------------------------------------------------------
# calculator.test -- tcltest cases of the sizing calculator
# ---------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [file normalize [info script]]] .. tcl calculator.tcl]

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
    }

    proc restore {} {
        variable saved
        lassign $saved ::kerpa::calc::tablesDir ::kerpa::calc::tables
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

::tcltest::cleanupTests
