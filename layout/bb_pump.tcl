# ==========================================================================
# bb_pump.tcl   pump core layout from the kit's device generators
# ==========================================================================

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bb_pump.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir $out

# Magic paints over a cell that is already on disk, so every old view goes.
foreach old [glob -nocomplain -directory $out *.mag *.ext *.gds] {
    file delete $old
}
cd $out

drc off
units microns
load bb_pump

# --------------------------------------------------------------------------
# floorplan, um
# --------------------------------------------------------------------------

set pitch       97.0
set firstColumn 22.0
set pocketEdge  2.2
set deviceGap   1.6
set diodeShift  0.83
set pmosLeft    22.6
set clampStep   5.33
set pmosBottom  1.0
set trackBase   21.0
set trackStep   2.0
set trackWidth  0.5
set busBase     62.0
set busStep     1.6
set busWidth    1.0
set mimRow1     70.0
set mimRow2     105.0
set mimRow3     137.5
set mimSlots    {0.0 35.0 70.0}
set auxSingle   15.62
set auxHalf     22.17
set auxThird    27.2
set capmGap     2.0

# Metal 4 over a capm extracts as plate to plate capacitance (the MIM has a
# plane of its own in Magic), so each top plate is contacted by one column
# of via 3 down its centre. The generator widens 1% to its 0.32 um minimum.
set strapCover  1
set strapEnd    2.2
set riserShift  1.0
set tieLanes    {52.0 55.0 58.0}

# Two legs of 67.335 um extract as one resistor of L = 136.175 um, against
# 136 um in the schematic, because the bend adds to the length.
set tieLength   67.335
set tieTaps     {33.4 69.1 68.0}
set tieLink     46.0
set guardSide   1.155
set guardTap    20.0
set phases      {CLK CLKB CLKE CLKEB}

