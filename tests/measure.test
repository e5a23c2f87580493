package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set vdd 1.2
source $root/benches/conversion.tcl
set cases $root/tests/cases

proc read_case {name} {
    set file [open $::cases/$name]
    set text [read $file]
    close $file
    return $text
}

test resistor-current {10 mV through 333 kohm and the 1 kohm source} -body {
    lassign [cell_current cell_resistor] real imaginary
    list [format %.3f [expr {$real * 1e9}]] [format %.3f [expr {$imaginary * 1e9}]]
} -result {29.940 -0.000}

test capacitor-leads {47.7 pF carries 30 nA in phase with the cosine} -body {
    lassign [cell_current cell_capacitor] real imaginary
    list [format %.2f [expr {$imaginary * 1e9}]] [expr {$real < 0.1e-9 * 1}]
} -result {29.97 1}

test lumped-cell {randles cell against its own admittance} -body {
    lassign [cell_current cell_lumped] real imaginary
    list [format %.2f [expr {$real * 1e9}]] [format %.2f [expr {$imaginary * 1e9}]]
} -result {25.10 18.64}

test expected-real-count {256 cycles at 30 nA peak and 40 nA full scale} -body {
    format %.2f [expected_count cell_resistor 0]
} -result 121.99

test expected-imaginary-count {imaginary count of the resistor is zero} -body {
    expr {abs([expected_count cell_resistor 1]) < 1e-9}
} -result 1

test error-sign {a low count gives a negative error} -body {
    list [format %.3f [error_pct 120 cell_resistor 0]] [format %.3f [error_pct 124 cell_resistor 0]]
} -result {-0.776 0.786}

test worst-either-order {the worst magnitude whatever the order} -body {
    list [worst_pct -2.5 1.0] [worst_pct 1.0 -2.5] [worst_pct 0.3 0.2]
} -result {2.5 2.5 0.3}

test sync-phase {a sync 2 ns after the zero crossing is 0.0072 degrees} -body {
    format %.4f [sync_phase_deg [dict create sync 100.002e-6 zero 100.0e-6]]
} -result 0.0072

test sync-phase-wrapped {a sync one period after the zero crossing is phase 0} -body {
    format %.4f [sync_phase_deg [dict create sync 137.692e-6 zero 37.690e-6]]
} -result {0.0072}

test sync-phase-late {a sync one cycle late is 2.8 degrees} -body {
    format %.2f [sync_phase_deg [dict create sync [expr {37.690e-6 + 781.25e-9}] zero 37.690e-6]]
} -result {2.81}

test step-source {logic source steps with 2 ns edges} -body {
    step_pwl 0 {1e-6 1 2e-6 0}
} -match regexp -result {^pwl\(0 0.0 1e-6 0.0 1.00(2|19+)e-0?6 1.2 2e-6 1.2 2.002e-0?6 0.0\)$}

test read-good-log {counts and times from a log} -body {
    set found [read_results resistor [read_case conv_good.log] 2]
    list [dict get $found counts] [dict get $found sync]
} -result {{122 -1} 1.37692e-04}

test read-garbled-count {a garbled count stops the bench} -body {
    read_results resistor [read_case conv_garbled.log] 2
} -returnCodes error -match glob -result {*printed no count 2}

test read-missing-count {a missing count stops the bench} -body {
    read_results resistor [read_case conv_missing.log] 2
} -returnCodes error -match glob -result {*printed no count 2}

test read-fractional-count {a count between integers stops the bench} -body {
    read_results resistor [read_case conv_fraction.log] 2
} -returnCodes error -match glob -result {*not a whole number}

test read-failed-measure {a failed measure stops the bench} -body {
    read_results resistor [read_case conv_failed_measure.log] 2
} -returnCodes error -match glob -result {*out of interval}

test fullscale-mean {sink and source currents average to the full-scale current} -body {
    format %.3f [fullscale_na [read_fullscale [read_case fullscale_good.log]]]
} -result {40.000}

test fullscale-unequal {a 41 nA sink against a 39 nA source is not read as either} -body {
    set found [read_fullscale [read_case fullscale_good.log]]
    list [expr {[dict get $found i_sink] > -[dict get $found i_source]}] [format %.1f [fullscale_na $found]]
} -result {1 40.0}

test fullscale-sign {swapped sink and source currents fail} -body {
    read_fullscale [read_case fullscale_swapped.log]
} -returnCodes error -match glob -result {*wrong sign}

test fullscale-parking {a comparator left at the other level fails} -body {
    read_fullscale [read_case fullscale_unparked.log]
} -returnCodes error -match glob -result {*did not park*}

test fullscale-missing {a missing current fails} -body {
    read_fullscale [read_case fullscale_missing.log]
} -returnCodes error -match glob -result {*no i_source}

test fullscale-garbled {a garbled current fails} -body {
    read_fullscale [read_case fullscale_garbled.log]
} -returnCodes error -match glob -result {*no i_source}

test trim-output {the code, the draw and the cycles are read from the trim} -body {
    dict remove [read_trim [read_case trim_output_good.log]] readings
} -result {code 9 draw_uv 3.25 cycles 2561}

test trim-readings {each reading of the trim in order} -body {
    set readings [dict get [read_trim [read_case trim_output_good.log]] readings]
    list [llength $readings] [lindex $readings 1]
} -result {3 {code 7 periods 8 count 509 ifs_na 38.418 residue_pct 0.34}}

test trim-garbled-reading {a garbled reading fails} -body {
    read_trim [read_case trim_output_garbled.log]
} -returnCodes error -match glob -result {*garbled reading: reading code 7 N 8 count 5x9*}

test trim-no-cycles {a trim that printed no cycle count fails} -body {
    read_trim [read_case trim_output_nocycles.log]
} -returnCodes error -match glob -result {*no cycle count}

test trim-no-code {a trim that printed no code fails} -body {
    read_trim [read_case trim_output_nocode.log]
} -returnCodes error -match glob -result {*no code}

test high-impedance-cells {100 mV across ten times the impedance gives the same 30 nA} -body {
    set saved $::drive
    set ::drive 0.1
    lassign [cell_current cell_resistor_high] resistor_real
    lassign [cell_current cell_capacitor_low] capacitor_real capacitor_imaginary
    set ::drive $saved
    list [format %.2f [expr {$resistor_real * 1e9}]] [format %.2f [expr {$capacitor_imaginary * 1e9}]]
} -result {30.02 29.97}

test estimate-high {an estimate of 40 nA at code 16 against 40 nA confirmed at code 18} -body {
    format %.3f [estimate_error_pct [list {code 16 ifs_na 40.0} {code 18 ifs_na 39.0} {code 18 ifs_na 40.0}]]
} -result 3.448

test estimate-low {the same readings with the estimate and the confirmation swapped} -body {
    format %.3f [estimate_error_pct [list {code 18 ifs_na 40.0} {code 16 ifs_na 40.0}]]
} -result -3.333

test estimate-alone {a trim with no confirmation has nothing to compare} -body {
    estimate_error_pct [list {code 16 ifs_na 40.0}]
} -returnCodes error -match glob -result {an estimate and a confirmation are needed*}

test estimate-garbled {a reading without its full scale} -body {
    estimate_error_pct [list {code 16 ifs_na 40.0} {code 18 count 1000}]
} -returnCodes error -match glob -result {a reading has no ifs_na*}

test estimate-negative {a reading whose full scale is not positive} -body {
    estimate_error_pct [list {code 16 ifs_na -40.0} {code 18 ifs_na 40.0}]
} -returnCodes error -match glob -result {*not positive*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
