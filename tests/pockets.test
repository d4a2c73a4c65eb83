# ==========================================================================
# pockets.test   ring and p-well nets of pockets.tcl
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts pockets.tcl]

set cases [file join [file dirname [info script]] cases]
set script [file join [file dirname [info script]] .. scripts pockets.tcl]

proc failuresOf {list ext} {
    pockets::check [pockets::table $list] [pockets::nets $ext]
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test pockets-match-1 {rings and p-wells on their listed nets} -body {
    failuresOf $cases/pockets_list.txt $cases/pockets_matched.ext
} -result {}

test pockets-match-2 {labels joined through another name share a net} -body {
    pockets::names [pockets::nets $cases/pockets_matched.ext] pocket2_ring
} -result {V1 pocket2_ring pocket2_well}

test pockets-mismatch-1 {a ring strapped to the next node} -body {
    failuresOf $cases/pockets_list.txt $cases/pockets_mismatch.ext
} -result {{pocket2: ring and p-well on different nets (ring with V2, pocket2_ring; p-well with V1, pocket2_well)}}

test pockets-mismatch-2 {the same with nodes and names in the other order} -body {
    failuresOf $cases/pockets_list.txt $cases/pockets_mismatch_reversed.ext
} -result {{pocket2: ring and p-well on different nets (ring with V2, pocket2_ring; p-well with V1, pocket2_well)}}

test pockets-node-1 {ring and p-well together, but on another node} -body {
    set list [makeFile "pocket2 V3 V3 VSS" wrongnode.txt]
    failuresOf $list $cases/pockets_matched.ext
} -result {{pocket2: ring and p-well not on V3 (on V1, pocket2_ring, pocket2_well)}}

test pockets-label-1 {a pocket with no labels in the extraction} -body {
    set list [makeFile "pocket9 V8 V8 VSS" unlabelled.txt]
    failuresOf $list $cases/pockets_matched.ext
} -result {{pocket9: label pocket9_ring and pocket9_well missing in the extraction}}

test pockets-cap-1 {node lines that carry capacitance in floating point} -body {
    set text "tech sky130A\nnode \"V1\" 0 3.89181e+06 400 12300 m2 0 0\nnode \"pocket2_ring\" 0 697.5 10 20 li 0 0\nequiv \"V1\" \"pocket2_ring\""
    pockets::names [pockets::nets [makeFile $text capacitance.ext]] V1
} -result {V1 pocket2_ring}

# --------------------------------------------------------------------------
# inputs that must fail
# --------------------------------------------------------------------------

test pockets-fail-1 {a garbled node line} -body {
    pockets::nets $cases/pockets_garbled.ext
} -returnCodes error -match glob -result {*unparsed node line*}

test pockets-fail-2 {a missing extraction} -body {
    pockets::nets $cases/absent.ext
} -returnCodes error -match glob -result {*cannot read*}

test pockets-fail-3 {a file that is no extraction} -body {
    pockets::nets [makeFile "node \"VDD\" 0 0 1 1 m2" notech.ext]
} -returnCodes error -match glob -result {*no extraction*}

test pockets-fail-4 {a list row with a missing column} -body {
    pockets::table [makeFile "pocket1 VDD VDD" short.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test pockets-fail-5 {a list with no pocket} -body {
    pockets::table [makeFile "# pocket p-well ring substrate" empty.txt]
} -returnCodes error -match glob -result {*lists no pocket*}

test pockets-main-1 {the command fails and prints the pocket} -body {
    catch {exec tclsh $script $cases/pockets_list.txt $cases/pockets_mismatch.ext} output
    string match "*FAIL pocket2: ring and p-well on different nets*" $output
} -result 1

test pockets-main-2 {the command fails on a missing extraction} -body {
    list [catch {exec tclsh $script $cases/pockets_list.txt $cases/absent.ext} output] \
        [string match "*cannot read*" $output]
} -result {1 1}

cleanupTests
