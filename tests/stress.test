# ==========================================================================
# stress.test   device pairs and margins of stress.tcl
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts stress.tcl]

set cases [file join [file dirname [info script]] cases]

proc pairNamed {pairs device pair} {
    foreach entry $pairs {
        if {[lindex $entry 0] eq $device && [lindex $entry 1] eq $pair} {
            return $entry
        }
    }
    return {}
}

# --------------------------------------------------------------------------
# netlist to pairs
# --------------------------------------------------------------------------

test stress-flatten-1 {every kit device of both levels, wire load left out} -body {
    set devices [stress::devices $cases/stress_deck.sp xdut {}]
    lsort [lmap device $devices {lindex $device 0}]
} -result {xdut.x1.xc1 xdut.x1.xd1 xdut.xmn1 xdut.xmp1 xdut.xr1}

test stress-flatten-2 {ports map to the deck's nodes, inner nets get the path} -body {
    set devices [stress::devices $cases/stress_deck.sp xdut {}]
    foreach device $devices {
        if {[lindex $device 0] eq "xdut.xmn1"} {
            return [lindex $device 3]
        }
    }
} -result {a xdut.mid b xdut.well}

test stress-pairs-1 {ratings and terminal order of a thick NMOS} -body {
    set pairs [stress::pairs [stress::devices $cases/stress_deck.sp xdut {}] 0]
    list [pairNamed $pairs xdut.xmn1 gd] [pairNamed $pairs xdut.xmn1 bs]
} -result {{xdut.xmn1 gd abs 10.5 xdut.mid a hv} {xdut.xmn1 bs reverse 5.5 xdut.well b hv}}

test stress-pairs-2 {a PMOS well is judged against the substrate node} -body {
    set pairs [stress::pairs [stress::devices $cases/stress_deck.sp xdut {}] 0]
    pairNamed $pairs xdut.xmp1 well
} -result {xdut.xmp1 well junction 11.0 0 xdut.nw lv}

test stress-pairs-3 {deep n-well diode: anode on the substrate, two terms} -body {
    set pairs [stress::pairs [stress::devices $cases/stress_deck.sp xdut {}] 0]
    set lines [stress::control [list [pairNamed $pairs xdut.x1.xd1 junction]] out.txt]
    lsearch -all -inline $lines "let *"
} -result {{let stress_1 = 11.0 - vecmax(v(xdut.mid) - 0)} {let stress_2 = 0.3 - vecmax(0 - v(xdut.mid))}}

test stress-count-1 {sixteen pairs, eighteen terms, one save per node} -body {
    set pairs [stress::pairs [stress::devices $cases/stress_deck.sp xdut {}] 0]
    list [llength $pairs] [lindex [stress::control $pairs out.txt] 2] [llength [stress::saves $pairs]]
} -result {16 {echo "pairs 18" > out.txt} 5}

test stress-instances-1 {an instance list takes each instance's devices, in order} -body {
    set devices [stress::instances $cases/stress_two.sp xdut,XTWO {}]
    list [llength $devices] [lindex $devices 0 0] [lindex $devices 5 0] [lindex $devices 5 3]
} -result {10 xdut.xmn1 xtwo.xmn1 {c xtwo.mid d xtwo.well}}

test stress-instances-2 {one instance alone is the same as stress::devices} -body {
    expr {[stress::instances $cases/stress_deck.sp xdut {}] eq [stress::devices $cases/stress_deck.sp xdut {}]}
} -result 1

test stress-instances-3 {the main entry writes the pairs of both instances} -body {
    set prefix [file join [makeDirectory stresstwo] two]
    stress::main [list $cases/stress_two.sp xdut,xtwo 0 $prefix]
    set channel [open ${prefix}_stress.ctl r]
    set text [read $channel]
    close $channel
    list [regexp -all {echo "stress [a-z]+ xdut\.} $text] [regexp -all {echo "stress [a-z]+ xtwo\.} $text] \
        [regexp -inline {pairs \d+} $text]
} -match glob -output {stress: 10 devices, 32 pairs from *stress_two.sp
} -result {18 18 {{pairs 36}}}

# --------------------------------------------------------------------------
# inputs that must fail
# --------------------------------------------------------------------------

test stress-fail-1 {an ideal element inside a cell} -body {
    set deck [makeFile "title\n.include $cases/stress_ideal.spice\nXDUT a b holder\n.end" ideal.sp]
    stress::devices $deck xdut {}
} -returnCodes error -match glob -result {*no kit device*}

test stress-flatten-3 {a co-simulated block inside a cell holds no device} -body {
    set deck [makeFile "title\n.subckt logic a b\nAIN \[a\] \[d\] bridge\nAOUT \[d\] \[b\] back\n.ends\n.subckt holder a b\nX1 a b logic\nXMN1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\nXDUT p q holder\n.end" cosim.sp]
    lmap device [stress::devices $deck xdut {}] {lindex $device 0}
} -result {xdut.xmn1}

