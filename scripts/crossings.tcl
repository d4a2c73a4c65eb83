# ==========================================================================
# crossings.tcl   block benches at the crossings of the ranges
# ==========================================================================

namespace eval crossings {}

# --------------------------------------------------------------------------
# cases
# --------------------------------------------------------------------------

# Crossing, corner of benches/crossings.toml, parameter setting and the
# benches it runs (all when empty). The IBIAS cases run only the benches
# that take IBIAS, because signoff refuses a parameter that a deck never
# uses.
set crossings::cases {
    {ss_hot_low    ss_hot_low    {}            {}}
    {ff_hot_low    ff_hot_low    {}            {}}
    {ff_cold_rc    ff_cold_rc    {}            {}}
    {ss_cold_rc    ss_cold_rc    {}            {}}
    {ibias_low     tt            ibias=0.75u   {clkgen latency trip ladder}}
    {ibias_high    tt            ibias=1.25u   {clkgen latency trip ladder}}
}

# Block, bench, figure and the bounds it must keep (- for none). Each bound
# is the specification's row or the block's own target from boltbias architecture, section 3.
set crossings::checks {
    {bb_clkgen  clkgen    td_rise_ns           2      15}
    {bb_clkgen  clkgen    td_fall_ns           2      15}
    {bb_clkgen  clkgen    td_clkb_fall_ns      2      15}
    {bb_clkgen  clkgen    td_clkb_rise_ns      2      15}
    {bb_icg     icg       runts                -      0}
    {bb_icg     icg       pulses_en_low        -      0}
    {bb_comp    latency   latency_ns           -      150}
    {bb_div     trip      vset9_v              8.73   9.27}
    {bb_div     trip      vset6_v              5.82   6.18}
    {bb_div     ladder    step9_err_pct        -1     1}
    {bb_div     ladder    step6_err_pct        -1     1}
    {bb_pump    pump_core vopen_v              9.27   -}
    {bb_pump    midplate  pump_half_max_v      -      5.0}
    {bb_cout    midplate  cout_half_max_v      -      5.0}
}

# Crossing, process, supply, temperature, resistors, capacitors, IBIAS.
set crossings::conditions {
    {ss_hot_low    ss  1.62  125  typical  typical  1}
    {ff_hot_low    ff  1.62  125  typical  typical  1}
    {ff_cold_rc    ff  1.98  -40  high     high     1}
    {ss_cold_rc    ss  1.62  -40  low      low      1}
    {ibias_low     tt  1.8   27   typical  typical  0.75}
    {ibias_high    tt  1.8   27   typical  typical  1.25}
}

# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

# Figures a deck printed as "name = number" in its run.log.
proc crossings::figures {log} {
    if {![file readable $log]} {
        error "crossings: cannot read $log"
    }
    set channel [open $log r]
    set figures [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} [string trim $line] -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    close $channel
    return $figures
}

# pass, miss or missing for one value against its bounds.
proc crossings::judge {value low high} {
    if {$value eq ""} {
        return missing
    }
    if {![string is double -strict $value]} {
        error "crossings: '$value' is no number"
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return garbled
    }
    if {$low ne "-" && $value < $low} {
        return miss
    }
    if {$high ne "-" && $value > $high} {
        return miss
    }
    return pass
}

# Rows {crossing block bench figure value low high verdict}, from the run
# folders under root (ROOT/CROSSING/spec/BENCH/*/run.log). A crossing's
# bench must have run exactly once.
proc crossings::collect {root cases checks} {
    set rows {}
    foreach case $cases {
        set crossing [lindex $case 0]
        set only [lindex $case 3]
        foreach check $checks {
            lassign $check block bench figure low high
            if {$only ne "" && $bench ni $only} {
                lappend rows [list $crossing $block $bench $figure "" $low $high n/a]
                continue
            }
            set logs [glob -nocomplain -directory $root/$crossing/spec/$bench */run.log]
            set value ""
            if {[llength $logs] == 1} {
                set figures [crossings::figures [lindex $logs 0]]
                if {[dict exists $figures $figure]} {
                    set value [dict get $figures $figure]
                }
            } elseif {[llength $logs] > 1} {
                error "crossings: $crossing has [llength $logs] runs of $bench"
            }
            lappend rows [list $crossing $block $bench $figure $value $low $high \
                              [crossings::judge $value $low $high]]
        }
    }
    return $rows
}

# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------

proc crossings::bounds {low high} {
    if {$low ne "-" && $high ne "-"} {
        return "$low to $high"
    }
    if {$low ne "-"} {
        return ">= $low"
    }
    return "<= $high"
}

