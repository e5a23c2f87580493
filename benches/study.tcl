# virtual ground and overload studies on the transistor netlist after the production trim

source benches/conversion.tcl

set trim_output [trim_then_probe]
set code [dict get $trim_output code]
set edge [dict get $trim_output edge]

# the same cell current at 10 mV and at 100 mV across ten times the impedance, then the rated input
# with a dc part and a listed overload, both through the 333 kohm cell
set rated [expr {35e-9 * (333e3 + $source_ohm)}]
set overload [expr {45e-9 * (333e3 + $source_ohm)}]
set dc_part {"vfaradaic faradaic vcm 50m" "rfaradaic faradaic in 10meg"}
set runs [list \
    resistor_10mv cell_resistor 0 0.01 {} \
    resistor_100mv cell_resistor_high 0 0.1 {} \
    capacitor_10mv cell_capacitor 1 0.01 {} \
    capacitor_100mv cell_capacitor_low 1 0.1 {} \
    rated_dc cell_resistor 0 $rated $dc_part \
    overload cell_resistor 0 $overload {}]

set names {}
foreach {name cell mode amplitude extra} $runs {
    set drive $amplitude
    write_conversions $name $cell [list $mode] $code {} $edge $extra
    lappend names $name
}
set outputs [run_decks {*}$names]

foreach {name cell mode amplitude extra} $runs output $outputs {
    set found [read_results $name $output 1]
    check_draw $name $found $trim_output
    if {![regexp -line {^vout_excursion_mv = (\S+)$} $output -> excursion] || ![string is double -strict $excursion]} {
        fail "$name printed no vout excursion"
    }
    set drive $amplitude
    set count [lindex [dict get $found counts] 0]
    set error($name) [error_pct $count $cell $mode]
    puts [format "%s_count = %d" $name $count]
    puts [format "%s_expected = %.2f" $name [expected_count $cell $mode]]
    puts [format "%s_err_pct = %.3f" $name $error($name)]
    puts [format "%s_vout_excursion_mv = %.1f" $name $excursion]
}

# the virtual ground term is the part of the error that shrinks tenfold with the drive
puts [format "resistor_vg_pct = %.3f" [expr {$error(resistor_10mv) - $error(resistor_100mv)}]]
puts [format "capacitor_vg_pct = %.3f" [expr {$error(capacitor_10mv) - $error(capacitor_100mv)}]]
