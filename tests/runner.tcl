# ----------------------------------------------------------------------------
# runner.tcl  small case runner for the Tcl tests
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval runner {
    variable passed 0
    variable failed 0
    variable listed 0
    variable misses {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Known misses stand in signoff/pending under keys of the form tests/CASE.
proc runner::load_misses {} {
    variable root
    variable misses
    set path [file join $root signoff pending]
    if {![file exists $path]} {
        return
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests/(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

proc runner::case {name body} {
    variable passed
    variable failed
    variable listed
    variable misses
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $misses} {
            incr listed
            puts "MISS $name (listed in signoff/pending): $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc runner::near {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc runner::true {condition message} {
    if {!$condition} {
        error $message
    }
}

proc runner::fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![string match "*$pattern*" $message]} {
        error "error '$message' does not mention '$pattern'"
    }
}

proc runner::finish {} {
    variable passed
    variable failed
    variable listed
    puts "$passed passed, $failed failed"
    if {$listed} {
        puts "$listed listed misses"
    }
    exit [expr {$failed ? 1 : 0}]
}

runner::load_misses
