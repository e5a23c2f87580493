# production trim at 27 C and 1.2 V, then the trimmed full-scale current at the corner on the same draw

source benches/conversion.tcl

set trim_output [run_trim]
set code [dict get $trim_output code]

# in is held at vcm while init shorts the two, then 20 mV above and then below vcm, well past the ota's
# offset, so the comparator parks at d = 1 and then d = 0
set t_hold [expr {1e-6 + 66.5 * $period}]
set t_step [expr {1e-6 + 100.5 * $period}]
set t_stop [expr {1e-6 + 142.5 * $period}]
set lines [static_sources]
lappend lines "efollow hold_ref 0 vcm 0 1"
lappend lines "voffset hold hold_ref pwl(0 0 $t_hold 0 [expr {$t_hold + 2e-9}] 20m $t_step 20m [expr {$t_step + 2e-9}] -20m)"
lappend lines "vmeter hold in 0"
write_deck fullscale [join [list t_wake=1u t_stop=$t_stop t_stimulus=1 amplitude=0 trim_code=$code conversions=0 \
    t_step=$t_step t_sink_from=[expr {1e-6 + 75.5 * $period}] t_source_from=[expr {1e-6 + 110.5 * $period}]]] \
    $lines fullscale.ctl

set found [read_fullscale [lindex [run_decks fullscale] 0]]
if {abs([dict get $found draw_uv] - [dict get $trim_output draw_uv]) > 1e-3} {
    fail "the trim and the measurement saw different mismatch draws"
}

set fullscale [fullscale_na $found]
puts "trim_code = $code"
puts "trim_cycles = [dict get $trim_output cycles]"
set readings [dict get $trim_output readings]
set index 0
foreach reading $readings {
    incr index
    foreach key {code periods count} {
        puts "reading_${index}_$key = [dict get $reading $key]"
    }
    puts [format "reading_%d_ifs_na = %.3f" $index [dict get $reading ifs_na]]
    puts [format "reading_%d_residue_pct = %.2f" $index [dict get $reading residue_pct]]
}
if {[catch {estimate_error_pct $readings} estimate_pct]} {
    fail $estimate_pct
}
puts [format "estimate_ifs_na = %.3f" [dict get [lindex $readings 0] ifs_na]]
puts [format "confirmed_ifs_na = %.3f" [dict get [lindex $readings end] ifs_na]]
puts [format "estimate_err_pct = %.3f" $estimate_pct]
puts "readings = [llength $readings]"
puts [format "isnk_na = %.3f" [expr {[dict get $found i_sink] * 1e9}]]
puts [format "isrc_na = %.3f" [expr {-[dict get $found i_source] * 1e9}]]
puts [format "ifs_na = %.3f" $fullscale]
puts [format "ifs_err_pct = %.3f" [expr {abs($fullscale - 40) / 40 * 100}]]
