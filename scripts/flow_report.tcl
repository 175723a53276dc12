# ----------------------------------------------------------------------------
# flow_report.tcl  routing and slack figures from OpenROAD flow reports
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval flow_report {
    variable corners {slow slow_hot fast}
    variable tolerance 1e-3

    # Counts of route_violations, each in the route's or the final report's
    # metrics
    variable route_counts {
        drc         route   last  detailedroute__route__drc_errors
        antenna     route   last  detailedroute__antenna__violating__nets
        slew        finish  once  finish__timing__drv__max_slew
        capacitance finish  once  finish__timing__drv__max_cap
        fanout      finish  once  finish__timing__drv__max_fanout
    }
}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "flow_report: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Values of one metric of a flow's JSON file, in the file's order
proc flow_report::metric_values {text name} {
    set pattern "\"[string map {. \\.} $name]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set values [lmap {whole value} [regexp -all -inline $pattern $text] {set value}]
    foreach value $values {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "flow_report: metric $name is '$value', not a number"
        }
    }
    return $values
}

# One metric of a flow's JSON file, which must appear exactly once
proc flow_report::metric {text name} {
    set values [metric_values $text $name]
    if {[llength $values] != 1} {
        error "flow_report: metric $name appears [llength $values] times"
    }
    return [lindex $values 0]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
proc flow_report::count {text name occurrence} {
    set values [metric_values $text $name]
    if {($occurrence eq "once" && [llength $values] != 1) || ![llength $values]} {
        error "flow_report: metric $name appears [llength $values] times"
    }
    set value [lindex $values end]
    if {![string is integer -strict $value] || $value < 0} {
        error "flow_report: metric $name is '$value', not a count"
    }
    return $value
}

# The detailed router's count is the one after its last iteration, without
# the per-iteration counts that carry an __iter suffix. The route step runs
# the antenna check once more after its repair, and again the router and
# the check after each repair that changes the design, so the route's two
# counts take their last value, that of the routed design.
proc flow_report::route_counts {route finish} {
    variable route_counts
    set counts [dict create]
    foreach {name source occurrence metric} $route_counts {
        dict set counts $name [count [set $source] $metric $occurrence]
    }
    return $counts
}

proc flow_report::route_violations {route finish} {
    return [tcl::mathop::+ {*}[dict values [route_counts $route $finish]]]
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
# Reads report_checks -format end, one section under 'Corner: NAME' for each
# corner, and gives a dict of corner to {setup S hold H}, each the worst of
# its groups.
proc flow_report::corner_slacks {text} {
    variable corners
    set slacks [dict create]
    set groups [dict create]
    set corner ""
    set group ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^Warning: } $line]} {
            error "flow_report: the timing setup warns '$line'"
        } elseif {[regexp {^Corner: (\S+)$} $line -> name]} {
            if {$group ne ""} {
                error "flow_report: group '$group' at $corner has no endpoint"
            }
            if {$name ni $corners} {
                error "flow_report: corner $name is not one of $corners"
            }
            if {[dict exists $slacks $name]} {
                error "flow_report: corner $name is reported twice"
            }
            set corner $name
            dict set slacks $corner {}
            dict set groups $corner {setup {} hold {}}
        } elseif {[regexp {^(max_delay/setup|min_delay/hold) group (.+)$} $line -> check name]} {
            if {$corner eq ""} {
                error "flow_report: group '$name' stands before any corner"
            }
            if {$group ne ""} {
                error "flow_report: group '$group' at $corner has no endpoint"
            }
            set kind [expr {$check eq "max_delay/setup" ? "setup" : "hold"}]
            set known [dict get $groups $corner $kind]
            if {$name in $known} {
                error "flow_report: $kind group '$name' at $corner is reported twice"
            }
            dict set groups $corner $kind [linsert $known end $name]
            set group $name
        } elseif {[regexp {\((MET|VIOLATED)\)} $line]} {
            if {$group eq ""} {
                error "flow_report: endpoint line '$line' stands outside a group"
            }
            set slack [endpoint_slack $line $kind]
            if {![dict exists $slacks $corner $kind] || $slack < [dict get $slacks $corner $kind]} {
                dict set slacks $corner $kind $slack
            }
            set group ""
        }
    }
    if {$group ne ""} {
        error "flow_report: group '$group' at $corner has no endpoint"
    }
    foreach name $corners {
        foreach kind {setup hold} {
            if {![dict exists $slacks $name $kind]} {
                error "flow_report: no $kind slack at corner $name"
            }
        }
    }
    check_groups $groups
    return $slacks
}

