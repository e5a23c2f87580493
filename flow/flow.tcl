set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/reports.tcl

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {[catch {read_report $path} text]} {
        return ""
    }
    join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n
}

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not name the flow"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

set work build/flow
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk]

# where the flow puts things
if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TYP_LIB_FILES print-WORK_HOME 2>@1} text]} {
    fail "the flow's makefile does not read the design config: $text"
}
if {[catch {flow_variables $text {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES
        TYP_LIB_FILES WORK_HOME}} variables]} {
    fail $variables
}
if {[dict get $variables WORK_HOME] ne $work} {
    fail "the design config builds in [dict get $variables WORK_HOME], not $work"
}
set results [dict get $variables RESULTS_DIR]
set reports [dict get $variables REPORTS_DIR]
set logs [dict get $variables LOG_DIR]

# flow from a clean folder
file delete -force $work
file mkdir $work
set start [clock milliseconds]
if {[catch {exec {*}$make finish >& $work/make.log}]} {
    fail "the flow stopped, see $work/make.log:\n[tail_of $work/make.log 20]"
}
set flow_s [expr {round(([clock milliseconds] - $start) / 1000.0)}]

# detailed route
if {[catch {
    route_violations [read_report $reports/5_route_drc.rpt] [read_report $logs/5_2_route.log]
} route_violations]} {
    fail $route_violations
}

# timing and power sessions on the final design
foreach name {6_final.odb 6_final.spef} {
    if {![file isfile $results/$name]} {
        fail "the flow wrote no $results/$name"
    }
}

proc session {name libraries body} {
    global results work
    set script {}
    foreach library $libraries {
        append script "read_liberty $library\n"
    }
    append script "read_db $results/6_final.odb\n"
    append script "read_sdc flow/constraint.sdc\n"
    append script "read_spef $results/6_final.spef\n"
    append script "set_propagated_clock \[all_clocks\]\n"
    append script $body

    set file [open $work/$name.tcl w]
    puts -nonewline $file $script
    close $file
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $work/$name.tcl >& $work/$name.log}]} {
        fail "the $name session failed, see $work/$name.log:\n[tail_of $work/$name.log 10]"
    }
    set text [read_report $work/$name.log]
    set problems [tool_problems $text]
    if {[llength $problems] > 0} {
        fail "the $name session warned, see $work/$name.log:\n[join $problems \n]"
    }
    return $text
}

set timing {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    check_setup -verbose
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3
}
set setup {}
set hold {}
foreach corner {slow fast} {
    set text [session timing_$corner [dict get $variables [string toupper $corner]_LIB_FILES] $timing]
    if {[catch {worst_slacks $text} slacks]} {
        fail "$corner corner: $slacks"
    }
    lappend setup [dict get $slacks setup]
    lappend hold [dict get $slacks hold]
}

# Power is estimated at the typical library with the routed parasitics, with a conversion in
# progress. Every register is given its rate in transitions per clock cycle (a counter bit k
# toggles once in 2^k cycles, d about every cycle near mid-scale, the control registers about
# never) and OpenSTA propagates these through the gates. Its default activity is not used
# because its propagation around the counters' feedback leaves the phase counter idle and
# toggles the top count bits every cycle. The control registers are also given their state in
# a window (busy and win high), because the clock gates pass the clock in proportion to the
# probability of their enables.
set typical {
    set_power_activity -input -activity 0 -duty 0
    set_power_activity -input_ports d -activity 1 -duty 0.5
    foreach pin [get_pins */Q] {
        set name [get_full_name $pin]
        if {![regexp {^([a-z_]+)(?:\\?\[(\d+)\\?\])?\$} $name -> register bit]} {
            error "no register name in $name"
        }
        set duty 0.5
        switch $register {
            count_low - phase {set activity [expr {1.0 / (1 << $bit)}]}
            count_high {set activity [expr {1.0 / (16 << $bit)}]}
            periods_left {set activity [expr {1.0 / (128 << $bit)}]}
            phi - sync {set activity [expr {2.0 / 128}]}
            d_sampled {set activity 1}
            armed - done - init {set activity 0; set duty 0}
            busy - win {set activity 0; set duty 1}
            mode_held - periods_held {set activity 0}
            default {error "no stated activity for $name"}
        }
        set_power_activity -pins $pin -activity $activity -duty $duty
    }
    report_power -digits 4

    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {![[$instance getMaster] isFiller]} {
            incr cells
        }
    }
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    puts "design cell_count $cells"
    puts "design core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
}
set text [session typical [dict get $variables TYP_LIB_FILES] $typical]
if {[catch {total_power_uw $text} power]} {
    fail "typical session: $power"
}
if {[catch {design_figures $text} figures]} {
    fail "typical session: $figures"
}

if {[catch {
    set setup_slack [worst_of $setup]
    set hold_slack [worst_of $hold]
} message]} {
    fail $message
}

puts "route_violations = $route_violations"
puts "setup_slack_ns = [format %.3f $setup_slack]"
puts "hold_slack_ns = [format %.3f $hold_slack]"
puts "logic_power_uw = [format %.3f $power]"
puts "cell_count = [dict get $figures cell_count]"
puts "core_area_um2 = [dict get $figures core_area_um2]"
puts "flow_s = $flow_s"
