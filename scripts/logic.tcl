# ==========================================================================
# logic.tcl   bb_ready's testbench and reset test in Icarus
# ==========================================================================

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # PASS and FAIL lines each bench must print
    variable checks {
        bb_ready_tb       54
        bb_ready_reset_tb 3
    }

    # CLK edges the reset test checks: three sequences of 10 edges with EN
    # low and 4 after it rises
    variable resetEdges 42
}

# --------------------------------------------------------------------------
# bench output
# --------------------------------------------------------------------------

# Reads one bench's output. Every PASS and FAIL line is counted, and the
# bench's own "failures N" must agree with the FAIL lines. Each name in
# extras must also appear once as "name N". Returns a dict with failures,
# passes, fail_lines and each extra.
proc logic::results {text expected {extras {}}} {
    set passes 0
    set failLines {}
    set names {}
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        set word [lindex [split [string trimleft $line]] 0]
        if {$word in {PASS FAIL}} {
            if {$word eq "PASS" && [regexp {^PASS (\w+)$} $line -> name]} {
                incr passes
            } elseif {$word eq "FAIL" && [regexp {^FAIL (\w+): \S.*$} $line -> name]} {
                lappend failLines $line
            } else {
                error "logic: garbled line '$line'"
            }
            if {$name in $names} {
                error "logic: check $name printed twice"
            }
            lappend names $name
        } elseif {$word in [concat failures $extras]} {
            if {![regexp {^(\w+) (\d+)$} $line -> key value]} {
                error "logic: garbled line '$line'"
            }
            if {[dict exists $found $key]} {
                error "logic: $key printed twice"
            }
            dict set found $key $value
        }
    }

    foreach key [concat failures $extras] {
        if {![dict exists $found $key]} {
            error "logic: no '$key N' line, so the bench did not finish"
        }
    }
    set failures [llength $failLines]
    if {[dict get $found failures] != $failures} {
        error "logic: the bench counts [dict get $found failures] failures but printed $failures FAIL lines"
    }
    if {$passes + $failures != $expected} {
        error "logic: [expr {$passes + $failures}] PASS and FAIL lines, expected $expected"
    }

    set result [dict create failures $failures passes $passes fail_lines $failLines]
    foreach key $extras {
        dict set result $key [dict get $found $key]
    }
    return $result
}

# --------------------------------------------------------------------------
# comparator thresholds
# --------------------------------------------------------------------------

# The model's parameters, one "name value" pair a line, # for comments
proc logic::params {path} {
    if {![file readable $path]} {
        error "logic: cannot read $path"
    }
    set channel [open $path r]
    set params [dict create]
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            close $channel
            error "logic: $path line $row is not 'name value': '$line'"
        }
        dict set params {*}$fields
    }
    close $channel
    return $params
}

# VOUT at which the comparator first releases PUMP on each range: its
# upper threshold over the divider's DC ratio
proc logic::thresholds {params} {
    foreach name {vref comp_up ratio9 ratio6} {
        if {![dict exists $params $name]} {
            error "logic: the model's parameters do not set $name"
        }
    }
    set level [expr {[dict get $params vref] + [dict get $params comp_up]}]
    set result [dict create]
    foreach range {9 6} {
        set ratio [dict get $params ratio$range]
        if {$ratio <= 0} {
            error "logic: ratio$range must be positive, not $ratio"
        }
        dict set result upper$range [format %.6f [expr {$level / $ratio}]]
    }
    return $result
}

# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

# Runs a command, merging its error output. A non-zero exit fails.
proc logic::run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "logic: $what exited with status [lindex $code 2]:\n$output"
        }
        error "logic: $what failed: $output"
    }
    return $output
}

# Compiles and runs one bench. The image and log are named after the
# bench, with the suffix given.
proc logic::bench {folder top sources plusargs {defines {}} {suffix ""}} {
    variable root
    set image [file join $folder $top$suffix.vvp]
    file delete $image
    logic::run "iverilog of $top$suffix" iverilog -g2012 -Wall {*}$defines -o $image -s $top \
        {*}[lmap source $sources {file join $root $source}]
    if {![file exists $image]} {
        error "logic: iverilog wrote no $image"
    }
    set output [logic::run "vvp of $top$suffix" vvp -n $image {*}$plusargs]
    set channel [open [file join $folder $top$suffix.log] w]
    puts $channel $output
    close $channel
    return $output
}