# Slack of one endpoint line, which must hold the required time, the arrival
# and the slack. Setup slack is required less arrival, hold slack arrival
# less required, and each of the three is rounded to the printed digits.
proc flow_report::endpoint_slack {line kind} {
    set number {(-?[0-9]+(?:\.([0-9]+))?)}
    set pattern "^\\S+ \\(\[^()\]+\\)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)$"
    if {![regexp $pattern $line -> required digits(required) arrival digits(arrival) slack digits(slack) state]} {
        error "flow_report: endpoint line '$line' does not hold a required time, an arrival and a slack"
    }
    set rounding 1e-9
    foreach name {required arrival slack} {
        set rounding [expr {$rounding + 0.5 * 10.0 ** -[string length $digits($name)]}]
    }
    set expected [expr {$kind eq "setup" ? $required - $arrival : $arrival - $required}]
    if {abs($slack - $expected) > $rounding} {
        error "flow_report: $kind slack $slack of '$line' is not the difference $expected of its times"
    }
    if {($state eq "MET") != ($slack >= 0)} {
        error "flow_report: slack $slack is marked $state"
    }
    return $slack
}

# Every corner must report the same setup groups and the same hold groups,
# or a group lost at one corner would pass on the others' figures.
proc flow_report::check_groups {groups} {
    variable corners
    set first [lindex $corners 0]
    foreach name [lrange $corners 1 end] {
        foreach kind {setup hold} {
            set reference [dict get $groups $first $kind]
            set other [dict get $groups $name $kind]
            foreach group $reference {
                if {$group ni $other} {
                    error "flow_report: $kind group '$group' at $first is missing at $name"
                }
            }
            foreach group $other {
                if {$group ni $reference} {
                    error "flow_report: $kind group '$group' at $name is missing at $first"
                }
            }
        }
    }
}

# The stock report's worst setup and hold slack span every corner, so each
# must equal the worst corner's figure of the same session.
proc flow_report::check_worst {slacks finish} {
    variable tolerance
    foreach kind {setup hold} {
        set stock [metric $finish finish__timing__${kind}__ws]
        set worst [tcl::mathfunc::min {*}[lmap {name figures} $slacks {dict get $figures $kind}]]
        if {abs($worst - $stock) > $tolerance} {
            error "flow_report: worst $kind slack $worst ns of the corners differs from the flow's $stock ns"
        }
    }
}

# OpenSTA only warns of an SDC name that matches nothing, and drops that
# constraint, so any warning of the timer in a step's log fails the run.
proc flow_report::check_logs {paths} {
    if {![llength $paths]} {
        error "flow_report: the run has no step logs"
    }
    foreach path $paths {
        foreach line [split [read_text $path] \n] {
            if {[regexp {\[WARNING STA-[0-9]+\]} $line]} {
                error "flow_report: [file tail $path] holds '[string trim $line]'"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
proc flow_report::figures {route finish corners} {
    set slacks [corner_slacks [read_text $corners]]
    set finish [read_text $finish]
    check_worst $slacks $finish
    set figures [dict create route_violations [route_violations [read_text $route] $finish]]
    dict for {name pair} $slacks {
        dict set figures slack_${name}_ns [expr {min([dict get $pair setup], [dict get $pair hold])}]
    }
    return $figures
}

proc flow_report::run_logs {run} {
    return [lsort [glob -nocomplain [file join $run logs sky130hd esstilt_logic base *.log]]]
}

# The report files of a run folder of flow/flow.tcl
proc flow_report::run_files {run} {
    set stem [list sky130hd esstilt_logic base]
    set logs [file join $run logs {*}$stem]
    return [list [file join $logs 5_2_route.json] [file join $logs 6_report.json] \
        [file join $run reports {*}$stem 6_finish_corners.rpt]]
}