proc column {k} {
    return [expr {$::firstColumn + ($k - 1) * $::pitch}]
}

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# --------------------------------------------------------------------------
# drawing helpers
# --------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact sizes and the metal pads around them, per step up the stack.
set stackSteps {
    li  {mcon 0.17 metal1 0.29}
    m1  {via1 0.26 metal2 0.44}
    m2  {via2 0.28 metal3 0.44}
    m3  {via3 0.32 metal4 0.5}
    m4  {via4 1.18 metal5 1.6}
}
set stackOrder {li m1 m2 m3 m4 m5}
set stackPads  {li 0.17 m1 0.44 m2 0.44 m3 0.5 m4 1.6 m5 1.6}
set stackLayer {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

proc stack {x y from to} {
    set first [lsearch $::stackOrder $from]
    set last  [lsearch $::stackOrder $to]
    for {set i $first} {$i < $last} {incr i} {
        set level [lindex $::stackOrder $i]
        set upper [lindex $::stackOrder [expr {$i + 1}]]
        lassign [dict get $::stackSteps $level] contact size
        if {$level ne "li"} {
            square [dict get $::stackLayer $level] $x $y [dict get $::stackPads $level]
        }
        square [dict get $::stackLayer $upper] $x $y [dict get $::stackPads $upper]
        square $contact $x $y $size
    }
}

# Each pin goes up to metal 3 where it sits and later drops onto its net's
# track in the channel.
set pins {}
proc pin {net x y from {row {}}} {
    stack $x $y $from m3
    if {$row eq ""} {
        set row [trackRow $net]
    }
    lappend ::pins [list $net $x $y $row]
}

# --------------------------------------------------------------------------
# devices
# --------------------------------------------------------------------------

# Offsets of the generated MOS cells (nf = 1), from the cell's centre:
# source and drain columns at +-(L/2 + 0.145), gate pads from W/2 + g0 to
# W/2 + g1 above the centre, guard ring on the abutment box.
set gatePad {nfet {0.16 0.39} pfet {0.205 0.435}}

proc mos {name type w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l
    lassign [instance list abutment $name] x1 y1 x2 y2
    lassign [dict get $::gatePad $type] g0 g1
    return [dict create type $type w $w l $l \
        xc [expr {($x1 + $x2) / 2.0}] yc [expr {($y1 + $y2) / 2.0}] \
        hw [expr {($x2 - $x1) / 2.0}] hh [expr {($y2 - $y1) / 2.0}] \
        sd [expr {$l / 2.0 + 0.145}] g0 $g0 g1 $g1]
}

proc terminal {device which} {
    dict with device {
        switch -- $which {
            source  {return [list [expr {$xc - $sd}] $yc]}
            drain   {return [list [expr {$xc + $sd}] $yc]}
            left    {return [list [expr {$xc - $hw}] $yc]}
            right   {return [list [expr {$xc + $hw}] $yc]}
            bottom  {return [list $xc [expr {$yc - $hh}]]}
            gate    {return [list [expr {$xc + $hw + 0.6}] [expr {$yc + $w / 2.0 + ($g0 + $g1) / 2.0}]]}
        }
    }
}

# Source and body joined on the ring's left side.
proc sourceBody {device net} {
    dict with device {
        rect metal1 [expr {$xc - $hw - 0.145}] [expr {$yc - 0.2}] [expr {$xc - $sd + 0.115}] [expr {$yc + 0.2}]
    }
    pin $net {*}[terminal $device left] li
}

proc drainPin {device net} {
    pin $net {*}[terminal $device drain] m1
}

proc sourcePin {device net} {
    pin $net {*}[terminal $device source] m1
}

# Gate from the top pad, out to the right of the guard ring.
proc gatePin {device net} {
    lassign [terminal $device gate] x y
    dict with device {
        rect metal1 [expr {$xc - $l / 2.0 + 0.02}] [expr {$yc + $w / 2.0 + $g0}] $x [expr {$yc + $w / 2.0 + $g1}]
    }
    pin $net $x $y m1
}

# Gate tied to the drain over the column's top end.
proc gateToDrain {device} {
    dict with device {
        set top [expr {$yc + $w / 2.0}]
        rect metal1 [expr {$xc - $l / 2.0 + 0.02}] [expr {$top + $g0}] [expr {$xc + $sd + 0.115}] [expr {$top + $g1}]
        rect metal1 [expr {$xc + $sd - 0.115}] [expr {$top - 0.1}] [expr {$xc + $sd + 0.115}] [expr {$top + $g1}]
    }
}

# Diode-connected device with its body on the drain (ring's right side).
proc diodeBody {device net} {
    gateToDrain $device
    dict with device {
        rect metal1 [expr {$xc + $sd - 0.115}] [expr {$yc - 0.2}] [expr {$xc + $hw + 0.145}] [expr {$yc + 0.2}]
    }
    pin $net {*}[terminal $device right] li
}

proc mim {name size x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size ccov $::strapCover
    set cap [dict create size $size x $x y $y \
        cx [expr {$x + 0.2 + $size / 2.0}] cy [expr {$y + 0.2 + $size / 2.0}] \
        top [expr {$y + 0.2 + $size}]]
    trimStrap $name $cap
    return $cap
}

# The generated strap runs the capm's full length, and its edges alone put
# 141 aF/um across the plates. Only its ends are kept, where the via 4
# below or the stack join above meets it. Every unit of one size shares
# the generated cell, so the cut is made in that cell.
proc trimStrap {name cap} {
    set cx [dict get $cap cx]
    set low [expr {[dict get $cap y] + 0.2 + $::strapEnd}]
    set high [expr {[dict get $cap top] - $::strapEnd}]
    select cell $name
    edit
    box values [um [expr {$cx - 0.5}]] [um $low] [um [expr {$cx + 0.5}]] [um $high]
    erase metal4
    select top cell
    edit
}

# --------------------------------------------------------------------------
# deep n-well pockets
# --------------------------------------------------------------------------

# The kit's procedure reads the box in internal units only. It paints the
# deep n-well in the box and its n-well ring from 0.55 um outside to
# 1.03 um inside, tapped along the edge.
proc pocket {name x1 y1 x2 y2 ringNet wellDevice} {
    units internal
    box [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    sky130::mvdeep_nwell_draw
    units microns
    set ringX [expr {$x1 - 0.03}]
    set ringY [expr {($y1 + $y2) / 2.0}]
    pin $ringNet $ringX $ringY li
    square locali $ringX $ringY 0.17
    label ${name}_ring c locali
    lassign [terminal $wellDevice left] wellX wellY
    square locali $wellX $wellY 0.17
    label ${name}_well c locali
}

# --------------------------------------------------------------------------
# nets
# --------------------------------------------------------------------------

# Pump node of each middle plate's tie.
set ties {
    VAM3 V2  VM4 V2  VAM4 V1  VM5 V3  VAM5 V2  VM6 V2  VAM6 V3  VM7 V3
    VAM7A V2  VAM7B V4  VBMA V2  VBMB V4
}

proc node {j} {
    return [expr {$j == 0 ? "VDD" : "V$j"}]
}

# One track per net in the channel. Pump nodes take four rows in turn,
# since V(j) reaches from stage j - 2 to stage j + 1.
proc trackRow {net} {
    switch -regexp -matchvar match -- $net {
        {^VDD$}         {return 0}
        {^V(\d)$}       {return [expr {[lindex $match 1] % 4}]}
        {^VBOOST$}      {return 0}
        {^VAUX(\d)$}    {return [expr {4 + [lindex $match 1] % 2}]}
        {^VG\d$}        {return 6}
        {^VC(\d|B)A$}   {return 7}
        {^VC(\d|B)B$}   {return 8}
        {^VPUMP$}       {return 9}
        {^VSS$}         {return 10}
    }
    error "bb_pump.tcl: no track for net $net"
}

# Ties reach pump nodes far from their own stage, so V1 to V4 each have a
# second track above the others, joined to the first in the node's column.
proc tieRow {net} {
    return [expr {10 + [string range $net 1 end]}]
}

proc rowY {row} {
    return [expr {$::trackBase + $row * $::trackStep}]
}

proc trackY {net} {
    return [rowY [trackRow $net]]
}

# --------------------------------------------------------------------------
# stage columns
# --------------------------------------------------------------------------

# Aux diode XMDm from V(m+1) to VAUXm, body on the pocket's own node.
proc auxDiode {m x y body} {
    set top [expr {$m == 7 ? "VBOOST" : [node [expr {$m + 1}]]}]
    set aux [mos XMD$m nfet 0.42 4 $x $y]
    sourcePin $aux VAUX$m
    gateToDrain $aux
    drainPin $aux $top
    pin $body {*}[terminal $aux bottom] li
    return $aux
}

# Column k holds pocket k on V(k-1) (XMCTSk, XMNk, XMD(k+1)), the n-wells
# of XMPk and the clamp, and stage k's MIM units. XMD3 is the exception and
# lies in pocket 3, so pocket 2 keeps its empty slot as pocket 7 does.
proc stageDevices {k} {
    set x [column $k]
    set in   [node [expr {$k - 1}]]
    set here [node $k]
    set next [expr {$k == 7 ? "VPUMP" : [node [expr {$k + 1}]]}]
    set bottom [expr {$::pocketEdge}]
    set pocketTop 9.4

    set cts [mos XMCTS$k nfet 3 0.5 [expr {$x + $::pocketEdge}] $bottom]
    set inv [mos XMN$k nfet 2 0.5 [expr {$x + $::pocketEdge + 2.13 + $::deviceGap}] $bottom]
    sourceBody $cts $in
    drainPin   $cts $here
    gatePin    $cts VG$k
    sourceBody $inv $in
    drainPin   $inv VG$k
    gatePin    $inv $here
    set diodeLeft [expr {$x + $::pocketEdge + 2 * (2.13 + $::deviceGap)}]
    if {$k < 7 && $k != 2} {
        set aux [auxDiode [expr {$k + 1}] $diodeLeft $bottom $in]
    }

    # XMD3 goes above XMD4, shifted left so that each of its drops passes
    # 0.83 um from those of XMN3 and XMD4. The pocket grows to clear it.
    if {$k == 3} {
        set upper [auxDiode 3 [expr {$diodeLeft - $::diodeShift}] \
            [expr {[dict get $aux yc] + [dict get $aux hh] + $::deviceGap}] $in]
        set pocketTop [expr {[dict get $upper yc] + [dict get $upper hh] + $::pocketEdge}]
    }
    pocket pocket$k $x 0 [expr {$x + 17.5}] $pocketTop $in $cts

    set pmos [mos XMP$k pfet 16 0.5 [expr {$x + $::pmosLeft}] $::pmosBottom]
    sourceBody $pmos VAUX$k
    drainPin   $pmos VG$k
    gatePin    $pmos $here
    clamp $k $x VAUX$k VC${k}A VC${k}B $next
}

# Three diode-connected PMOS from the aux node up to the next pump node,
# each in its own n-well on its lower terminal.
proc clamp {k x from a b to} {
    set nets [list $from $a $b $to]
    foreach letter {A B C} i {0 1 2} {
        set left [expr {$x + $::pmosLeft + 2.13 + 3.2 + $i * $::clampStep}]
        set device [mos XMC$k$letter pfet 1 0.5 $left $::pmosBottom]
        sourcePin $device [lindex $nets $i]
        diodeBody $device [lindex $nets [expr {$i + 1}]]
    }
}

# --------------------------------------------------------------------------
# MIM units
# --------------------------------------------------------------------------

# Bottom plate onto its phase: a metal 3 stub down across all four buses,
# with vias onto its own, so that every phase sees the same crossings.
proc phaseStub {cap phase} {
    set x1 [expr {[dict get $cap x] + 2.0}]
    set x2 [expr {$x1 + 4.0}]
    set y1 [expr {$::busBase - $::busWidth / 2.0}]
    rect metal3 $x1 $y1 $x2 [expr {[dict get $cap y] + 1.0}]
    set row [lsearch $::phases $phase]
    set yb [expr {$::busBase + $row * $::busStep}]
    rect via2 [expr {$x1 + 0.2}] [expr {$yb - 0.3}] [expr {$x2 - 0.2}] [expr {$yb + 0.3}]
}

# Lower unit's top plate onto the upper unit's bottom plate: the upper
# plate reaches down to 2 um above the lower capm, where the lower unit's
# strap runs on in metal 4 and meets it through a column of via 3.
proc stackJoin {lower upper plate {reach {}}} {
    set strip [expr {[dict get $lower top] + $::capmGap}]
    set x1 [expr {[dict get $upper x] + 2.0}]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
    }
    set x2 [expr {[dict get $upper x] + [dict get $upper size] - 2.0}]
    rect metal3 $x1 $strip $x2 [expr {[dict get $upper y] + 1.0}]
    set cx [dict get $lower cx]
    rect metal4 [expr {$cx - 0.25}] [expr {[dict get $lower top] - 1.0}] [expr {$cx + 0.25}] [expr {$strip + 1.2}]
    rect metal4 [expr {$cx - 1.5}] [expr {$strip + 0.2}] [expr {$cx + 1.5}] [expr {$strip + 1.2}]
    foreach dx {-1.0 0.0 1.0} {
        square via3 [expr {$cx + $dx}] [expr {$strip + 0.7}] 0.32
    }
    box [um [expr {$cx + 3.0}]] [um [expr {$strip + 0.2}]] [um [expr {$cx + 3.4}]] [um [expr {$strip + 0.6}]]
    label $plate c metal3
    return $strip
}

# --------------------------------------------------------------------------
# middle-plate ties
# --------------------------------------------------------------------------

# A tie is the kit's snaked resistor (two legs, both ends at one side),
# turned to lie along its lane with the ends on the right, at the column's
# tap for the lane. The upper end climbs in metal 4 between the MIM units
# to the middle plate's strip, the lower end drops in metal 3 to the node's
# tie track.
proc tie {name lane column plateStrip node} {
    set tapX [expr {$column + [lindex $::tieTaps $lane]}]
    set laneY [lindex $::tieLanes $lane]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name w 0.35 l $::tieLength nx 2 snake 1 viagl 100 viagr 100
    select cell $name
    rotate 270
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [expr {$tapX - ($x2 - 1.645)}]
    set dy [expr {$laneY - ($y1 + $y2) / 2.0}]
    select cell $name
    move e [um $dx]
    move n [um $dy]
    lassign [instance list abutment $name] x1 y1 x2 y2
    if {abs($x2 - 1.645 - $tapX) > 0.003 || abs(($y1 + $y2) / 2.0 - $laneY) > 0.003} {
        error "bb_pump.tcl: tie $name is not at its tap ($x1 $y1 $x2 $y2)"
    }
    set upper [expr {$laneY + 0.415}]
    set lower [expr {$laneY - 0.415}]
    stack $tapX $upper li m3
    square via3 $tapX $upper 0.32
    square metal4 $tapX $upper 0.5
    rect metal4 [expr {$tapX - 0.25}] $upper [expr {$tapX + 0.25}] [expr {$plateStrip + 1.4}]
    square via3 $tapX [expr {$plateStrip + 0.8}] 0.32
    pin $node $tapX $lower li [tieRow $node]

    # guard ring onto VSS from its lower side, through the VSS track
    pin VSS [expr {$tapX - $::guardTap}] [expr {$laneY - $::guardSide}] m1
}

# Top plates onto a net: metal 5 up from the net's track beside each unit's
# centre line (the aux diode's drop sits on it in slot A) to a via 4 on the
# strap's lower end, at the capm's edge. The metal 5 then crosses no plate
# of its own unit.
proc topPlates {net caps} {
    set y [trackY $net]
    foreach cap $caps {
        set cx [dict get $cap cx]
        set riser [expr {$cx + $::riserShift}]
        set pad [expr {[dict get $cap y] + 0.6}]
        stack $riser $y m2 m5
        lappend ::pins [list $net $riser $y [trackRow $net]]
        rect metal5 [expr {$riser - 0.8}] $y [expr {$riser + 0.8}] [expr {$pad + 0.8}]
        rect metal5 [expr {$cx - 0.8}] [expr {$pad - 0.8}] [expr {$riser + 0.8}] [expr {$pad + 0.8}]
        square metal4 $cx $pad 1.6
        square via4 $cx $pad 1.18
    }
}

proc stageCaps {k} {
    set x [column $k]
    lassign $::mimSlots slotA slotB slotC
    if {$k % 2} {
        lassign {CLK CLKEB} pumpPhase auxPhase
    } else {
        lassign {CLKB CLKE} pumpPhase auxPhase
    }

    if {$k <= 3} {
        set cu [mim XCU$k 30 [expr {$x + $slotA}] $::mimRow1]
        phaseStub $cu $pumpPhase
        set caps [list $cu]
        if {$k <= 2} {
            set extra [mim XCU${k}X $::auxHalf [expr {$x + $slotB}] $::mimRow1]
            phaseStub $extra $pumpPhase
            lappend caps $extra
        }
        topPlates V$k $caps
    } else {
        set a1 [mim XCU${k}A1 30 [expr {$x + $slotA}] $::mimRow1]
        set a2 [mim XCU${k}A2 30 [expr {$x + $slotB}] $::mimRow1]
        set b1 [mim XCU${k}B1 30 [expr {$x + $slotA}] $::mimRow2]
        set b2 [mim XCU${k}B2 30 [expr {$x + $slotB}] $::mimRow2]
        phaseStub $a1 $pumpPhase
        phaseStub $a2 $pumpPhase
        set strip [stackJoin $a1 $b1 VM$k]
        stackJoin $a2 $b2 VM$k
        rect metal3 [expr {$x + $slotA + 2.0}] $strip [expr {$x + $slotB + 28.0}] [expr {$::mimRow2 + 1.0}]
        topPlates V$k [list $b1 $b2]
        tie XRU$k 0 $x $strip [dict get $::ties VM$k]
    }

    if {$k <= 2} {
        set ca [mim XCA$k $::auxSingle [expr {$x + $slotC}] $::mimRow1]
        phaseStub $ca $auxPhase
        topPlates VAUX$k [list $ca]
    } elseif {$k <= 6} {
        set lower [mim XCA${k}A $::auxHalf [expr {$x + $slotC}] $::mimRow1]
        set upper [mim XCA${k}B $::auxHalf [expr {$x + $slotC}] $::mimRow2]
        phaseStub $lower $auxPhase
        set strip [stackJoin $lower $upper VAM$k [tapReach 1 $x]]
        topPlates VAUX$k [list $upper]
        tie XRT$k 1 $x $strip [dict get $::ties VAM$k]
    } else {
        tripleStack XCA$k $x $auxPhase VAUX$k XRT$k VAM$k
    }
}

proc tapReach {lane column} {
    return [expr {$column + [lindex $::tieTaps $lane] - 0.4}]
}

# Three 1.5 pF parts in the third slot, each middle plate tied.
proc tripleStack {name x phase top tieName plate} {
    set slot [expr {$x + [lindex $::mimSlots 2]}]
    set first  [mim ${name}A $::auxThird $slot $::mimRow1]
    set second [mim ${name}B $::auxThird $slot $::mimRow2]
    set third  [mim ${name}C $::auxThird $slot $::mimRow3]
    phaseStub $first $phase
    set strip [stackJoin $first $second ${plate}A [tapReach 1 $x]]
    tie ${tieName}A 1 $x $strip [dict get $::ties ${plate}A]
    set strip [stackJoin $second $third ${plate}B [tapReach 2 $x]]
    tie ${tieName}B 2 $x $strip [dict get $::ties ${plate}B]
    topPlates $top [list $third]
}

# --------------------------------------------------------------------------
# output column: pocket 8 on V7, boost clamp and boost stack
# --------------------------------------------------------------------------

proc outputColumn {} {
    set x [column 8]
    set out [mos XMOUT nfet 10 0.5 [expr {$x + $::pocketEdge}] $::pocketEdge]
    set boost [mos XMB nfet 2 0.5 [expr {$x + $::pocketEdge + 2.13 + $::deviceGap}] $::pocketEdge]
    sourcePin $out VPUMP
    diodeBody $out V7
    sourcePin $boost VBOOST
    diodeBody $boost V7
    pocket pocket8 $x 0 [expr {$x + 10.3}] 16.4 V7 $out
    clamp B $x VBOOST VCBA VCBB VPUMP

    tripleStack XCB $x CLKB VBOOST XRB VBM
}

# --------------------------------------------------------------------------
# layout
# --------------------------------------------------------------------------

# stage 1's aux diode, body on the substrate
set left [expr {$firstColumn - 16.0}]
set diode1 [mos XMD1 nfet 0.42 8 $left $pocketEdge]
sourcePin $diode1 VAUX1
gateToDrain $diode1
drainPin $diode1 V2
pin VSS {*}[terminal $diode1 bottom] li

for {set k 1} {$k <= 7} {incr k} {
    stageDevices $k
    stageCaps $k
}
outputColumn

# --------------------------------------------------------------------------
# channel
# --------------------------------------------------------------------------

set layoutLeft  2.0
set ringGap     1.5
set pocketClear 6.4
set columnTap   70.0
set columnTapTop 19.0
# The boost stack in column 8 is the rightmost shape.
set layoutRight [expr {[column 8] + [lindex $mimSlots 2] + $auxThird + 5.0}]

# Each tie track joins its node's own track in the node's column.
foreach net {V1 V2 V3 V4} {
    set x [expr {[column [string range $net 1 end]] + $tieLink}]
    stack $x [trackY $net] m2 m3
    lappend pins [list $net $x [trackY $net] [tieRow $net]]
    lappend pins [list $net $x [trackY $net] [trackRow $net]]
}

# Drops whose metal 3 would touch are an error in the floorplan.
proc span {entry} {
    lassign $entry net x y row
    set ty [rowY $row]
    return [list [expr {min($y, $ty) - 0.5}] [expr {max($y, $ty) + 0.5}]]
}
set sorted [lsort -real -index 1 $pins]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] netA xA
    lassign [span [lindex $sorted $i]] lowA highA
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] netB xB
        if {$xB - $xA >= 0.75} {
            break
        }
        lassign [span [lindex $sorted $j]] lowB highB
        if {$netA ne $netB && $lowA < $highB && $lowB < $highA} {
            error "bb_pump.tcl: drops of $netA and $netB are [expr {$xB - $xA}] um apart at x = $xA"
        }
    }
}

