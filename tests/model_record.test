# ==========================================================================
# model_record.test   bins and ripple spectrum of the model records
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_record.tcl]

# --------------------------------------------------------------------------
# bins
# --------------------------------------------------------------------------

# samples every 1 us of 0, 1, 2, ... from 0 s, bins of 2 us from 1 us
test bins-1 {bin means and middles} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 8} {incr i} {
        lappend times [expr {$i * 1e-6}]
        lappend values $i
    }
    lassign [record::bins $times $values 1e-6 2e-6] middles means
    list [lmap t $middles {format %.3g [expr {1e6 * $t}]}] $means
} -result {{2 4 6} {1.5 3.5 5.5}}

test bins-2 {a bin with no sample fails} -body {
    record::bins {0 1e-6 2e-6 9e-6 10e-6} {0 1 2 3 4} 0 1e-6
} -returnCodes error -result {record: no sample in bin 3}

test bins-3 {a run shorter than two bins fails} -body {
    record::bins {0 1e-6} {0 1} 0 1e-6
} -returnCodes error -match glob -result {record: fewer than two whole bins*}

# --------------------------------------------------------------------------
# spectrum
# --------------------------------------------------------------------------

# 2000 samples at 10 us (20 ms): 1 mV at 1 kHz and 3 mV at 5 kHz on 9 V.
# Both lie on bins, so each reads its own amplitude and 3 kHz reads none.
proc sines {} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set i 0} {$i < 2000} {incr i} {
        set t [expr {$i * 10e-6}]
        lappend values [expr {9.0 + 1e-3 * sin(2 * $pi * 1e3 * $t) + 3e-3 * cos(2 * $pi * 5e3 * $t)}]
    }
    return $values
}

test spectrum-1 {two lines of known amplitude, the mean taken off} -body {
    lmap a [record::spectrum [sines] 10e-6 {1e3 3e3 5e3}] {format %.2f [expr {1e3 * $a}]}
} -result {1.00 0.00 3.00}

test spectrum-2 {a step half as long reads the line at twice the frequency} -body {
    lmap a [record::spectrum [sines] 5e-6 {1e3 2e3 10e3}] {format %.2f [expr {1e3 * $a}]}
} -result {0.00 1.00 3.00}

test spectrum-3 {too few samples fail} -body {
    record::spectrum {1 2 3} 1e-6 {1e3}
} -returnCodes error -match glob -result {record: 3 samples are too few*}

test spectrum-4 {a garbled sample fails} -body {
    record::spectrum [lreplace [sines] 10 10 x] 10e-6 {1e3}
} -returnCodes error -match glob -result {*can't use non-numeric*}

test frequencies-1 {log spacing, ends included} -body {
    lmap f [record::logFrequencies 20 20e3 1] {format %.4g $f}
} -result {20 200 2000 2e+04}

cleanupTests