test stress-fail-2 {a model with no rating} -body {
    set deck [makeFile "title\n.subckt odd a b\nX1 a b nokit_fet_99 W=1\n.ends\nXDUT p q odd\n.end" odd.sp]
    stress::devices $deck xdut {}
} -returnCodes error -match glob -result {*has no rating*}

test stress-fail-3 {an instance with the wrong node count} -body {
    set deck [makeFile "title\n.include $cases/stress_cells.spice\nXDUT a b outer\n.end" short.sp]
    stress::devices $deck xdut {}
} -returnCodes error -match glob -result {*has 2 nodes, outer has 3 ports*}

test stress-fail-4 {a missing include} -body {
    set deck [makeFile "title\n.include tests/cases/absent.spice\nXDUT a b outer\n.end" absent.sp]
    stress::devices $deck xdut {}
} -returnCodes error -match glob -result {*cannot read*}

test stress-fail-5 {an instance the deck lacks} -body {
    stress::devices $cases/stress_deck.sp xnone {}
} -returnCodes error -match glob -result {*has no instance xnone*}

test stress-fail-6 {an instance list naming one twice} -body {
    stress::instances $cases/stress_two.sp xdut,xtwo,XDUT {}
} -returnCodes error -match glob -result {*names one twice*}

test stress-fail-7 {an instance list with an empty entry} -body {
    stress::instances $cases/stress_two.sp xdut,,xtwo {}
} -returnCodes error -match glob -result {*empty or names one twice*}

test stress-fail-8 {an instance list with one the deck lacks} -body {
    stress::instances $cases/stress_two.sp xdut,xnone {}
} -returnCodes error -match glob -result {*has no instance xnone*}

# --------------------------------------------------------------------------
# pockets from a list
# --------------------------------------------------------------------------

test stress-pockets-1 {a listed ring is rated against the substrate node} -body {
    set devices [stress::devices $cases/stress_deck.sp xdut {} {} [list $cases/outer.pockets]]
    set pairs [stress::pairs $devices 0]
    set pair [pairNamed $pairs xdut.pocketa junction]
    list $pair [lsearch -all -inline [stress::control [list $pair] out.txt] "let *"]
} -result {{xdut.pocketa junction junction 11.0 0 xdut.well hv} {{let stress_1 = 11.0 - vecmax(v(xdut.well) - 0)} {let stress_2 = 0.3 - vecmax(0 - v(xdut.well))}}}

test stress-pockets-2 {without the list the same deck has no pocket} -body {
    set devices [stress::devices $cases/stress_deck.sp xdut {}]
    lsearch -all -inline [lmap device $devices {lindex $device 0}] *pocket*
} -result {}

test stress-pockets-3 {a list for a cell that no file defines} -body {
    stress::devices $cases/stress_deck.sp xdut {} {} [list $cases/stress_pockets_odd.pockets]
} -returnCodes error -match glob -result {*which no file defines*}

test stress-pockets-4 {a list that names a node the cell lacks} -body {
    set folder [makeDirectory pocketlists]
    set list [makeFile "pocketB bulk bulk gnd" outer.pockets $folder]
    stress::devices $cases/stress_deck.sp xdut {} {} [list $list]
} -returnCodes error -match glob -result {*names bulk, which outer lacks*}

test stress-pockets-5 {a garbled list} -body {
    set folder [makeDirectory garbledlists]
    set list [makeFile "pocketB well" outer.pockets $folder]
    stress::devices $cases/stress_deck.sp xdut {} {} [list $list]
} -returnCodes error -match glob -result {*unparsed line*}

# --------------------------------------------------------------------------
# margins from ngspice on known waveforms
# --------------------------------------------------------------------------

proc runWaves {} {
    global cases
    set pairs [stress::pairs [stress::devices $cases/stress_deck.sp xdut {}] 0]
    set folder [makeDirectory stresswaves]
    stress::write $folder/stress.ctl [stress::control $pairs $folder/stress.txt]
    set ::env(STRESS_CONTROL) $folder/stress.ctl
    exec ngspice -b $cases/stress_waves.sp 2>@1
    set margins [dict create]
    set channel [open $folder/stress.txt r]
    while {[gets $channel line] >= 0} {
        if {[lindex $line 0] eq "stress"} {
            dict set margins "[lindex $line 2] [lindex $line 3]" [lindex $line 4]
        }
    }
    close $channel
    return $margins
}

test stress-ngspice-1 {known peaks give known margins} -body {
    set margins [runWaves]
    lmap key {{xdut.xmp1 gb} {xdut.xmn1 ds} {xdut.x1.xc1 plates} {xdut.xr1 body} {xdut.x1.xd1 junction_reverse} {xdut.x1.xd1 junction_forward}} {
        format %.3f [dict get $margins $key]
    }
} -result {-5.020 3.700 4.000 -1.000 10.000 0.300}

cleanupTests
