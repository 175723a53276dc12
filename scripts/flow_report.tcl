# ----------------------------------------------------------------------------
# flow_report.tcl  routing and slack figures from OpenROAD flow reports
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval flow_report {
    variable corners {slow fast}
    variable tolerance 1e-3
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

# One metric of a flow's JSON file, which must appear exactly once
proc flow_report::metric {text name} {
    set pattern "\"[string map {. \\.} $name]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set values [lmap {whole value} [regexp -all -inline $pattern $text] {set value}]
    if {[llength $values] != 1} {
        error "flow_report: metric $name appears [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "flow_report: metric $name is '$value', not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The detailed router's count after its last iteration, without the
# per-iteration counts that carry an __iter suffix
proc flow_report::route_violations {text} {
    set count [metric $text detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow_report: the route's violation count '$count' is not a count"
    }
    return $count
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
    set corner ""
    set group ""
    set number {-?[0-9]+(?:\.[0-9]+)?}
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
        } elseif {[regexp {^(max_delay/setup|min_delay/hold) group (.+)$} $line -> check name]} {
            if {$corner eq ""} {
                error "flow_report: group '$name' stands before any corner"
            }
            if {$group ne ""} {
                error "flow_report: group '$group' at $corner has no endpoint"
            }
            set kind [expr {$check eq "max_delay/setup" ? "setup" : "hold"}]
            set group $name
        } elseif {[regexp {\((MET|VIOLATED)\)} $line]} {
            if {![regexp "^\\S.*\\s($number) \\((MET|VIOLATED)\\)$" $line -> slack state]} {
                error "flow_report: cannot read the endpoint line '$line'"
            }
            if {$group eq ""} {
                error "flow_report: endpoint line '$line' stands outside a group"
            }
            if {($state eq "MET") != ($slack >= 0)} {
                error "flow_report: slack $slack is marked $state"
            }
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
    return $slacks
}

# The stock report's worst setup and hold slack span both corners, so each
# must equal the worse corner's figure of the same session.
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
    check_worst $slacks [read_text $finish]
    set figures [dict create route_violations [route_violations [read_text $route]]]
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
