# ==========================================================================
# ratings.test   voltage ratings table from reg9 runs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ratings.tcl]

set cases [file join [file dirname [info script]] cases]

# test deck with one device of each kind and its pocket
set pocketLists [list $cases/outer.pockets]
set devices [stress::devices $cases/stress_deck.sp xdut {} {} $pocketLists]
set kinds [dict create]
foreach device $devices {
    dict set kinds [lindex $device 0] [lindex $device 1]
}

# the heads of the stress lines that the deck's control lines write
set heads {}
foreach line [stress::control [stress::pairs $devices 0] stress.txt] {
    if {[regexp {^echo "(stress \S+ \S+ \S+) \$&stress_\d+"} $line -> head]} {
        lappend heads $head
    }
}

# A corner's stress.txt with every pair at 2 V of margin but those given
# ("DEVICE LABEL" to margin).
proc corner {runs corner margins} {
    global heads
    file mkdir $runs/$corner
    set lines [list "pairs [llength $heads]"]
    foreach head $heads {
        set margin 2.0
        set key [join [lrange $head 2 3]]
        if {[dict exists $margins $key]} {
            set margin [dict get $margins $key]
        }
        lappend lines "$head $margin"
    }
    writeText $runs/$corner/stress.txt [join $lines \n]
}

proc writeText {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc rowOf {rows worst rating} {
    foreach {device name volts -} $rows entry $worst {
        if {$name eq $rating} {
            return $entry
        }
    }
    error "no row $rating"
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test ratings-table-1 {every row's highest voltage, where and corner} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {
        {xdut.x1.xc1 plates} 0.29  {xdut.xmn1 gb} 0.75  {xdut.xmn1 gd} 1.25
        {xdut.xr1 body} 0.5  {xdut.x1.xd1 junction_forward} 0.12
    }
    corner $runs ss_cold {
        {xdut.xmn1 gs} 1.0  {xdut.xmn1 bs} 1.5  {xdut.xmn1 ds} 0.5  {xdut.xmn1 bd} 1.1
        {xdut.pocketa junction_reverse} 0.4  {xdut.xmp1 sb} -0.05
    }
} -body {
    ratings::table $ratings::rows [ratings::worst $ratings::rows $kinds $runs {tt ss_cold}]
} -cleanup {
    removeDirectory ratings_runs
} -result {.. typed out by make datasheet-ratings (scripts/ratings.tcl)

.. list-table::
   :header-rows: 1
   :widths: 22 24 16 38

   * - Device
     - Rating
     - Highest seen
     - Where (corner)
   * - cap_mim_m3_1
     - 5.0 V across the plates
     - 4.71 V
     - xdut.x1.xc1 plates (tt)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V gate to source
     - 4.50 V
     - xdut.xmn1 gs (ss_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V gate to body
     - 4.75 V
     - xdut.xmn1 gb (tt)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V body to source, reverse
     - 4.00 V
     - xdut.xmn1 bs (ss_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V gate to drain
     - 9.25 V
     - xdut.xmn1 gd (tt)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V drain to source
     - 10.00 V
     - xdut.xmn1 ds (ss_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V body to drain, reverse
     - 9.40 V
     - xdut.xmn1 bd (ss_cold)
   * - res_xhigh_po
     - 5.0 V across one segment
     - 4.50 V
     - xdut.xr1 body (tt)
   * - n-well and deep n-well to substrate
     - 11 V reverse
     - 10.60 V
     - xdut.pocketa junction_reverse (ss_cold)
   * - well junctions
     - 0.3 V forward
     - 0.18 V
     - xdut.x1.xd1 junction_forward (tt)
   * - nfet_01v8, pfet_01v8
     - 1.98 V on every pair
     - 2.03 V
     - xdut.xmp1 sb (ss_cold)}

test ratings-worst-1 {least of two devices over two corners, first device and corner} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt      {{xdut.xmp1 well_reverse} 0.5 {xdut.x1.xd1 junction_reverse} 0.9}
    corner $runs ss_cold {{xdut.xmp1 well_reverse} 0.7 {xdut.x1.xd1 junction_reverse} 0.8}
} -body {
    rowOf $ratings::rows [ratings::worst $ratings::rows $kinds $runs {tt ss_cold}] {11 V reverse}
} -cleanup {
    removeDirectory ratings_runs
} -result {0.5 xdut.xmp1 well_reverse tt}

test ratings-worst-2 {the same, least on the second device and corner} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt      {{xdut.xmp1 well_reverse} 0.8 {xdut.x1.xd1 junction_reverse} 0.7}
    corner $runs ss_cold {{xdut.xmp1 well_reverse} 0.9 {xdut.x1.xd1 junction_reverse} 0.5}
} -body {
    rowOf $ratings::rows [ratings::worst $ratings::rows $kinds $runs {tt ss_cold}] {11 V reverse}
} -cleanup {
    removeDirectory ratings_runs
} -result {0.5 xdut.x1.xd1 junction_reverse ss_cold}

test ratings-forward-1 {a forward margin counts against 0.3 V, not the well's 11 V} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {{xdut.xmp1 well_forward} 0.05 {xdut.xmp1 well_reverse} 0.05}
} -body {
    set table [ratings::table $ratings::rows [ratings::worst $ratings::rows $kinds $runs {tt}]]
    regexp -all -inline {0.3 V forward\n[^\n]*\n[^\n]*|11 V reverse\n[^\n]*\n[^\n]*} $table
} -cleanup {
    removeDirectory ratings_runs
} -result {{11 V reverse
     - 10.95 V
     - xdut.xmp1 well_reverse (tt)} {0.3 V forward
     - 0.25 V
     - xdut.xmp1 well_forward (tt)}}

test ratings-main-1 {the table lands between its markers, the text around it kept} -setup {
    set runs [makeDirectory ratings_runs]
    foreach name $datasheet::corners {
        corner $runs $name {{xdut.x1.xc1 plates} 0.29}
    }
    set document [makeFile "Intro.\n\n.. ratings table begin\n\nold\n\n.. ratings table end\n\nTail." ratings.rst]
} -body {
    ratings::main [list $document $runs $cases/stress_deck.sp xdut $cases/outer.pockets]
    set channel [open $document r]
    set text [read $channel]
    close $channel
    list [string match "Intro.\n\n.. ratings table begin\n\n.. typed out by make datasheet-ratings*" $text] \
        [regexp {\n   \* - cap_mim_m3_1\n[^\n]*\n     - 4.71 V\n} $text] [string first old $text] \
        [string match "*)\n\n.. ratings table end\n\nTail.\n" $text]
} -cleanup {
    removeDirectory ratings_runs
    removeFile ratings.rst
} -result {1 1 -1 1}

# --------------------------------------------------------------------------
# runs and rows that must fail
# --------------------------------------------------------------------------

test ratings-fail-1 {a corner with no stress.txt} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {}
    file mkdir $runs/ss_cold
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt ss_cold}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*cannot read*ss_cold*stress.txt}

