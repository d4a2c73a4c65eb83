# ==========================================================================
# ready_stress.tcl   bb_ready's library cells at a fine step
# ==========================================================================

source [file join [file dirname [info script]] logic.tcl]
source [file join [file dirname [info script]] stress.tcl]
source [file join [file dirname [info script]] regulation.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval readystress {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # library pins tied to the supplies
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

    # the tie cell's poly resistors have no rating in stress.tcl
    variable unrated {sky130_fd_pr__res_generic_po}

    # Counts given to synthesis, so that both outputs move within ten CLK
    # periods, which cost about eight CPU-minutes at 10 ps steps. The
    # counters keep their structure with fewer bits.
    variable counts {SETTLE 2 DROP 3 LIMIT 4}

    variable period 200e-9
}

# --------------------------------------------------------------------------
# gate netlist
# --------------------------------------------------------------------------

proc readystress::readText {path} {
    if {![file readable $path]} {
        error "ready_stress: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE node for a Verilog net: escapes and brackets dropped, constants
# on the supplies.
proc readystress::node {net} {
    set net [string trim $net]
    if {[regexp {^1'[bh]0$} $net]} {
        return VSS
    }
    if {[regexp {^1'[bh]1$} $net]} {
        return VDD
    }
    if {[regexp {'} $net]} {
        error "ready_stress: net '$net' is a constant wider than one bit"
    }
    set net [string trimleft $net \\]
    return [string map {[ _ ] "" . _ $ _ \\ _} $net]
}

# Ports, cell instances and assignments of a flat gate netlist from Yosys.
# Returns a dict: ports {name ...}, instances {{cell name {PIN net ...}}
# ...} and assigns {{to from} ...}.
proc readystress::netlist {text module} {
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    if {![regexp "module\\s+$module\\s*\\((\[^)\]*)\\);(.*?)\\mendmodule" $text -> portList body]} {
        error "ready_stress: the netlist holds no module $module"
    }
    set ports [lmap port [split $portList ,] {string trim $port}]
    set instances {}
    set assigns {}
    foreach statement [split $body \;] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|wire|inout)\M} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> to from]} {
            lappend assigns [list [readystress::node $to] [readystress::node $from]]
            continue
        }
        if {![regexp {^(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell name pinText]} {
            error "ready_stress: unparsed statement in the netlist: '$statement'"
        }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $pinText] {
            dict set pins $pin [expr {[string trim $net] eq "" ? "" : [readystress::node $net]}]
        }
        lappend instances [list $cell [readystress::node $name] $pins]
    }
    if {[llength $instances] == 0} {
        error "ready_stress: module $module holds no cell"
    }
    return [dict create ports $ports instances $instances assigns $assigns]
}

# --------------------------------------------------------------------------
# library
# --------------------------------------------------------------------------

# Junction areas and perimeters of a device line that has none, as the
# project's own cells give them: 0.29 um of diffusion on each side.
# Without them a node inside a stack holds only its gates' overlap and is
# kicked far past the rails by every gate edge. W is in units of the
# scale, which the library writes as "650000u" for 0.65.
proc readystress::junctions {line} {
    if {[regexp -nocase {\m(ad|as|pd|ps)\s*=} $line]} {
        return $line
    }
    if {![regexp -nocase {\mw\s*=\s*([-+0-9.eE]+)(u?)(\s|$)} $line -> value unit]
            || ![string is double -strict $value]} {
        return $line
    }
    set width [expr {$unit eq "" ? $value : $value * 1e-6}]
    return [format "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $line \
        [expr {0.29 * $width}] [expr {0.29 * $width}] \
        [expr {2 * ($width + 0.29)}] [expr {2 * ($width + 0.29)}]]
}

# Subcircuits of the cells named, from the library's SPICE file: cell ->
# {ports lines}. Inner node names lose their '#', which ngspice's vector
# names do not take, and transistors get junction areas.
proc readystress::library {text cells} {
    set found [dict create]
    set current {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set current [expr {$name in $cells ? $name : ""}]
            if {$current ne ""} {
                dict set found $current [list [regexp -all -inline {\S+} $ports] {}]
            }
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set current {}
            continue
        }
        if {[string index $line 0] eq "*" || [string trim $line] eq ""} {
            continue
        }
        set line [string map {# _h} $line]
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__\S*fet} $line]} {
            set line [readystress::junctions $line]
        }
        set entry [dict get $found $current]
        dict set found $current [list [lindex $entry 0] [concat [lindex $entry 1] [list $line]]]
    }
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "ready_stress: the library has no subcircuit $cell"
        }
    }
    return $found
}

# --------------------------------------------------------------------------
# SPICE netlist
# --------------------------------------------------------------------------

# The gates as one subcircuit NAME with the module's ports, VDD and VSS,
# followed by the library cells it uses. An output pin left open gets a
# node of its own; an input left open is an error.
proc readystress::spice {design cells name} {
    variable supplies
    set alias [dict create]
    foreach pair [dict get $design assigns] {
        lassign $pair to from
        dict set alias $to $from
    }
    set lines [list ".subckt $name [string toupper [join [dict get $design ports]]] VDD VSS"]
    foreach instance [dict get $design instances] {
        lassign $instance cell instanceName pins
        lassign [dict get $cells $cell] ports
        set nodes {}
        foreach port $ports {
            if {[dict exists $supplies $port]} {
                lappend nodes [dict get $supplies $port]
            } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
                set node [dict get $pins $port]
                while {[dict exists $alias $node]} {
                    set node [dict get $alias $node]
                }
                if {$node in [dict get $design ports]} {
                    set node [string toupper $node]
                }
                lappend nodes $node
            } elseif {$port in {X Y Q Q_N HI LO COUT SUM}} {
                lappend nodes ${instanceName}_$port
            } else {
                error "ready_stress: $instanceName ($cell) leaves its input $port open"
            }
        }
        lappend lines "X$instanceName [join $nodes] $cell"
    }
    lappend lines ".ends $name" ""
    dict for {cell entry} $cells {
        lassign $entry ports body
        lappend lines ".subckt $cell [join $ports]" {*}$body ".ends" ""
    }
    return $lines
}

# The same netlist without the devices that stress.tcl does not rate.
# Returns the lines and how many were left out.
proc readystress::rated {lines} {
    variable unrated
    set kept {}
    set dropped 0
    foreach line $lines {
        set model [lindex [stress::instance [string tolower $line]] 2]
        if {[string index $line 0] in {X x} && $model in $unrated} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    return [list $kept $dropped]
}

# --------------------------------------------------------------------------
# stimulus
# --------------------------------------------------------------------------

# PWL points of EN and PUMP from a list of {edge level} steps, each moving
# 50 ns after the CLK rise of that edge (CLK rises at 100 ns + n periods),
# with 1 ns edges. Levels are 0 or 1, scaled to {vdd}.
proc readystress::pwl {steps} {
    variable period
    set points {}
    set last 0
    set previous -1
    foreach step $steps {
        lassign $step edge level
        if {$edge <= $previous || $level ni {0 1}} {
            error "ready_stress: stimulus step '$step' is out of order or not 0 or 1"
        }
        set time [expr {100e-9 + $edge * $period + 50e-9}]
        lappend points [format %.4gn [expr {1e9 * $time}]] [expr {$last ? "{vdd}" : 0}] \
            [format %.4gn [expr {1e9 * $time + 1}]] [expr {$level ? "{vdd}" : 0}]
        set last $level
        set previous $edge
    }
    return [join $points]
}

# EN and PUMP steps for the counts given, as {edge level}: each moves
# after that CLK edge, so the watch sees it from the next one on. PUMP is
# low from EN's rise, so READY rises on its low count (edge SETTLE + 2);
# from edge SETTLE + 1 it is high, so READY falls (edge SETTLE + DROP + 2)
# and TIMEOUT rises (edge SETTLE + LIMIT + 2); then EN falls.
proc readystress::stimulus {counts} {
    dict with counts {}
    set off [expr {$SETTLE + $LIMIT + 2}]
    set en [list {0 1} [list $off 0]]
    set pump [list [list $SETTLE 1]]
    return [dict create EN [readystress::pwl $en] PUMP [readystress::pwl $pump] \
        TSTOP [format %.4gu [expr {1e6 * (100e-9 + ($off + 1) * 200e-9)}]]]
}

# --------------------------------------------------------------------------
# run
# --------------------------------------------------------------------------

proc readystress::fill {template folder fields} {
    return [deck::fill ready_stress $template $folder $fields]
}

proc readystress::simulate {deck} {
    return [deck::simulate ready_stress $deck]
}

proc readystress::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ready_stress: $name is not set (run through signoff)"
    }
    return $::env($name)
}

