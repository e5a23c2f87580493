# the model's parameters from block runs at this corner, a trim on the model at 27 C, then its rows

source benches/blocks.tcl
source benches/model_run.tcl

set folder $env(SIGNOFF_DIR)
set sweep_periods 2
set small_periods 4
set sensor_conductance [expr {1 / 334e3}]

# block runs at the corner and at the tester's conditions on the same die
lassign [die_parameters $folder] corner

foreach {name key scale} {
    cap_pf cap_f 1e12  ota_gain_db ota_gain 0  ota_fu_mhz ota_fu_hz 1e-6  ota_offset_mv ota_offset_v 1e3
    threshold_mv comp_threshold_v 1e3  hysteresis_mv comp_hysteresis_v 1e3  delay_ns comp_delay_s 1e9
    swap_rise_fc swap_rise_c 1e15  swap_fall_fc swap_fall_c 1e15  isrc16_na isrc_16 1e9  isnk16_na isnk_16 1e9
} {
    set value [dict get $corner $key]
    if {$scale == 0} {
        set value [expr {20 * log10($value)}]
    } else {
        set value [expr {$value * $scale}]
    }
    puts [format "param_%s = %.4g" $name $value]
}

set code [trim_model $folder/trim $folder/trim.txt]
puts "trim_code = $code"

# phase sweep at 30 nA through the 333 kohm cell's conductance
set phases [phase_steps 10]
set counts [run_model $folder sweep $folder/corner.txt \
    [phase_conversions 30e-9 $sweep_periods $code $sensor_conductance $phases]]
puts [format "sweep_err_pct = %.3f" [report_sweep $phases $counts 30e-9 $sweep_periods]]

# 1 nA over 16 periods
lassign [run_model $folder small $folder/corner.txt \
    [phase_conversions 1e-9 $small_periods $code $sensor_conductance 0]] real imaginary
set amplitude [amplitude_read $real $imaginary $small_periods]
puts "small_real_count = $real"
puts "small_imaginary_count = $imaginary"
puts [format "small_read_na = %.4f" [expr {$amplitude * 1e9}]]
puts [format "small_err_na = %.4f" [expr {abs($amplitude - 1e-9) * 1e9}]]
