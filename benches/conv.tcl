# conversions on the transistor netlist after the production trim, for signoff

source benches/conversion.tcl

set trim_output [trim_then_probe]
set code [dict get $trim_output code]
set edge [dict get $trim_output edge]

# resistor real first, capacitor imaginary first, capacitor charged to 0.3 V in sleep; the steady
# real and imaginary rows take the second conversion after enable, as the rows say, and the resistor's
# third conversion gives the imaginary count at phase 0
set runs {
    resistor  cell_resistor  {0 0 1} {}
    capacitor cell_capacitor {1 1}   0.3
    lumped    cell_lumped    {0 1}   {}
}
set names {}
foreach {name cell modes initial} $runs {
    write_conversions $name $cell $modes $code $initial $edge
    lappend names $name
}
set outputs [run_decks {*}$names]

foreach {name cell modes initial} $runs output $outputs {
    set found($name) [read_results $name $output [llength $modes]]
    check_draw $name $found($name) $trim_output
    set index 0
    foreach count [dict get $found($name) counts] mode $modes {
        incr index
        puts [format "%s_count_%d = %d" $name $index $count]
        puts [format "%s_expected_%d = %.2f" $name $index [expected_count $cell $mode]]
    }
    puts [format "%s_sync_phase_deg = %.4f" $name [sync_phase_deg $found($name)]]
    puts [format "%s_cell_start_v = %.3f" $name [dict get $found($name) cell_start]]
}

lassign [dict get $found(resistor) counts] wake_real real_zero imag_zero
lassign [dict get $found(capacitor) counts] wake_imag imag_ninety
lassign [dict get $found(lumped) counts] cell_real cell_imag

puts [format "real0_err_pct = %.3f" [worst_pct [error_pct $real_zero cell_resistor 0]]]
puts [format "imag90_err_pct = %.3f" [worst_pct [error_pct $imag_ninety cell_capacitor 1]]]
puts [format "imag0_pct = %.3f" [worst_pct [error_pct $imag_zero cell_resistor 1]]]
puts [format "wake_err_pct = %.3f" [worst_pct [error_pct $wake_real cell_resistor 0] [error_pct $wake_imag cell_capacitor 1]]]
puts [format "cell_err_pct = %.3f" [worst_pct [error_pct $cell_real cell_lumped 0] [error_pct $cell_imag cell_lumped 1]]]
set current [expr {-([dict get $found(lumped) analog_current] + [dict get $found(lumped) digital_current])}]
puts [format "power_uw = %.3f" [expr {$current * $vdd * 1e6}]]
