proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# finite decimals only, as INF marks an unconstrained path
proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# The detailed router's final report is empty when it ends clean, so its count must agree
# with the last tally in the router's log, which also shows that routing finished.
proc route_violations {report log} {
    set number {-?[0-9.]+}
    set box "^\\s+bbox = \\( *$number, *$number *\\) - \\( *$number, *$number *\\) on Layer \\S+\$"
    set count 0
    set open 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$open && [regexp {^violation type: \S} $line]} {
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+(srcs|comment): } $line]} {
            continue
        } elseif {$open && [regexp $box $line]} {
            set open 0
        } else {
            error "unreadable line in the router's report: $line"
        }
    }
    if {$open} {
        error "the router's report ends inside a violation"
    }

    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "the router's log does not show a finished detailed route"
    }
    set tallies [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {[llength $tallies] == 0} {
        error "the router's log has no count of violations"
    }
    set last [lindex $tallies end]
    if {$last != $count} {
        error "the router's report holds $count violations, its log $last"
    }
    return $count
}

# timing sessions

proc tool_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\[?(warning|error)} $line]} {
            lappend problems $line
        }
    }
    return $problems
}

proc worst_slacks {text} {
    set slacks {}
    foreach {check path} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $path (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one worst $check slack, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            error "worst $check slack is not a number: $value"
        }
        dict set slacks $check $value
    }
    return $slacks
}

proc worst_of {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# the total of report_power, in watts, returned in microwatts
proc total_power_uw {text} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*\$" $text]
    if {[llength $found] != 5} {
        error "expected one total line in the power report, found [expr {[llength $found] / 5}]"
    }
    lassign $found -> internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * abs($total) + 1e-15} {
        error "power total $total is not the sum of its parts"
    }
    return [expr {$total * 1e6}]
}

# lines that the typical session prints itself
proc design_figures {text} {
    set figures {}
    foreach name {cell_count core_area_um2} {
        set found [regexp -all -inline -line "^design $name (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one $name line, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![is_number $value] || $value <= 0} {
            error "$name is not a positive number: $value"
        }
        dict set figures $name $value
    }
    if {![string is integer -strict [dict get $figures cell_count]]} {
        error "cell count is not a whole number: [dict get $figures cell_count]"
    }
    return $figures
}

# print-NAME lines from the flow's makefile
proc flow_variables {text names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name: *(.*?)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the flow's makefile gave no single value for $name"
        }
        set value [lindex $found 1]
        if {$value eq ""} {
            error "the flow's makefile left $name empty"
        }
        dict set values $name $value
    }
    return $values
}