set extent [dict create]
foreach entry $pins {
    lassign $entry net x y row
    set ty [rowY $row]
    if {$y != $ty} {
        rect metal3 [expr {$x - 0.22}] [expr {min($y, $ty)}] [expr {$x + 0.22}] [expr {max($y, $ty)}]
        square via2 $x $ty 0.28
        square metal3 $x $ty 0.44
    }
    set key [list $net $row]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] low high
        dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

# port ends of the supply tracks
foreach net {VDD VSS} {
    set key [list $net [trackRow $net]]
    dict set extent $key [list $layoutLeft [lindex [dict get $extent $key] 1]]
}
set key [list VPUMP [trackRow VPUMP]]
dict set extent $key [list [lindex [dict get $extent $key] 0] $layoutRight]

# Tracks that share a row must not overlap.
set taken [dict create]
dict for {key span} $extent {
    lassign $key net row
    lassign $span low high
    if {[dict exists $taken $row]} {
        foreach {other otherSpan} [dict get $taken $row] {
            lassign $otherSpan otherLow otherHigh
            if {$low < $otherHigh + 1.0 && $otherLow < $high + 1.0} {
                error "bb_pump.tcl: tracks of $net and $other overlap in row $row"
            }
        }
    }
    dict lappend taken $row $net $span
    set y [rowY $row]
    set half [expr {$trackWidth / 2.0}]
    rect metal2 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
    if {$net ni {VDD VSS VPUMP} && $row == [trackRow $net]} {
        box [um $low] [um [expr {$y - $half}]] [um [expr {$low + 0.4}]] [um [expr {$y + $half}]]
        label $net c metal2
    }
}

