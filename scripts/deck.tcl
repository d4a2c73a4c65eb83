# ==========================================================================
# deck.tcl   deck templates filled in and run in batch
# ==========================================================================

namespace eval deck {}

# Copies a template into the folder with its @NAME@ fields filled in from
# the dict, and returns the copy's path. Errors start with who.
proc deck::fill {who template folder fields {name ""}} {
    if {![file readable $template]} {
        error "$who: cannot read $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set map {}
    dict for {key value} $fields {
        lappend map "@$key@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "$who: $template leaves $field unfilled"
    }
    if {$name eq ""} {
        set name [file tail $template]
    }
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs one deck in batch mode in its folder and returns its log. A non-zero
# exit, an error line or a measure that failed fails the run.
proc deck::simulate {who deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder [file tail $deck] $log
    } message]
    if {![file readable $log]} {
        error "$who: ngspice left no log for [file tail $deck]: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        error "$who: ngspice failed on [file tail $deck] (see $log): $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*simulation\(s\) aborted|.*measure.*failed|.*no such vector)} $line]} {
            error "$who: [file tail $deck]: $line (see $log)"
        }
    }
    return $text
}
