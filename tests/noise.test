# ==========================================================================
# noise.test   audio-band noise figures on synthetic densities
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts noise.tcl]

set cases [file join [file dirname [info script]] cases]

# Log grid from 20 Hz to 20 kHz, 40 points a decade, as the bench sweeps.
proc grid {{low 20.0} {high 20e3}} {
    set frequencies {}
    set count [expr {int(round(40 * log10($high / $low)))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$low * pow(10.0, $k / 40.0)}]
    }
    return $frequencies
}

proc flat {frequencies level} {
    lmap f $frequencies {set level}
}

set shares [dict create m.xdut.xdiv.xmn9 1e-8]

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

# 0.6 and 0.8 uV/sqrt(Hz), flat, add to 1.0 uV/sqrt(Hz): 1 uV x sqrt(19980 Hz)
test noise-known-1 {flat densities add as powers and integrate over the band} -body {
    set f [grid]
    set figures [noise::figures [list $f [flat $f 0.6e-6]] [list $f [flat $f 0.8e-6]] $shares]
    list [format %.2f [dict get $figures vout_noise_uv_rms]] \
         [format %.2f [dict get $figures string_noise_uv_rms]] \
         [format %.2f [dict get $figures devices_noise_uv_rms]] \
         [format %.1f [dict get $figures spot_1k_nv_rthz]]
} -result {141.35 84.81 113.08 1000.0}

# A density of 1 uV/sqrt(Hz) at 1 kHz falling as 1/sqrt(f) has a power of
# 1e-9 / f V^2/Hz: 1e-9 x ln(1000) over the band, so 83.11 uV.
test noise-known-2 {a 1/f power, integrated and read at 1 kHz} -body {
    set f [grid]
    set density [lmap x $f {expr {1e-6 * sqrt(1e3 / $x)}}]
    set figures [noise::figures [list $f $density] [list $f [flat $f 0.0]] $shares]
    list [format %.1f [dict get $figures vout_noise_uv_rms]] [format %.1f [dict get $figures spot_1k_nv_rthz]]
} -result {83.1 1000.0}

# The sweep runs from 10 Hz to 40 kHz, and only 20 Hz to 20 kHz counts.
test noise-known-3 {a wider sweep is cut to the band} -body {
    set f [grid 10.0 40e3]
    set figures [noise::figures [list $f [flat $f 1e-6]] [list $f [flat $f 0.0]] $shares]
    format %.2f [dict get $figures vout_noise_uv_rms]
} -result {141.35}

# --------------------------------------------------------------------------
# largest share, in both orders
# --------------------------------------------------------------------------

test noise-largest-1 {largest device share} -body {
    set f [grid]
    set figures [noise::figures [list $f [flat $f 1e-6]] [list $f [flat $f 0.0]] [noise::shares $cases/noise_shares.txt]]
    dict get $figures largest_device
} -result {m.xdut.xpump.x76.msky130_fd_pr__nfet_g5v0d10v5}

test noise-largest-2 {the same, listed in reverse} -body {
    set f [grid]
    set figures [noise::figures [list $f [flat $f 1e-6]] [list $f [flat $f 0.0]] [noise::shares $cases/noise_shares_reversed.txt]]
    dict get $figures largest_device
} -result {m.xdut.xpump.x76.msky130_fd_pr__nfet_g5v0d10v5}

# --------------------------------------------------------------------------
# inputs that must fail
# --------------------------------------------------------------------------

test noise-fail-1 {a negative device share} -body {
    noise::shares $cases/noise_shares_negative.txt
} -returnCodes error -match glob -result {*x12*not to be trusted*}

test noise-fail-2 {a nan device share} -body {
    noise::shares $cases/noise_shares_nan.txt
} -returnCodes error -match glob -result {*nan*not to be trusted*}

test noise-fail-3 {a nan density} -body {
    noise::read $cases/noise_garbled.dat
} -returnCodes error -match glob -result {*unparsed line*}

test noise-fail-4 {a missing table} -body {
    noise::read $cases/absent.dat
} -returnCodes error -match glob -result {*cannot read*}

test noise-fail-5 {a sweep that stops short of 20 kHz} -body {
    set f [grid 20.0 10e3]
    noise::figures [list $f [flat $f 1e-6]] [list $f [flat $f 0.0]] $shares
} -returnCodes error -match glob -result {*does not span*}

test noise-fail-6 {two sweeps on different grids} -body {
    set f [grid]
    set g [lmap x $f {expr {$x * 1.01}}]
    noise::figures [list $f [flat $f 1e-6]] [list $g [flat $g 0.0]] $shares
} -returnCodes error -match glob -result {*differ*}

test noise-fail-7 {no device share in the file} -body {
    noise::shares $cases/noise_garbled.dat
} -returnCodes error -match glob -result {*no device shares*}

cleanupTests
