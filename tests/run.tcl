# ==========================================================================
# run.tcl   runs every tcltest file, listed misses apart
# ==========================================================================

# A test named in tests/misses may fail without failing the run, and is
# printed as a miss. Any other failure, a skip, or a file that ends without
# its summary line fails the run.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists $here/misses]} {
    set channel [open $here/misses r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set bad 0
set seenMisses {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts $output
        puts "FAIL [file tail $file]: no tcltest summary"
        incr bad
        continue
    }
    set failedNames [regexp -all -inline {==== (\S+) FAILED} $output]
    set failedNames [lsort -unique [lmap {- name} $failedNames {set name}]]
    set unlisted {}
    foreach name $failedNames {
        if {$name in $misses} {
            lappend seenMisses $name
            puts "miss [file tail $file] $name (listed in tests/misses)"
        } else {
            lappend unlisted $name
        }
    }
    if {[llength $unlisted] > 0 || $skipped > 0 || ($status != 0 && $failed == 0)} {
        puts $output
        puts "FAIL [file tail $file]: failed [join $unlisted {, }]; skipped $skipped"
        incr bad
    } else {
        puts "ok   [file tail $file]: $passed of $total passed"
    }
}
foreach name $misses {
    if {$name ni $seenMisses} {
        puts "FAIL tests/misses lists $name, which did not fail: take it off the list"
        incr bad
    }
}
exit [expr {$bad > 0}]