# --------------------------------------------------------------------------
# phase buses and ports
# --------------------------------------------------------------------------

set index 0
foreach phase $phases {
    set y [expr {$busBase + $index * $busStep}]
    rect metal2 $layoutLeft [expr {$y - $busWidth / 2.0}] $layoutRight [expr {$y + $busWidth / 2.0}]
    box [um $layoutLeft] [um [expr {$y - $busWidth / 2.0}]] [um [expr {$layoutLeft + 1.0}]] [um [expr {$y + $busWidth / 2.0}]]
    label $phase c metal2
    port make [incr index]
}

foreach {net x} [list VPUMP [expr {$layoutRight - 1.0}] VDD $layoutLeft VSS $layoutLeft] {
    set y [trackY $net]
    box [um $x] [um [expr {$y - $trackWidth / 2.0}]] [um [expr {$x + 1.0}]] [um [expr {$y + $trackWidth / 2.0}]]
    label $net c metal2
    port make [incr index]
}

# --------------------------------------------------------------------------
# substrate ring and taps
# --------------------------------------------------------------------------

# A p+ ring strapped to VSS in metal 1 closes around everything drawn. The
# pockets sit 6.4 um above its outer edge, so the deep n-well spacings
# (6.3 um to another deep n-well, 4.5 um to an n-well) hold inside the
# cell whatever is placed beside it. Metal 2 ports and buses cross it.
select top cell
lassign [select bbox] drawnLeft drawnBottom drawnRight drawnTop
set ringWidth   0.8
set ringLeft    [expr {$drawnLeft - $ringGap - $ringWidth}]
set ringRight   [expr {$drawnRight + $ringGap + $ringWidth}]
set ringBottom  [expr {-$pocketClear}]
set ringTop     [expr {$drawnTop + $ringGap + $ringWidth}]
if {$ringBottom > $drawnBottom - $ringGap - $ringWidth} {
    error "bb_pump.tcl: ring at $ringBottom runs into shapes down to $drawnBottom"
}

