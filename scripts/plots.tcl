# ==========================================================================
# plots.tcl   datasheet plots from sign-off run folders
# ==========================================================================

namespace eval plots {}

# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

# Figures printed by a bench or its post script, lines "name = number".
# Other lines are skipped. A missing file is an error.
proc plots::figures {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set figures [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc plots::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "plots: $path does not print $name"
    }
    return [dict get $figures $name]
}

# Rows of a wrdata table between two times, at most one every step
# seconds (0 keeps every row). Returns a list of rows, each holding time
# and the named columns in that order.
proc plots::window {path names from to step} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set header [regexp -all -inline {\S+} [gets $channel]]
    if {[lindex $header 0] ne "time"} {
        close $channel
        error "plots: $path has no time column"
    }
    set indices {0}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            close $channel
            error "plots: $path has no column $name"
        }
        lappend indices $index
    }
    set rows {}
    set next $from
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            close $channel
            error "plots: unparsed line in $path: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "plots: unparsed line in $path: '$line'"
            }
        }
        set time [lindex $fields 0]
        if {$time < $from || $time < $next} {
            continue
        }
        if {$time > $to} {
            break
        }
        lappend rows [lmap index $indices {lindex $fields $index}]
        set next [expr {$time + $step}]
    }
    close $channel
    if {[llength $rows] < 2} {
        error "plots: $path holds fewer than two rows from $from to $to s"
    }
    return $rows
}

# Load regulation points of folders of loadreg runs (CORNER_iload_VALUE):
# a dict from corner to a list of {iload_ua vout_mean_v}, corners by name
# and points by load.
proc plots::loadPoints {folders} {
    set runs {}
    foreach folder $folders {
        lappend runs {*}[lsort [glob -nocomplain -directory $folder -type d *_iload_*]]
    }
    if {[llength $runs] == 0} {
        error "plots: no loadreg runs in $folders"
    }
    set points [dict create]
    foreach run $runs {
        regexp {^(.*)_iload_} [file tail $run] -> corner
        set load [plots::figure [plots::figures $run/run.log] iload_ua $run/run.log]
        set mean [plots::figure [plots::figures $run/post.log] vout_mean_v $run/post.log]
        dict lappend points $corner [list $load $mean]
    }
    set sorted [dict create]
    foreach corner [lsort [dict keys $points]] {
        dict set sorted $corner [lsort -real -index 0 [dict get $points $corner]]
    }
    return $sorted
}

# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

proc plots::writeRows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# gnuplot reads its commands from stdin
proc plots::gnuplot {script} {
    set gnuplot [expr {[info exists ::env(GNUPLOT)] ? $::env(GNUPLOT) : "/usr/bin/gnuplot"}]
    if {[auto_execok $gnuplot] eq ""} {
        error "plots: $gnuplot is not installed"
    }
    exec $gnuplot << $script 2>@1
}

proc plots::terminal {png} {
    return "set terminal png size 640,420 font '/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf,8' noenhanced\nset output '$png'\nset grid\n"
}

# --------------------------------------------------------------------------
# plots
# --------------------------------------------------------------------------

proc plots::startup {spec label work png} {
    set reg9 [plots::window $spec/reg9/tt/regulation.dat {vout en ready} 0 100e-6 50e-9]
    set reg6 [plots::window $spec/reg6/tt/regulation.dat {vout} 0 90e-6 50e-9]
    plots::writeRows $work/startup_reg9.txt $reg9
    plots::writeRows $work/startup_reg6.txt $reg6
    plots::gnuplot "[plots::terminal $png]
set title \"Start-up at tt\\nextracted bb_pump, other blocks schematic, $label\"
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set y2label 'EN, READY (V)'
set yrange \[0:10\]
set y2range \[0:10\]
set y2tics ('0' 0, '1.8' 1.8, '0' 2.2, '1.8' 4.0)
set key bottom right
plot '$work/startup_reg9.txt' using (\$1*1e6):2 with lines lw 1.5 title 'VOUT, 9 V range (reg9)', \\
     '$work/startup_reg6.txt' using (\$1*1e6):2 with lines lw 1.5 title 'VOUT, 6 V range (reg6)', \\
     '$work/startup_reg9.txt' using (\$1*1e6):3 axes x1y2 with lines dt 2 title 'EN', \\
     '$work/startup_reg9.txt' using (\$1*1e6):(\$4 + 2.2) axes x1y2 with lines dt 3 title 'READY, reg9 (2.2 V up)'
"
}

