# ==========================================================================
# model_record.tcl   long model runs, their plots and ripple spectrum
# ==========================================================================

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] plots.tcl]

namespace eval record {}

# --------------------------------------------------------------------------
# measures
# --------------------------------------------------------------------------

# Means of the values over consecutive bins of the given width from the
# start time, each over the samples inside it. Returns {times means}, each
# time the middle of its bin. A bin with no sample is an error.
proc record::bins {times values start width} {
    if {$width <= 0} {
        error "record: bin width $width"
    }
    set sums [dict create]
    set counts [dict create]
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        set index [expr {int(($t - $start) / $width)}]
        dict incr counts $index
        if {[dict exists $sums $index]} {
            dict set sums $index [expr {[dict get $sums $index] + $v}]
        } else {
            dict set sums $index $v
        }
    }
    set last [expr {int(([lindex $times end] - $start) / $width) - 1}]
    if {$last < 1} {
        error "record: fewer than two whole bins after $start s"
    }
    set binTimes {}
    set means {}
    for {set index 0} {$index <= $last} {incr index} {
        if {![dict exists $counts $index]} {
            error "record: no sample in bin $index"
        }
        lappend binTimes [expr {$start + ($index + 0.5) * $width}]
        lappend means [expr {double([dict get $sums $index]) / [dict get $counts $index]}]
    }
    return [list $binTimes $means]
}

# Amplitude spectrum of uniformly spaced samples at the given frequencies,
# with the mean taken off and a Hann window whose gain is divided out, so a
# sine of amplitude A between bins reads near A and on a bin reads A.
proc record::spectrum {values step frequencies} {
    set count [llength $values]
    if {$count < 16} {
        error "record: $count samples are too few for a spectrum"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set pi [expr {acos(-1)}]
    set windowed {}
    set gain 0.0
    for {set i 0} {$i < $count} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2 * $pi * $i / ($count - 1))}]
        set gain [expr {$gain + $w}]
        lappend windowed [expr {$w * ([lindex $values $i] - $mean)}]
    }
    set amplitudes {}
    foreach f $frequencies {
        set turn [expr {2 * $pi * $f * $step}]
        set re 0.0
        set im 0.0
        set i 0
        foreach x $windowed {
            set re [expr {$re + $x * cos($turn * $i)}]
            set im [expr {$im - $x * sin($turn * $i)}]
            incr i
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $gain}]
    }
    return $amplitudes
}

# Frequencies from low to high, the given number a decade, log spaced.
proc record::logFrequencies {low high perDecade} {
    set count [expr {int(ceil($perDecade * log10($high / double($low))))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$low * pow($high / double($low), $i / double($count))}]
    }
    return $frequencies
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

# model_record.tcl PARAMS FOLDER RECORD_PNG SPECTRUM_PNG
proc record::main {argv} {
    if {[llength $argv] != 4} {
        error "usage: model_record.tcl PARAMS FOLDER RECORD_PNG SPECTRUM_PNG"
    }
    lassign $argv params folder recordPng spectrumPng
    file mkdir $folder
    set length_ms 50
    set settle_ms 5

    # both ranges, 50 ms each: the spectrum's lowest bin is 1 / 45 ms
    foreach range {9 6} {
        set samples [model::runModel $folder $params $range [expr {$length_ms * 1e3}] 1e9 50 \
            [file join $folder record$range.dat]]
        set times [wave::column $samples time]
        set vout [wave::column $samples vout]
        set gclk [wave::column $samples gclk]

        # whole run in 10 us means for the overview
        lassign [record::bins $times $vout 0 10e-6] binTimes means
        plots::writeRows [file join $folder overview$range.txt] \
            [lmap t $binTimes v $means {list [expr {1e3 * $t}] $v}]

        # 20 us of regulation with the gated clock, at every sample
        set rows {}
        foreach t $times v $vout g $gclk {
            if {$t >= 9.98e-3 && $t <= 10e-3} {
                lappend rows [list [expr {1e6 * ($t - 9.98e-3)}] $v $g]
            }
        }
        plots::writeRows [file join $folder zoom$range.txt] $rows

        # ripple spectrum from 20 Hz to 20 kHz over 5 us means after settling
        lassign [record::bins $times $vout [expr {$settle_ms * 1e-3}] 5e-6] - means
        set frequencies [record::logFrequencies 20 20e3 30]
        set amplitudes [record::spectrum $means 5e-6 $frequencies]
        plots::writeRows [file join $folder spectrum$range.txt] \
            [lmap f $frequencies a $amplitudes {list $f [expr {20 * log10(max($a, 1e-12))}]}]
        set peak [tcl::mathfunc::max {*}$amplitudes]
        puts [format "range %s V: largest ripple line from 20 Hz to 20 kHz %.3g mV" $range [expr {1e3 * $peak}]]
    }

    plots::gnuplot [join [list \
        "set terminal pngcairo size 720,540 font ',9'" \
        "set output '$recordPng'" \
        "set multiplot layout 2,1 title 'boltbias model (real-number SystemVerilog, tt parameters)'" \
        "set xlabel 'time (ms)'" \
        "set ylabel 'VOUT (V)'" \
        "set key bottom right" \
        "set xrange \[0:10\]" \
        "set yrange \[0:10\]" \
        "plot '$folder/overview9.txt' using 1:2 with lines title 'model, 9 V range', '$folder/overview6.txt' using 1:2 with lines title 'model, 6 V range'" \
        "set xlabel 'time from 9.98 ms (us)'" \
        "set ylabel 'VOUT (V), 9 V range'" \
        "set y2label 'GCLK'" \
        "set yrange \[*:*\]" \
        "set y2range \[-0.2:4\]" \
        "set y2tics 0,1,1" \
        "set ytics nomirror" \
        "set xrange \[0:20\]" \
        "plot '$folder/zoom9.txt' using 1:2 with lines title 'model VOUT', '$folder/zoom9.txt' using 1:3 axes x1y2 with steps title 'model GCLK'" \
        "unset multiplot"] \n]

    plots::gnuplot [join [list \
        "set terminal pngcairo size 720,400 font ',9'" \
        "set output '$spectrumPng'" \
        "set title 'boltbias model: VOUT ripple spectrum, tt parameters, 5 to 50 ms'" \
        "set logscale x" \
        "set xrange \[20:20000\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'amplitude (dBV, Hann window)'" \
        "set grid" \
        "plot '$folder/spectrum9.txt' using 1:2 with lines title 'model, 9 V range', '$folder/spectrum6.txt' using 1:2 with lines title 'model, 6 V range'"] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "model_record.tcl"} {
    if {[catch {record::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
