# ==========================================================================
# stress.tcl   device voltage ratings against a transient run
# ==========================================================================

namespace eval stress {}

source [file join [file dirname [info script]] pockets.tcl]

# --------------------------------------------------------------------------
# ratings
# --------------------------------------------------------------------------

# Each kind of device maps to the terminal pairs judged and their ratings.
# abs: |V(a) - V(b)|. reverse: V(b) - V(a), a junction's anode a and
# cathode b, forward bias left alone (a switch's body diode conducts by
# design). junction: a well junction, reverse to its rating and forward to
# 0.3 V, beyond which the parasitic bipolar turns on. Terminal "sub" is the
# substrate node.
set stress::ratings {
    nfet_01v8  {{gs g s abs 1.98} {gd g d abs 1.98} {ds d s abs 1.98}
                {gb g b abs 1.98} {bs b s reverse 1.98} {bd b d reverse 1.98}}
    pfet_01v8  {{gs g s abs 1.98} {gd g d abs 1.98} {ds d s abs 1.98}
                {gb g b abs 1.98} {sb s b reverse 1.98} {db d b reverse 1.98}
                {well sub b junction 11.0}}
    nfet_g5v0d10v5 {{gs g s abs 5.5} {gd g d abs 10.5} {ds d s abs 10.5}
                {gb g b abs 5.5} {bs b s reverse 5.5} {bd b d reverse 10.5}}
    pfet_g5v0d10v5 {{gs g s abs 5.5} {gd g d abs 10.5} {ds d s abs 10.5}
                {gb g b abs 5.5} {sb s b reverse 5.5} {db d b reverse 10.5}
                {well sub b junction 11.0}}
    cap_mim    {{plates c0 c1 abs 5.0}}
    res_xhigh  {{body r0 r1 abs 5.0}}
    diode_11v  {{junction a c junction 11.0}}
    diode_5v5  {{junction a c junction 5.5}}
}

# Kit model names to their kind and terminal names, in netlist order.
proc stress::kind {model} {
    set model [string tolower $model]
    switch -regexp -- $model {
        {^sky130_fd_pr__(special_)?nfet_01v8(_lvt|_hvt)?$} {return {nfet_01v8 {d g s b}}}
        {^sky130_fd_pr__(special_)?pfet_01v8(_lvt|_hvt|_mvt)?$} {return {pfet_01v8 {d g s b}}}
        {^sky130_fd_pr__nfet_g5v0d10v5$}            {return {nfet_g5v0d10v5 {d g s b}}}
        {^sky130_fd_pr__pfet_g5v0d10v5$}            {return {pfet_g5v0d10v5 {d g s b}}}
        {^sky130_fd_pr__cap_mim_m3_[12]$}           {return {cap_mim {c0 c1}}}
        {^sky130_fd_pr__res_xhigh_po(_0p[0-9]+|_[0-9]p[0-9]+)?$} {return {res_xhigh {r0 r1 sub}}}
        {^sky130_fd_pr__model__parasitic__diode_(ps2dn|pw2dn)$} {return {diode_11v {a c}}}
        {^sky130_fd_pr__diode_(pw2nd|pd2nw)_11v0$}   {return {diode_11v {a c}}}
        {^sky130_fd_pr__diode_(pw2nd|pd2nw)_05v5$}   {return {diode_5v5 {a c}}}
    }
    return {}
}

# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------

