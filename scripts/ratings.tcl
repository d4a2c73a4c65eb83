# ==========================================================================
# ratings.tcl   voltage ratings table from the reg9 runs
# ==========================================================================

source [file join [file dirname [info script]] stress.tcl]
source [file join [file dirname [info script]] regulation.tcl]
source [file join [file dirname [info script]] datasheet_table.tcl]

namespace eval ratings {}

# Rows of the table: device, rating, the rating in volts and the pair
# labels of each kind that the row gathers. A diode_5v5's reverse rating
# has no row, as reg9 holds no such diode.
set ratings::rows {
    {cap_mim_m3_1}            {5.0 V across the plates}       5.0
        {cap_mim plates}
    {g5v0d10v5 NMOS and PMOS} {5.5 V gate to source}          5.5
        {nfet_g5v0d10v5 gs pfet_g5v0d10v5 gs}
    {g5v0d10v5 NMOS and PMOS} {5.5 V gate to body}            5.5
        {nfet_g5v0d10v5 gb pfet_g5v0d10v5 gb}
    {g5v0d10v5 NMOS and PMOS} {5.5 V body to source, reverse} 5.5
        {nfet_g5v0d10v5 bs pfet_g5v0d10v5 sb}
    {g5v0d10v5 NMOS and PMOS} {10.5 V gate to drain}          10.5
        {nfet_g5v0d10v5 gd pfet_g5v0d10v5 gd}
    {g5v0d10v5 NMOS and PMOS} {10.5 V drain to source}        10.5
        {nfet_g5v0d10v5 ds pfet_g5v0d10v5 ds}
    {g5v0d10v5 NMOS and PMOS} {10.5 V body to drain, reverse} 10.5
        {nfet_g5v0d10v5 bd pfet_g5v0d10v5 db}
    {res_xhigh_po}            {5.0 V across one segment}      5.0
        {res_xhigh body}
    {n-well and deep n-well to substrate} {11 V reverse}      11.0
        {pfet_01v8 well_reverse pfet_g5v0d10v5 well_reverse diode_11v junction_reverse}
    {well junctions}          {0.3 V forward}                 0.3
        {pfet_01v8 well_forward pfet_g5v0d10v5 well_forward diode_11v junction_forward
         diode_5v5 junction_forward}
    {nfet_01v8, pfet_01v8}    {1.98 V on every pair}          1.98
        {nfet_01v8 {gs gd ds gb bs bd} pfet_01v8 {gs gd ds gb sb db}}
}

# --------------------------------------------------------------------------
# rows
# --------------------------------------------------------------------------

# Row index of each "KIND LABEL". Every label must be one that stress.tcl
# writes for the kind, with the row's rating.
proc ratings::index {rows} {
    set index [dict create]
    set number 0
    foreach {device rating volts pairs} $rows {
        dict for {kind labels} $pairs {
            if {![dict exists $stress::ratings $kind]} {
                error "ratings: row '$rating' names the kind $kind, which stress.tcl does not rate"
            }
            set limits [dict create]
            foreach rule [dict get $stress::ratings $kind] {
                lassign $rule pair - - mode limit
                foreach term [stress::terms $pair $mode $limit a b] {
                    dict set limits [lindex $term 0] [lindex $term 2]
                }
            }
            foreach label $labels {
                if {![dict exists $limits $label] || [dict get $limits $label] != $volts} {
                    error "ratings: row '$rating' takes $kind $label, which stress.tcl does not rate at $volts V"
                }
                dict set index "$kind $label" $number
            }
        }
        incr number
    }
    return $index
}

# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

# Least margin of each row over the corners' stress.txt files, as a list of
# {margin device label corner} in row order. kinds maps each device path
# of the deck to its kind.
proc ratings::worst {rows kinds runs corners} {
    set index [ratings::index $rows]
    set worst [dict create]
    foreach corner $corners {
        set folder [file join $runs $corner]
        if {![file isdirectory $folder]} {
            error "ratings: no run folder $folder"
        }
        set path [file join $folder stress.txt]
        foreach entry [regulation::stressPairs $path] {
            lassign $entry class device label margin
            if {![dict exists $kinds $device]} {
                error "ratings: $path names $device, which the deck does not hold"
            }
            set key "[dict get $kinds $device] $label"
            if {![dict exists $index $key]} {
                error "ratings: $path gives $device $label, a $key, which no row takes"
            }
            set number [dict get $index $key]
            if {![dict exists $worst $number] || $margin < [lindex [dict get $worst $number] 0]} {
                dict set worst $number [list $margin $device $label $corner]
            }
        }
    }

    set result {}
    set number 0
    foreach {name rating - -} $rows {
        if {![dict exists $worst $number]} {
            error "ratings: no device of the runs has the rating '$name, $rating'"
        }
        lappend result [dict get $worst $number]
        incr number
    }
    return $result
}

# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------

proc ratings::table {rows worst} {
    set lines [list ".. typed out by make datasheet-ratings (scripts/ratings.tcl)" ""]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 22 24 16 38" ""
    lappend lines "   * - Device" "     - Rating" "     - Highest seen" "     - Where (corner)"
    foreach {device rating volts -} $rows entry $worst {
        lassign $entry margin path label corner
        lappend lines "   * - $device" "     - $rating"
        lappend lines [format "     - %.2f V" [expr {$volts - $margin}]]
        lappend lines "     - $path $label ($corner)"
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc ratings::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: ratings.tcl DOCUMENT RUNS_FOLDER DECK INSTANCE ?CELL_FILE ...? ?CELL.pockets ...?"
    }
    set files [lassign $argv document runs deck instance]
    set pocketLists [lsearch -all -inline -glob $files *.pockets]
    set cells [lsearch -all -inline -not -glob $files *.pockets]

    # The deck's node saves come from make stress and hold no device, so
    # they are left out and need not exist.
    set skip [list build/stress/[string tolower [file rootname [file tail $deck]]]_save.inc]
    set kinds [dict create]
    foreach device [stress::devices $deck $instance $skip $cells $pocketLists] {
        dict set kinds [lindex $device 0] [lindex $device 1]
    }

    datasheet::spliceFile $document [ratings::table $ratings::rows \
        [ratings::worst $ratings::rows $kinds $runs $datasheet::corners]] ratings
}

if {[info exists argv0] && [file tail $argv0] eq "ratings.tcl"} {
    if {[catch {ratings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