proc plots::ripple {spec label work png} {
    set panels {}
    foreach {bench from to} {reg9 90e-6 110e-6 reg6 70e-6 90e-6} {
        set rows [plots::window $spec/$bench/tt/regulation.dat {vout} $from $to 2e-9]
        plots::writeRows $work/ripple_$bench.txt $rows
        set figures [plots::figures $spec/$bench/tt/post.log]
        set mean [plots::figure $figures vout_mean $spec/$bench/tt/post.log]
        set ripple [plots::figure $figures ripple_mv $spec/$bench/tt/post.log]
        lappend panels $bench $mean $ripple
    }
    set script "[plots::terminal $png]
set multiplot layout 2,1 title \"Regulation window at tt\\nextracted bb_pump, other blocks schematic, $label\"
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set ytics 0.02
unset key
"
    foreach {bench mean ripple} $panels {
        append script "
set title sprintf('$bench: VOUT, mean over whole cycles (flat line) %.3f V, ripple %.1f mV pp', $mean, $ripple)
plot '$work/ripple_$bench.txt' using (\$1*1e6):2 with lines lw 1, $mean with lines lw 2 dt 2
"
    }
    append script "unset multiplot\n"
    plots::gnuplot $script
}

proc plots::slope {spec label work png} {
    set channel [open $work/slope.txt w]
    set commands {}
    set index 0
    foreach corner {tt ss_cold ff_cold ff_hot} {
        set path $spec/slope/${corner}_vdd_1.8/run.log
        set figures [plots::figures $path]
        foreach edge {fast slow} {
            puts $channel "[plots::figure $figures edge_${edge}_ns $path] [plots::figure $figures vout_${edge}_v $path]"
        }
        puts $channel "\n"
        lappend commands "'$work/slope.txt' index $index using 1:2 with linespoints lw 1.5 pt 7 title '[string map {_ { }} $corner]'"
        incr index
    }
    close $channel
    plots::gnuplot "[plots::terminal $png]
set title \"Open-loop output against phase edge time at 1.8 V (slope bench)\\nextracted bb_pump, $label\"
set xlabel 'edge time at the pump pins, 10 to 90% (ns)'
set ylabel 'VOUT (V)'
set xrange \[0:4.5\]
set key outside right
plot [join $commands {, }]
"
}

proc plots::loadreg {folders label work png} {
    set points [plots::loadPoints $folders]
    set channel [open $work/loadreg.txt w]
    set commands {}
    set index 0
    dict for {corner list} $points {
        foreach point $list {
            puts $channel [join $point " "]
        }
        puts $channel "\n"
        lappend commands "'$work/loadreg.txt' index $index using 1:2 with linespoints lw 1.5 pt 7 title '[string map {_ { }} $corner]'"
        incr index
    }
    close $channel
    plots::gnuplot "[plots::terminal $png]
set title \"Load regulation, 9 V range (loadreg bench)\\nextracted bb_pump, other blocks schematic, $label\"
set xlabel 'load current (uA)'
set ylabel 'mean VOUT over whole ripple cycles (V)'
set xrange \[-0.2:3.2\]
set key bottom left
plot [join $commands {, }]
"
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc plots::main {argv} {
    if {[llength $argv] != 5} {
        error "usage: plots.tcl SPEC_FOLDER LABEL LOADREG_FOLDERS LOADREG_LABEL OUT_FOLDER"
    }
    lassign $argv spec label loadFolder loadLabel out
    set work [file join build plots]
    file mkdir $work $out
    plots::startup $spec $label $work [file join $out plot_startup.png]
    plots::ripple  $spec $label $work [file join $out plot_ripple.png]
    plots::slope   $spec $label $work [file join $out plot_slope.png]
    plots::loadreg $loadFolder $loadLabel $work [file join $out plot_loadreg.png]
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