# --------------------------------------------------------------------------
# gate netlist
# --------------------------------------------------------------------------

# bb_ready synthesised by the flow's own synthesis step (ORFS synth, with
# the flow's configuration) into the folder, with the module's parameters
# given as a dict, if any. Returns the netlist's path.
proc logic::synthesise {folder {parameters {}}} {
    variable root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "logic: $name is not set"
        }
    }
    set work [file normalize [file join $folder synth]]
    file delete -force $work
    file mkdir $work
    set ::env(BOLTBIAS_ROOT) $root
    set log [file join $work synth.log]
    set extra {}
    if {[dict size $parameters] > 0} {
        lappend extra "VERILOG_TOP_PARAMS=$parameters"
    }
    if {[catch {
        exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=1 {*}$extra synth >& $log
    }]} {
        error "logic: synthesis of bb_ready failed, see $log"
    }
    set netlist [file join $work results sky130hd bb_ready base 1_2_yosys.v]
    if {![file readable $netlist]} {
        error "logic: synthesis wrote no $netlist"
    }
    return $netlist
}

# The library's Verilog models without timing. Flops get 0.1 ns from clock
# to output so that a chain of them does not race in zero time.
proc logic::cellModels {} {
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        if {![file readable [file join $models $name]]} {
            error "logic: cannot read [file join $models $name]"
        }
    }
    return [list [list -DFUNCTIONAL -DUNIT_DELAY=#0.1] \
        [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]]
}

proc logic::main {argv} {
    variable checks
    variable resetEdges
    variable root

    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $folder

    foreach path {rtl/bb_ready.sv model/boltbias_model.sv tb/model_params_tt.txt} {
        if {![file readable [file join $root $path]]} {
            error "logic: cannot read $path"
        }
    }

    set params [file join $root tb model_params_tt.txt]
    set thresholds [logic::thresholds [logic::params $params]]
    set output [logic::bench $folder bb_ready_tb \
        {tb/bb_ready_tb.sv rtl/bb_ready.sv model/boltbias_model.sv} \
        [list +model_params=$params \
             +upper9=[dict get $thresholds upper9] +upper6=[dict get $thresholds upper6]]]
    set main [logic::results $output [dict get $checks bb_ready_tb]]

    # reset test on the RTL, then on the gate netlist
    set output [logic::bench $folder bb_ready_reset_tb \
        {tb/bb_ready_reset_tb.sv rtl/bb_ready.sv} {}]
    set reset [logic::results $output [dict get $checks bb_ready_reset_tb] \
        {unknown_outputs edges_checked}]

    set netlist [logic::synthesise $folder]
    lassign [logic::cellModels] defines models
    set output [logic::bench $folder bb_ready_reset_tb \
        [concat tb/bb_ready_reset_tb.sv $models [list $netlist]] {} $defines _gates]
    set gates [logic::results $output [dict get $checks bb_ready_reset_tb] \
        {unknown_outputs edges_checked}]

    foreach {name result} [list RTL $reset gates $gates] {
        if {[dict get $result edges_checked] != $resetEdges} {
            error "logic: the reset test of the $name checked [dict get $result edges_checked] edges, expected $resetEdges"
        }
    }

    foreach line [dict get $main fail_lines] {
        puts $line
    }
    foreach {name result} [list RTL $reset gates $gates] {
        foreach line [dict get $result fail_lines] {
            puts "reset test of the $name: $line"
        }
    }
    set passes [expr {[dict get $main passes] + [dict get $reset passes] + [dict get $gates passes]}]
    puts "logic: $passes checks passed"
    puts "logic: [dict get $reset unknown_outputs] unknown outputs in the RTL, [dict get $gates unknown_outputs] in the gates"
    puts "failures = [expr {[dict get $main failures] + [dict get $reset failures] + [dict get $gates failures]}]"
    puts "unknown_outputs = [expr {[dict get $reset unknown_outputs] + [dict get $gates unknown_outputs]}]"
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
    if {[catch {logic::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