# Tap, contact, local interconnect and metal 1 of one straight piece,
# centred on its line.
proc tapBar {x1 y1 x2 y2} {
    set layers {mvpsubdiff 0.4 mvpsc 0.17 locali 0.25 mcon 0.085 metal1 0.3}
    set vertical [expr {($x2 - $x1) < ($y2 - $y1)}]
    foreach {layer half} $layers {
        if {$vertical} {
            set xc [expr {($x1 + $x2) / 2.0}]
            rect $layer [expr {$xc - $half}] [expr {$y1 + 0.4 - $half}] [expr {$xc + $half}] [expr {$y2 - 0.4 + $half}]
        } else {
            set yc [expr {($y1 + $y2) / 2.0}]
            rect $layer [expr {$x1 + 0.4 - $half}] [expr {$yc - $half}] [expr {$x2 - 0.4 + $half}] [expr {$yc + $half}]
        }
    }
}

puts "bb_pump: substrate ring [um $ringLeft] [um $ringBottom] [um $ringRight] [um $ringTop]"
tapBar $ringLeft $ringBottom $ringRight [expr {$ringBottom + $ringWidth}]
tapBar $ringLeft [expr {$ringTop - $ringWidth}] $ringRight $ringTop
tapBar $ringLeft $ringBottom [expr {$ringLeft + $ringWidth}] $ringTop
tapBar [expr {$ringRight - $ringWidth}] $ringBottom $ringRight $ringTop

