# ==========================================================================
# deck.test   deck templates filled in and run
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts deck.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck_test_[pid]]
file mkdir $scratch

proc writeText {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# --------------------------------------------------------------------------
# fill
# --------------------------------------------------------------------------

test fill-1 {every field is filled, under the template's own name} -body {
    set template [writeText plain.sp "V1 a 0 @LEVEL@\nR1 a 0 @LOAD@\n"]
    set path [deck::fill bench $template [file join $::scratch] [dict create LOAD 2k LEVEL 1.5]]
    list [file tail $path] [readText $path]
} -result [list plain.sp "V1 a 0 1.5\nR1 a 0 2k\n"]

test fill-2 {a name given replaces the template's} -body {
    set template [writeText named.sp "* @A@\n"]
    file tail [deck::fill bench $template $::scratch [dict create A x] other.sp]
} -result other.sp

test fill-3 {a field left unfilled fails, named by who called} -body {
    set template [writeText open.sp ".include @HEADER@\n.include @NETLIST@\n"]
    deck::fill bench $template $::scratch [dict create HEADER h.spice] filled.sp
} -returnCodes error -result "bench: [file join $scratch open.sp] leaves @NETLIST@ unfilled"

test fill-4 {a missing template fails} -body {
    deck::fill bench [file join $::scratch none.sp] $::scratch {}
} -returnCodes error -match glob -result {bench: cannot read *none.sp}

# --------------------------------------------------------------------------
# simulate
# --------------------------------------------------------------------------

test simulate-1 {a deck that runs gives its log} -body {
    set deck [writeText good.sp "good\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"]
    regexp {v\(a\) = 1\.0+e\+00} [deck::simulate bench $deck]
} -result 1

test simulate-2 {a failed measure fails the run} -body {
    set deck [writeText measure.sp "measure\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n\nmeas tran late when v(a)=5 rise=1\n.endc\n.end\n"]
    deck::simulate bench $deck
} -returnCodes error -match glob -result {bench: measure.sp: *see *measure.log)}

test simulate-3 {a vector that the run does not hold fails it} -body {
    set deck [writeText vector.sp "vector\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet x = v(b)\n.endc\n.end\n"]
    deck::simulate bench $deck
} -returnCodes error -match glob -result {bench: vector.sp: *}

test simulate-4 {a deck that cannot be read fails} -body {
    deck::simulate bench [file join $::scratch absent.sp]
} -returnCodes error -match glob -result {bench: *absent.sp*}

file delete -force $scratch
cleanupTests
