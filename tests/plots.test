# ==========================================================================
# plots.test   inputs of the datasheet plots
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts plots.tcl]

set cases [file join [file dirname [info script]] cases]

# A loadreg run folder with the two logs that the plot reads.
proc loadRun {folder name load mean} {
    file mkdir $folder/$name
    set channel [open $folder/$name/run.log w]
    puts $channel "iload_ua = $load"
    close $channel
    set channel [open $folder/$name/post.log w]
    puts $channel "vout_mean_v = $mean\nripple_mv = 80"
    close $channel
}

# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

test plots-figures-1 {name = number lines only} -body {
    plots::figures $cases/plots_figures.log
} -result {edge_fast_ns 4.8769200000e-01 vout_fast_v 8.6914800000e+00}

test plots-figures-2 {a figure the log does not print} -body {
    plots::figure [plots::figures $cases/plots_figures.log] vout_slow_v plots_figures.log
} -returnCodes error -match glob -result {*does not print vout_slow_v*}

test plots-figures-3 {a missing log} -body {
    plots::figures $cases/absent.log
} -returnCodes error -match glob -result {*cannot read*}

# --------------------------------------------------------------------------
# waveform window
# --------------------------------------------------------------------------

# wave_basic.dat holds time v(a) v(b) at 0, 1, 2 and 3 us.
test plots-window-1 {rows inside the window, columns by name in the order asked} -body {
    plots::window $cases/wave_basic.dat {v(b) v(a)} 1e-6 2e-6 0
} -result {{1e-6 1 2} {2e-6 3 0}}

test plots-window-2 {at most one row a step} -body {
    plots::window $cases/wave_basic.dat {v(a)} 0 3e-6 1.5e-6
} -result {{0 0} {2e-6 0}}

test plots-window-3 {a column the table lacks} -body {
    plots::window $cases/wave_basic.dat {vout} 0 3e-6 0
} -returnCodes error -match glob -result {*no column vout*}

test plots-window-4 {a garbled row} -body {
    plots::window $cases/wave_garbled.dat {v(a)} 0 3e-6 0
} -returnCodes error -match glob -result {*unparsed line*}

test plots-window-5 {a window outside the run} -body {
    plots::window $cases/wave_basic.dat {v(a)} 5e-6 6e-6 0
} -returnCodes error -match glob -result {*fewer than two rows*}

# --------------------------------------------------------------------------
# load regulation points, sorted by load whatever the folder order
# --------------------------------------------------------------------------

test plots-load-1 {points by corner from two folders, sorted by load} -setup {
    set folder [makeDirectory loadreg_runs]
    loadRun $folder tt_iload_3u 3 8.95
    loadRun $folder tt_iload_0.0 0 9.01
    loadRun $folder tt_iload_1u 1 8.99
    set other [makeDirectory loadreg_other]
    loadRun $other ss_cold_iload_1u 1 8.97
} -body {
    plots::loadPoints [list $folder $other]
} -cleanup {
    removeDirectory loadreg_runs
    removeDirectory loadreg_other
} -result {ss_cold {{1 8.97}} tt {{0 9.01} {1 8.99} {3 8.95}}}

test plots-load-2 {a run without its post log} -setup {
    set folder [makeDirectory loadreg_broken]
    loadRun $folder tt_iload_1u 1 8.99
    file delete $folder/tt_iload_1u/post.log
} -body {
    plots::loadPoints $folder
} -cleanup {
    removeDirectory loadreg_broken
} -returnCodes error -match glob -result {*cannot read*post.log*}

test plots-load-3 {no runs at all} -setup {
    set folder [makeDirectory loadreg_none]
} -body {
    plots::loadPoints $folder
} -cleanup {
    removeDirectory loadreg_none
} -returnCodes error -match glob -result {*no loadreg runs*}

cleanupTests
