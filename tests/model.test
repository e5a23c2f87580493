package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/model_run.tcl
set cases $root/tests/cases
set folder [file normalize [makeDirectory model_runs]]

proc read_case {name} {
    set file [open $::cases/$name]
    set text [read $file]
    close $file
    return $text
}

test expected-magnitude {256 cycles of 30 nA at 40 nA full scale} -body {
    format %.2f [expected_magnitude 30e-9 1]
} -result 122.23

test magnitude-error {a count of 122 against 122.23 and a magnitude at 45 degrees} -body {
    list [format %.3f [magnitude_error_pct 122 0 30e-9 1]] [format %.3f [magnitude_error_pct 86 86 30e-9 1]] \
        [format %.3f [magnitude_error_pct 61 0 30e-9 1]]
} -result {0.090 0.238 23.918}

test sweep-worst-either-order {the worst phase whatever its place} -body {
    list [format %.3f [sweep_error_pct {122 120} {0 0} 30e-9 1]] [format %.3f [sweep_error_pct {120 122} {0 0} 30e-9 1]]
} -result {0.871 0.871}

test report-sweep {a sweep's counts paired by phase, worst returned} -body {
    format %.3f [report_sweep {0 90} {122 0 1 120} 30e-9 1]
} -output "sweep    0 deg real   122 imaginary     0 error_pct 0.090\nsweep   90 deg real     1 imaginary   120 error_pct 0.870\n" -result 0.870

test phase-steps {every 90 degrees from -180 to +180, both ends included} -body {
    phase_steps 90
} -result {-180 -90 0 90 180}

test sweep-unpaired {a sweep with an imaginary count missing fails} -body {
    sweep_error_pct {122 120} {0} 30e-9 1
} -returnCodes error -match glob -result {*as many imaginary*}

test amplitude-read {2048 cycles of 1 nA read 32.6 counts} -body {
    list [format %.4f [expr {[amplitude_read 32.595 0 4] * 1e9}]] [format %.4f [expr {[amplitude_read 0 -65.19 4] * 1e9}]]
} -result {1.0000 2.0000}

test read-good-run {counts of a finished run in order} -body {
    read_model_counts [read_case model_good.log] 2
} -result {122 -3}

test read-missing-count {a run without its second count fails} -body {
    read_model_counts [read_case model_missing.log] 2
} -returnCodes error -match glob -result {*did not finish*}

test read-fatal-run {a run that stopped on a fatal error fails} -body {
    read_model_counts [read_case model_fatal.log] 1
} -returnCodes error -match glob -result {*model run failed*}

test plan-fields {a conversion of five fields is refused} -body {
    write_plan $folder/short.plan {{0 1 16 30e-9 0}}
} -returnCodes error -match glob -result {*six fields*}

proc parameters_of {name} {
    set parameters [dict create]
    foreach line [split [read_case $name] \n] {
        if {[llength $line] == 2 && ![string match #* $line]} {
            dict set parameters {*}$line
        }
    }
    return $parameters
}

test dac-law {40 nA at code 16, the law's ends at codes 0 and 31, halfway between} -body {
    set parameters [parameters_of model_nominal.txt]
    list [format %.3f [expr {[fullscale_at $parameters 16] * 1e9}]] [format %.3f [expr {[fullscale_at $parameters 0] * 1e9}]] \
        [format %.3f [expr {[fullscale_at $parameters 31] * 1e9}]] [format %.3f [expr {[fullscale_at $parameters 8] * 1e9}]]
} -result {40.000 28.966 50.345 34.483}

test dac-law-source-and-sink {the full scale is the mean of source and sink} -body {
    set parameters [dict create isrc_0 30e-9 isrc_16 42e-9 isrc_31 50e-9 isnk_0 28e-9 isnk_16 38e-9 isnk_31 52e-9]
    format %.3f [expr {[fullscale_at $parameters 16] * 1e9}]
} -result 40.000

test dac-law-range {code 32 is refused} -body {
    fullscale_at [parameters_of model_nominal.txt] 32
} -returnCodes error -match glob -result {*no trim code*}

test mismatch-draw {a draw scales every dac current and shifts the threshold} -body {
    set parameters [draw_parameters [parameters_of model_nominal.txt] 1.02 -0.003]
    list [format %.3f [expr {[fullscale_at $parameters 16] * 1e9}]] [format %.4f [dict get $parameters comp_threshold_v]]
} -result {40.800 -0.0030}

test gauss-moments {2,000 seeded draws have a mean near 0 and a sigma near 1} -body {
    expr {srand(7)}
    set sum 0.0
    set squares 0.0
    for {set k 0} {$k < 2000} {incr k} {
        set value [gauss]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 2000}]
    list [expr {abs($mean) < 0.07}] [expr {abs(sqrt($squares / 2000 - $mean * $mean) - 1) < 0.05}]
} -result {1 1}

test worst-magnitude-either-order {the largest magnitude keeps its sign} -body {
    list [worst_magnitude {0.5 -2.1 1.9}] [worst_magnitude {1.9 -2.1 0.5}] [worst_magnitude {2.2 -2.1}]
} -result {-2.1 -2.1 2.2}

# the model itself on the ideal die
test model-phase-zero {30 nA at phase 0 reads 122 real and 0 imaginary, at phase 90 the other way} -body {
    set counts [run_model $folder nominal $cases/model_nominal.txt \
        [phase_conversions 30e-9 1 16 0 {0 90}]]
    list [expr {abs([lindex $counts 0] - 122) <= 1}] [expr {abs([lindex $counts 1]) <= 1}] \
         [expr {abs([lindex $counts 2]) <= 1}] [expr {abs([lindex $counts 3] - 122) <= 1}]
} -result {1 1 1 1}

test model-sign {current out of in reads negative} -body {
    set counts [run_model $folder negative $cases/model_nominal.txt [phase_conversions 30e-9 1 16 0 180]]
    expr {abs([lindex $counts 0] + 122) <= 1}
} -result 1

test model-fullscale-half {a die at half the full scale reads twice the count} -body {
    set counts [run_model $folder half $cases/model_half_fullscale.txt [phase_conversions 15e-9 1 16 0 0]]
    expr {abs([lindex $counts 0] - 122) <= 1}
} -result 1

test model-missing-parameter {a parameter file without the noise line fails} -body {
    run_model $folder missing $cases/model_missing_parameter.txt [phase_conversions 30e-9 1 16 0 0]
} -returnCodes error -match glob -result {*vvp failed*}

test model-garbled-parameter {a parameter file with a word for a value fails} -body {
    run_model $folder garbled $cases/model_garbled_parameter.txt [phase_conversions 30e-9 1 16 0 0]
} -returnCodes error -match glob -result {*vvp failed*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