test ratings-fail-2 {a missing corner folder} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {}
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt ff_hot}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*no run folder*ff_hot}

test ratings-fail-3 {a stress line without its margin} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {{xdut.xmn1 gs} {}}
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*unparsed stress line*xdut.xmn1 gs*}

test ratings-fail-4 {a margin of nan} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {{xdut.xmn1 gs} nan}
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*unparsed stress line*xdut.xmn1 gs nan*}

test ratings-fail-5 {a pair count that does not match} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {}
    set channel [open $runs/tt/stress.txt r]
    set text [read $channel]
    close $channel
    writeText $runs/tt/stress.txt [string map [list "pairs [llength $heads]" "pairs 19"] $text]
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*holds 20 stress pairs, expected '19'}

test ratings-fail-6 {a device the deck does not hold} -setup {
    set runs [makeDirectory ratings_runs]
    corner $runs tt {}
} -body {
    ratings::worst $ratings::rows [dict remove $kinds xdut.xr1] $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*names xdut.xr1, which the deck does not hold}

test ratings-fail-7 {a rating row that no device has} -setup {
    set runs [makeDirectory ratings_runs]
    file mkdir $runs/tt
    set lines {}
    foreach head $heads {
        if {[lindex $head 2] ne "xdut.x1.xc1"} {
            lappend lines "$head 2.0"
        }
    }
    writeText $runs/tt/stress.txt "pairs [llength $lines]\n[join $lines \n]"
} -body {
    ratings::worst $ratings::rows $kinds $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*no device of the runs has the rating 'cap_mim_m3_1, 5.0 V across the plates'}

test ratings-fail-8 {a pair that no row takes} -setup {
    set runs [makeDirectory ratings_runs]
    file mkdir $runs/tt
    writeText $runs/tt/stress.txt "pairs 1\nstress hv xdut.xd5 junction_reverse 1.0"
} -body {
    ratings::worst $ratings::rows {xdut.xd5 diode_5v5} $runs {tt}
} -cleanup {
    removeDirectory ratings_runs
} -returnCodes error -match glob -result {*a diode_5v5 junction_reverse, which no row takes}

test ratings-fail-9 {a row whose rating stress.tcl does not give} -body {
    ratings::index {{g5v0d10v5 NMOS} {5.5 V gate to drain} 5.5 {nfet_g5v0d10v5 gd}}
} -returnCodes error -match glob -result {*takes nfet_g5v0d10v5 gd, which stress.tcl does not rate at 5.5 V}

cleanupTests
