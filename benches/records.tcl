# long records on the model at one corner: linearity, a fine phase sweep, and the production trim over
# mismatch draws of the model's parameters

source benches/blocks.tcl
source benches/model_run.tcl

set folder $env(SIGNOFF_DIR)
set periods 3
set draws 200
set sensor_conductance [expr {1 / 334e3}]

# sigmas of the draws: the untrimmed full scale from make mismatch (30 samples of the extracted dac at
# typical), the comparator pair's offset from its sizing
set fullscale_sigma 0.0183
set threshold_sigma 0.003

lassign [die_parameters $folder] corner tester
set code [trim_model $folder/trim $folder/trim.txt]
puts "trim_code = $code"

# count against amplitude, real part at phase 0
set amplitudes {1e-9 5e-9 10e-9 15e-9 20e-9 25e-9 30e-9 35e-9}
set conversions {}
foreach amplitude $amplitudes {
    lappend conversions [list 0 $periods $code $amplitude 0 $sensor_conductance]
}
set worst 0.0
foreach amplitude $amplitudes count [run_model $folder linearity $folder/corner.txt $conversions] {
    set error [expr {100.0 * ($count - [expected_magnitude $amplitude $periods]) / [window_cycles $periods]}]
    set worst [expr {max($worst, abs($error))}]
    puts [format "linearity %4.1f nA count %5d error_pct %.3f" [expr {$amplitude * 1e9}] $count $error]
}
puts [format "linearity_err_pct = %.3f" $worst]

# phase every 5 degrees at 30 nA
set phases [phase_steps 5]
set counts [run_model $folder sweep $folder/corner.txt \
    [phase_conversions 30e-9 $periods $code $sensor_conductance $phases]]
puts [format "sweep_fine_err_pct = %.3f" [report_sweep $phases $counts 30e-9 $periods]]

# the production trim on each draw at the tester's conditions, its full scale then read at this corner
expr {srand(20261224)}
set errors {}
set codes {}
for {set draw 1} {$draw <= $draws} {incr draw} {
    set factor [expr {1 + $fullscale_sigma * [gauss]}]
    set shift [expr {$threshold_sigma * [gauss]}]
    write_parameters $folder/draw.txt [draw_parameters $tester $factor $shift]
    set drawn_code [trim_model $folder/draw $folder/draw.txt 1]
    set fullscale [fullscale_at [draw_parameters $corner $factor $shift] $drawn_code]
    set error [expr {100.0 * ($fullscale - 40e-9) / 40e-9}]
    lappend errors $error
    lappend codes $drawn_code
}
set mean [expr {[tcl::mathop::+ {*}$errors] / $draws}]
set spread 0.0
foreach error $errors {
    set spread [expr {$spread + ($error - $mean) ** 2}]
}
puts [format "draws = %d" $draws]
puts [format "draw_codes = %d to %d" [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
puts [format "draw_fullscale_mean_pct = %.3f" $mean]
puts [format "draw_fullscale_sigma_pct = %.3f" [expr {sqrt($spread / ($draws - 1))}]]
puts [format "draw_fullscale_worst_pct = %.3f" [worst_magnitude $errors]]
