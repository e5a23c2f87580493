package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/reports.tcl
set cases $root/tests/cases

proc case {name} {
    read_report $::cases/$name
}

# router

test route-clean {an empty report after a clean route is no violation} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -result 0

test route-three {three violations in the report and the last tally} -body {
    route_violations [case flow_drc_three.rpt] [case flow_route_three.log]
} -result 3

test route-disagree {a report that the last tally contradicts fails} -body {
    route_violations [case flow_drc_three.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*holds 3 violations, its log 0}

test route-disagree-clean {an empty report after a route that ended with violations fails} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_three.log]
} -returnCodes error -match glob -result {*holds 0 violations, its log 3}

test route-garbled {a line that is no part of a violation fails} -body {
    route_violations [case flow_drc_garbled.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {unreadable line*}

test route-truncated {a report cut inside a violation fails} -body {
    route_violations [case flow_drc_truncated.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {unreadable line*}

test route-unfinished {a log without the end of detailed routing fails} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*does not show a finished*}

test route-no-log {an empty log fails} -body {
    route_violations [case flow_drc_clean.rpt] ""
} -returnCodes error -match glob -result {*does not show a finished*}

test route-missing {a missing report fails} -body {
    route_violations [case flow_drc_absent.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {missing report*}

# timing

test slack-slow {worst setup and hold slack of the slow session} -body {
    worst_slacks [case flow_timing_slow.log]
} -result {setup 155.539 hold 0.460}

test slack-fast {worst setup and hold slack of the fast session} -body {
    worst_slacks [case flow_timing_fast.log]
} -result {setup 155.953 hold 0.193}

test slack-unconstrained {an infinite slack fails} -body {
    worst_slacks [case flow_timing_unconstrained.log]
} -returnCodes error -result {worst setup slack is not a number: INF}

test slack-no-hold {a session without its hold line fails} -body {
    worst_slacks [case flow_timing_no_hold.log]
} -returnCodes error -result {expected one worst hold slack, found 0}

test slack-twice {two sessions in one log fail} -body {
    worst_slacks [case flow_timing_slow.log][case flow_timing_fast.log]
} -returnCodes error -result {expected one worst setup slack, found 2}

test worst-either-order {the lower slack whatever the corner order} -body {
    list [worst_of {155.539 155.953}] [worst_of {155.953 155.539}] \
        [worst_of {0.460 0.193}] [worst_of {0.193 0.460}]
} -result {155.539 155.539 0.193 0.193}

test worst-negative {a negative slack is the worst and keeps its sign} -body {
    list [worst_of {0.2 -0.05}] [worst_of {-0.05 0.2}]
} -result {-0.05 -0.05}

test worst-garbled {a slack that is not a number fails} -body {
    worst_of {0.2 INF}
} -returnCodes error -result {not a number: INF}

test worst-empty {no corner at all fails} -body {
    worst_of {}
} -returnCodes error -result {no values to compare}

test tool-clean {a clean session has no problem lines} -body {
    concat [tool_problems [case flow_timing_slow.log]] [tool_problems [case flow_typical.log]]
} -result {}

test tool-warnings {warnings and errors in either style are caught} -body {
    tool_problems "Startpoint: d\nWarning: There are 2 unconstrained endpoints.\n\[WARNING STA-0337\] port 'x' not found.\n\[ERROR ORD-0007\] a.odb does not exist.\nworst slack max 1.0"
} -result {{Warning: There are 2 unconstrained endpoints.} {[WARNING STA-0337] port 'x' not found.} {[ERROR ORD-0007] a.odb does not exist.}}

# power and size

test power-total {total power in microwatts} -body {
    format %.4f [total_power_uw [case flow_typical.log]]
} -result 4.6452

test power-bad-sum {a total that is not the sum of its parts fails} -body {
    total_power_uw [case flow_typical_bad_sum.log]
} -returnCodes error -match glob -result {*not the sum of its parts}

test power-garbled {a report without its total fails} -body {
    total_power_uw [case flow_typical_garbled.log]
} -returnCodes error -result {expected one total line in the power report, found 0}

test power-missing {a missing session log fails} -body {
    total_power_uw [case flow_typical_absent.log]
} -returnCodes error -match glob -result {missing report*}

test design-figures {cell count and core area} -body {
    design_figures [case flow_typical.log]
} -result {cell_count 336 core_area_um2 12207.3}

test design-garbled {a cell count that is not one number fails} -body {
    design_figures [case flow_typical_garbled.log]
} -returnCodes error -result {expected one cell_count line, found 0}

test design-fraction {a fractional cell count fails} -body {
    design_figures "design cell_count 33.6\ndesign core_area_um2 12207.3"
} -returnCodes error -result {cell count is not a whole number: 33.6}

test design-zero-area {a zero core area fails} -body {
    design_figures "design cell_count 336\ndesign core_area_um2 0"
} -returnCodes error -result {core_area_um2 is not a positive number: 0}

# makefile variables

test variables {values of print targets} -body {
    flow_variables "SLOW_LIB_FILES: /lib/slow.lib\nWORK_HOME: build/flow\n" {WORK_HOME SLOW_LIB_FILES}
} -result {WORK_HOME build/flow SLOW_LIB_FILES /lib/slow.lib}

test variables-empty {an empty value fails} -body {
    flow_variables "TYP_LIB_FILES: \nWORK_HOME: build/flow\n" {WORK_HOME TYP_LIB_FILES}
} -returnCodes error -result {the flow's makefile left TYP_LIB_FILES empty}

test variables-missing {an absent value fails} -body {
    flow_variables "make: *** No rule to make target\n" {WORK_HOME}
} -returnCodes error -result {the flow's makefile gave no single value for WORK_HOME}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
