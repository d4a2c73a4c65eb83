# ==========================================================================
# flow.test   ORFS reports read by flow/run.tcl
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow run.tcl]

# --------------------------------------------------------------------------
# synthetic reports
# --------------------------------------------------------------------------

# One path of report_checks, cut to the lines that the reader uses
proc path {group corner slack} {
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return [join [list \
        "Startpoint: release_q\[1\]\$_DFF_PN0_" \
        "Path Group: $group" \
        "Corner: $corner" \
        "" \
        [format "%38.2f   data arrival time" 0.52] \
        [format "%38.2f   slack (%s)" $slack $verdict] \
        "" ""] \n]
}

proc section {title body} {
    return "\n[string repeat = 74]\nfinish $title\n[string repeat - 74]\n$body\n"
}

# Writes a set of reports into a fresh folder. Options override the
# defaults: setup and hold slack as metrics, the paths printed in each
# report_checks section, and every count.
proc reports {args} {
    set options [dict merge {
        setup 157.677 hold 0.101575 worst 157.68
        max_paths {{clk slow 157.68}} min_paths {{asynchronous fast 0.23} {clk fast 0.10}}
        route_counts {3 0} drc_listed 0 antenna {0 0} klayout 0
        slew 0 fanout 0 cap 0 skip {}
    } $args]
    dict with options {}

    set folder [makeDirectory flow_case]
    file delete -force $folder
    file mkdir $folder

    set json "\{\n\t\"finish__timing__setup__tns\": 0,\n"
    append json "\t\"finish__timing__setup__ws\": $setup,\n\t\"finish__timing__hold__ws\": $hold,\n"
    append json "\t\"finish__design__die__area\": 4352.7\n\}\n"

    set finish [section report_tns "tns max 0.00"]
    append finish [section report_worst_slack "worst slack max $worst"]
    append finish [section "report_checks -path_delay min" [join [lmap p $min_paths {path {*}$p}] ""]]
    append finish [section "report_checks -path_delay max" [join [lmap p $max_paths {path {*}$p}] ""]]
    append finish [section "report_checks -path_delay min reg to reg" [path clk fast 0.01]]
    append finish [section max_slew_violation_count "max slew violation count $slew"]
    append finish [section max_fanout_violation_count "max fanout violation count $fanout"]
    append finish [section max_cap_violation_count "max cap violation count $cap"]

    set route ""
    foreach count $route_counts {
        append route "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    foreach count $antenna {
        append route "\[INFO ANT-0002\] Found $count net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
    }

    set drc ""
    for {set index 0} {$index < $drc_listed} {incr index} {
        append drc "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    }

    foreach {name text} [list 6_report.json $json 6_finish.rpt $finish 5_2_route.log $route \
                             5_route_drc.rpt $drc 6_drc_count.rpt "$klayout\n"] {
        if {$name in $skip} {
            continue
        }
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc figures {args} {
    set folder [reports {*}$args]
    flow::figures $folder $folder
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test flow-known-1 {slack from the metrics, with the corners of the worst paths} -body {
    pick [figures] setup_slack_ns hold_slack_ns violations setup_corner hold_corner
} -result {157.677 0.101575 0 slow fast}

test flow-known-2 {negative hold slack keeps its sign} -body {
    pick [figures hold -0.0042 min_paths {{clk fast -0.00} {asynchronous slow 0.40}}] \
        hold_slack_ns hold_corner
} -result {-0.0042 fast}

test flow-known-3 {every kind of violation is counted once} -body {
    pick [figures route_counts {7 2} drc_listed 2 antenna {4 1} klayout 3 slew 1 fanout 0 cap 5] \
        violations routed antenna klayout drv
} -result {12 2 1 3 6}

# --------------------------------------------------------------------------
# worst and last, in both orders
# --------------------------------------------------------------------------

test flow-worst-1 {the least slack path wins, listed second} -body {
    pick [figures hold 0.10 min_paths {{asynchronous slow 0.40} {clk fast 0.10}}] hold_corner
} -result fast

test flow-worst-2 {the least slack path wins, listed first} -body {
    pick [figures hold 0.10 min_paths {{clk slow 0.10} {asynchronous fast 0.40}}] hold_corner
} -result slow

test flow-last-1 {the router's last count stands, falling} -body {
    pick [figures route_counts {3 0} drc_listed 0] routed
} -result 0

test flow-last-2 {the router's last count stands, rising} -body {
    pick [figures route_counts {0 3} drc_listed 3] routed
} -result 3

# --------------------------------------------------------------------------
# reports that disagree
# --------------------------------------------------------------------------

test flow-disagree-1 {a hold metric beyond the printed worst path fails} -body {
    figures hold 0.30
} -returnCodes error -result {flow: hold slack 0.30 in 6_report.json but 0.10 on the worst min path}

test flow-disagree-2 {a setup metric beyond the printed worst slack fails} -body {
    figures setup 78.8
} -returnCodes error -result {flow: setup slack 78.8 in 6_report.json but 157.68 in 6_finish.rpt}

test flow-disagree-3 {a router count that its report does not list fails} -body {
    figures route_counts {0 2} drc_listed 0
} -returnCodes error -result {flow: the router counts 2 violations but 5_route_drc.rpt lists 0}

# --------------------------------------------------------------------------
# missing or garbled reports
# --------------------------------------------------------------------------

test flow-missing-1 {no 6_report.json fails} -body {
    figures skip 6_report.json
} -returnCodes error -match glob -result {flow: cannot read */6_report.json}

test flow-missing-2 {no KLayout count fails} -body {
    figures skip 6_drc_count.rpt
} -returnCodes error -match glob -result {flow: cannot read */6_drc_count.rpt}

test flow-missing-3 {a route log without counts fails} -body {
    figures route_counts {} antenna {}
} -returnCodes error -result {flow: 5_2_route.log gives no count of violations}

test flow-missing-4 {no antenna count fails} -body {
    figures antenna {}
} -returnCodes error -result {flow: 5_2_route.log gives no antenna count}

test flow-missing-5 {a report_checks section without paths fails} -body {
    figures min_paths {}
} -returnCodes error -result {flow: a report_checks section holds no path}

test flow-garbled-1 {a slack metric that is not a number fails} -body {
    figures hold nan0
} -returnCodes error -result {flow: 6_report.json gives finish__timing__hold__ws as 'nan0'}

test flow-garbled-2 {a KLayout count that is not a count fails} -body {
    figures klayout -1
} -returnCodes error -result {flow: 6_drc_count.rpt holds '-1', not a count}

test flow-garbled-3 {a missing slew count fails} -body {
    figures slew x
} -returnCodes error -result {flow: no max slew count in the reports}

cleanupTests