# Logical lines of a SPICE file and the files it includes, lower case, with
# continuations joined and comments dropped. A deck's first line is its
# title; included files have none. Includes are read relative to
# the working folder (the project's root); those in skip are left out.
proc stress::lines {path {skip {}} {titled 1}} {
    if {![file readable $path]} {
        error "stress: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set first $titled
    foreach raw [split $text \n] {
        if {$first} {
            # title line of a deck
            set first 0
            continue
        }
        set line [string tolower [string trim $raw]]
        regsub {\s*[;$].*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "stress: $path begins with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set expanded {}
    foreach line $lines {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {$included ni $skip} {
                lappend expanded {*}[stress::lines $included $skip 0]
            }
            continue
        }
        lappend expanded $line
    }
    return $expanded
}

# Splits logical lines into subcircuits (name -> {ports body}) and the top
# level's lines. Control blocks are dropped.
proc stress::parse {lines} {
    set subckts [dict create]
    set top {}
    set current {}
    set inControl 0
    foreach line $lines {
        if {[regexp {^\.control} $line]} {
            set inControl 1
            continue
        }
        if {[regexp {^\.endc} $line]} {
            set inControl 0
            continue
        }
        if {$inControl} {
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$current ne ""} {
                error "stress: subcircuit $name opens inside $current"
            }
            set ports {}
            foreach token [regexp -all -inline {\S+} $rest] {
                if {[string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            set current $name
            dict set subckts $name [list $ports {}]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            if {$current eq ""} {
                error "stress: .ends outside a subcircuit"
            }
            set current {}
            continue
        }
        if {$current ne ""} {
            set entry [dict get $subckts $current]
            dict set subckts $current [list [lindex $entry 0] [concat [lindex $entry 1] [list $line]]]
        } else {
            lappend top $line
        }
    }
    if {$current ne ""} {
        error "stress: subcircuit $current is not closed"
    }
    return [list $subckts $top]
}

# Nodes and model of an instance line: the tokens before the first one that
# holds "=", the last of which is the model.
proc stress::instance {line} {
    set tokens {}
    foreach token [regexp -all -inline {\S+} $line] {
        if {[string first = $token] >= 0} {
            break
        }
        lappend tokens $token
    }
    return [list [lindex $tokens 0] [lrange $tokens 1 end-1] [lindex $tokens end]]
}

# Deep n-well pockets of a cell, from its pocket list (CELL.pockets): cell
# -> rows of {pocket pwell ring substrate}, lower case. A drawn cell's
# netlist has no well junction, so each ring is rated against its substrate
# node from the list.
set stress::pockets [dict create]

proc stress::readPockets {paths subckts} {
    set stress::pockets [dict create]
    foreach path $paths {
        set cell [string tolower [file rootname [file tail $path]]]
        if {![dict exists $subckts $cell]} {
            error "stress: $path lists pockets of $cell, which no file defines"
        }
        dict set stress::pockets $cell [string tolower [pockets::table $path]]
    }
}

# Flattens an instance into its kit devices. Returns a list of
# {path kind terminals nodes}, nodes as ngspice names its vectors.
proc stress::flatten {subckts name nodes model prefix} {
    if {![dict exists $subckts $model]} {
        error "stress: instance $name uses $model, which no file defines"
    }
    lassign [dict get $subckts $model] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "stress: instance $name has [llength $nodes] nodes, $model has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set devices {}
    foreach line $body {
        set letter [string index $line 0]
        switch -- $letter {
            c {
                # wire load estimates
                continue
            }
            a {
                # XSPICE bridges and co-simulated logic, no kit device
                continue
            }
            x {}
            default {
                error "stress: $path holds '$line', which is no kit device"
            }
        }
        lassign [stress::instance $line] instanceName instanceNodes instanceModel
        set mapped {}
        foreach node $instanceNodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$path.$node"
            }
        }
        set kind [stress::kind $instanceModel]
        if {$kind ne ""} {
            lassign $kind kindName terminals
            if {[llength $terminals] != [llength $mapped]} {
                error "stress: $path.$instanceName has [llength $mapped] nodes, a $instanceModel has [llength $terminals]"
            }
            lappend devices [list "$path.$instanceName" $kindName $terminals $mapped]
        } elseif {[dict exists $subckts $instanceModel]} {
            lappend devices {*}[stress::flatten $subckts $instanceName $mapped $instanceModel $path]
        } else {
            error "stress: $path.$instanceName is a $instanceModel, which has no rating here"
        }
    }
    if {[dict exists $stress::pockets $model]} {
        set known $ports
        foreach line $body {
            lappend known {*}[lindex [stress::instance $line] 1]
        }
        foreach row [dict get $stress::pockets $model] {
            lassign $row pocket pwell ring substrate
            set mapped {}
            foreach node [list $substrate $ring] {
                if {$node ni $known} {
                    error "stress: the pocket list of $model names $node, which $model lacks"
                }
                if {[dict exists $map $node]} {
                    lappend mapped [dict get $map $node]
                } else {
                    lappend mapped "$path.$node"
                }
            }
            lappend devices [list "$path.$pocket" diode_11v {a c} $mapped]
        }
    }
    return $devices
}

# Low-voltage devices are rated at the supply's top, so their margin is
# reported apart from the high-voltage devices' and wells'.
proc stress::class {kind} {
    return [expr {$kind in {nfet_01v8 pfet_01v8} ? "lv" : "hv"}]
}

# Terminal pairs of every device: {device pair mode rating nodeA nodeB class}.
proc stress::pairs {devices substrate} {
    set pairs {}
    foreach device $devices {
        lassign $device path kind terminals nodes
        set at [dict create sub $substrate]
        foreach terminal $terminals node $nodes {
            dict set at $terminal $node
        }
        foreach rule [dict get $stress::ratings $kind] {
            lassign $rule pair first second mode rating
            lappend pairs [list $path $pair $mode $rating [dict get $at $first] [dict get $at $second] [stress::class $kind]]
        }
    }
    return $pairs
}

# Devices of one instance in a deck, with the pockets that the lists give.
proc stress::devices {deck instanceName skip {cells {}} {pocketLists {}}} {
    set lines [stress::lines $deck $skip]
    foreach cell $cells {
        lappend lines {*}[stress::lines $cell $skip 0]
    }
    lassign [stress::parse $lines] subckts top
    stress::readPockets $pocketLists $subckts
    foreach line $top {
        lassign [stress::instance $line] name nodes model
        if {$name eq [string tolower $instanceName]} {
            return [stress::flatten $subckts $name $nodes $model ""]
        }
    }
    error "stress: $deck has no instance $instanceName"
}

# Devices of several instances in a deck, named with commas between them
# ("xcomp,xstep"), in that order. An instance named twice is an error.
proc stress::instances {deck names skip {cells {}} {pocketLists {}}} {
    set devices {}
    set seen {}
    foreach name [split $names ,] {
        set name [string tolower [string trim $name]]
        if {$name eq "" || $name in $seen} {
            error "stress: instance list '$names' is empty or names one twice"
        }
        lappend seen $name
        lappend devices {*}[stress::devices $deck $name $skip $cells $pocketLists]
    }
    return $devices
}

# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

proc stress::vector {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# .save lines for every node that a pair reads.
proc stress::saves {pairs} {
    set nodes {}
    foreach pair $pairs {
        foreach node [lrange $pair 4 5] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set lines {}
    foreach node [lsort $nodes] {
        lappend lines ".save v($node)"
    }
    return $lines
}

# Terms of one pair as {label expression limit}, the pair's label and the
# highest voltage it may see. A junction gets two, forward to 0.3 V.
proc stress::terms {name mode rating a b} {
    switch -- $mode {
        abs      {return [list [list $name "vecmax(abs($a - $b))" $rating]]}
        reverse  {return [list [list $name "vecmax($b - $a)" $rating]]}
        junction {return [list [list ${name}_reverse "vecmax($b - $a)" $rating] \
                               [list ${name}_forward "vecmax($a - $b)" 0.3]]}
    }
    error "stress: pair $name has the mode '$mode'"
}

# ngspice control lines that write each pair's margin to a file. Each pair
# gets its own vector, so a failed let leaves a blank that the reader
# refuses instead of an old value.
proc stress::control {pairs output} {
    set lines [list "* control lines, sourced after the transient" ".control"]
    set count 0
    foreach pair $pairs {
        lassign $pair path name mode rating nodeA nodeB class
        set terms [stress::terms $name $mode $rating [stress::vector $nodeA] [stress::vector $nodeB]]
        foreach term $terms {
            lassign $term label expression limit
            incr count
            lappend lines "let stress_$count = $limit - $expression"
            lappend lines "echo \"stress $class $path $label \$&stress_$count\" >> $output"
        }
    }
    set lines [linsert $lines 2 "echo \"pairs $count\" > $output"]
    lappend lines ".endc"
    return $lines
}

proc stress::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc stress::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: stress.tcl DECK INSTANCE\[,INSTANCE...\] SUBSTRATE OUTPUT_PREFIX ?CELL_FILE ...? ?CELL.pockets ...?"
    }
    set files [lassign $argv deck instanceName substrate prefix]
    set cells {}
    set pocketLists {}
    foreach file $files {
        if {[file extension $file] eq ".pockets"} {
            lappend pocketLists $file
        } else {
            lappend cells $file
        }
    }
    set saveFile ${prefix}_save.inc
    set controlFile ${prefix}_stress.ctl
    set devices [stress::instances $deck $instanceName [list $saveFile] $cells $pocketLists]
    if {[llength $devices] == 0} {
        error "stress: $instanceName in $deck holds no rated device"
    }
    set pairs [stress::pairs $devices [string tolower $substrate]]
    file mkdir [file dirname $prefix]
    stress::write $saveFile [concat [list "* generated by scripts/stress.tcl from $deck"] [stress::saves $pairs]]
    stress::write $controlFile [stress::control $pairs stress.txt]
    puts "stress: [llength $devices] devices, [llength $pairs] pairs from $deck"
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[catch {stress::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