# reStructuredText list-table, one row a block figure, one column a crossing.
proc crossings::table {rows cases} {
    set crossingNames [lmap case $cases {lindex $case 0}]
    set keys {}
    set cells [dict create]
    foreach row $rows {
        lassign $row crossing block bench figure value low high verdict
        set key [list $block $bench $figure $low $high]
        if {$key ni $keys} {
            lappend keys $key
        }
        set text [expr {$value eq "" ? "not printed" : [format %.4g $value]}]
        if {$verdict eq "n/a"} {
            set text "not run here"
        } elseif {$verdict ne "pass"} {
            set text "$text ($verdict)"
        }
        dict set cells $key $crossing $text
    }
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Block" "     - Figure" "     - Bounds"
    foreach name $crossingNames {
        lappend lines "     - $name"
    }
    foreach key $keys {
        lassign $key block bench figure low high
        lappend lines "   * - $block" "     - $bench.$figure" "     - [crossings::bounds $low $high]"
        foreach name $crossingNames {
            set text "not run"
            if {[dict exists $cells $key $name]} {
                set text [dict get $cells $key $name]
            }
            lappend lines "     - $text"
        }
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

proc crossings::benches {checks} {
    return [lsort -unique [lmap check $checks {lindex $check 1}]]
}

# One signoff sim call a crossing, its benches in parallel, schematic of
# every block but a drawn one.
proc crossings::run {root config cases checks cores} {
    foreach case $cases {
        lassign $case crossing corner at only
        set benches [expr {$only eq "" ? [crossings::benches $checks] : $only}]
        set command [list signoff sim $config {*}$benches \
                         --corner $corner --samples 0 -j $cores --out $root/$crossing]
        if {$at ne ""} {
            lappend command --at $at
        }
        puts "crossings: $crossing"
        if {[catch {exec {*}$command >@stdout 2>@stderr} message]} {
            puts "crossings: $crossing ended with: $message"
        }
    }
}

# Table of the crossings' conditions.
proc crossings::legend {} {
    set lines [list {The crossings are these.} "" ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Crossing" "     - Process" "     - VDD (V)" "     - Temperature (C)" \
        "     - Resistors" "     - Capacitors" "     - IBIAS (uA)"
    foreach condition $crossings::conditions {
        lassign $condition name process vdd temp res cap ibias
        lappend lines "   * - $name" "     - $process" "     - $vdd" "     - $temp" "     - $res" \
            "     - $cap" "     - $ibias"
    }
    return [join $lines \n]
}

proc crossings::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc crossings::main {argv} {
    lassign $argv mode root config output
    set chosen [lrange $argv 4 end]
    if {$mode ni {run table} || $root eq "" || $output eq ""} {
        error "usage: crossings.tcl run|table RUN_FOLDER CONFIG RST ?CROSSING ...?"
    }
    set names [lmap case $crossings::cases {lindex $case 0}]
    foreach name $chosen {
        if {$name ni $names} {
            error "crossings: no crossing $name"
        }
    }
    if {$mode eq "table" && ![file isdirectory $root]} {
        error "crossings: no run folder $root"
    }
    if {$mode eq "run"} {
        set cases $crossings::cases
        if {$chosen ne ""} {
            set cases [lmap case $cases {expr {[lindex $case 0] in $chosen ? $case : [continue]}}]
        }
        crossings::run $root $config $cases $crossings::checks 4
    }
    set rows [crossings::collect $root $crossings::cases $crossings::checks]
    set misses [llength [lsearch -all -not -regexp -index 7 $rows {^(pass|n/a)$}]]
    set heading "crossings.rst   generated by scripts/crossings.tcl from $root, do not edit"
    crossings::write $output [join [list ".. $heading" "" \
        {=========================} {boltbias at the crossings} {=========================} "" \
        {Each block's shortest bench was run once at each crossing of the} \
        {specification's ranges below, with the schematic of every block and} \
        {the extracted pump core, by make crossings (signoff sim, no} \
        {mismatch).} "" \
        [crossings::legend] "" \
        {The figures and their bounds follow, one column a crossing. A bound is} \
        {the specification's row or the block's own target (boltbias} \
        {architecture, section 3), and a figure outside it is marked. The IBIAS} \
        {cases run only the benches that take IBIAS (clkgen, latency, trip and} \
        {ladder), so the other figures are not run there.} "" \
        [crossings::table $rows $crossings::cases]] \n]
    puts "crossings: [llength $rows] figures, $misses not passed, table in $output"
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
