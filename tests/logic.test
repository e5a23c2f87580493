package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/logic.tcl
set cases $root/tests/cases

proc case {name} {
    read_file $::cases/$name
}

proc figures {result} {
    dict remove $result details
}

# bench log

test bench-good {figures of a clean log} -body {
    figures [bench_result [case logic_bench_good.log]]
} -result {failures 0 checks 3108}

test bench-failed {failed checks are counted, not an error} -body {
    figures [bench_result [case logic_bench_failed.log]]
} -result {failures 2 checks 3108}

test bench-details {failure and case lines are kept in order} -body {
    lrange [dict get [bench_result [case logic_bench_failed.log]] details] 0 1
} -result {{case wake: 2 checks, 0 failed} {FAIL wake_real at 188082.250 ns: count steps 1 after phi 1 and d 0}}

test bench-missing {a missing checks line fails} -body {
    bench_result [case logic_bench_missing.log]
} -returnCodes error -result {logic_bench printed no checks}

test bench-garbled {a garbled number fails} -body {
    bench_result [case logic_bench_garbled.log]
} -returnCodes error -result {logic_bench printed a garbled checks: checks = 31O8}

test bench-no-checks {a bench that made no check fails} -body {
    bench_result [case logic_bench_no_checks.log]
} -returnCodes error -result {logic_bench made no check}

test bench-unfinished {a log that stops before $finish fails} -body {
    bench_result [case logic_bench_unfinished.log]
} -returnCodes error -result {logic_bench did not reach $finish}

test bench-miscounted {failures that disagree with the failed lines fail} -body {
    bench_result [case logic_bench_miscounted.log]
} -returnCodes error -result {logic_bench printed 2 failed checks for failures = 1}

test bench-stray {a line of no known form fails} -body {
    bench_result [case logic_bench_stray.log]
} -returnCodes error -match glob -result {logic_bench printed an unexpected line: FATAL: *}

test bench-empty {an empty log fails} -body {
    bench_result ""
} -returnCodes error -result {logic_bench printed no failures}

test bench-absent {a log that was never written fails} -body {
    bench_result [case logic_bench_absent.log]
} -returnCodes error -result {logic_bench printed no failures}

# reset log

test reset-good {figures of a clean reset log} -body {
    figures [reset_result [case logic_reset_good.log]]
} -result {unknown_outputs 0 reset_checks 2242}

test reset-unknown {unknown bits summed over the listed checks} -body {
    figures [reset_result [case logic_reset_unknown.log]]
} -result {unknown_outputs 17 reset_checks 2242}

test reset-miscounted {a sum that disagrees with the listed bits fails} -body {
    reset_result [case logic_reset_miscounted.log]
} -returnCodes error -result {logic_reset listed 17 unknown bits for unknown_outputs = 16}

test reset-missing {a missing unknown_outputs line fails} -body {
    reset_result [case logic_reset_missing.log]
} -returnCodes error -result {logic_reset printed no unknown_outputs}

test reset-garbled {a garbled number fails} -body {
    reset_result [case logic_reset_garbled.log]
} -returnCodes error -result {logic_reset printed a garbled reset_checks: reset_checks = 2.242e3}

test reset-bench-log {a bench log is no reset log} -body {
    reset_result [case logic_bench_good.log]
} -returnCodes error -match glob -result {logic_reset printed an unexpected line: case wake*}

# whole script in a scratch project

file mkdir $root/build/logic/tests
configure -tmpdir $root/build/logic/tests

proc scratch {files} {
    set folder [makeDirectory logic_scratch]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach {path text} $files {
        file mkdir [file dirname $folder/$path]
        set file [open $folder/$path w]
        puts -nonewline $file $text
        close $file
    }
    return $folder
}

proc run_script {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec tclsh $::root/benches/logic.tcl 2>@1} output]
    array set ::env $saved
    return [list $status [lindex [split $output \n] 0]]
}

proc project_files {} {
    set files {}
    foreach path {rtl/riclock_logic.sv model/riclock_model.sv tests/logic_bench.sv tests/logic_reset.sv
                  tests/cases/model_nominal.txt} {
        lappend files $path [read_file $::root/$path]
    }
    return $files
}

test script-missing-source {a missing source stops the bench} -body {
    set folder [scratch {}]
    cd $folder
    run_script $folder
} -cleanup {
    cd $root
} -result {1 {logic: missing rtl/riclock_logic.sv}}

test script-compile-error {a compile error stops the bench} -body {
    set files [project_files]
    dict set files rtl/riclock_logic.sv "module riclock_logic (\n"
    set folder [scratch $files]
    cd $folder
    run_script $folder
} -cleanup {
    cd $root
} -result {1 {logic: iverilog failed on logic_bench.vvp:}}

test script-fatal {a fatal error in the model stops the bench} -body {
    set files [project_files]
    dict set files tests/cases/model_nominal.txt "cap_f four\n"
    set folder [scratch $files]
    cd $folder
    run_script $folder
} -cleanup {
    cd $root
} -match glob -result {1 {logic: vvp failed on logic_bench.vvp (CHILDSTATUS *}}

removeDirectory logic_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