# Figure lines "name = number" of the deck's log, each name required.
proc readystress::measures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ready_stress: the deck printed no $name, so an output did not move as the stimulus asks"
        }
    }
    return $found
}

proc readystress::main {} {
    variable root
    set folder [file normalize [readystress::setting SIGNOFF_DIR]]
    set header [readystress::setting SIGNOFF_HEADER]
    readystress::setting SIGNOFF_VDD

    variable counts

    # the flow's synthesis, then the library's transistors
    set netlist [logic::synthesise $folder $counts]
    set design [readystress::netlist [readystress::readText $netlist] bb_ready]
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set used [lsort -unique [lmap instance [dict get $design instances] {lindex $instance 0}]]
    set cells [readystress::library [readystress::readText $library] $used]
    set lines [readystress::spice $design $cells bb_ready_cells]
    set cellFile [file join $folder bb_ready_cells.spice]
    stress::write $cellFile [concat \
        [list "* generated by scripts/ready_stress.tcl from the flow's synthesis of bb_ready"] $lines]
    lassign [readystress::rated $lines] ratedLines dropped
    set ratedFile [file join $folder bb_ready_cells_rated.spice]
    stress::write $ratedFile $ratedLines

    # rating checks of every device under XREADY
    set prefix [file join $folder ready]
    set fields [dict merge [readystress::stimulus $counts] [dict create HEADER $header \
        CELLS $cellFile SAVE ${prefix}_save.inc CONTROL ${prefix}_stress.ctl]]
    set deck [readystress::fill [file join $root benches ready_stress.sp] $folder $fields]
    set skip [lmap path [list $header $cellFile ${prefix}_save.inc] {string tolower $path}]
    set devices [stress::devices $deck xready $skip [list $ratedFile]]
    set pairs [stress::pairs $devices 0]
    stress::write ${prefix}_save.inc [concat [list "* generated by scripts/ready_stress.tcl"] [stress::saves $pairs]]
    stress::write ${prefix}_stress.ctl [stress::control $pairs stress.txt]

    set log [readystress::simulate $deck]
    set moves [readystress::measures $log {ready_rise ready_fall timeout_rise}]

    puts "ready_stress: [llength [dict get $design instances]] cells, [llength $devices] rated devices, $dropped unrated tie resistors left out"
    dict for {name value} $moves {
        puts [format "%s_us = %.4g" $name [expr {1e6 * $value}]]
    }
    puts [join [regulation::stressLines [regulation::stress [file join $folder stress.txt]]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "ready_stress.tcl"} {
    if {[catch {readystress::main} message]} {
        puts stderr $message
        exit 1
    }
}
