# ==========================================================================
# run.tcl   bb_ready through the stock ORFS flow
# ==========================================================================

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# --------------------------------------------------------------------------
# reports
# --------------------------------------------------------------------------

proc flow::readFile {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A metric of the flow's final report (6_report.json), a number
proc flow::metric {json name} {
    if {![regexp "\"$name\":\\s*(\[^,\}\\s\]+)" $json -> value]} {
        error "flow: 6_report.json has no $name"
    }
    if {![string is double -strict $value]} {
        error "flow: 6_report.json gives $name as '$value'"
    }
    return $value
}

# The body of one section of 6_finish.rpt, from its title to the next
# ruled line
proc flow::section {report title} {
    set start [string first "\nfinish $title\n-" $report]
    if {$start < 0} {
        error "flow: 6_finish.rpt has no section '$title'"
    }
    set start [string first \n $report [expr {$start + [string length $title] + 9}]]
    set end [string first "\n====" $report $start]
    if {$end < 0} {
        set end [string length $report]
    }
    return [string range $report [expr {$start + 1}] [expr {$end - 1}]]
}

# The least slack among the paths of a report_checks section (one for
# each path group), with the corner it was found at
proc flow::worstPath {body} {
    set worst {}
    set paths [lrange [split [string map {Startpoint: \x01} $body] \x01] 1 end]
    if {[llength $paths] == 0} {
        error "flow: a report_checks section holds no path"
    }
    foreach path $paths {
        if {![regexp {Corner: (\S+)} $path -> corner]
            || ![regexp {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $path -> slack]
            || ![string is double -strict $slack]} {
            error "flow: a path in 6_finish.rpt has no corner or slack"
        }
        if {$worst eq {} || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}

proc flow::count {text pattern what} {
    if {![regexp $pattern $text -> value]} {
        error "flow: no $what in the reports"
    }
    return $value
}

# Slack and violations from the flow's own reports. Both slacks are the
# flow's worst over every corner it loaded (slow and fast). The metric and
# the printed report must agree to their two printed decimals.
proc flow::figures {reports logs} {
    set json   [flow::readFile [file join $logs 6_report.json]]
    set finish [flow::readFile [file join $reports 6_finish.rpt]]
    set route  [flow::readFile [file join $logs 5_2_route.log]]
    set drc    [flow::readFile [file join $reports 5_route_drc.rpt]]
    set klayout [string trim [flow::readFile [file join $reports 6_drc_count.rpt]]]

    # slack
    set setup [flow::metric $json finish__timing__setup__ws]
    set hold  [flow::metric $json finish__timing__hold__ws]

    set printed [flow::count [flow::section $finish report_worst_slack] \
        {worst slack max (-?[0-9.]+)} "worst setup slack"]
    if {abs($printed - $setup) > 0.0051} {
        error "flow: setup slack $setup in 6_report.json but $printed in 6_finish.rpt"
    }
    lassign [flow::worstPath [flow::section $finish "report_checks -path_delay max"]] \
        printed setupCorner
    if {abs($printed - $setup) > 0.0051} {
        error "flow: setup slack $setup in 6_report.json but $printed on the worst max path"
    }
    lassign [flow::worstPath [flow::section $finish "report_checks -path_delay min"]] \
        printed holdCorner
    if {abs($printed - $hold) > 0.0051} {
        error "flow: hold slack $hold in 6_report.json but $printed on the worst min path"
    }

    # routing: the router's last count, and its report listing each one
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $route]
    if {[llength $counts] == 0} {
        error "flow: 5_2_route.log gives no count of violations"
    }
    set routed [lindex $counts end]
    set listed [regexp -all {(?n)^\s*violation type:} $drc]
    if {$listed != $routed} {
        error "flow: the router counts $routed violations but 5_route_drc.rpt lists $listed"
    }

    # antenna nets after the router's last repair
    set antenna [regexp -all -inline {Found (\d+) net violations\.} $route]
    if {[llength $antenna] == 0} {
        error "flow: 5_2_route.log gives no antenna count"
    }
    set antenna [lindex $antenna end]

    if {![string is digit -strict $klayout]} {
        error "flow: 6_drc_count.rpt holds '$klayout', not a count"
    }

    set drv 0
    foreach kind {slew fanout cap} {
        incr drv [flow::count $finish "max $kind violation count (\\d+)" "max $kind count"]
    }

    set violations [expr {$routed + $antenna + $klayout + $drv}]
    return [dict create setup_slack_ns $setup hold_slack_ns $hold violations $violations \
        setup_corner $setupCorner hold_corner $holdCorner \
        routed $routed antenna $antenna klayout $klayout drv $drv]
}

# --------------------------------------------------------------------------
# run
# --------------------------------------------------------------------------

proc flow::main {argv} {
    variable root

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    set work [file normalize $work]
    if {[string first [file normalize $::env(FLOW_HOME)] $work] == 0} {
        error "flow: the work folder $work lies inside FLOW_HOME"
    }
    file mkdir $work

    # every run starts from synthesis
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    # KLayout's DRC deck as the platform ships it, on one thread
    set deck [file join $::env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]
    set text [flow::readFile $deck]
    if {[regsub -line {^threads\(\d+\)} $text {threads(1)} text] != 1} {
        error "flow: $deck sets no thread count"
    }
    set oneThread [file join $work sky130hd_one_thread.lydrc]
    set channel [open $oneThread w]
    puts -nonewline $channel $text
    close $channel

    set ::env(BOLTBIAS_ROOT) $root
    set log [file join $work flow.log]
    set status [catch {
        exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=1 KLAYOUT_DRC_FILE=$oneThread \
            finish drc >& $log
    } message]
    if {$status} {
        error "flow: the ORFS run failed, see $log"
    }

    set reports [file join $work reports sky130hd bb_ready base]
    set logs [file join $work logs sky130hd bb_ready base]
    set figures [flow::figures $reports $logs]
    dict with figures {
        puts "flow: worst setup path at $setup_corner, worst hold path at $hold_corner"
        puts "flow: $routed routing, $antenna antenna, $klayout KLayout DRC, $drv slew, cap and fanout violations"
    }
    foreach name {setup_slack_ns hold_slack_ns violations} {
        puts [format "%s = %s" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
