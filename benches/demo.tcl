# lumped cell at code 16, untrimmed, real then imaginary, with the admittance the counts give

source benches/conversion.tcl

set code 16
set edge [probe_edge]
write_conversions demo cell_lumped {0 1} $code {} $edge
set output [lindex [run_decks demo] 0]
set found [read_results demo $output 2]
lassign [dict get $found counts] real_count imag_count

# count / M = (2 / pi) I / I_FS, with the nominal 40 nA full scale
lassign [cell_current cell_lumped] real_current imag_current
set scale [expr {$pi / 2 * $fullscale / $cycles / $drive * 1e6}]
puts "trim_code = $code"
puts "real_count = $real_count"
puts "imag_count = $imag_count"
puts [format "real_expected = %.2f" [expected_count cell_lumped 0]]
puts [format "imag_expected = %.2f" [expected_count cell_lumped 1]]
puts [format "g_read_us = %.4f" [expr {$real_count * $scale}]]
puts [format "b_read_us = %.4f" [expr {$imag_count * $scale}]]
puts [format "g_cell_us = %.4f" [expr {$real_current / $drive * 1e6}]]
puts [format "b_cell_us = %.4f" [expr {$imag_current / $drive * 1e6}]]