# Taps between the columns, from the ring up to below the channel, in the
# gap between the clamp wells and the next pocket. Their metal 1 stays
# under the device rows, away from the pump-node tracks.
for {set k 1} {$k <= 8} {incr k} {
    set x [expr {[column $k] + $columnTap}]
    tapBar [expr {$x - $ringWidth / 2.0}] $ringBottom [expr {$x + $ringWidth / 2.0}] $columnTapTop
}

# VSS track out to the ring's left side
set y [trackY VSS]
set x [expr {$ringLeft + $ringWidth / 2.0}]
rect metal2 [expr {$x - 0.3}] [expr {$y - $trackWidth / 2.0}] [expr {$layoutLeft + 0.5}] [expr {$y + $trackWidth / 2.0}]
stack $x $y m1 m2

# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

select top cell
writeall force
gds write bb_pump.gds

# Flat extraction for the pocket check, which reads the ring and p-well
# labels of each pocket from it.
flatten bb_pump_flat
load bb_pump_flat
# Capacitance came out about 270 times too large after `extract no all`
# with capacitance and coupling turned back on, so only resistance is off.
extract no resistance
extract all

# The same extraction as a netlist with every coupling capacitance, for the
# strap check across each MIM.
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o bb_pump_flat.spice
puts "bb_pump: [llength $pins] pins, written to $out"
quit -noprompt
