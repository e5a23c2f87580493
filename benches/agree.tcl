# the model against the transistors: real count at 30 nA, phase 0, N = 4, code 16, no trim

source benches/conversion.tcl
source benches/blocks.tcl
source benches/model_run.tcl

set periods 2
set cycles [expr {128 * (1 << $periods)}]
set code 16

# the transistor conversion runs while the blocks give the model its parameters
set edge [probe_edge]
write_conversions agree cell_resistor {0} $code {} $edge
set started [start_decks agree]
set parameters [block_parameters $folder/blocks_corner corner]
write_parameters $folder/corner.txt $parameters
set found [read_results agree [lindex [finish_decks $started] 0] 1]
set transistor_count [lindex [dict get $found counts] 0]

# the same cell on the model: the drive through 333 kohm and the 1 kohm source as a Norton source
lassign [cell_current cell_resistor] amplitude
set model_count [lindex [run_model $folder agree_model $folder/corner.txt \
    [list [list 0 $periods $code $amplitude 0 [expr {1 / 334e3}]]]] 0]

puts "transistor_count = $transistor_count"
puts "model_count = $model_count"
puts [format "expected_count = %.2f" [expected_count cell_resistor 0]]
puts [format "sync_phase_deg = %.4f" [sync_phase_deg $found]]
puts [format "real_diff_pct = %.3f" [expr {100.0 * abs($model_count - $transistor_count) / $cycles}]]
